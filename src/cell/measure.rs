use crate::error::Result;
use crate::fail;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rising",
            Edge::Fall => "falling",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub name: String,
    pub volts: f64,
    pub amps: f64,
}

fn check_record(time: &[f64], wave: &[f64], what: &str) -> Result<()> {
    if time.len() != wave.len() {
        fail!("{} has {} samples against {} time points", what, wave.len(), time.len());
    }
    if time.len() < 2 {
        fail!("{} has {} samples, at least 2 are needed", what, time.len());
    }
    Ok(())
}

fn check_sample(time: &[f64], wave: &[f64], index: usize, what: &str) -> Result<()> {
    if !time[index].is_finite() || !wave[index].is_finite() {
        fail!("{} sample {} is not finite (t = {}, value = {})", what, index, time[index], wave[index]);
    }
    if index > 0 && time[index] < time[index - 1] {
        fail!("{} time goes back at sample {} ({} after {})", what, index, time[index], time[index - 1]);
    }
    Ok(())
}

pub fn crossing(time: &[f64], wave: &[f64], level: f64, edge: Edge, after: f64) -> Result<f64> {
    check_record(time, wave, "waveform")?;
    if !level.is_finite() || after.is_nan() {
        fail!("crossing of level {} after {} cannot be searched", level, after);
    }

    // skip the intervals that end before the search starts
    let first = time.iter().position(|&t| t >= after).unwrap_or(time.len()).max(1) - 1;
    check_sample(time, wave, first, "waveform")?;

    for index in first..time.len() - 1 {
        check_sample(time, wave, index + 1, "waveform")?;
        let (t0, t1) = (time[index], time[index + 1]);
        let (v0, v1) = (wave[index], wave[index + 1]);
        let crosses = match edge {
            Edge::Rise => v0 < level && v1 >= level,
            Edge::Fall => v0 > level && v1 <= level,
        };
        if !crosses {
            continue;
        }
        let at = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        if at >= after {
            return Ok(at);
        }
    }
    fail!(
        "no {} crossing of {} V at or after {} s (waveform ends at {} s)",
        edge.name(),
        level,
        after,
        time[time.len() - 1]
    )
}

fn check_percent(pct: f64, what: &str) -> Result<()> {
    if !(pct > 0.0 && pct < 100.0) {
        fail!("{} threshold {}% is not between 0 and 100%", what, pct);
    }
    Ok(())
}

fn check_vdd(vdd: f64) -> Result<()> {
    if !(vdd.is_finite() && vdd > 0.0) {
        fail!("supply {} V is not a positive voltage", vdd);
    }
    Ok(())
}

fn starting_level(vdd: f64, edge: Edge) -> f64 {
    match edge {
        Edge::Rise => 0.01 * vdd,
        Edge::Fall => 0.99 * vdd,
    }
}

pub fn delay(
    time: &[f64],
    input: &[f64],
    output: &[f64],
    vdd: f64,
    input_edge: Edge,
    output_edge: Edge,
    input_pct: f64,
    output_pct: f64,
) -> Result<f64> {
    check_vdd(vdd)?;
    check_percent(input_pct, "input")?;
    check_percent(output_pct, "output")?;
    check_record(time, output, "output")?;

    // search the output from where the input leaves its rail (1% of the swing),
    // so that an output crossing ahead of the input's own crossing still counts
    let departure = crossing(time, input, starting_level(vdd, input_edge), input_edge, time[0])?;
    let input_at = crossing(time, input, vdd * input_pct / 100.0, input_edge, departure)?;
    let output_at = crossing(time, output, vdd * output_pct / 100.0, output_edge, departure)?;
    Ok(output_at - input_at)
}

// the time at which a straight ramp between its two corners passes pct of the supply
pub fn ramp_crossing(start: f64, end: f64, edge: Edge, pct: f64) -> Result<f64> {
    check_percent(pct, "ramp")?;
    if !(start.is_finite() && end.is_finite() && end > start) {
        fail!("a ramp from {} to {} s does not move forward in time", start, end);
    }
    let fraction = match edge {
        Edge::Rise => pct / 100.0,
        Edge::Fall => 1.0 - pct / 100.0,
    };
    Ok(start + fraction * (end - start))
}

