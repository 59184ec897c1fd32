use crate::error::Result;
use crate::fail;

// the second-order slope at an end from its own interval and the next; where the two secants
// differ in sign it is held to three times the end's secant, as the interval's limit would
fn end_slope(widths: &[f64], secants: &[f64], end: usize, next: usize) -> f64 {
    if end == next {
        return secants[end];
    }
    let (width, beyond) = (widths[end], widths[next]);
    let slope = ((2.0 * width + beyond) * secants[end] - width * secants[next]) / (width + beyond);
    if slope * secants[end] <= 0.0 {
        0.0
    } else if secants[end] * secants[next] <= 0.0 && slope.abs() > 3.0 * secants[end].abs() {
        3.0 * secants[end]
    } else {
        slope
    }
}

// a cubic Hermite curve through every point, with the slopes limited after Fritsch and Carlson
// so that it rises or falls between two points as they do
#[derive(Debug, Clone, PartialEq)]
pub struct Monotone {
    points: Vec<(f64, f64)>,
    slopes: Vec<f64>,
}

impl Monotone {
    pub fn new(points: &[(f64, f64)]) -> Result<Monotone> {
        if points.len() < 2 {
            fail!("a curve needs at least 2 points, {} were given", points.len());
        }
        if let Some((x, y)) = points.iter().find(|(x, y)| !(x.is_finite() && y.is_finite())) {
            fail!("the point ({x}, {y}) is not finite");
        }
        if let Some(pair) = points.windows(2).find(|pair| !(pair[1].0 > pair[0].0)) {
            fail!("the points do not rise strictly in x: {} is followed by {}", pair[0].0, pair[1].0);
        }

        // secants, the mean of the two beside each inner point where they agree in sign, and
        // at each end the three-point slope, kept to the sign of the end's secant
        let secants: Vec<f64> = points.windows(2).map(|pair| (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0)).collect();
        let widths: Vec<f64> = points.windows(2).map(|pair| pair[1].0 - pair[0].0).collect();
        let last = secants.len() - 1;
        let mut slopes = Vec::with_capacity(points.len());
        slopes.push(end_slope(&widths, &secants, 0, last.min(1)));
        for pair in secants.windows(2) {
            slopes.push(if pair[0] * pair[1] > 0.0 { (pair[0] + pair[1]) / 2.0 } else { 0.0 });
        }
        slopes.push(end_slope(&widths, &secants, last, last.saturating_sub(1)));

        // each interval's two slopes are scaled onto the circle of radius 3 where they leave it
        for (index, secant) in secants.iter().enumerate() {
            if *secant == 0.0 {
                slopes[index] = 0.0;
                slopes[index + 1] = 0.0;
                continue;
            }
            let (alpha, beta) = (slopes[index] / secant, slopes[index + 1] / secant);
            let radius = alpha.hypot(beta);
            if radius > 3.0 {
                let tau = 3.0 / radius;
                slopes[index] = tau * alpha * secant;
                slopes[index + 1] = tau * beta * secant;
            }
        }
        Ok(Monotone { points: points.to_vec(), slopes })
    }

    pub fn first(&self) -> f64 {
        self.points[0].0
    }

    pub fn last(&self) -> f64 {
        self.points[self.points.len() - 1].0
    }

    pub fn points(&self) -> &[(f64, f64)] {
        &self.points
    }

    // the interval that holds x, the last one holding its right end; x off the curve is refused
    fn interval(&self, x: f64) -> Result<usize> {
        if !(x >= self.first() && x <= self.last()) {
            fail!("{x} lies outside the curve's points from {} to {}, and the curve is not extrapolated", self.first(), self.last());
        }
        let after = self.points.partition_point(|(point, _)| *point <= x);
        Ok(after.clamp(1, self.points.len() - 1) - 1)
    }

