use crate::error::Result;
use crate::fail;
use crate::flavour::ladder::{Channel, Flavour, Ladder};
use crate::kit::netlist::{Element, Netlist, length_um};

// the model and parameters that replace the shipped device of one channel
#[derive(Debug, Clone, PartialEq)]
pub struct Replacement {
    pub model: String,
    pub parameters: Vec<(String, String)>,
}

impl Replacement {
    pub fn kit(model: &str) -> Replacement {
        Replacement { model: model.to_string(), parameters: Vec::new() }
    }
}

pub fn rung_replacement(ladder: &Ladder, flavour: Flavour, channel: Channel) -> Result<Replacement> {
    let rung = ladder.rung(flavour, channel);
    let mut replacement = Replacement::kit(&rung.model()?);
    if !flavour.is_foundry() {
        replacement.parameters.push(("dvt".to_string(), format!("{:.6}", rung.dvt)));
    }
    Ok(replacement)
}

// every transistor must be the shipped device of its channel, which the replacement takes over
pub fn replaced(drawn: &Netlist, n: &Replacement, p: &Replacement, bias_pct: u32) -> Result<Netlist> {
    let mut netlist = drawn.clone();
    let mut devices = 0;
    for element in &mut netlist.elements {
        let Element::Device(device) = element else { continue };
        devices += 1;
        let channel = Channel::of_device(&device.model)?;
        if device.model != channel.svt_device() {
            fail!("{}: device {} is {}, where the shipped {} device {} was expected", drawn.name, device.name, device.model, channel.name(), channel.svt_device());
        }
        let replacement = match channel {
            Channel::N => n,
            Channel::P => p,
        };
        device.model = replacement.model.clone();
        for (key, value) in &replacement.parameters {
            device.set_param(key, value.clone());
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

pub fn variant(drawn: &Netlist, ladder: &Ladder, flavour: Flavour, bias_pct: u32) -> Result<Netlist> {
    let n = rung_replacement(ladder, flavour, Channel::N)?;
    let p = rung_replacement(ladder, flavour, Channel::P)?;
    replaced(drawn, &n, &p, bias_pct)
}

pub fn renamed(netlist: &Netlist, name: &str) -> Netlist {
    let mut copy = netlist.clone();
    copy.name = name.to_string();
    copy
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flavour::ladder::tests::sample;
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
        match netlist.devices().nth(index) {
            Some(device) => device.clone(),
            None => panic!("no device {index}"),
        }
    }

    #[test]
    fn shipped_rung_unbiased_is_the_drawn_cell() {
        let drawn = inverter();
        assert_eq!(variant(&drawn, &sample(), Flavour::Svt, 0).unwrap(), drawn);
    }

    #[test]
    fn foundry_rung_swaps_kit_devices() {
        let lvt = variant(&inverter(), &sample(), Flavour::Lvt, 0).unwrap();
        assert_eq!(device(&lvt, 0).model, "sky130_fd_pr__nfet_01v8_lvt");
        assert_eq!(device(&lvt, 1).model, "sky130_fd_pr__pfet_01v8");
        assert_eq!(device(&lvt, 0).param("dvt"), None);
        assert!(lvt.to_spice().contains("Cw0 A Y 1e-16"));
    }

    #[test]
    fn synthetic_rung_shifts_the_nearest_foundry_device() {
        let ladder = sample();
        let llvt = variant(&inverter(), &ladder, Flavour::Llvt, 0).unwrap();
        assert_eq!(device(&llvt, 0).model, "fatgate_nfet_01v8_lvt");
        assert_eq!(device(&llvt, 0).param("dvt"), Some("0.010000"));
        assert_eq!(device(&llvt, 1).model, "fatgate_pfet_01v8");
        assert_eq!(device(&llvt, 1).param("dvt"), Some("-0.010000"));
        let hsvt = variant(&inverter(), &ladder, Flavour::Hsvt, 0).unwrap();
        assert_eq!(device(&hsvt, 0).model, "fatgate_nfet_01v8");
        assert_eq!(device(&hsvt, 0).param("dvt"), Some("0.050000"));
        assert_eq!(device(&hsvt, 1).model, "fatgate_pfet_01v8_hvt");
        assert_eq!(device(&hsvt, 1).param("dvt"), Some("-0.050000"));
    }

    #[test]
    fn bias_lengthens_every_device() {
        let biased = variant(&inverter(), &sample(), Flavour::Hsvt, 10).unwrap();
        for index in 0..2 {
            let length = length_um(device(&biased, index).param("l").unwrap()).unwrap();
            assert!((length - 0.165).abs() < 1e-9);
        }
        assert_eq!(device(&biased, 0).param("w"), Some("0.65"));
    }

    #[test]
    fn only_shipped_devices_are_replaced() {
        let odd = parse_subckt(&INVERTER.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt "), "test", "inv").unwrap();
        let error = variant(&odd, &sample(), Flavour::Hsvt, 0).unwrap_err();
        assert!(error.0.contains("device X0 is sky130_fd_pr__nfet_01v8_lvt, where the shipped n device"), "{error}");
        let none = parse_subckt(".subckt empty A Y\nCw0 A Y 1e-16\n.ends empty\n", "test", "empty").unwrap();
        assert!(variant(&none, &sample(), Flavour::Svt, 0).unwrap_err().0.contains("no transistor"));
    }

    #[test]
    fn replacement_carries_its_parameters() {
        let fitted = Replacement { model: "fatgate_pfet_01v8".into(), parameters: vec![("dvt".into(), "-0.343200".into()), ("mu".into(), "1.377000".into())] };
        let cell = replaced(&inverter(), &Replacement::kit("sky130_fd_pr__nfet_01v8"), &fitted, 4).unwrap();
        assert_eq!(device(&cell, 0).model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(device(&cell, 1).model, "fatgate_pfet_01v8");
        assert_eq!(device(&cell, 1).param("mu"), Some("1.377000"));
        assert_eq!(device(&cell, 1).param("l"), Some("0.156000"));
    }
}