// the input crossings come from the ramp's corners, because a stopped run may end before
// the input reaches its own threshold when a light copy's output leads it
pub fn ramp_delay(
    time: &[f64],
    output: &[f64],
    vdd: f64,
    ramp: (f64, f64),
    input_edge: Edge,
    output_edge: Edge,
    input_pct: f64,
    output_pct: f64,
) -> Result<f64> {
    check_vdd(vdd)?;
    check_percent(output_pct, "output")?;
    check_record(time, output, "output")?;

    let (start, end) = ramp;
    let departure_pct = match input_edge {
        Edge::Rise => 1.0,
        Edge::Fall => 99.0,
    };
    let departure = ramp_crossing(start, end, input_edge, departure_pct)?;
    let input_at = ramp_crossing(start, end, input_edge, input_pct)?;
    let output_at = crossing(time, output, vdd * output_pct / 100.0, output_edge, departure)?;
    Ok(output_at - input_at)
}

pub fn slew(
    time: &[f64],
    output: &[f64],
    vdd: f64,
    edge: Edge,
    lower_pct: f64,
    upper_pct: f64,
    after: f64,
) -> Result<f64> {
    check_vdd(vdd)?;
    check_percent(lower_pct, "lower slew")?;
    check_percent(upper_pct, "upper slew")?;
    if lower_pct >= upper_pct {
        fail!("lower slew threshold {}% is not below the upper {}%", lower_pct, upper_pct);
    }

    let lower = vdd * lower_pct / 100.0;
    let upper = vdd * upper_pct / 100.0;
    match edge {
        Edge::Rise => {
            let start = crossing(time, output, lower, edge, after)?;
            let end = crossing(time, output, upper, edge, start)?;
            Ok(end - start)
        }
        Edge::Fall => {
            let start = crossing(time, output, upper, edge, after)?;
            let end = crossing(time, output, lower, edge, start)?;
            Ok(end - start)
        }
    }
}

fn interpolate(t0: f64, v0: f64, t1: f64, v1: f64, at: f64) -> f64 {
    if t1 == t0 { v0 } else { v0 + (v1 - v0) * (at - t0) / (t1 - t0) }
}

pub fn charge(time: &[f64], current: &[f64], from: f64, to: f64) -> Result<f64> {
    check_record(time, current, "current")?;
    if !(from.is_finite() && to.is_finite() && from < to) {
        fail!("charge window {} to {} s is empty or not finite", from, to);
    }
    let (start, end) = (time[0], time[time.len() - 1]);
    if !(from >= start && to <= end) {
        fail!("charge window {} to {} s lies outside the record {} to {} s", from, to, start, end);
    }

    let mut total = 0.0;
    check_sample(time, current, 0, "current")?;
    for index in 0..time.len() - 1 {
        let (t0, t1) = (time[index], time[index + 1]);
        if t0 >= to {
            break;
        }
        check_sample(time, current, index + 1, "current")?;
        if t1 <= from {
            continue;
        }
        let (i0, i1) = (current[index], current[index + 1]);
        let a = t0.max(from);
        let b = t1.min(to);
        total += (b - a) * (interpolate(t0, i0, t1, i1, a) + interpolate(t0, i0, t1, i1, b)) / 2.0;
    }
    Ok(total)
}

pub fn capacitance(time: &[f64], current: &[f64], from: f64, to: f64, swing: f64) -> Result<f64> {
    if !(swing.is_finite() && swing > 0.0) {
        fail!("voltage swing {} V is not positive", swing);
    }
    Ok(charge(time, current, from, to)?.abs() / swing)
}

pub fn leakage_power(sources: &[Source]) -> Result<f64> {
    if sources.is_empty() {
        fail!("leakage power needs at least one source");
    }
    let mut total = 0.0;
    for source in sources {
        if !source.volts.is_finite() || !source.amps.is_finite() {
            fail!("source {} reads {} V and {} A", source.name, source.volts, source.amps);
        }
        total -= source.volts * source.amps;
    }

    // a cell of passive devices cannot return power, so a negative sum is a broken run
    if total < 0.0 {
        fail!("sources {} deliver a negative total of {} W", names(sources), total);
    }
    Ok(total)
}

