use crate::device::pair::is_p_channel;
use crate::error::Result;
use crate::fail;
use crate::flavour::devices::shifted_name;
use crate::flavour::ladder::Shifts;
use crate::kit::netlist::{Element, Netlist, length_um};

pub fn variant(drawn: &Netlist, shifts: Shifts, bias_pct: u32) -> Result<Netlist> {
    let mut netlist = drawn.clone();
    let mut devices = 0;
    for element in &mut netlist.elements {
        let Element::Device(device) = element else { continue };
        devices += 1;
        let shift = if is_p_channel(&device.model)? { shifts.p } else { shifts.n };
        if shift != 0.0 {
            device.model = shifted_name(&device.model)?;
            device.set_param("dvt", format!("{shift:.6}"));
        }
        if bias_pct != 0 {
            let Some(length) = device.param("l") else {
                fail!("{}: device {} has no length", drawn.name, device.name);
            };
            let length = length_um(length)?;
            let biased = length * (1.0 + bias_pct as f64 / 100.0);
            device.set_param("l", format!("{biased:.6}"));
        }
    }
    if devices == 0 {
        fail!("{}: no transistor to vary", drawn.name);
    }
    Ok(netlist)
}

pub fn swap_models(drawn: &Netlist, swaps: &[(&str, &str)]) -> Result<Netlist> {
    let mut netlist = drawn.clone();
    let mut swapped = 0;
    for element in &mut netlist.elements {
        let Element::Device(device) = element else { continue };
        if let Some((_, to)) = swaps.iter().find(|(from, _)| *from == device.model) {
            device.model = to.to_string();
            swapped += 1;
        }
    }
    if swapped == 0 {
        fail!("{}: none of {swaps:?} is used", drawn.name);
    }
    Ok(netlist)
}

pub fn renamed(netlist: &Netlist, name: &str) -> Netlist {
    let mut copy = netlist.clone();
    copy.name = name.to_string();
    copy
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::netlist::parse_subckt;

    const INVERTER: &str = ".subckt inv A VGND VNB VPB VPWR Y\n\
        X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
        Cw0 A Y 1e-16\n\
        .ends inv\n";

    fn inverter() -> Netlist {
        parse_subckt(INVERTER, "test", "inv").unwrap()
    }

    fn device(netlist: &Netlist, index: usize) -> crate::kit::netlist::Device {
        match netlist.elements.iter().filter_map(|element| match element {
            Element::Device(device) => Some(device.clone()),
            _ => None,
        }).nth(index) {
            Some(device) => device,
            None => panic!("no device {index}"),
        }
    }

    #[test]
    fn unshifted_unbiased_is_the_drawn_cell() {
        let drawn = inverter();
        assert_eq!(variant(&drawn, Shifts { n: 0.0, p: 0.0 }, 0).unwrap(), drawn);
    }

    #[test]
    fn shifts_follow_the_channel() {
        let lvt = variant(&inverter(), Shifts { n: -0.103, p: 0.3 }, 0).unwrap();
        let n = device(&lvt, 0);
        let p = device(&lvt, 1);
        assert_eq!(n.model, "fatgate_nfet_01v8");
        assert_eq!(n.param("dvt"), Some("-0.103000"));
        assert_eq!(p.model, "fatgate_pfet_01v8_hvt");
        assert_eq!(p.param("dvt"), Some("0.300000"));
        assert!(lvt.to_spice().contains("Cw0 A Y 1e-16"));
    }

    #[test]
    fn bias_lengthens_every_device() {
        let biased = variant(&inverter(), Shifts { n: 0.0, p: 0.0 }, 10).unwrap();
        for index in 0..2 {
            let length = length_um(device(&biased, index).param("l").unwrap()).unwrap();
            assert!((length - 0.165).abs() < 1e-9);
        }
        assert_eq!(device(&biased, 0).param("w"), Some("0.65"));
    }

    #[test]
    fn swaps_need_a_match() {
        let real = swap_models(&inverter(), &[("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")]).unwrap();
        assert_eq!(device(&real, 0).model, "sky130_fd_pr__nfet_01v8_lvt");
        assert!(swap_models(&inverter(), &[("sky130_fd_pr__pfet_01v8", "x")]).is_err());
    }
}
