use std::path::Path;

use crate::error::Result;
use crate::fail;

pub const VDD: f64 = 1.8;
pub const TEMP: f64 = 25.0;
pub const GMIN: f64 = 1e-15;
pub const GMIN_LOW: f64 = 1e-16;
pub const SLEW: f64 = 53.1329e-12;
pub const SLEW_SPAN: f64 = 0.6;
pub const LOAD: f64 = 5e-15;
pub const MAX_STEP: f64 = 0.2e-12;
pub const RISE_START: f64 = 50e-12;
pub const FALL_START: f64 = 600e-12;
pub const STOP: f64 = 1.2e-9;

pub const KIT_PREFIX: &str = "sky130_fd_pr__";
pub const PRODUCT_PREFIX: &str = "fatgate_";

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Channel {
    N,
    P,
}

pub fn base_name(device: &str) -> Result<&str> {
    match device.strip_prefix(KIT_PREFIX) {
        Some(base)
            if !base.is_empty() && base.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') =>
        {
            Ok(base)
        }
        _ => fail!("{device} is not a {KIT_PREFIX} device"),
    }
}

pub fn product_name(device: &str) -> Result<String> {
    Ok(format!("{PRODUCT_PREFIX}{}", base_name(device)?))
}

pub fn channel(device: &str) -> Result<Channel> {
    let base = base_name(device)?;
    if base.starts_with("nfet_") {
        Ok(Channel::N)
    } else if base.starts_with("pfet_") {
        Ok(Channel::P)
    } else {
        fail!("{device} is neither an nfet nor a pfet")
    }
}

// a kit name or a shifted copy's name
pub fn model_channel(model: &str) -> Result<Channel> {
    match model.strip_prefix(PRODUCT_PREFIX) {
        Some(base) => channel(&format!("{KIT_PREFIX}{base}")),
        None => channel(model),
    }
}

pub fn head(title: &str, preamble: &str, devices: &Path) -> String {
    format!(
        "* {title}\n{preamble}.include \"{}\"\n.temp {TEMP}\n.option gmin={GMIN:e}\n",
        devices.display()
    )
}

// a ramp corner is kept this many steps clear of the print grid
pub const GRID_MARGIN: f64 = 0.2;
pub const GRID_TRIES: usize = 40;

// starts are written in tenths of a femtosecond
pub const TIME_STEPS_PER_SECOND: f64 = 1e16;

pub fn grid_distance(time: f64, step: f64) -> f64 {
    let steps = time / step;
    (steps - steps.round()).abs()
}

// a ramp corner on a multiple of the print step stopped runs with "Timestep too small",
// so the start moves later by fortieths of a step until both corners lie clear of the grid
pub fn off_grid(earliest: f64, duration: f64, step: f64) -> Result<f64> {
    if !(step > 0.0 && duration > 0.0 && earliest >= 0.0) {
        fail!(
            "a ramp of {duration:e} s from {earliest:e} s on a step of {step:e} s cannot be placed"
        );
    }
    for tried in 0..=GRID_TRIES {
        let start = earliest + tried as f64 * step / GRID_TRIES as f64;
        let start = (start * TIME_STEPS_PER_SECOND).round() / TIME_STEPS_PER_SECOND;
        if grid_distance(start, step) >= GRID_MARGIN
            && grid_distance(start + duration, step) >= GRID_MARGIN
        {
            return Ok(start);
        }
    }
    fail!(
        "no start within a step of {earliest:e} s keeps a ramp of {duration:e} s off the grid of {step:e} s"
    )
}

// a run that takes this many points has cut its step far below the print step
pub const COUNT_MULTIPLE: usize = 4;
pub const COUNT_MARGIN: usize = 100;

pub fn count_limit(stop: f64, step: f64) -> Result<usize> {
    if !(stop.is_finite() && step.is_finite() && stop > 0.0 && step > 0.0) {
        fail!("no count limit for a run to {stop:e} s in steps of {step:e} s");
    }
    Ok(COUNT_MULTIPLE * (stop / step).round() as usize + COUNT_MARGIN)
}

pub fn tran(step: f64, stop: f64) -> Result<String> {
    Ok(format!(
        "stop after {}\ntran {step:e} {stop:e} 0 {step:e}\n",
        count_limit(stop, step)?
    ))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device<'a> {
    pub fitted: &'a str,
    pub real: &'a str,
    pub width_um: f64,
    pub length_um: f64,
    pub dvt: f64,
    pub mu: f64,
}