    pub fn value(&self, x: f64) -> Result<f64> {
        let index = self.interval(x)?;
        let ((x0, y0), (x1, y1)) = (self.points[index], self.points[index + 1]);
        let width = x1 - x0;
        let t = (x - x0) / width;
        let (t2, t3) = (t * t, t * t * t);
        Ok((2.0 * t3 - 3.0 * t2 + 1.0) * y0 + (t3 - 2.0 * t2 + t) * width * self.slopes[index] + (-2.0 * t3 + 3.0 * t2) * y1 + (t3 - t2) * width * self.slopes[index + 1])
    }

    pub fn slope(&self, x: f64) -> Result<f64> {
        let index = self.interval(x)?;
        let ((x0, y0), (x1, y1)) = (self.points[index], self.points[index + 1]);
        let width = x1 - x0;
        let t = (x - x0) / width;
        let t2 = t * t;
        Ok(((6.0 * t2 - 6.0 * t) * y0 + (-6.0 * t2 + 6.0 * t) * y1) / width + (3.0 * t2 - 4.0 * t + 1.0) * self.slopes[index] + (3.0 * t2 - 2.0 * t) * self.slopes[index + 1])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn curve(xs: &[f64], ys: &[f64]) -> Monotone {
        let points: Vec<(f64, f64)> = xs.iter().copied().zip(ys.iter().copied()).collect();
        Monotone::new(&points).unwrap()
    }

    fn grid() -> Vec<f64> {
        (-6..=6).map(|step| step as f64 * 10.0).collect()
    }

    #[test]
    fn a_straight_line_is_reproduced_off_the_points_and_in_the_last_interval() {
        let xs = grid();
        let ys: Vec<f64> = xs.iter().map(|x| 20.9 - 0.0123 * x).collect();
        let line = curve(&xs, &ys);
        for x in [-60.0, -57.0, -23.0, 0.0, 17.0, 50.0, 53.5, 59.999, 60.0] {
            assert!((line.value(x).unwrap() - (20.9 - 0.0123 * x)).abs() < 1e-12, "{x}");
            assert!((line.slope(x).unwrap() + 0.0123).abs() < 1e-12, "{x}");
        }
    }

    // secants 1, 2 and 0.5: the first end's slope is (3 x 1 - 2) / 2, the last end's (5 x 0.5 - 2 x 2) / 3
    // turns against its secant and is zero, and no interval leaves the circle
    #[test]
    fn values_off_the_points_match_a_hand_calculation() {
        let rising = curve(&[0.0, 1.0, 2.0, 4.0], &[0.0, 1.0, 3.0, 4.0]);
        assert_eq!(rising.slopes, vec![0.5, 1.5, 1.25, 0.0]);

        // t = 0.5 in the first interval: 0.125 x 0.5 + 0.5 x 1 - 0.125 x 1.5
        assert!((rising.value(0.5).unwrap() - 0.375).abs() < 1e-12);

        // t = 0.75 in the last interval, of width 2: 0.15625 x 3 + 0.046875 x 2 x 1.25 + 0.84375 x 4
        assert!((rising.value(3.5).unwrap() - 3.9609375).abs() < 1e-12, "{}", rising.value(3.5).unwrap());
        // and its slope there: (-1.125 x 3 + 1.125 x 4) / 2 - 0.3125 x 1.25
        assert!((rising.slope(3.5).unwrap() - 0.171875).abs() < 1e-12);

        // the same points falling give the mirrored values
        let falling = curve(&[0.0, 1.0, 2.0, 4.0], &[4.0, 3.0, 1.0, 0.0]);
        assert!((falling.value(0.5).unwrap() - (4.0 - 0.375)).abs() < 1e-12);
        assert!((falling.value(3.5).unwrap() - (4.0 - 3.9609375)).abs() < 1e-12);
        assert!((falling.slope(3.5).unwrap() + rising.slope(3.5).unwrap()).abs() < 1e-12);

        // two points make a straight line, and an end past a turn is held to three times its secant
        let two = curve(&[1.0, 3.0], &[5.0, 4.0]);
        assert_eq!(two.slopes, vec![-0.5, -0.5]);
        assert!((two.value(2.5).unwrap() - 4.25).abs() < 1e-12);
        assert_eq!(curve(&[0.0, 1.0, 2.0], &[0.0, 1.0, -5.0]).slopes[0], 3.0);
    }

    // secants 0.1, 2.9 and 0.1: both ends turn against their secants and are zero, and the
    // inner slopes of 1.5 leave the circle in both outer intervals and are scaled by 3 / 15
    #[test]
    fn steep_slopes_are_limited_and_the_curve_does_not_overshoot() {
        let step = curve(&[0.0, 1.0, 2.0, 3.0], &[0.0, 0.1, 3.0, 3.1]);
        let expected = [0.0, 0.3, 0.3, 0.0];
        for (slope, wanted) in step.slopes.iter().zip(expected) {
            assert!((slope - wanted).abs() < 1e-12, "{:?}", step.slopes);
        }
        assert!((step.value(2.5).unwrap() - (0.5 * 3.0 + 0.125 * 0.3 + 0.5 * 3.1)).abs() < 1e-12);

        let mut previous = f64::NEG_INFINITY;
        for index in 0..=3000 {
            let x = index as f64 / 1000.0;
            let value = step.value(x).unwrap();
            assert!(value >= previous, "falls at {x}");
            let interval = (x.floor() as usize).min(2);
            let (low, high) = (step.points[interval].1, step.points[interval + 1].1);
            assert!(value >= low - 1e-12 && value <= high + 1e-12, "{value} leaves {low} to {high} at {x}");
            previous = value;
        }
    }

    // a quadratic is exact with these slopes, so the curve carries an exponential term
    #[test]
    fn a_smooth_falling_curve_is_followed_and_halving_the_step_helps_at_least_fourfold() {
        let exact = |x: f64| 20.0 - x / 60.0 + 0.3 * (-x / 25.0).exp();
        let worst = |step: f64| -> f64 {
            let xs: Vec<f64> = (0..=(120.0 / step) as usize).map(|index| -60.0 + index as f64 * step).collect();
            let ys: Vec<f64> = xs.iter().map(|x| exact(*x)).collect();
            let smooth = curve(&xs, &ys);
            [-58.5, -23.0, -0.5, 17.0, 41.0, 55.0, 59.5].iter().map(|x| (smooth.value(*x).unwrap() - exact(*x)).abs()).fold(0.0, f64::max)
        };
        let (coarse, fine) = (worst(10.0), worst(5.0));
        assert!(coarse < 1e-2, "{coarse}");
        assert!(fine < coarse / 4.0, "{coarse} then {fine}");
    }

    #[test]
    fn a_flat_interval_stays_flat() {
        let shelf = curve(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.0, 1.0, 2.0]);
        for x in [1.0, 1.25, 1.5, 1.75, 2.0] {
            assert_eq!(shelf.value(x).unwrap(), 1.0);
        }
    }

