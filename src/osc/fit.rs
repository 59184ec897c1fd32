use nalgebra::{DMatrix, DVector};

use crate::error::Result;
use crate::fail;
use crate::osc::monotone::Monotone;

// the shifts of the model's rings, in mV of abs(Vth)
pub const FULL_GRID: [f64; 13] = [-60.0, -50.0, -40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0];
pub const CI_GRID: [f64; 5] = [-40.0, -20.0, 0.0, 20.0, 40.0];
pub const GRIDS: [&str; 2] = ["ci", "full"];

pub fn grid(name: &str) -> Result<&'static [f64]> {
    match name {
        "ci" => Ok(&CI_GRID),
        "full" => Ok(&FULL_GRID),
        other => fail!("unknown grid '{other}'; the grids are {}", GRIDS.join(" and ")),
    }
}

pub const ITERATIONS: usize = 50;
pub const HALVINGS: usize = 40;
pub const SETTLED_MV: f64 = 1e-6;

// ln f and ln I of one ring against the shift, each falling as abs(Vth) rises
#[derive(Debug, Clone, PartialEq)]
pub struct Curves {
    pub frequency: Monotone,
    pub current: Monotone,
}

impl Curves {
    // points of shift in mV, frequency and current
    pub fn new(points: &[(f64, f64, f64)]) -> Result<Curves> {
        for (shift, frequency, current) in points {
            if !(*frequency > 0.0 && *current > 0.0) {
                fail!("at {shift:+} mV the ring gives {frequency:e} Hz and {current:e} A, which are not both positive");
            }
        }
        for pair in points.windows(2) {
            let ((before, f0, i0), (after, f1, i1)) = (pair[0], pair[1]);
            if !(f1 < f0 && i1 < i0) {
                fail!("from {before:+} to {after:+} mV the ring goes from {f0:.6e} to {f1:.6e} Hz and from {i0:.6e} to {i1:.6e} A, where both must fall as abs(Vth) rises");
            }
        }
        let frequency: Vec<(f64, f64)> = points.iter().map(|(shift, frequency, _)| (*shift, frequency.ln())).collect();
        let current: Vec<(f64, f64)> = points.iter().map(|(shift, _, current)| (*shift, current.ln())).collect();
        Ok(Curves { frequency: Monotone::new(&frequency)?, current: Monotone::new(&current)? })
    }

    pub fn first(&self) -> f64 {
        self.frequency.first()
    }

    pub fn last(&self) -> f64 {
        self.frequency.last()
    }

    // ln f and ln I at a shift on the grid
    pub fn at(&self, shift: f64) -> Result<(f64, f64)> {
        Ok((self.frequency.value(shift)?, self.current.value(shift)?))
    }
}

// one measured ring against the model of its own cell, corner, stages, supply and temperature
pub struct Observation<'a> {
    pub frequency: f64,
    pub current: f64,
    pub curves: &'a Curves,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Solution {
    pub shift: f64,
    pub iterations: usize,
    // measured over model, less one, in f and in I for each observation
    pub residuals: Vec<(f64, f64)>,
    pub sum_of_squares: f64,
    // from the residuals and the slope of the model, where there are more residuals than one
    pub standard_error: Option<f64>,
}

fn residuals(observations: &[Observation], shift: f64) -> Result<DVector<f64>> {
    let mut values = Vec::with_capacity(2 * observations.len());
    for observation in observations {
        let (frequency, current) = observation.curves.at(shift)?;
        values.push(observation.frequency.ln() - frequency);
        values.push(observation.current.ln() - current);
    }
    Ok(DVector::from_vec(values))
}

fn jacobian(observations: &[Observation], shift: f64) -> Result<DMatrix<f64>> {
    let mut values = Vec::with_capacity(2 * observations.len());
    for observation in observations {
        values.push(-observation.curves.frequency.slope(shift)?);
        values.push(-observation.curves.current.slope(shift)?);
    }
    Ok(DMatrix::from_column_slice(values.len(), 1, &values))
}

// the grid that every observation's curves share
fn shared_grid(observations: &[Observation]) -> Result<Vec<f64>> {
    let Some(first) = observations.first() else {
        fail!("no ring to fit");
    };
    let grid: Vec<f64> = first.curves.frequency.points().iter().map(|(shift, _)| *shift).collect();
    for observation in observations {
        let other: Vec<f64> = observation.curves.frequency.points().iter().map(|(shift, _)| *shift).collect();
        if other != grid {
            fail!("the rings' models stand on different grids, {grid:?} and {other:?}");
        }
        if !(observation.frequency > 0.0 && observation.current > 0.0) {
            fail!("a measured frequency of {:e} Hz and current of {:e} A are not both positive", observation.frequency, observation.current);
        }
    }
    Ok(grid)
}