pub const DEVICE_VALUES: [&str; 6] = [
    "ion_fitted",
    "ioff_fitted",
    "ion_real",
    "ioff_real",
    "ioff_fitted_low",
    "ioff_real_low",
];

pub fn device_deck(preamble: &str, devices: &Path, device: &Device) -> Result<String> {
    let kind = channel(device.fitted)?;
    if kind != channel(device.real)? {
        fail!(
            "{} and {} are not of one channel type",
            device.fitted,
            device.real
        );
    }
    let fitted = product_name(device.fitted)?;
    let size = format!("w={} l={}", device.width_um, device.length_um);

    // source and body sit at their rail, the drain source carries the terminal current
    let (drain, source, on_gate, off_gate) = match kind {
        Channel::N => (format!("{VDD}"), "0", "rail", "0"),
        Channel::P => ("0".to_string(), "rail", "0", "rail"),
    };
    let mut text = head(
        &format!("verify fits: {fitted} against {}", device.real),
        preamble,
        devices,
    );
    text.push_str(&format!("vrail rail 0 {VDD}\n"));
    for (role, model, shift) in [
        (
            "fitted",
            fitted.as_str(),
            format!(" dvt={} mu={}", device.dvt, device.mu),
        ),
        ("real", device.real, String::new()),
    ] {
        for (state, gate) in [("on", on_gate), ("off", off_gate)] {
            text.push_str(&format!("vd_{role}_{state} d_{role}_{state} 0 {drain}\n"));
            text.push_str(&format!(
                "x{role}_{state} d_{role}_{state} {gate} {source} {source} {model} {size}{shift}\n"
            ));
        }
    }
    text.push_str(&format!(
        ".control\n\
         op\n\
         let ion_fitted = abs(i(vd_fitted_on))\n\
         let ioff_fitted = abs(i(vd_fitted_off))\n\
         let ion_real = abs(i(vd_real_on))\n\
         let ioff_real = abs(i(vd_real_off))\n\
         print ion_fitted ioff_fitted ion_real ioff_real\n\
         option gmin={GMIN_LOW:e}\n\
         op\n\
         let ioff_fitted_low = abs(i(vd_fitted_off))\n\
         let ioff_real_low = abs(i(vd_real_off))\n\
         print ioff_fitted_low ioff_real_low\n\
         .endc\n\
         .end\n"
    ));
    Ok(text)
}

pub const INVERTER_VALUES: [&str; 4] = ["rise_fitted", "fall_fitted", "rise_real", "fall_real"];

fn inverter_node(port: &str, role: &str) -> Result<String> {
    match port.to_ascii_uppercase().as_str() {
        "A" => Ok("a".to_string()),
        "Y" => Ok(format!("y_{role}")),
        "VPWR" | "VPB" => Ok("vpwr".to_string()),
        "VGND" | "VNB" => Ok("vgnd".to_string()),
        _ => fail!("inverter port {port} is none of A, Y, VPWR, VPB, VGND and VNB"),
    }
}

