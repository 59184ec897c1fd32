use std::path::Path;

use crate::cell::measure::gmin_agree;
use crate::device::fit::{self, Errors};
use crate::device::threshold;
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::devices::{KIT_PREFIX, shifted_name};
use crate::spice::deck;
use crate::spice::pool::Session;
use crate::spice::worker::Vectors;

pub use crate::device::fit::Step;

pub const TEMPLATE: &str = include_str!("../../decks/pair.sp");
pub const BIASES: [u32; 4] = [4, 6, 8, 10];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Conditions {
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub reference: String,
    pub target: String,
    pub target_step: Option<Step>,
    pub width: f64,
    pub length: f64,
}

pub fn fitted_pairs() -> Vec<Pair> {
    vec![
        Pair {
            reference: "sky130_fd_pr__nfet_01v8".into(),
            target: "sky130_fd_pr__nfet_01v8_lvt".into(),
            target_step: None,
            width: 0.65,
            length: 0.15,
        },
        Pair {
            reference: "sky130_fd_pr__pfet_01v8".into(),
            target: "sky130_fd_pr__pfet_01v8_hvt".into(),
            target_step: None,
            width: 1.0,
            length: 0.15,
        },
    ]
}

pub fn is_p_channel(device: &str) -> Result<bool> {
    let short = device.rsplit("__").next().unwrap_or(device);
    let short = short.strip_prefix("fatgate_").unwrap_or(short);
    if short.starts_with("pfet") {
        Ok(true)
    } else if short.starts_with("nfet") {
        Ok(false)
    } else {
        fail!("{device} is neither an nfet nor a pfet")
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub on: f64,
    pub off: f64,
    pub vth: f64,
}

impl Figures {
    pub fn errors(&self, target: &Figures) -> Errors {
        Errors { on: (self.on / target.on).ln(), off: (self.off / target.off).ln() }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Leakage {
    pub vds: f64,
    pub drain: f64,
    pub source: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BiasedFit {
    pub bias_pct: u32,
    pub target: Figures,
    pub fitted: Figures,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PairFit {
    pub pair: Pair,
    pub target: Figures,
    pub unshifted: Figures,
    pub proof: Step,
    pub at_proof: Figures,
    pub iterations: usize,
    pub study: f64,
    pub at_study: Figures,
    pub ion_only: f64,
    pub at_ion_only: Figures,
    pub target_leakage: Vec<Leakage>,
    pub proof_leakage: Vec<Leakage>,
    pub study_leakage: Vec<Leakage>,
    pub biased: Vec<BiasedFit>,
}

pub fn percent(value: f64, target: f64) -> f64 {
    100.0 * (value / target - 1.0)
}

pub fn threshold_change_mv(device: &str, shift: f64) -> Result<f64> {
    let change = 1000.0 * if is_p_channel(device)? { -shift } else { shift };
    Ok(change + 0.0)
}

// the first row is Ioff, the others show how the off-current falls with the drain voltage
pub fn leakage_vds(vdd: f64) -> [f64; 3] {
    [vdd, vdd / 2.0, 0.1]
}

pub fn deck(pair: &Pair, preamble: &str, devices: &Path, conditions: Conditions) -> Result<String> {
    let p_channel = is_p_channel(&pair.reference)?;
    if p_channel != is_p_channel(&pair.target)? {
        fail!("{} and {} are of different channel types", pair.reference, pair.target);
    }
    let target_call = match pair.target_step {
        None if pair.target.starts_with(KIT_PREFIX) => pair.target.clone(),
        None => fail!("target {} is not a {KIT_PREFIX} device", pair.target),
        Some(step) => format!("{} dvt={} mu={}", shifted_name(&pair.target)?, step.dvt, step.mu),
    };
    let vdd = conditions.vdd;
    let (rail, sense) = if p_channel { (vdd, -1.0) } else { (0.0, 1.0) };
    let drain = |vds: f64| if p_channel { vdd - vds } else { vds };
    let [first, second, third] = leakage_vds(vdd);
    deck::fill(
        TEMPLATE,
        "decks/pair.sp",
        &[
            ("reference", pair.reference.clone()),
            ("target", pair.target.clone()),
            ("preamble", preamble.trim_end().to_string()),
            ("devices", devices.display().to_string()),
            ("temp", conditions.temp.to_string()),
            ("length", pair.length.to_string()),
            ("vdd", vdd.to_string()),
            ("rail", rail.to_string()),
            ("sense", sense.to_string()),
            ("fitted", shifted_name(&pair.reference)?),
            ("target_call", target_call),
            ("width", pair.width.to_string()),
            ("drain_0", drain(first).to_string()),
            ("drain_1", drain(second).to_string()),
            ("drain_2", drain(third).to_string()),
        ],
    )
}

pub fn drain_current(value: f64, p_channel: bool, what: &str) -> Result<f64> {
    // the branch current of the drain source is negative when it feeds an n-channel drain
    let magnitude = if p_channel { value } else { -value };
    if !(magnitude > 0.0) {
        fail!("{what} drain current {value} A has the wrong sense or is zero");
    }
    Ok(magnitude)
}

pub fn off_current(coarse: f64, fine: f64, what: &str) -> Result<f64> {
    if !gmin_agree(coarse, fine) {
        fail!("{what} off-current {coarse:e} A at gmin 1e-15 and {fine:e} A at 1e-16 disagree");
    }
    Ok(coarse)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Copy {
    Fitted,
    Target,
}

impl Copy {
    fn name(self) -> &'static str {
        match self {
            Copy::Fitted => "fitted",
            Copy::Target => "target",
        }
    }
}

struct Point {
    on: f64,
    leakage: Vec<Leakage>,
}

struct Bench<'a, 'b> {
    session: &'a mut Session<'b>,
    pair: Pair,
    p_channel: bool,
    vdd: f64,
    step: Step,
    length: f64,
}

impl<'a, 'b> Bench<'a, 'b> {
    fn open(session: &'a mut Session<'b>, pair: &Pair, preamble: &str, devices: &Path, conditions: Conditions) -> Result<Bench<'a, 'b>> {
        let p_channel = is_p_channel(&pair.reference)?;
        session.load(deck(pair, preamble, devices, conditions)?);
        Ok(Bench { session, pair: pair.clone(), p_channel, vdd: conditions.vdd, step: Step::NONE, length: pair.length })
    }

    fn what(&self, copy: Copy) -> String {
        match copy {
            Copy::Fitted => format!("{} at dvt {} V, mu {}, L {} um", self.pair.reference, self.step.dvt, self.step.mu, self.length),
            Copy::Target => format!("target {} at L {} um", self.pair.target, self.length),
        }
    }

    // one reset for each new set of parameters, never for a repeated one
    fn set(&mut self, step: Step, length: f64) {
        if step == self.step && length == self.length {
            return;
        }
        self.session.command(format!("alterparam fit_dvt={:.9}", step.dvt));
        self.session.command(format!("alterparam fit_mu={:.9}", step.mu));
        self.session.command(format!("alterparam fit_l={:.9}", length));
        self.session.command("reset");
        self.step = step;
        self.length = length;
    }

    fn points(&mut self, copies: &[Copy], rows: usize) -> Result<Vec<Point>> {
        let mut names = Vec::new();
        let mut off_names = Vec::new();
        for copy in copies {
            names.push(format!("i(v{})", copy.name()));
            for row in 0..rows {
                off_names.push(format!("i(v{}_drain{row})", copy.name()));
                off_names.push(format!("i(v{}_source{row})", copy.name()));
            }
        }
        names.extend(off_names.iter().cloned());
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        let off_names: Vec<&str> = off_names.iter().map(String::as_str).collect();

        self.session.command("op");
        let coarse = self.session.take(&names)?;
        self.session.command("option gmin=1e-16");
        self.session.command("op");
        let fine = self.session.take(&off_names)?;
        self.session.command("option gmin=1e-15");

        let vds = leakage_vds(self.vdd);
        let mut points = Vec::new();
        for copy in copies {
            let what = self.what(*copy);
            let value = |vectors: &Vectors, name: String| vectors.scalar(&name);
            let on = drain_current(value(&coarse, format!("i(v{})", copy.name()))?, self.p_channel, &what)?;
            let mut leakage = Vec::new();
            for (row, vds) in vds.iter().enumerate().take(rows) {
                let drain = format!("i(v{}_drain{row})", copy.name());
                let source = format!("i(v{}_source{row})", copy.name());
                let at = format!("{what}, abs(Vds) {vds} V");
                let drain = off_current(
                    drain_current(value(&coarse, drain.clone())?, self.p_channel, &at)?,
                    drain_current(value(&fine, drain)?, self.p_channel, &at)?,
                    &format!("{at}, drain"),
                )?;
                let source = off_current(value(&coarse, source.clone())?.abs(), value(&fine, source)?.abs(), &format!("{at}, source"))?;
                leakage.push(Leakage { vds: *vds, drain, source });
            }
            points.push(Point { on, leakage });
        }
        Ok(points)
    }

    fn thresholds(&mut self, copies: &[Copy]) -> Result<Vec<f64>> {
        self.session.command(threshold::sweep("vsweep", self.vdd));
        let mut names = vec!["v(sweep)".to_string()];
        names.extend(copies.iter().map(|copy| format!("i(v{})", copy.name())));
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        let vectors = self.session.take(&names)?;
        let gate = vectors.get("v(sweep)")?;
        let level = threshold::level(self.pair.width, self.length)?;
        let mut found = Vec::new();
        for (copy, name) in copies.iter().zip(&names[1..]) {
            let what = self.what(*copy);
            let currents = vectors.get(name)?.iter().map(|value| drain_current(*value, self.p_channel, &what)).collect::<Result<Vec<f64>>>()?;
            let vth = threshold::constant_current(gate, &currents, level).map_err(|cause| error(format!("threshold of {what}: {cause}")))?;
            found.push(vth);
        }
        Ok(found)
    }

    fn errors(&mut self, step: Step, target: &Figures) -> Result<Errors> {
        self.set(step, self.pair.length);
        let point = self.points(&[Copy::Fitted], 1)?.remove(0);
        Ok(Errors { on: (point.on / target.on).ln(), off: (point.leakage[0].drain / target.off).ln() })
    }

    fn measure(&mut self, step: Step, length: f64, copies: &[Copy], rows: usize) -> Result<Vec<(Figures, Vec<Leakage>)>> {
        self.set(step, length);
        let points = self.points(copies, rows.max(1))?;
        let thresholds = self.thresholds(copies)?;
        Ok(points
            .into_iter()
            .zip(thresholds)
            .map(|(point, vth)| {
                let figures = Figures { on: point.on, off: point.leakage[0].drain, vth };
                let leakage = if rows == 0 { Vec::new() } else { point.leakage };
                (figures, leakage)
            })
            .collect())
    }
}

pub fn fit_pair(session: &mut Session, pair: &Pair, preamble: &str, devices: &Path, conditions: Conditions) -> Result<PairFit> {
    let mut bench = Bench::open(session, pair, preamble, devices, conditions)?;
    let rows = leakage_vds(conditions.vdd).len();

    // target and unshifted reference
    let mut both = bench.measure(Step::NONE, pair.length, &[Copy::Target, Copy::Fitted], rows)?.into_iter();
    let (target, target_leakage) = both.next().expect("target");
    let (unshifted, _) = both.next().expect("reference");

    // the study's fit and the shift that matches Ion alone
    let study = fit::minimax(|dvt| bench.errors(Step { dvt, mu: 1.0 }, &target))?;
    let ion_only = fit::on_only(|dvt| bench.errors(Step { dvt, mu: 1.0 }, &target))?;

    // the proof's fit
    let solution = fit::newton(Step { dvt: study, mu: 1.0 }, |step| bench.errors(step, &target))
        .map_err(|cause| error(format!("proof fit of {} to {}: {cause}", pair.reference, pair.target)))?;
    let proof = solution.step;

    let (at_proof, proof_leakage) = bench.measure(proof, pair.length, &[Copy::Fitted], rows)?.remove(0);
    let (at_study, study_leakage) = bench.measure(Step { dvt: study, mu: 1.0 }, pair.length, &[Copy::Fitted], rows)?.remove(0);
    let (at_ion_only, _) = bench.measure(Step { dvt: ion_only, mu: 1.0 }, pair.length, &[Copy::Fitted], 0)?.remove(0);

    // the proof's fit at longer gates
    let mut biased = Vec::new();
    for bias_pct in BIASES {
        let length = pair.length * (1.0 + f64::from(bias_pct) / 100.0);
        let mut both = bench.measure(proof, length, &[Copy::Target, Copy::Fitted], 0)?.into_iter();
        let (target, _) = both.next().expect("target");
        let (fitted, _) = both.next().expect("fitted");
        biased.push(BiasedFit { bias_pct, target, fitted });
    }

    Ok(PairFit {
        pair: pair.clone(),
        target,
        unshifted,
        proof,
        at_proof,
        iterations: solution.iterations,
        study,
        at_study,
        ion_only,
        at_ion_only,
        target_leakage,
        proof_leakage,
        study_leakage,
        biased,
    })
}

impl PairFit {
    pub fn name(&self) -> &str {
        self.pair.target.rsplit("__").next().unwrap_or(&self.pair.target)
    }

    pub fn study_change_mv(&self) -> Result<f64> {
        threshold_change_mv(&self.pair.reference, self.study)
    }

    pub fn proof_change_mv(&self) -> Result<f64> {
        threshold_change_mv(&self.pair.reference, self.proof.dvt)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn conditions() -> Conditions {
        Conditions { vdd: 1.8, temp: 25.0 }
    }

    #[test]
    fn channel_types() {
        assert!(!is_p_channel("sky130_fd_pr__nfet_01v8").unwrap());
        assert!(is_p_channel("sky130_fd_pr__pfet_01v8_hvt").unwrap());
        assert!(is_p_channel("fatgate_pfet_01v8").unwrap());
        assert!(is_p_channel("sky130_fd_pr__res_generic_po").is_err());
    }

    #[test]
    fn drain_sense() {
        assert_eq!(drain_current(-2e-4, false, "n").unwrap(), 2e-4);
        assert_eq!(drain_current(2e-4, true, "p").unwrap(), 2e-4);
        assert!(drain_current(2e-4, false, "n").is_err());
        assert!(drain_current(-2e-4, true, "p").is_err());
        assert!(drain_current(0.0, true, "p").is_err());
        assert!(drain_current(f64::NAN, true, "p").is_err());
    }

    #[test]
    fn off_currents_follow_the_gmin_rule() {
        assert_eq!(off_current(1.5e-12, 1.51e-12, "p").unwrap(), 1.5e-12);
        assert_eq!(off_current(1.51e-12, 1.5e-12, "p").unwrap(), 1.51e-12);
        let cause = off_current(100e-12, 101.02e-12, "nfet_01v8, drain").unwrap_err();
        assert!(cause.0.contains("nfet_01v8, drain off-current 1e-10 A at gmin 1e-15"), "{cause}");
        assert!(off_current(101.02e-12, 100e-12, "n").is_err());
        assert!(off_current(1e-12, f64::NAN, "n").is_err());
    }

    #[test]
    fn deck_sets_rails_by_channel() {
        let pairs = fitted_pairs();
        let devices = Path::new("/build/models/fatgate_devices.spice");
        let n = deck(&pairs[0], "* models", devices, conditions()).unwrap();
        assert!(n.contains(".include \"/build/models/fatgate_devices.spice\"\n"));
        assert!(n.contains(".param fit_dvt=0 fit_mu=1 fit_l=0.15\n"));
        assert!(n.contains("\nvrail rail 0 0\n"), "{n}");
        assert!(n.contains("\negate gate rail sweep 0 1\n"));
        assert!(n.contains("\nxfitted dfitted gate rail rail fatgate_nfet_01v8 w=0.65 l={fit_l} dvt={fit_dvt} mu={fit_mu}\n"));
        assert!(n.contains("\nvfitted dfitted 0 1.8\n"));
        assert!(n.contains("\nvfitted_drain1 dfitted_off1 0 0.9\n"));
        assert!(n.contains("\nvtarget_drain2 dtarget_off2 0 0.1\n"));
        assert!(n.contains("\nxtarget dtarget gate rail rail sky130_fd_pr__nfet_01v8_lvt w=0.65 l={fit_l}\n"));

        let p = deck(&pairs[1], "* models", devices, conditions()).unwrap();
        assert!(p.contains("\nvrail rail 0 1.8\n"));
        assert!(p.contains("\negate gate rail sweep 0 -1\n"));
        assert!(p.contains("\nvfitted dfitted 0 0\n"));
        assert!(p.contains("\nvfitted_drain1 dfitted_off1 0 0.9\n"));
        assert!(p.contains("\nvtarget_drain2 dtarget_off2 0 1.7\n"));
        assert!(p.contains("\nvtarget_source2 starget_off2 0 1.8\n"));

        let mixed = Pair { target: "sky130_fd_pr__pfet_01v8".into(), ..pairs[0].clone() };
        assert!(deck(&mixed, "", devices, conditions()).is_err());
        let foreign = Pair { target: "nfet_01v8_lvt".into(), ..pairs[0].clone() };
        assert!(deck(&foreign, "", devices, conditions()).is_err());
    }

    #[test]
    fn a_known_step_makes_a_copy_the_target() {
        let pair = Pair {
            target: "sky130_fd_pr__nfet_01v8".into(),
            target_step: Some(Step { dvt: -0.07, mu: 1.15 }),
            ..fitted_pairs()[0].clone()
        };
        let text = deck(&pair, "* models", Path::new("/d.spice"), conditions()).unwrap();
        assert!(text.contains("\nxtarget dtarget gate rail rail fatgate_nfet_01v8 dvt=-0.07 mu=1.15 w=0.65 l={fit_l}\n"), "{text}");
        assert!(text.contains("\nxtarget_off2 dtarget_off2 rail starget_off2 rail fatgate_nfet_01v8 dvt=-0.07 mu=1.15 w=0.65 l={fit_l}\n"));
    }

    #[test]
    fn leakage_rows() {
        assert_eq!(leakage_vds(1.8), [1.8, 0.9, 0.1]);
    }

    #[test]
    fn lowering_sign_follows_channel() {
        assert!((threshold_change_mv("sky130_fd_pr__nfet_01v8", -0.103).unwrap() + 103.0).abs() < 1e-9);
        assert!((threshold_change_mv("sky130_fd_pr__pfet_01v8", -0.3).unwrap() - 300.0).abs() < 1e-9);
        let unshifted = threshold_change_mv("sky130_fd_pr__pfet_01v8_hvt", 0.0).unwrap();
        assert!(unshifted == 0.0 && unshifted.is_sign_positive());
        assert!(threshold_change_mv("sky130_fd_pr__cap_mim_m3_1", 0.1).is_err());
    }

    #[test]
    fn errors_are_logarithmic() {
        let target = Figures { on: 2e-4, off: 1e-12, vth: 0.4 };
        let errors = Figures { on: 2e-4 * 1.1, off: 1e-12 / 1.1, vth: 0.5 }.errors(&target);
        assert!((errors.on - 1.1f64.ln()).abs() < 1e-12 && (errors.off + 1.1f64.ln()).abs() < 1e-12);
    }
}