// Gauss-Newton from the best grid point, each step halved until the sum of squares falls
// and kept on the grid. A fit that settles at an end with the sum still falling outward is
// refused, because its shift lies past the grid and the curves are not extrapolated.
pub fn solve(observations: &[Observation]) -> Result<Solution> {
    let grid = shared_grid(observations)?;
    let (low, high) = (grid[0], grid[grid.len() - 1]);
    let sum = |shift: f64| -> Result<f64> { Ok(residuals(observations, shift)?.norm_squared()) };

    let mut shift = low;
    let mut least = f64::INFINITY;
    for point in &grid {
        let value = sum(*point)?;
        if value < least {
            (shift, least) = (*point, value);
        }
    }

    let mut iterations = 0;
    loop {
        if iterations == ITERATIONS {
            fail!("the fit did not settle in {ITERATIONS} iterations, at {shift:+.4} mV");
        }
        iterations += 1;
        let (values, slopes) = (residuals(observations, shift)?, jacobian(observations, shift)?);
        let Ok(step) = slopes.clone().svd(true, true).solve(&(-&values), 1e-15) else {
            fail!("the least-squares step could not be solved at {shift:+.4} mV");
        };
        let mut step = step[0];
        if !step.is_finite() {
            fail!("the least-squares step at {shift:+.4} mV is not finite; the model's slope is {:?}", slopes.as_slice());
        }
        let mut trial = (shift + step).clamp(low, high);
        let mut value = sum(trial)?;
        let mut halvings = 0;
        while value > least && halvings < HALVINGS {
            step /= 2.0;
            trial = (shift + step).clamp(low, high);
            value = sum(trial)?;
            halvings += 1;
        }
        let moved = (trial - shift).abs();
        if value <= least {
            (shift, least) = (trial, value);
        }
        if moved < SETTLED_MV || halvings == HALVINGS {
            break;
        }
    }

    // the sum's slope at an end says whether the minimum lies past it
    let values = residuals(observations, shift)?;
    let slopes = jacobian(observations, shift)?;
    let gradient = 2.0 * (slopes.transpose() * &values)[0];
    if (shift == high && gradient < 0.0) || (shift == low && gradient > 0.0) {
        fail!(
            "the fit runs to the end of the grid at {shift:+} mV with the sum of squares still falling, so the shift lies outside the grid from {low:+} to {high:+} mV and is not extrapolated"
        );
    }

    let residuals: Vec<(f64, f64)> = values.as_slice().chunks(2).map(|pair| (pair[0].exp() - 1.0, pair[1].exp() - 1.0)).collect();
    let count = values.len();
    let normal = slopes.transpose() * &slopes;
    let standard_error = match normal.try_inverse() {
        Some(inverse) if count > 1 => Some((least / (count - 1) as f64 * inverse[(0, 0)]).sqrt()),
        _ => None,
    };
    Ok(Solution { shift, iterations, residuals, sum_of_squares: least, standard_error })
}

#[cfg(test)]
pub mod tests {
    use super::*;

    // ln f and ln I fall by about 1.1 and 1.4 per cent a mV, and bend, so that no two values agree
    pub fn model(frequency: f64, current: f64, shift: f64) -> (f64, f64) {
        (frequency * (-0.011 * shift - 2e-5 * shift * shift).exp(), current * (-0.014 * shift + 1.5e-5 * shift * shift).exp())
    }

    pub fn curves(grid: &[f64], frequency: f64, current: f64) -> Curves {
        let points: Vec<(f64, f64, f64)> = grid
            .iter()
            .map(|shift| {
                let (f, i) = model(frequency, current, *shift);
                (*shift, f, i)
            })
            .collect();
        Curves::new(&points).unwrap()
    }

    #[test]
    fn grids_are_named() {
        assert_eq!(grid("full").unwrap().len(), 13);
        assert_eq!(grid("ci").unwrap(), &[-40.0, -20.0, 0.0, 20.0, 40.0]);
        assert!(grid("half").is_err());
        assert!(FULL_GRID.windows(2).all(|pair| pair[1] - pair[0] == 10.0));
    }