fn names(sources: &[Source]) -> String {
    sources.iter().map(|source| source.name.as_str()).collect::<Vec<_>>().join(", ")
}

pub const BALANCE_RELATIVE: f64 = 0.01;
pub const BALANCE_ABSOLUTE: f64 = 0.01e-12;

// the sources of one operating point are its only paths to ground, so their currents sum to zero
pub fn balance(state: &str, sources: &[Source]) -> Result<()> {
    let Some(first) = sources.first() else {
        fail!("{state}: no sources to balance");
    };
    let mut sum = 0.0;
    let mut largest = first;
    for source in sources {
        if !source.volts.is_finite() || !source.amps.is_finite() {
            fail!("{state}: source {} reads {} V and {} A", source.name, source.volts, source.amps);
        }
        sum += source.amps;
        if source.amps.abs() > largest.amps.abs() {
            largest = source;
        }
    }
    let bound = (BALANCE_RELATIVE * largest.amps.abs()).max(BALANCE_ABSOLUTE);
    if sum.abs() > bound {
        fail!(
            "{state}: source currents sum to {sum:.4e} A against a largest of {:.4e} A in {}, beyond {bound:.4e} A",
            largest.amps,
            largest.name
        );
    }
    Ok(())
}

pub const GMIN_RELATIVE: f64 = 0.01;
pub const GMIN_ABSOLUTE: f64 = 0.05e-12;

pub fn gmin_agree(first: f64, second: f64) -> bool {
    if !first.is_finite() || !second.is_finite() {
        return false;
    }
    let bound = (GMIN_RELATIVE * first.abs().max(second.abs())).max(GMIN_ABSOLUTE);
    (first - second).abs() <= bound
}

pub fn ramp(vdd: f64, slew: f64, lower_pct: f64, upper_pct: f64, start: f64, edge: Edge) -> Vec<(f64, f64)> {
    let full = slew / ((upper_pct - lower_pct) / 100.0);
    let (from, to) = match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    vec![(start, from), (start + full, to)]
}

fn greatest<T: Copy>(values: &[(T, f64)], what: &str) -> Result<(T, f64)> {
    let Some(&(mut key, mut value)) = values.first() else {
        fail!("no values to pick the {} from", what);
    };
    for (index, &(candidate, measured)) in values.iter().enumerate() {
        if !measured.is_finite() {
            fail!("value {} of {} is {}, so the {} cannot be picked", index + 1, values.len(), measured, what);
        }
        if measured > value {
            key = candidate;
            value = measured;
        }
    }
    Ok((key, value))
}

pub fn slowest<T: Copy>(values: &[(T, f64)]) -> Result<(T, f64)> {
    greatest(values, "slowest side state")
}

