use crate::error::Result;
use crate::fail;

pub const CURRENT_PER_SQUARE: f64 = 100e-9;
pub const SWEEP_STEP: f64 = 1e-3;

// the sweep starts half a supply below zero, so that a device shifted until it
// conducts at zero gate voltage still shows its threshold
pub fn sweep(source: &str, vdd: f64) -> String {
    format!("dc {source} {} {vdd} {SWEEP_STEP}", -vdd / 2.0)
}

pub fn level(width: f64, length: f64) -> Result<f64> {
    if !(width > 0.0 && length > 0.0 && width.is_finite() && length.is_finite()) {
        fail!("threshold level of W {width} by L {length}: both must be positive and finite");
    }
    Ok(CURRENT_PER_SQUARE * width / length)
}

// the first rise of the current through the level, interpolated linearly in ln(current)
pub fn constant_current(gate: &[f64], current: &[f64], level: f64) -> Result<f64> {
    if gate.len() != current.len() {
        fail!("threshold sweep has {} gate points and {} currents", gate.len(), current.len());
    }
    if gate.len() < 2 {
        fail!("threshold sweep has {} points, at least two are needed", gate.len());
    }
    if !(level > 0.0 && level.is_finite()) {
        fail!("threshold level {level} A is not a positive current");
    }
    if let Some(bad) = gate.iter().position(|value| !value.is_finite()) {
        fail!("threshold sweep has gate voltage {} at point {bad}", gate[bad]);
    }
    if let Some(bad) = current.iter().position(|value| !(*value > 0.0 && value.is_finite())) {
        fail!("threshold sweep has current {} A at point {bad}, a positive magnitude was expected", current[bad]);
    }
    if let Some(bad) = gate.windows(2).position(|pair| !(pair[1] > pair[0])) {
        fail!("threshold sweep is not rising at point {}: {} V after {} V", bad + 1, gate[bad + 1], gate[bad]);
    }

    for index in 1..gate.len() {
        let (below, above) = (current[index - 1], current[index]);
        if below < level && above >= level {
            let fraction = (level.ln() - below.ln()) / (above.ln() - below.ln());
            return Ok(gate[index - 1] + fraction * (gate[index] - gate[index - 1]));
        }
    }
    fail!(
        "no crossing of {level:.4e} A between {:.4} V ({:.4e} A) and {:.4} V ({:.4e} A)",
        gate[0],
        current[0],
        gate[gate.len() - 1],
        current[current.len() - 1]
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    // a subthreshold current of 10 decades per volt above 1 pA at zero gate voltage
    fn exponential(gate: &[f64]) -> Vec<f64> {
        gate.iter().map(|volts| 1e-12 * 10f64.powf(10.0 * volts)).collect()
    }

    #[test]
    fn off_the_grid() {
        let gate = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5];
        let current = exponential(&gate);
        let found = constant_current(&gate, &current, 1e-12 * 10f64.powf(3.37)).unwrap();
        assert!((found - 0.337).abs() < 1e-12, "{found}");
    }

    #[test]
    fn in_the_last_interval() {
        let gate = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5];
        let current = exponential(&gate);
        let found = constant_current(&gate, &current, 1e-12 * 10f64.powf(4.93)).unwrap();
        assert!((found - 0.493).abs() < 1e-12, "{found}");
        let found = constant_current(&gate, &current, current[5]).unwrap();
        assert!((found - 0.5).abs() < 1e-12, "{found}");
    }

    #[test]
    fn level_is_per_square() {
        assert!((level(0.65, 0.15).unwrap() - 433.333e-9).abs() < 1e-12);
        assert!(level(0.0, 0.15).is_err());
        assert!(level(1.0, f64::NAN).is_err());
    }

    #[test]
    fn a_level_outside_the_sweep_fails() {
        let gate = [0.0, 0.1, 0.2];
        let current = exponential(&gate);
        let above = constant_current(&gate, &current, current[2] * 1.001).unwrap_err();
        assert!(above.0.contains("no crossing"), "{above}");
        let below = constant_current(&gate, &current, current[0] * 0.999).unwrap_err();
        assert!(below.0.contains("no crossing"), "{below}");
        assert!(constant_current(&gate, &current, current[0]).is_err());
    }

    #[test]
    fn the_first_rise_is_taken() {
        // drain leakage above the level at the start of the sweep falls away before the channel turns on
        let gate = [-0.2, -0.1, 0.0, 0.1, 0.2];
        let current = [2e-6, 5e-7, 1e-8, 1e-7, 1e-5];
        let found = constant_current(&gate, &current, 1e-6).unwrap();
        assert!((found - 0.15).abs() < 1e-12, "{found}");
    }

    #[test]
    fn garbled_sweeps_fail() {
        let gate = [0.0, 0.1, 0.2];
        let current = exponential(&gate);
        for (gate, current, reason) in [
            (&gate[..2], &current[..], "2 gate points and 3 currents"),
            (&gate[..1], &current[..1], "at least two"),
            (&[0.0, 0.2, 0.1][..], &current[..], "not rising at point 2"),
            (&[0.0, 0.1, 0.1][..], &current[..], "not rising at point 2"),
            (&[0.0, f64::NAN, 0.2][..], &current[..], "gate voltage NaN"),
            (&gate[..], &[1e-12, f64::NAN, 1e-9][..], "current NaN"),
            (&gate[..], &[1e-12, 0.0, 1e-9][..], "current 0 A"),
            (&gate[..], &[1e-12, -1e-10, 1e-9][..], "current -0.0000000001 A"),
        ] {
            let cause = constant_current(gate, current, 1e-10).unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
        assert!(constant_current(&gate, &current, 0.0).is_err());
        assert!(constant_current(&gate, &current, f64::NAN).is_err());
    }
}