    #[test]
    fn known_shifts_off_the_grid_are_recovered() {
        for grid in [&FULL_GRID[..], &CI_GRID[..]] {
            let inverter = curves(grid, 1.255e9, 4.13e-4);
            let mux = curves(grid, 4.43e8, 6.09e-5);
            for known in [17.0, -23.0, 0.3, 38.9, -39.5] {
                let (f1, i1) = model(1.255e9, 4.13e-4, known);
                let (f2, i2) = model(4.43e8, 6.09e-5, known);
                let observations = [Observation { frequency: f1, current: i1, curves: &inverter }, Observation { frequency: f2, current: i2, curves: &mux }];
                let solution = solve(&observations).unwrap();

                // the curves themselves are off the model between the grid points, by more on the coarse grid
                let bound = if grid.len() == 13 { 0.05 } else { 0.3 };
                assert!((solution.shift - known).abs() < bound, "{known}: {solution:?}");
                assert_eq!(solution.residuals.len(), 2);
                assert!(solution.standard_error.is_some());
            }
        }
    }

    #[test]
    fn residuals_are_measured_over_model_in_f_and_in_i() {
        let model_curves = curves(&FULL_GRID, 1e9, 1e-4);
        let (f, i) = model(1e9, 1e-4, 17.0);

        // a frequency 1% over a model at 17 mV and a current 2% under it pull the shift apart
        let solution = solve(&[Observation { frequency: f * 1.01, current: i * 0.98, curves: &model_curves }]).unwrap();
        let (frequency, current) = solution.residuals[0];
        assert!(frequency > 0.0 && current < 0.0, "{solution:?}");
        let total = frequency.ln_1p().powi(2) + current.ln_1p().powi(2);
        assert!((total - solution.sum_of_squares).abs() < 1e-15);
        let (fitted_f, fitted_i) = model_curves.at(solution.shift).unwrap();
        assert!((frequency - (f * 1.01 / fitted_f.exp() - 1.0)).abs() < 1e-12);
        assert!((current - (i * 0.98 / fitted_i.exp() - 1.0)).abs() < 1e-12);

        // the fitted shift lies between the shifts that f alone and I alone give
        let alone = |curve: &Monotone, target: f64| {
            let (mut low, mut high) = (curve.first(), curve.last());
            for _ in 0..60 {
                let middle = (low + high) / 2.0;
                if curve.value(middle).unwrap() > target { low = middle } else { high = middle }
            }
            low
        };
        let by_frequency = alone(&model_curves.frequency, (f * 1.01).ln());
        let by_current = alone(&model_curves.current, (i * 0.98).ln());
        assert!(by_frequency < 17.0 && by_current > 17.0, "{by_frequency} {by_current}");
        assert!(solution.shift > by_frequency && solution.shift < by_current, "{solution:?}");
    }

    #[test]
    fn a_shift_past_either_end_is_refused() {
        let model_curves = curves(&CI_GRID, 1e9, 1e-4);
        for known in [47.0, 40.5, -40.5, -55.0] {
            let (f, i) = model(1e9, 1e-4, known);
            let cause = solve(&[Observation { frequency: f, current: i, curves: &model_curves }]).unwrap_err();
            assert!(cause.0.contains("so the shift lies outside the grid from -40 to +40 mV and is not extrapolated"), "{known}: {cause}");
        }
        for known in [39.5, -39.5] {
            let (f, i) = model(1e9, 1e-4, known);
            assert!(solve(&[Observation { frequency: f, current: i, curves: &model_curves }]).is_ok(), "{known}");
        }
    }

    #[test]
    fn curves_that_do_not_fall_are_refused() {
        let points = [(-20.0, 1.0e9, 1.0e-4), (0.0, 0.9e9, 0.9e-4), (20.0, 0.8e9, 0.8e-4)];
        assert!(Curves::new(&points).is_ok());
        let mut rising = points;
        rising[2].1 = 0.95e9;
        assert!(Curves::new(&rising).unwrap_err().0.contains("from +0 to +20 mV the ring goes from 9.000000e8 to 9.500000e8 Hz"));
        let mut flat = points;
        flat[1].2 = 1.0e-4;
        assert!(Curves::new(&flat).unwrap_err().0.contains("where both must fall as abs(Vth) rises"));
        let mut negative = points;
        negative[0].2 = -1.0e-4;
        assert!(Curves::new(&negative).unwrap_err().0.contains("not both positive"));
    }

    #[test]
    fn observations_on_different_grids_or_none_are_refused() {
        let fine = curves(&FULL_GRID, 1e9, 1e-4);
        let coarse = curves(&CI_GRID, 1e9, 1e-4);
        let observations = [Observation { frequency: 1e9, current: 1e-4, curves: &fine }, Observation { frequency: 1e9, current: 1e-4, curves: &coarse }];
        assert!(solve(&observations).unwrap_err().0.contains("different grids"));
        assert_eq!(solve(&[]).unwrap_err().0, "no ring to fit");
        assert!(solve(&[Observation { frequency: 0.0, current: 1e-4, curves: &fine }]).is_err());
    }
}