pub fn worst<T: Copy>(values: &[(T, f64)]) -> Result<(T, f64)> {
    greatest(values, "worst leakage state")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1e-30)
    }

    #[test]
    fn crossing_interpolates_between_samples() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let wave = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0];
        assert!(close(crossing(&time, &wave, 0.25, Edge::Rise, 0.0).unwrap(), 1.25));
        assert!(close(crossing(&time, &wave, 0.25, Edge::Fall, 0.0).unwrap(), 3.75));
        assert!(close(crossing(&time, &wave, 1.0, Edge::Rise, 0.0).unwrap(), 2.0));
    }

    #[test]
    fn crossing_starts_at_after() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let wave = [0.0, 1.0, 0.0, 1.0, 0.0, 1.0];
        assert!(close(crossing(&time, &wave, 0.5, Edge::Rise, 0.0).unwrap(), 0.5));
        assert!(close(crossing(&time, &wave, 0.5, Edge::Rise, 0.5).unwrap(), 0.5));
        assert!(close(crossing(&time, &wave, 0.5, Edge::Rise, 0.6).unwrap(), 2.5));
        assert!(close(crossing(&time, &wave, 0.5, Edge::Rise, 2.6).unwrap(), 4.5));
        assert!(crossing(&time, &wave, 0.5, Edge::Rise, 4.6).is_err());
    }

    #[test]
    fn crossing_past_the_end_fails() {
        let time = [0.0, 1.0, 2.0];
        let wave = [0.0, 0.5, 1.0];
        assert!(crossing(&time, &wave, 1.0, Edge::Rise, 0.0).is_ok());
        let error = crossing(&time, &wave, 1.0 + 1e-9, Edge::Rise, 0.0).unwrap_err();
        assert!(error.0.contains("no rising crossing"), "{}", error);
        assert!(crossing(&time, &wave, 0.5, Edge::Fall, 0.0).is_err());
    }

    #[test]
    fn crossing_refuses_bad_records() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let wave = [0.0, f64::NAN, 1.0, 1.0];
        let error = crossing(&time, &wave, 0.5, Edge::Rise, 0.0).unwrap_err();
        assert!(error.0.contains("sample 1"), "{}", error);
        let wave = [0.0, 1.0, f64::INFINITY, 1.0];
        assert!(crossing(&time, &wave, 0.5, Edge::Rise, 0.0).is_ok());
        assert!(crossing(&time, &wave, 1.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&time[..3], &wave, 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&time[..1], &wave[..1], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[1.0, 0.0], &[0.0, 1.0], 0.5, Edge::Rise, 0.0).is_err());
    }

    fn edges() -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=40).map(|step| step as f64 * 0.1e-9).collect();
        let input = time.iter().map(|&t| (1.8 * (t - 1e-9) / 1e-9).clamp(0.0, 1.8)).collect();
        let output = time.iter().map(|&t| 1.8 - (1.8 * (t - 1.5e-9) / 1e-9).clamp(0.0, 1.8)).collect();
        (time, input, output)
    }

    #[test]
    fn delay_of_shifted_ramps() {
        let (time, input, output) = edges();
        let measured = delay(&time, &input, &output, 1.8, Edge::Rise, Edge::Fall, 50.0, 50.0).unwrap();
        assert!(close(measured, 0.5e-9), "{}", measured);
        let measured = delay(&time, &input, &output, 1.8, Edge::Rise, Edge::Fall, 50.0, 80.0).unwrap();
        assert!(close(measured, 0.2e-9), "{}", measured);
    }

    #[test]
    fn delay_may_be_negative() {
        let (time, input, _) = edges();
        let output: Vec<f64> = time.iter().map(|&t| 1.8 - (1.8 * (t - 1.1e-9) / 0.2e-9).clamp(0.0, 1.8)).collect();
        let measured = delay(&time, &input, &output, 1.8, Edge::Rise, Edge::Fall, 50.0, 50.0).unwrap();
        assert!(close(measured, -0.3e-9), "{}", measured);
    }

    #[test]
    fn delay_without_output_edge_fails() {
        let (time, input, output) = edges();
        assert!(delay(&time, &input, &output, 1.8, Edge::Rise, Edge::Rise, 50.0, 50.0).is_err());
        assert!(delay(&time, &input, &output, 1.8, Edge::Fall, Edge::Fall, 50.0, 50.0).is_err());
        assert!(delay(&time, &input, &output[..10], 1.8, Edge::Rise, Edge::Fall, 50.0, 50.0).is_err());
    }

    #[test]
    fn ramp_crossings_of_both_edges() {
        let at = |edge, pct| ramp_crossing(1e-9, 2e-9, edge, pct).unwrap();
        assert!(close(at(Edge::Rise, 50.0), 1.5e-9));
        assert!(close(at(Edge::Fall, 50.0), 1.5e-9));
        assert!(close(at(Edge::Rise, 30.0), 1.3e-9));
        assert!(close(at(Edge::Fall, 30.0), 1.7e-9));
        assert!(close(at(Edge::Rise, 80.0), 1.8e-9));
        assert!(close(at(Edge::Fall, 80.0), 1.2e-9));
        assert!(close(at(Edge::Fall, 99.0), 1.01e-9));
    }

    #[test]
    fn ramp_crossing_refuses_bad_ramps() {
        assert!(ramp_crossing(1e-9, 2e-9, Edge::Rise, 0.0).is_err());
        assert!(ramp_crossing(1e-9, 2e-9, Edge::Rise, 100.0).is_err());
        assert!(ramp_crossing(1e-9, 2e-9, Edge::Rise, f64::NAN).is_err());
        assert!(ramp_crossing(2e-9, 2e-9, Edge::Rise, 50.0).is_err());
        assert!(ramp_crossing(2e-9, 1e-9, Edge::Fall, 50.0).is_err());
        assert!(ramp_crossing(f64::NAN, 1e-9, Edge::Fall, 50.0).is_err());
        assert!(ramp_crossing(0.0, f64::INFINITY, Edge::Fall, 50.0).is_err());
    }

    #[test]
    fn ramp_delay_agrees_with_the_sampled_input() {
        let (time, input, output) = edges();
        for (input_pct, output_pct) in [(50.0, 50.0), (30.0, 70.0), (65.0, 40.0)] {
            let sampled = delay(&time, &input, &output, 1.8, Edge::Rise, Edge::Fall, input_pct, output_pct).unwrap();
            let ramped = ramp_delay(&time, &output, 1.8, (1e-9, 2e-9), Edge::Rise, Edge::Fall, input_pct, output_pct).unwrap();
            assert!((sampled - ramped).abs() < 1e-21, "{sampled:e} against {ramped:e}");
        }

        // the output rises after a falling input at 2.5 ns
        let output: Vec<f64> = time.iter().map(|&t| (1.8 * (t - 2.7e-9) / 0.4e-9).clamp(0.0, 1.8)).collect();
        let measured = ramp_delay(&time, &output, 1.8, (2.5e-9, 3.5e-9), Edge::Fall, Edge::Rise, 40.0, 50.0).unwrap();
        assert!(close(measured, 2.9e-9 - 3.1e-9), "{measured:e}");
    }

    #[test]
    fn ramp_delay_may_be_negative_after_the_input_record_ends() {
        // the record stops at 1.3 ns, before the input's own 50% point
        let time: Vec<f64> = (0..=13).map(|step| step as f64 * 0.1e-9).collect();
        let output: Vec<f64> = time.iter().map(|&t| 1.8 - (1.8 * (t - 1.1e-9) / 0.2e-9).clamp(0.0, 1.8)).collect();
        let measured = ramp_delay(&time, &output, 1.8, (1e-9, 2e-9), Edge::Rise, Edge::Fall, 50.0, 50.0).unwrap();
        assert!(close(measured, -0.3e-9), "{measured:e}");
    }

    #[test]
    fn ramp_delay_without_output_edge_fails() {
        let (time, _, output) = edges();
        let ramp = (1e-9, 2e-9);
        assert!(ramp_delay(&time, &output, 1.8, ramp, Edge::Rise, Edge::Rise, 50.0, 50.0).is_err());
        assert!(ramp_delay(&time[..20], &output[..20], 1.8, ramp, Edge::Rise, Edge::Fall, 50.0, 50.0).is_err());
        assert!(ramp_delay(&time, &output[..10], 1.8, ramp, Edge::Rise, Edge::Fall, 50.0, 50.0).is_err());
        assert!(ramp_delay(&time, &output, 1.8, (2e-9, 1e-9), Edge::Rise, Edge::Fall, 50.0, 50.0).is_err());
        assert!(ramp_delay(&time, &output, 0.0, ramp, Edge::Rise, Edge::Fall, 50.0, 50.0).is_err());

        // an output that crossed before the input left its rail is not this edge
        let early: Vec<f64> = time.iter().map(|&t| 1.8 - (1.8 * (t - 0.5e-9) / 0.2e-9).clamp(0.0, 1.8)).collect();
        assert!(ramp_delay(&time, &early, 1.8, ramp, Edge::Rise, Edge::Fall, 50.0, 50.0).is_err());
    }

    #[test]
    fn slew_of_both_edges() {
        let (time, input, output) = edges();
        let rise = slew(&time, &input, 1.8, Edge::Rise, 20.0, 80.0, 0.0).unwrap();
        assert!(close(rise, 0.6e-9), "{}", rise);
        let fall = slew(&time, &output, 1.8, Edge::Fall, 20.0, 80.0, 0.0).unwrap();
        assert!(close(fall, 0.6e-9), "{}", fall);
        assert!(slew(&time, &output, 1.8, Edge::Rise, 20.0, 80.0, 0.0).is_err());
        assert!(slew(&time, &output, 1.8, Edge::Fall, 80.0, 20.0, 0.0).is_err());
        assert!(slew(&time, &output, 1.8, Edge::Fall, 20.0, 80.0, 2.5e-9).is_err());
    }

    #[test]
    fn ramp_gives_back_its_slew() {
        let points = ramp(1.8, 0.3e-9, 20.0, 80.0, 1e-9, Edge::Fall);
        assert_eq!(points.len(), 2);
        assert_eq!(points[0], (1e-9, 1.8));
        assert!(close(points[1].0, 1.5e-9) && points[1].1 == 0.0);

        let time: Vec<f64> = (0..=300).map(|step| step as f64 * 0.01e-9).collect();
        let wave: Vec<f64> = time
            .iter()
            .map(|&t| {
                let (t0, v0) = points[0];
                let (t1, v1) = points[1];
                v0 + (v1 - v0) * ((t - t0) / (t1 - t0)).clamp(0.0, 1.0)
            })
            .collect();
        let measured = slew(&time, &wave, 1.8, Edge::Fall, 20.0, 80.0, 0.0).unwrap();
        assert!((measured - 0.3e-9).abs() < 1e-21, "{}", measured);
    }

    #[test]
    fn charge_of_constant_current() {
        let time = [0.0, 0.3e-9, 0.6e-9, 1e-9];
        let current = [2e-6; 4];
        let measured = charge(&time, &current, 0.25e-9, 0.75e-9).unwrap();
        assert!(close(measured, 1e-15), "{}", measured);
        let farads = capacitance(&time, &[-2e-6; 4], 0.25e-9, 0.75e-9, 1.8).unwrap();
        assert!(close(farads, 1e-15 / 1.8), "{}", farads);
    }

    #[test]
    fn charge_interpolates_at_the_ends() {
        let time = [0.0, 1.0, 2.0];
        let current = [0.0, 1.0, 2.0];
        assert!(close(charge(&time, &current, 0.5, 1.5).unwrap(), 1.0));
        assert!(close(charge(&time, &current, 0.0, 2.0).unwrap(), 2.0));
    }

    #[test]
    fn charge_refuses_bad_windows() {
        let time = [0.0, 1.0, 2.0];
        let current = [1.0, 1.0, 1.0];
        assert!(charge(&time, &current, -0.1, 1.0).is_err());
        assert!(charge(&time, &current, 1.0, 2.1).is_err());
        assert!(charge(&time, &current, 1.0, 1.0).is_err());
        assert!(charge(&time, &[1.0, f64::NAN, 1.0], 0.5, 1.5).is_err());
        assert!(charge(&time, &current[..2], 0.5, 1.5).is_err());
        assert!(capacitance(&time, &current, 0.5, 1.5, 0.0).is_err());
    }

    fn source(name: &str, volts: f64, amps: f64) -> Source {
        Source { name: name.to_string(), volts, amps }
    }

    #[test]
    fn leakage_sums_all_sources() {
        let sources = [source("vpwr", 1.8, -1.5e-12), source("vpb", 1.8, -0.5e-12), source("vgnd", 0.0, 2e-12)];
        let power = leakage_power(&sources).unwrap();
        assert!(close(power, 3.6e-12), "{}", power);
    }

    #[test]
    fn leakage_refuses_bad_sources() {
        assert!(leakage_power(&[]).is_err());
        assert!(leakage_power(&[source("vpwr", 1.8, f64::NAN)]).is_err());
        assert!(leakage_power(&[source("vpwr", 1.8, 1e-12)]).is_err());
    }

    #[test]
    fn balanced_sources_pass() {
        let sources = [source("vvpwr_0", 1.8, -1.5e-12), source("vvpb_0", 1.8, -0.5e-12), source("vvgnd_0", 0.0, 2e-12), source("va_0", 0.0, 0.0)];
        assert!(balance("inv_4 at A", &sources).is_ok());
    }

    #[test]
    fn unbalanced_sources_fail_with_the_state_sum_and_largest() {
        let sources = [source("vvpb_1", 1.8, -1.511e-12), source("vvpwr_1", 1.8, -0.25e-12), source("vvgnd_1", 0.0, 0.2115e-12), source("vvnb_1", 0.0, 0.0467e-12)];
        let error = balance("xor2_1 at !A&B", &sources).unwrap_err();
        assert!(error.0.starts_with("xor2_1 at !A&B: source currents sum to -1.5028e-12 A against a largest of -1.5110e-12 A in vvpb_1"), "{error}");
    }

    #[test]
    fn balance_relative_limb() {
        // 1% of 10 pA is 0.1 pA
        let inside = [source("vvpwr", 1.8, -10e-12), source("vvgnd", 0.0, 9.901e-12)];
        let outside = [source("vvpwr", 1.8, -10e-12), source("vvgnd", 0.0, 9.899e-12)];
        assert!(balance("inside", &inside).is_ok());
        assert!(balance("outside", &outside).is_err());
        let positive = [source("vvgnd", 0.0, 10e-12), source("vvpwr", 1.8, -9.899e-12)];
        assert!(balance("outside", &positive).is_err());
    }

    #[test]
    fn balance_absolute_limb() {
        // 1% of 0.5 pA is 0.005 pA, under the 0.01 pA floor
        let inside = [source("vvpwr", 1.8, -0.5e-12), source("vvgnd", 0.0, 0.4901e-12)];
        let outside = [source("vvpwr", 1.8, -0.5e-12), source("vvgnd", 0.0, 0.4899e-12)];
        assert!(balance("inside", &inside).is_ok());
        assert!(balance("outside", &outside).is_err());
    }

    #[test]
    fn balance_names_the_largest_in_both_orders() {
        let small = source("vvpwr", 1.8, -1e-12);
        let large = source("vvpb", 1.8, -4e-12);
        for sources in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let error = balance("state", &sources).unwrap_err();
            assert!(error.0.contains("largest of -4.0000e-12 A in vvpb"), "{error}");
        }
    }

    #[test]
    fn balance_refuses_garbled_sources() {
        assert!(balance("state", &[]).is_err());
        assert!(balance("state", &[source("vvpwr", 1.8, f64::NAN), source("vvgnd", 0.0, 1e-12)]).is_err());
        assert!(balance("state", &[source("vvpwr", 1.8, -1e-12), source("vvgnd", 0.0, f64::INFINITY)]).is_err());
        assert!(balance("state", &[source("vvpwr", f64::NAN, 0.0), source("vvgnd", 0.0, 0.0)]).is_err());
    }

    #[test]
    fn gmin_limbs() {
        assert!(gmin_agree(100e-12, 100.99e-12));
        assert!(gmin_agree(100.99e-12, 100e-12));
        assert!(!gmin_agree(100e-12, 101.02e-12));
        assert!(!gmin_agree(101.02e-12, 100e-12));
        assert!(gmin_agree(1e-15, 0.049e-12));
        assert!(gmin_agree(0.049e-12, 1e-15));
        assert!(!gmin_agree(1e-15, 0.052e-12));
        assert!(!gmin_agree(0.052e-12, 1e-15));
        assert!(!gmin_agree(1e-12, f64::NAN));
    }

    #[test]
    fn greatest_in_both_orders() {
        assert_eq!(slowest(&[('a', 1.0), ('b', 2.0)]).unwrap(), ('b', 2.0));
        assert_eq!(slowest(&[('b', 2.0), ('a', 1.0)]).unwrap(), ('b', 2.0));
        assert_eq!(worst(&[(0u8, 3e-12), (1u8, 5e-12)]).unwrap(), (1, 5e-12));
        assert_eq!(worst(&[(1u8, 5e-12), (0u8, 3e-12)]).unwrap(), (1, 5e-12));
        assert!(slowest::<char>(&[]).is_err());
        assert!(worst(&[(0u8, 1.0), (1u8, f64::NAN)]).is_err());
    }
}