    #[test]
    fn a_point_outside_the_curve_is_refused() {
        let xs = grid();
        let ys: Vec<f64> = xs.iter().map(|x| 21.0 - x / 70.0).collect();
        let falling = curve(&xs, &ys);
        assert!(falling.value(-60.0).is_ok() && falling.value(60.0).is_ok());
        for x in [-60.001, 60.001, 75.0, f64::NAN] {
            let cause = falling.value(x).unwrap_err();
            assert!(cause.0.contains("outside the curve's points from -60 to 60, and the curve is not extrapolated"), "{cause}");
            assert!(falling.slope(x).is_err());
        }
    }

    #[test]
    fn bad_points_are_refused() {
        assert!(Monotone::new(&[(0.0, 1.0)]).unwrap_err().0.contains("at least 2 points"));
        assert!(Monotone::new(&[(0.0, 1.0), (0.0, 2.0)]).unwrap_err().0.contains("do not rise strictly"));
        assert!(Monotone::new(&[(1.0, 1.0), (0.0, 2.0)]).unwrap_err().0.contains("1 is followed by 0"));
        assert!(Monotone::new(&[(0.0, 1.0), (1.0, f64::NAN)]).unwrap_err().0.contains("not finite"));
        assert!(Monotone::new(&[(0.0, 1.0), (f64::INFINITY, 2.0)]).is_err());
    }
}
