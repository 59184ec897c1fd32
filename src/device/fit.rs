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

pub const NEWTON_ITERATIONS: usize = 12;
pub const CURRENT_TOLERANCE: f64 = 1e-3;
pub const DVT_DIFFERENCE: f64 = 2e-3;
pub const MU_DIFFERENCE: f64 = 1e-2;
pub const DVT_STEP_LIMIT: f64 = 0.1;
pub const MU_RANGE: [f64; 2] = [0.5, 2.0];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step {
    pub dvt: f64,
    pub mu: f64,
}

impl Step {
    pub const NONE: Step = Step { dvt: 0.0, mu: 1.0 };
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Solution {
    pub step: Step,
    pub iterations: usize,
    pub errors: Errors,
}

pub fn converged(errors: &Errors) -> bool {
    [errors.on, errors.off].iter().all(|error| (error.exp() - 1.0).abs() < CURRENT_TOLERANCE)
}

fn describe(errors: &Errors, step: Step) -> String {
    format!(
        "Ion error {:+.4}%, Ioff error {:+.4}% at dvt {:.6} V, mu {:.6}",
        100.0 * errors.on.exp_m1(),
        100.0 * errors.off.exp_m1(),
        step.dvt,
        step.mu
    )
}

// solves both logarithmic errors for (dvt, mu) with a finite-difference Jacobian
pub fn newton(start: Step, mut errors: impl FnMut(Step) -> Result<Errors>) -> Result<Solution> {
    newton_within(start, NEWTON_ITERATIONS, &mut errors)
}

fn newton_within(start: Step, iterations: usize, errors: &mut impl FnMut(Step) -> Result<Errors>) -> Result<Solution> {
    let mut step = start;
    let mut at = errors(step)?;
    for iteration in 0..=iterations {
        if !at.on.is_finite() || !at.off.is_finite() {
            fail!("Newton iteration {iteration} found errors that are not finite: {}", describe(&at, step));
        }
        if converged(&at) {
            return Ok(Solution { step, iterations: iteration, errors: at });
        }
        if iteration == iterations {
            break;
        }

        // jacobian
        let by_dvt = errors(Step { dvt: step.dvt + DVT_DIFFERENCE, ..step })?;
        let by_mu = errors(Step { mu: step.mu + MU_DIFFERENCE, ..step })?;
        let (on_dvt, on_mu) = ((by_dvt.on - at.on) / DVT_DIFFERENCE, (by_mu.on - at.on) / MU_DIFFERENCE);
        let (off_dvt, off_mu) = ((by_dvt.off - at.off) / DVT_DIFFERENCE, (by_mu.off - at.off) / MU_DIFFERENCE);
        let determinant = on_dvt * off_mu - on_mu * off_dvt;
        if !(determinant.abs() > 0.0 && determinant.is_finite()) {
            fail!("Newton iteration {iteration} has a singular Jacobian (determinant {determinant:e}) with {}", describe(&at, step));
        }

        // guarded step
        let dvt_step = -(off_mu * at.on - on_mu * at.off) / determinant;
        let mu_step = -(-off_dvt * at.on + on_dvt * at.off) / determinant;
        step = Step {
            dvt: step.dvt + dvt_step.clamp(-DVT_STEP_LIMIT, DVT_STEP_LIMIT),
            mu: (step.mu + mu_step).clamp(MU_RANGE[0], MU_RANGE[1]),
        };
        at = errors(step)?;
    }
    fail!(
        "Newton iteration did not bring both currents within {}% in {iterations} iterations, last {}",
        100.0 * CURRENT_TOLERANCE,
        describe(&at, step)
    )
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

    // a made-up device whose off-current is steeper in dvt and flatter in mu than its on-current
    fn device(wanted: Step) -> impl FnMut(Step) -> Result<Errors> {
        let currents = |step: Step| (step.mu * (-step.dvt / 0.3).exp(), step.mu.powf(0.3) * (-step.dvt / 0.04).exp());
        let target = currents(wanted);
        move |step| {
            let (on, off) = currents(step);
            Ok(Errors { on: (on / target.0).ln(), off: (off / target.1).ln() })
        }
    }

    #[test]
    fn newton_recovers_a_known_step() {
        let wanted = Step { dvt: -0.343, mu: 1.377 };
        let mut calls = 0;
        let mut model = device(wanted);
        let solution = newton(Step { dvt: -0.299, mu: 1.0 }, |step| {
            calls += 1;
            model(step)
        })
        .unwrap();
        println!("{solution:?} after {calls} evaluations");
        assert!(converged(&solution.errors));
        assert!(solution.iterations >= 1 && solution.iterations <= NEWTON_ITERATIONS);
        assert_eq!(calls, 1 + 3 * solution.iterations);
        assert!((solution.step.dvt - wanted.dvt).abs() < 1e-3 && (solution.step.mu - wanted.mu).abs() < 1e-2, "{solution:?}");
    }

    #[test]
    fn newton_at_the_answer_takes_no_step() {
        let wanted = Step { dvt: -0.1, mu: 1.1 };
        let solution = newton(wanted, device(wanted)).unwrap();
        assert_eq!(solution.iterations, 0);
        assert_eq!(solution.step, wanted);
    }

    #[test]
    fn convergence_just_past_the_tolerance() {
        let just_in = (1.0 + 0.999 * CURRENT_TOLERANCE).ln();
        let just_out = (1.0 + 1.001 * CURRENT_TOLERANCE).ln();
        assert!(converged(&Errors { on: just_in, off: -just_in }));
        assert!(!converged(&Errors { on: just_out, off: 0.0 }));
        assert!(!converged(&Errors { on: 0.0, off: just_out }));
        assert!(!converged(&Errors { on: 0.0, off: (1.0 - 1.001 * CURRENT_TOLERANCE).ln() }));
        assert!(!converged(&Errors { on: f64::NAN, off: 0.0 }));
    }

    #[test]
    fn newton_out_of_reach_fails_with_its_last_errors() {
        // the answer lies at mu 3, past the guarded range
        let cause = newton(Step::NONE, device(Step { dvt: -0.1, mu: 3.0 })).unwrap_err();
        println!("{cause}");
        assert!(cause.0.contains("in 12 iterations"), "{cause}");
        assert!(cause.0.contains("Ion error") && cause.0.contains("Ioff error") && cause.0.contains("mu 2.000000"), "{cause}");

        // too few iterations for a far start
        let mut model = device(Step { dvt: -0.343, mu: 1.377 });
        let cause = newton_within(Step::NONE, 1, &mut model).unwrap_err();
        assert!(cause.0.contains("in 1 iterations, last Ion error"), "{cause}");
    }

    #[test]
    fn newton_fails_on_a_flat_or_broken_model() {
        let flat = newton(Step::NONE, |_| Ok(Errors { on: 0.1, off: 0.2 })).unwrap_err();
        assert!(flat.0.contains("singular Jacobian"), "{flat}");
        let broken = newton(Step::NONE, |step| Ok(Errors { on: if step.dvt > 0.0 { f64::NAN } else { 0.1 }, off: 0.1 * step.mu }));
        assert!(broken.is_err());
        let failed = newton(Step::NONE, |step| {
            if step.mu > 1.0 {
                crate::fail!("ngspice failed at mu {}", step.mu);
            }
            device(Step { dvt: -0.1, mu: 1.1 })(step)
        })
        .unwrap_err();
        assert!(failed.0.contains("ngspice failed"), "{failed}");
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
