use crate::cell::measure::gmin_agree;
use crate::device::fit::{self, Errors};
use crate::error::Result;
use crate::fail;
use crate::spice::deck;
use crate::spice::pool::Session;

pub const TEMPLATE: &str = include_str!("../../decks/pair.sp");

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Conditions {
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub reference: String,
    pub target: String,
    pub width: f64,
    pub length: f64,
}

pub fn fitted_pairs() -> Vec<Pair> {
    vec![
        Pair {
            reference: "sky130_fd_pr__nfet_01v8".into(),
            target: "sky130_fd_pr__nfet_01v8_lvt".into(),
            width: 0.65,
            length: 0.15,
        },
        Pair {
            reference: "sky130_fd_pr__pfet_01v8".into(),
            target: "sky130_fd_pr__pfet_01v8_hvt".into(),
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

pub fn instance(subcircuit: &str, device: &str) -> String {
    format!("@m.{subcircuit}.m{device}[delvto]")
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Currents {
    pub on: f64,
    pub off: f64,
}

impl Currents {
    pub fn errors(&self, target: &Currents) -> Errors {
        Errors { on: (self.on / target.on).ln(), off: (self.off / target.off).ln() }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct PairFit {
    pub pair: Pair,
    pub kit_delvto: f64,
    pub target: Currents,
    pub unshifted: Currents,
    pub shift: f64,
    pub at_shift: Currents,
    pub shift_on: f64,
    pub at_shift_on: Currents,
    pub deep_shift: f64,
    pub at_deep_shift: Currents,
}

pub fn percent(value: f64, target: f64) -> f64 {
    100.0 * (value / target - 1.0)
}

pub fn threshold_change_mv(device: &str, shift: f64) -> Result<f64> {
    let change = 1000.0 * if is_p_channel(device)? { -shift } else { shift };
    Ok(change + 0.0)
}

pub fn deck(pair: &Pair, preamble: &str, conditions: Conditions) -> Result<String> {
    let p_channel = is_p_channel(&pair.reference)?;
    if p_channel != is_p_channel(&pair.target)? {
        fail!("{} and {} are of different channel types", pair.reference, pair.target);
    }
    let (drain, source, gate_on) = if p_channel { (0.0, conditions.vdd, 0.0) } else { (conditions.vdd, 0.0, conditions.vdd) };
    deck::fill(
        TEMPLATE,
        "decks/pair.sp",
        &[
            ("reference", pair.reference.clone()),
            ("target", pair.target.clone()),
            ("preamble", preamble.trim_end().to_string()),
            ("temp", conditions.temp.to_string()),
            ("width", pair.width.to_string()),
            ("length", pair.length.to_string()),
            ("drain", drain.to_string()),
            ("gate_on", gate_on.to_string()),
            ("source", source.to_string()),
        ],
    )
}

pub struct Bench<'a, 'b> {
    session: &'a mut Session<'b>,
    pair: Pair,
    p_channel: bool,
    vdd: f64,
    pub kit_delvto: f64,
}

fn drain_current(value: f64, p_channel: bool, what: &str) -> Result<f64> {
    // the branch current of the drain source is negative when it feeds an n-channel drain
    let magnitude = if p_channel { value } else { -value };
    if !(magnitude > 0.0) {
        fail!("{what} drain current {value} A has the wrong sense or is zero");
    }
    Ok(magnitude)
}

impl<'a, 'b> Bench<'a, 'b> {
    pub fn open(session: &'a mut Session<'b>, pair: &Pair, preamble: &str, conditions: Conditions) -> Result<Bench<'a, 'b>> {
        let p_channel = is_p_channel(&pair.reference)?;
        session.load(deck(pair, preamble, conditions)?);
        session.command("op");
        let delvto = instance("xshifted", &pair.reference);
        let vectors = session.take(&[&delvto])?;
        let kit_delvto = vectors.scalar(&delvto)?;
        Ok(Bench { session, pair: pair.clone(), p_channel, vdd: conditions.vdd, kit_delvto })
    }

    fn gate(&self, on: bool) -> f64 {
        match (on, self.p_channel) {
            (true, false) | (false, true) => self.vdd,
            _ => 0.0,
        }
    }

    fn currents(&mut self, source: &str) -> Result<Currents> {
        let name = format!("i({source})");
        self.session.command(format!("alter vg = {}", self.gate(true)));
        self.session.command("op");
        let on = self.session.take(&[&name])?.scalar(&name)?;

        self.session.command(format!("alter vg = {}", self.gate(false)));
        self.session.command("op");
        let off = self.session.take(&[&name])?.scalar(&name)?;
        self.session.command("option gmin=1e-16");
        self.session.command("op");
        let off_fine = self.session.take(&[&name])?.scalar(&name)?;
        self.session.command("option gmin=1e-15");

        let what = format!("{} ({source})", self.pair.reference);
        let off = drain_current(off, self.p_channel, &what)?;
        let off_fine = drain_current(off_fine, self.p_channel, &what)?;
        if !gmin_agree(off, off_fine) {
            fail!("{what} off-current {off:e} A at gmin 1e-15 and {off_fine:e} A at 1e-16 disagree");
        }
        Ok(Currents { on: drain_current(on, self.p_channel, &what)?, off })
    }

    pub fn target(&mut self) -> Result<Currents> {
        self.currents("vtarget")
    }

    pub fn shifted(&mut self, shift: f64) -> Result<Currents> {
        let delvto = instance("xshifted", &self.pair.reference);
        self.session.command(format!("alter {delvto} = {:.9}", self.kit_delvto + shift));
        self.currents("vshifted")
    }
}

pub const DEEP_SHIFT: f64 = 0.3;

pub fn fit_pair(session: &mut Session, pair: &Pair, preamble: &str, conditions: Conditions) -> Result<PairFit> {
    let mut bench = Bench::open(session, pair, preamble, conditions)?;
    let target = bench.target()?;
    let unshifted = bench.shifted(0.0)?;

    let shift = fit::minimax(|shift| Ok(bench.shifted(shift)?.errors(&target)))?;
    let shift_on = fit::on_only(|shift| Ok(bench.shifted(shift)?.errors(&target)))?;
    let at_shift = bench.shifted(shift)?;
    let at_shift_on = bench.shifted(shift_on)?;

    // a shift well past the fit toward a higher threshold shows the off-current
    // floor, the part of Ioff that no threshold shift moves
    let raise = if is_p_channel(&pair.reference)? { -1.0 } else { 1.0 };
    let deep_shift = shift + DEEP_SHIFT * raise;
    let at_deep_shift = bench.shifted(deep_shift)?;

    Ok(PairFit {
        pair: pair.clone(),
        kit_delvto: bench.kit_delvto,
        target,
        unshifted,
        shift,
        at_shift,
        shift_on,
        at_shift_on,
        deep_shift,
        at_deep_shift,
    })
}

impl PairFit {
    pub fn name(&self) -> &str {
        self.pair.target.rsplit("__").next().unwrap_or(&self.pair.target)
    }

    pub fn on_error_pct(&self) -> f64 {
        percent(self.at_shift.on, self.target.on)
    }

    pub fn off_error_pct(&self) -> f64 {
        percent(self.at_shift.off, self.target.off)
    }

    pub fn threshold_change_mv(&self) -> Result<f64> {
        threshold_change_mv(&self.pair.reference, self.shift)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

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
    fn deck_sets_rails_by_channel() {
        let pairs = fitted_pairs();
        let conditions = Conditions { vdd: 1.8, temp: 25.0 };
        let n = deck(&pairs[0], "* models", conditions).unwrap();
        assert!(n.contains("vshifted dshifted 0 1.8\n"));
        assert!(n.contains("vs s 0 0\n"));
        let p = deck(&pairs[1], "* models", conditions).unwrap();
        assert!(p.contains("vshifted dshifted 0 0\n"));
        assert!(p.contains("vs s 0 1.8\n"));
        let mixed = Pair { target: "sky130_fd_pr__pfet_01v8".into(), ..pairs[0].clone() };
        assert!(deck(&mixed, "", conditions).is_err());
    }

    #[test]
    fn lowering_sign_follows_channel() {
        let pairs = fitted_pairs();
        let currents = Currents { on: 1.0, off: 1.0 };
        let mut fit = PairFit {
            pair: pairs[0].clone(),
            kit_delvto: 0.0,
            target: currents,
            unshifted: currents,
            shift: -0.103,
            at_shift: currents,
            shift_on: -0.1,
            at_shift_on: currents,
            deep_shift: -0.4,
            at_deep_shift: currents,
        };
        assert!((fit.threshold_change_mv().unwrap() + 103.0).abs() < 1e-9);
        fit.pair = pairs[1].clone();
        fit.shift = -0.3;
        assert!((fit.threshold_change_mv().unwrap() - 300.0).abs() < 1e-9);
        let unshifted = threshold_change_mv("sky130_fd_pr__pfet_01v8_hvt", 0.0).unwrap();
        assert!(unshifted == 0.0 && unshifted.is_sign_positive());
    }
}
