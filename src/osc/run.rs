use crate::cell::characterise::Run;
use crate::cell::measure::{self, Edge};
use crate::error::{Result, error};
use crate::fail;
use crate::osc::ring::net;
use crate::spice::pool::Session;

pub const DISCARDED: usize = 3;
pub const MEASURED: usize = 10;
pub const SPREAD: f64 = 0.01;

// the probe only sizes the run, and a ring that has not risen twice by its last doubling
// (64 ns) does not oscillate
pub const PROBE_STOP: f64 = 2e-9;
pub const PROBE_DOUBLINGS: usize = 5;
pub const PROBE_STEP: f64 = 2e-12;
pub const PROBE_EDGES: usize = 2;

// halving a 2 ps step moved the period of an 11-stage mux2i_1 ring by 0.01% in a probe,
// and a 5 ps step moved an inv_4 ring's by 0.4%
pub const LARGEST_STEP: f64 = 2e-12;
pub const STEPS_A_SLEW: f64 = 20.0;
pub const SPARE_PERIODS: f64 = 2.0;

pub const SUPPLIES: [&str; 2] = ["i(vvpwr)", "i(vvpb)"];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub low: f64,
    pub middle: f64,
    pub high: f64,
}

// a rising edge counts where the net has been below low, crosses middle and then reaches high,
// so that a ring stuck near the middle gives no edges from its numerical noise
pub fn rising_edges(time: &[f64], wave: &[f64], levels: Levels) -> Result<Vec<f64>> {
    if time.len() != wave.len() || time.len() < 2 {
        fail!("a waveform of {} samples against {} time points", wave.len(), time.len());
    }
    if !(levels.low < levels.middle && levels.middle < levels.high) {
        fail!("levels {} V, {} V and {} V do not rise", levels.low, levels.middle, levels.high);
    }
    let mut edges = Vec::new();
    let mut armed = false;
    let mut pending: Option<f64> = None;
    for index in 0..time.len() {
        let value = wave[index];
        if !(value.is_finite() && time[index].is_finite()) {
            fail!("sample {index} is not finite (t = {}, v = {value})", time[index]);
        }
        if value <= levels.low {
            armed = true;
            pending = None;
        }
        if armed && pending.is_none() && index > 0 && wave[index - 1] < levels.middle && value >= levels.middle {
            let (t0, t1, v0) = (time[index - 1], time[index], wave[index - 1]);
            pending = Some(t0 + (levels.middle - v0) / (value - v0) * (t1 - t0));
        }
        if let Some(at) = pending
            && value >= levels.high
        {
            edges.push(at);
            pending = None;
            armed = false;
        }
    }
    Ok(edges)
}

fn range(wave: &[f64]) -> (f64, f64) {
    wave.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub edges: Vec<f64>,
    pub periods: Vec<f64>,
    pub frequency: f64,
    pub current: f64,
    pub spread: f64,
    pub step: f64,
    pub stop: f64,
}

impl Figures {
    pub fn period(&self) -> f64 {
        1.0 / self.frequency
    }
}

// the largest period less the smallest, over their mean
pub fn spread(periods: &[f64]) -> Result<f64> {
    if periods.is_empty() || periods.iter().any(|period| !(*period > 0.0)) {
        fail!("periods {periods:?} are not all positive");
    }
    let mean = periods.iter().sum::<f64>() / periods.len() as f64;
    let (least, most) = range(periods);
    Ok((most - least) / mean)
}

pub struct Record<'a> {
    pub time: &'a [f64],
    pub nets: Vec<&'a [f64]>,
    pub supplies: Vec<&'a [f64]>,
}

// the ten periods after the first three, from rising edges at n0, and the mean current that
// the supplies deliver over them
pub fn measure(record: &Record, levels: Levels) -> Result<(Vec<f64>, Vec<f64>, f64)> {
    let Some(first) = record.nets.first() else {
        fail!("a ring without nets");
    };
    let time = record.time;
    let edges = rising_edges(time, first, levels)?;
    let wanted = DISCARDED + MEASURED + 1;
    if edges.len() < wanted {
        let (low, high) = range(first);
        fail!(
            "{} gave {} rising edges in {:.4} ns where {wanted} are needed, ranging from {low:.3} to {high:.3} V",
            net(0),
            edges.len(),
            time[time.len() - 1] * 1e9
        );
    }
    let (from, to) = (edges[DISCARDED], edges[DISCARDED + MEASURED]);
    let periods: Vec<f64> = edges[DISCARDED..=DISCARDED + MEASURED].windows(2).map(|pair| pair[1] - pair[0]).collect();
    let spread = spread(&periods)?;
    if spread > SPREAD {
        let (least, most) = range(&periods);
        fail!(
            "the {MEASURED} periods after the first {DISCARDED} spread by {:.3}% ({:.4} to {:.4} ns), more than {}%",
            spread * 100.0,
            least * 1e9,
            most * 1e9,
            SPREAD * 100.0
        );
    }

    // every net swings past both slew thresholds over the measured periods
    let start = time.partition_point(|t| *t < from);
    let end = time.partition_point(|t| *t <= to);
    for (index, wave) in record.nets.iter().enumerate() {
        if wave.len() != time.len() {
            fail!("{} has {} samples against {} time points", net(index), wave.len(), time.len());
        }
        let (low, high) = range(&wave[start..end]);
        if !(low < levels.low && high > levels.high) {
            fail!("{} ranged from {low:.3} to {high:.3} V over the measured periods, not past {:.3} and {:.3} V", net(index), levels.low, levels.high);
        }
    }

    let mut charge = 0.0;
    for supply in &record.supplies {
        charge += measure::charge(time, supply, from, to)?;
    }

    // a source's current is positive into its upper terminal, so a supply delivers -I
    let current = -charge / (to - from);
    if !(current > 0.0) {
        fail!("the supplies deliver {current:e} A over the measured periods");
    }
    Ok((edges, periods, current))
}

