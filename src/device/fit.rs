use crate::error::Result;
use crate::fail;

pub const RESOLUTION: f64 = 1e-4;
pub const FIRST_STEP: f64 = 0.05;
pub const BRACKET_STEPS: usize = 8;
pub const BISECTIONS: usize = 40;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Errors {
    pub on: f64,
    pub off: f64,
}

impl Errors {
    pub fn worst(&self) -> f64 {
        self.on.abs().max(self.off.abs())
    }
}

pub fn bracket(mut residual: impl FnMut(f64) -> Result<f64>) -> Result<(f64, f64, f64, f64)> {
    let origin = residual(0.0)?;
    if origin == 0.0 {
        return Ok((0.0, 0.0, origin, origin));
    }
    let probe = residual(FIRST_STEP)?;
    if probe.is_nan() || origin.is_nan() {
        fail!("the residual is not a number near zero shift");
    }
    let rising = probe > origin;
    let direction = if (origin > 0.0) == rising { -1.0 } else { 1.0 };

    let mut near = (0.0, origin);
    let mut step = FIRST_STEP;
    for _ in 0..BRACKET_STEPS {
        let shift = direction * step;
        let value = if shift == FIRST_STEP { probe } else { residual(shift)? };
        if value.is_nan() {
            fail!("the residual is not a number at shift {shift} V");
        }
        if value == 0.0 || (value > 0.0) != (near.1 > 0.0) {
            let (low, high) = if near.0 < shift { (near, (shift, value)) } else { ((shift, value), near) };
            return Ok((low.0, high.0, low.1, high.1));
        }
        near = (shift, value);
        step *= 2.0;
    }
    fail!("no sign change of the residual within {} V of zero shift", FIRST_STEP * 2f64.powi(BRACKET_STEPS as i32 - 1))
}

pub fn root(mut residual: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let (mut low, mut high, mut at_low, _) = bracket(&mut residual)?;
    if low == high {
        return Ok(low);
    }
    for _ in 0..BISECTIONS {
        if high - low <= RESOLUTION {
            return Ok(0.5 * (low + high));
        }
        let middle = 0.5 * (low + high);
        let value = residual(middle)?;
        if value.is_nan() {
            fail!("the residual is not a number at shift {middle} V");
        }
        if value == 0.0 {
            return Ok(middle);
        }
        if (value > 0.0) == (at_low > 0.0) {
            low = middle;
            at_low = value;
        } else {
            high = middle;
        }
    }
    fail!("bisection did not reach {RESOLUTION} V in {BISECTIONS} steps")
}

pub fn minimax(mut errors: impl FnMut(f64) -> Result<Errors>) -> Result<f64> {
    // both logarithmic errors move the same way with the shift, so the larger of
    // the two is least where they are equal and opposite
    root(|shift| {
        let errors = errors(shift)?;
        Ok(errors.on + errors.off)
    })
}

pub fn on_only(mut errors: impl FnMut(f64) -> Result<Errors>) -> Result<f64> {
    root(|shift| Ok(errors(shift)?.on))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn linear(on_slope: f64, on_zero: f64, off_slope: f64, off_zero: f64) -> impl FnMut(f64) -> Result<Errors> {
        move |shift| Ok(Errors { on: on_slope * (shift - on_zero), off: off_slope * (shift - off_zero) })
    }

    #[test]
    fn minimax_balances_unequal_errors() {
        let shift = minimax(linear(-10.0, -0.10, -30.0, -0.12)).unwrap();
        let errors = linear(-10.0, -0.10, -30.0, -0.12)(shift).unwrap();
        assert!((errors.on + errors.off).abs() < 30.0 * RESOLUTION);
        assert!((shift - (-0.115)).abs() < RESOLUTION);
    }

    #[test]
    fn minimax_balances_unequal_errors_swapped() {
        let shift = minimax(linear(-30.0, -0.12, -10.0, -0.10)).unwrap();
        assert!((shift - (-0.115)).abs() < RESOLUTION);
    }

    #[test]
    fn minimax_beats_both_single_matches() {
        let mut model = linear(12.0, -0.228, 3.0, -0.40);
        let best = minimax(&mut model).unwrap();
        let at_best = model(best).unwrap().worst();
        assert!(at_best <= model(-0.228).unwrap().worst());
        assert!(at_best <= model(-0.40).unwrap().worst());
    }

    #[test]
    fn on_only_finds_its_zero() {
        let shift = on_only(linear(-10.0, -0.103, -25.0, -0.2)).unwrap();
        assert!((shift + 0.103).abs() < RESOLUTION);
    }

    #[test]
    fn resolution_is_met() {
        let mut calls = 0;
        let shift = root(|shift| {
            calls += 1;
            Ok(shift - 0.01234567)
        })
        .unwrap();
        assert!((shift - 0.01234567).abs() <= RESOLUTION / 2.0);
        assert!(calls < 20);
    }

    #[test]
    fn root_just_past_the_bracket_fails() {
        let reach = FIRST_STEP * 2f64.powi(BRACKET_STEPS as i32 - 1);
        assert!(root(|shift| Ok(shift - reach * 0.999)).is_ok());
        assert!(root(|shift| Ok(shift - reach * 1.001)).is_err());
    }

    #[test]
    fn failed_evaluation_fails_the_fit() {
        let outcome = minimax(|shift| {
            if shift < -0.04 {
                crate::fail!("ngspice failed at {shift}");
            }
            Ok(Errors { on: -10.0 * (shift + 0.1), off: -10.0 * (shift + 0.1) })
        });
        assert!(outcome.is_err());
        assert!(root(|_| Ok(f64::NAN)).is_err());
    }
}