pub fn inverter_deck(
    preamble: &str,
    devices: &Path,
    ports: &[String],
    fitted: (&str, &str),
    real: (&str, &str),
) -> Result<String> {
    let full = SLEW / SLEW_SPAN;
    let half = VDD / 2.0;
    let rise_start = off_grid(RISE_START, full, MAX_STEP)?;
    let fall_start = off_grid(FALL_START, full, MAX_STEP)?;
    let mut text = head(
        "verify fits: inv_4 with fitted devices against real devices",
        preamble,
        devices,
    );
    text.push_str(".option klu reltol=1e-4 method=gear\n");
    text.push_str(fitted.1);
    text.push_str(real.1);
    text.push_str(&format!(
        "vpwr vpwr 0 {VDD}\n\
         vgnd vgnd 0 0\n\
         va a 0 pwl(0 0 {rise_start:e} 0 {:e} {VDD} {fall_start:e} {VDD} {:e} 0)\n",
        rise_start + full,
        fall_start + full
    ));
    for (role, name) in [("fitted", fitted.0), ("real", real.0)] {
        let nodes = ports
            .iter()
            .map(|port| inverter_node(port, role))
            .collect::<Result<Vec<String>>>()?;
        text.push_str(&format!(
            "x{role} {} {name}\nc{role} y_{role} 0 {LOAD:e}\n",
            nodes.join(" ")
        ));
    }
    text.push_str(".control\n");
    text.push_str(&tran(MAX_STEP, STOP)?);
    for role in ["fitted", "real"] {
        text.push_str(&format!(
            "meas tran fall_{role} trig v(a) val={half} rise=1 targ v(y_{role}) val={half} fall=1\n\
             meas tran rise_{role} trig v(a) val={half} fall=1 targ v(y_{role}) val={half} rise=1\n"
        ));
    }
    text.push_str("print rise_fitted fall_fitted rise_real fall_real\n.endc\n.end\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PREAMBLE: &str = ".param mismatch_factor=1\n.include \"models.spice\"\n";

    fn ports() -> Vec<String> {
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec()
    }

    fn device(fitted: &'static str, real: &'static str, dvt: f64) -> Device<'static> {
        Device {
            fitted,
            real,
            width_um: 1.0,
            length_um: 0.15,
            dvt,
            mu: 1.377,
        }
    }

    #[test]
    fn names() {
        assert_eq!(
            product_name("sky130_fd_pr__pfet_01v8_hvt").unwrap(),
            "fatgate_pfet_01v8_hvt"
        );
        assert_eq!(channel("sky130_fd_pr__nfet_01v8_lvt").unwrap(), Channel::N);
        assert_eq!(channel("sky130_fd_pr__pfet_01v8").unwrap(), Channel::P);
        for bad in [
            "nfet_01v8",
            "sky130_fd_pr__",
            "fatgate_nfet_01v8",
            "sky130_fd_pr__nfet 01v8",
        ] {
            assert!(product_name(bad).is_err(), "{bad}");
        }
        assert!(channel("sky130_fd_pr__res_generic_po").is_err());
    }

    #[test]
    fn every_deck_sets_temperature_and_gmin() {
        let product = Path::new("/build/verify/devices.spice");
        let decks = [
            device_deck(
                PREAMBLE,
                product,
                &device(
                    "sky130_fd_pr__nfet_01v8",
                    "sky130_fd_pr__nfet_01v8_lvt",
                    -0.1,
                ),
            )
            .unwrap(),
            inverter_deck(
                PREAMBLE,
                product,
                &ports(),
                ("a", ".subckt a\n.ends a\n"),
                ("b", ".subckt b\n.ends b\n"),
            )
            .unwrap(),
        ];
        for deck in decks {
            assert!(deck.starts_with("* verify fits: "), "{deck}");
            assert!(deck.contains("\n.param mismatch_factor=1\n.include \"models.spice\"\n"));
            assert!(deck.contains("\n.include \"/build/verify/devices.spice\"\n"));
            assert!(deck.contains("\n.temp 25\n.option gmin=1e-15\n"), "{deck}");
            assert!(!deck.contains(".lib "));
            assert!(deck.ends_with(".endc\n.end\n"));
        }
    }

    #[test]
    fn p_channel_sits_at_the_upper_rail() {
        let deck = device_deck(
            PREAMBLE,
            Path::new("p.spice"),
            &device(
                "sky130_fd_pr__pfet_01v8",
                "sky130_fd_pr__pfet_01v8_hvt",
                -0.298877,
            ),
        )
        .unwrap();
        assert!(deck.contains("\nvd_fitted_on d_fitted_on 0 0\nxfitted_on d_fitted_on 0 rail rail fatgate_pfet_01v8 w=1 l=0.15 dvt=-0.298877 mu=1.377\n"), "{deck}");
        assert!(deck.contains(
            "\nxfitted_off d_fitted_off rail rail rail fatgate_pfet_01v8 w=1 l=0.15 dvt=-0.298877 mu=1.377\n"
        ));
        assert!(deck.contains(
            "\nxreal_off d_real_off rail rail rail sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
        ));
        assert!(deck.contains("\noption gmin=1e-16\nop\n"));

        let deck = device_deck(
            PREAMBLE,
            Path::new("n.spice"),
            &device(
                "sky130_fd_pr__nfet_01v8",
                "sky130_fd_pr__nfet_01v8_lvt",
                -0.1,
            ),
        )
        .unwrap();
        assert!(deck.contains("\nvd_real_off d_real_off 0 1.8\nxreal_off d_real_off 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"), "{deck}");
        assert!(deck.contains(
            "\nxfitted_on d_fitted_on rail 0 0 fatgate_nfet_01v8 w=1 l=0.15 dvt=-0.1 mu=1.377\n"
        ));
    }

    #[test]
    fn ramp_start_moves_off_the_grid() {
        let ps = 1e-12;

        // clear of the grid already, so kept
        assert_eq!(off_grid(50.5e-12, 10e-12, ps).unwrap(), 50.5e-12);

        // on the grid, and a whole number of steps long
        let start = off_grid(50.0 * ps, 10.0 * ps, ps).unwrap();
        assert!(((start - 50.0 * ps) / ps - 0.2).abs() < 0.026, "{start:e}");

        // half a step long, so both corners need a quarter step
        let start = off_grid(50.0 * ps, 10.5 * ps, ps).unwrap();
        for corner in [start, start + 10.5 * ps] {
            assert!(
                grid_distance(corner, ps) >= GRID_MARGIN - 1e-9,
                "{corner:e}"
            );
        }
        assert!(start < 51.0 * ps);

        assert!(grid_distance(50.0 * ps, 0.2 * ps) < 1e-9);
        assert!((grid_distance(50.3 * ps, 0.2 * ps) - 0.5).abs() < 1e-9);
        for (earliest, duration, step) in [
            (0.0, 1.0, 0.0),
            (0.0, 0.0, 1.0),
            (-1.0, 1.0, 1.0),
            (f64::NAN, 1.0, 1.0),
        ] {
            assert!(off_grid(earliest, duration, step).is_err());
        }
        assert_eq!(model_channel("fatgate_pfet_01v8").unwrap(), Channel::P);
        assert_eq!(
            model_channel("sky130_fd_pr__nfet_01v8_lvt").unwrap(),
            Channel::N
        );
        assert!(model_channel("fatgate_res").is_err());
    }

    #[test]
    fn count_limit_is_a_multiple_of_the_expected_points() {
        assert_eq!(count_limit(1.2e-9, 0.2e-12).unwrap(), 4 * 6000 + 100);
        assert_eq!(count_limit(1.0004e-9, 1e-12).unwrap(), 4 * 1000 + 100);
        assert_eq!(count_limit(1.0006e-9, 1e-12).unwrap(), 4 * 1001 + 100);
        for (stop, step) in [
            (0.0, 1e-12),
            (1e-9, 0.0),
            (-1e-9, 1e-12),
            (f64::NAN, 1e-12),
            (1e-9, f64::INFINITY),
        ] {
            assert!(count_limit(stop, step).is_err(), "{stop:e} {step:e}");
        }
        assert_eq!(
            tran(1e-12, 1e-9).unwrap(),
            "stop after 4100\ntran 1e-12 1e-9 0 1e-12\n"
        );
        assert!(tran(0.0, 1e-9).is_err());
    }

    #[test]
    fn mixed_channels_fail() {
        let error = device_deck(
            PREAMBLE,
            Path::new("x.spice"),
            &device("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", 0.0),
        )
        .unwrap_err();
        assert!(error.0.contains("not of one channel type"), "{error}");
    }

    #[test]
    fn inverter_ramp_spans_the_slew() {
        let deck = inverter_deck(
            PREAMBLE,
            Path::new("x.spice"),
            &ports(),
            ("a", ""),
            ("b", ""),
        )
        .unwrap();
        assert!(deck.contains("\nva a 0 pwl(0 0 5.009e-11 0 1.3864483333333333e-10 1.8 6.0009e-10 1.8 6.886448333333334e-10 0)\n"), "{deck}");
        assert!(deck.contains("\n.option klu reltol=1e-4 method=gear\n"));
        assert!(
            deck.contains("\n.control\nstop after 24100\ntran 2e-13 1.2e-9 0 2e-13\n"),
            "{deck}"
        );
        assert!(
            deck.contains("\nxfitted a vgnd vgnd vpwr vpwr y_fitted a\ncfitted y_fitted 0 5e-15\n"),
            "{deck}"
        );
        assert!(deck.contains("\nxreal a vgnd vgnd vpwr vpwr y_real b\n"));

        let mut odd = ports();
        odd.push("KAPWR".to_string());
        let error =
            inverter_deck(PREAMBLE, Path::new("x.spice"), &odd, ("a", ""), ("b", "")).unwrap_err();
        assert!(error.0.contains("inverter port KAPWR"), "{error}");
        assert!(deck.contains(
            "meas tran rise_real trig v(a) val=0.9 fall=1 targ v(y_real) val=0.9 rise=1\n"
        ));
    }
}