pub fn net_names(stages: usize) -> Vec<String> {
    (0..stages).map(|index| format!("v({})", net(index))).collect()
}

// the probe runs until n0 has risen twice, and its last period and fastest edge set the run
pub fn probe(session: &mut Session, levels: Levels, vdd: f64) -> Result<(f64, f64, f64)> {
    let first = format!("v({})", net(0));
    let (lower, upper) = (levels.low / vdd * 100.0, levels.high / vdd * 100.0);
    let mut stop = PROBE_STOP;
    for doubling in 0..=PROBE_DOUBLINGS {
        let run = Run::new(PROBE_STEP, stop)?;
        let vectors = run.take(session, &["time", &first])?;
        let (time, wave) = (vectors.get("time")?, vectors.get(&first)?);
        let edges = rising_edges(time, wave, levels)?;
        if edges.len() >= PROBE_EDGES {
            let (previous, last) = (edges[edges.len() - 2], edges[edges.len() - 1]);
            let rise = measure::slew(time, wave, vdd, Edge::Rise, lower, upper, previous)?;
            let fall = measure::slew(time, wave, vdd, Edge::Fall, lower, upper, previous)?;
            return Ok((edges[0], last - previous, rise.min(fall)));
        }
        if doubling == PROBE_DOUBLINGS {
            let (low, high) = range(wave);
            fail!("no oscillation: {first} rose {} times in {:.1} ns, ranging from {low:.3} to {high:.3} V", edges.len(), stop * 1e9);
        }
        stop *= 2.0;
    }
    unreachable!("the last doubling returns or fails")
}

pub fn step(slew: f64) -> f64 {
    LARGEST_STEP.min(slew / STEPS_A_SLEW)
}

pub fn stop(first: f64, period: f64) -> f64 {
    first + (DISCARDED as f64 + MEASURED as f64 + SPARE_PERIODS) * period
}

// a run that ends short of its edges, because the probe's period came out short, is run once
// more to the length that its own edges give
pub fn oscillate(session: &mut Session, deck: String, stages: usize, levels: Levels, vdd: f64) -> Result<Figures> {
    session.load(deck);
    let (first, period, slew) = probe(session, levels, vdd).map_err(|cause| error(format!("probe: {cause}")))?;
    let step = step(slew);
    let nets = net_names(stages);
    let mut names: Vec<&str> = vec!["time"];
    names.extend(nets.iter().map(String::as_str));
    names.extend(SUPPLIES);
    let mut length = stop(first, period);
    for attempt in 0..2 {
        let run = Run::new(step, length)?;
        let vectors = run.take(session, &names)?;
        let record = Record {
            time: vectors.get("time")?,
            nets: nets.iter().map(|name| vectors.get(name)).collect::<Result<_>>()?,
            supplies: SUPPLIES.iter().map(|name| vectors.get(name)).collect::<Result<_>>()?,
        };
        let edges = rising_edges(record.time, record.nets[0], levels)?;
        if attempt == 0 && edges.len() >= PROBE_EDGES && edges.len() < DISCARDED + MEASURED + 1 {
            length = stop(edges[0], (edges[edges.len() - 1] - edges[0]) / (edges.len() - 1) as f64);
            continue;
        }
        let (edges, periods, current) = measure(&record, levels)?;
        let window = edges[DISCARDED + MEASURED] - edges[DISCARDED];
        return Ok(Figures { spread: spread(&periods)?, frequency: MEASURED as f64 / window, edges, periods, current, step, stop: length });
    }
    unreachable!("the second attempt returns or fails")
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEVELS: Levels = Levels { low: 0.36, middle: 0.9, high: 1.44 };

    // rising through 0.9 V at 50 ps and after each interval, between 0 and 1.8 V
    fn edges_at(intervals: &[f64]) -> (Vec<f64>, Vec<f64>) {
        let mut time = vec![0.0];
        let mut wave = vec![0.0];
        let mut edge = 50e-12;
        for interval in intervals.iter().chain([&100e-12]) {
            time.extend([edge, edge + 0.25 * interval, edge + 0.75 * interval]);
            wave.extend([0.9, 1.8, 0.0]);
            edge += interval;
        }
        (time, wave)
    }

    #[test]
    fn rising_edges_need_both_levels() {
        let (time, wave) = edges_at(&[100e-12, 120e-12]);
        assert_eq!(rising_edges(&time, &wave, LEVELS).unwrap(), vec![50e-12, 150e-12, 270e-12]);

        // noise around the middle gives no edge
        let time: Vec<f64> = (0..1000).map(|index| index as f64 * 1e-12).collect();
        let noisy: Vec<f64> = (0..1000).map(|index| 0.9 + if index % 2 == 0 { 0.01 } else { -0.01 }).collect();
        assert!(rising_edges(&time, &noisy, LEVELS).unwrap().is_empty());

        // an edge that turns back before the upper level is dropped
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let wave = [0.0, 1.0, 0.2, 1.0, 1.5, 1.8];
        assert_eq!(rising_edges(&time, &wave, LEVELS).unwrap(), vec![2.0 + 0.7 / 0.8]);

        assert!(rising_edges(&time, &wave[..5], LEVELS).is_err());
        assert!(rising_edges(&time, &[0.0, f64::NAN, 0.0, 0.0, 0.0, 0.0], LEVELS).is_err());
        assert!(rising_edges(&time, &wave, Levels { low: 0.9, middle: 0.9, high: 1.44 }).is_err());
    }

    fn record<'a>(time: &'a [f64], wave: &'a [f64], supply: &'a [f64]) -> Record<'a> {
        Record { time, nets: vec![wave, wave], supplies: vec![supply] }
    }

    #[test]
    fn ten_periods_after_three_give_frequency_and_current() {
        let periods = [130e-12, 110e-12, 90e-12, 100e-12, 100e-12, 100.2e-12, 100e-12, 100e-12, 100e-12, 100e-12, 100e-12, 100e-12, 100e-12];
        let (time, wave) = edges_at(&periods);
        let supply: Vec<f64> = time.iter().map(|t| if *t < 380e-12 { -9e-3 } else { -2e-3 }).collect();
        let (edges, measured, current) = measure(&record(&time, &wave, &supply), LEVELS).unwrap();
        assert_eq!(edges.len(), 14);
        assert_eq!(measured.len(), 10);
        assert!((measured.iter().sum::<f64>() - 1000.2e-12).abs() < 1e-15);
        assert!((current - 2e-3).abs() < 1e-9, "{current}");
        assert!((spread(&measured).unwrap() - 0.2e-12 / 100.02e-12).abs() < 1e-6);
    }

    #[test]
    fn periods_that_spread_past_one_percent_fail() {
        let mut periods = [100e-12; 13];
        periods[8] = 100.99e-12;
        let (time, wave) = edges_at(&periods);
        let supply = vec![-1e-3; time.len()];
        assert!(measure(&record(&time, &wave, &supply), LEVELS).is_ok());
        periods[8] = 101.02e-12;
        let (time, wave) = edges_at(&periods);
        let cause = measure(&record(&time, &wave, &supply), LEVELS).unwrap_err();
        assert!(cause.0.starts_with("the 10 periods after the first 3 spread by 1.0"), "{cause}");
        assert!(cause.0.contains("more than 1%"), "{cause}");

        // the discarded periods may differ
        let mut periods = [100e-12; 13];
        periods[0] = 150e-12;
        periods[2] = 90e-12;
        let (time, wave) = edges_at(&periods);
        assert!(measure(&record(&time, &wave, &supply), LEVELS).is_ok());
    }

    #[test]
    fn too_few_edges_and_a_stuck_net_fail_with_their_figures() {
        let (time, wave) = edges_at(&[100e-12; 12]);
        let supply = vec![-1e-3; time.len()];
        let cause = measure(&record(&time, &wave, &supply), LEVELS).unwrap_err();
        assert_eq!(cause.0, "n0 gave 13 rising edges in 1.3250 ns where 14 are needed, ranging from 0.000 to 1.800 V");

        let (time, wave) = edges_at(&[100e-12; 13]);
        let supply = vec![-1e-3; time.len()];
        let stuck = vec![0.9; time.len()];
        let record = Record { time: &time, nets: vec![&wave, &stuck], supplies: vec![&supply] };
        let cause = measure(&record, LEVELS).unwrap_err();
        assert!(cause.0.starts_with("n1 ranged from 0.900 to 0.900 V"), "{cause}");

        let upside = vec![1e-3; time.len()];
        let record = Record { time: &time, nets: vec![&wave], supplies: vec![&upside] };
        assert!(measure(&record, LEVELS).unwrap_err().0.contains("the supplies deliver"));
    }

    #[test]
    fn spread_needs_positive_periods() {
        assert_eq!(spread(&[1.0, 1.0]).unwrap(), 0.0);
        assert!((spread(&[0.99, 1.01]).unwrap() - 0.02).abs() < 1e-12);
        assert!((spread(&[1.01, 0.99]).unwrap() - 0.02).abs() < 1e-12);
        assert!(spread(&[]).is_err());
        assert!(spread(&[1.0, 0.0]).is_err());
    }

    #[test]
    fn steps_follow_the_slew_up_to_the_cap() {
        assert_eq!(step(100e-12), LARGEST_STEP);
        assert!((step(20e-12) - 1e-12).abs() < 1e-20);
    }
}
