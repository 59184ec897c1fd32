use crate::error::Result;
use crate::fail;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Flavour {
    Llvt,
    Lvt,
    Slvt,
    Svt,
    Hsvt,
    Hvt,
    Hhvt,
}

pub const LADDER: [Flavour; 7] =
    [Flavour::Llvt, Flavour::Lvt, Flavour::Slvt, Flavour::Svt, Flavour::Hsvt, Flavour::Hvt, Flavour::Hhvt];

impl Flavour {
    pub fn name(self) -> &'static str {
        match self {
            Flavour::Llvt => "llvt",
            Flavour::Lvt => "lvt",
            Flavour::Slvt => "slvt",
            Flavour::Svt => "svt",
            Flavour::Hsvt => "hsvt",
            Flavour::Hvt => "hvt",
            Flavour::Hhvt => "hhvt",
        }
    }

    pub fn parse(text: &str) -> Result<Flavour> {
        match LADDER.iter().find(|flavour| flavour.name() == text) {
            Some(flavour) => Ok(*flavour),
            None => fail!("unknown flavour '{text}'"),
        }
    }

    pub fn half_steps(self) -> i32 {
        match self {
            Flavour::Llvt => 3,
            Flavour::Lvt => 2,
            Flavour::Slvt => 1,
            Flavour::Svt => 0,
            Flavour::Hsvt => -1,
            Flavour::Hvt => -2,
            Flavour::Hhvt => -3,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Steps {
    pub n_lowering: f64,
    pub p_lowering: f64,
}

impl Steps {
    pub fn from_fits(n_shift: f64, p_shift: f64) -> Result<Steps> {
        // the n fit lowers nfet_01v8 toward nfet_01v8_lvt (negative dvt); the p fit raises
        // pfet_01v8 toward pfet_01v8_hvt, which for a p device is also a negative dvt
        if !(n_shift < 0.0) || !(p_shift < 0.0) {
            fail!("fitted shifts n {n_shift} V and p {p_shift} V must both be negative dvt");
        }
        Ok(Steps { n_lowering: -n_shift, p_lowering: -p_shift })
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shifts {
    pub n: f64,
    pub p: f64,
}

pub fn shifts(flavour: Flavour, steps: Steps) -> Shifts {
    let rung = flavour.half_steps() as f64;
    // adding zero turns the negative zero of the middle rung into a plain zero
    Shifts { n: -rung * steps.n_lowering / 2.0 + 0.0, p: rung * steps.p_lowering / 2.0 + 0.0 }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub flavour: Flavour,
    pub bias_pct: u32,
}

pub const BIASES: [u32; 5] = [0, 4, 6, 8, 10];

pub fn matrix() -> Vec<Corner> {
    LADDER.iter().flat_map(|flavour| BIASES.iter().map(|bias_pct| Corner { flavour: *flavour, bias_pct: *bias_pct })).collect()
}

impl Corner {
    pub fn name(&self) -> String {
        format!("tt_{}_b{:02}", self.flavour.name(), self.bias_pct)
    }

    pub fn parse(text: &str) -> Result<Corner> {
        let Some(rest) = text.strip_prefix("tt_") else {
            fail!("corner '{text}' does not start with tt_");
        };
        let Some((flavour, bias)) = rest.rsplit_once("_b") else {
            fail!("corner '{text}' has no _bBIAS");
        };
        let flavour = Flavour::parse(flavour)?;
        let bias_pct: u32 = match bias.parse() {
            Ok(value) if bias.len() == 2 => value,
            _ => fail!("corner '{text}' has a bad bias '{bias}'"),
        };
        if !BIASES.contains(&bias_pct) {
            fail!("corner '{text}' has bias {bias_pct}%, not one of {BIASES:?}");
        }
        Ok(Corner { flavour, bias_pct })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rungs_are_equally_spaced_and_centred() {
        let steps = Steps::from_fits(-0.1, -0.3).unwrap();
        let svt = shifts(Flavour::Svt, steps);
        assert_eq!(svt, Shifts { n: 0.0, p: 0.0 });
        assert!(svt.n.is_sign_positive() && svt.p.is_sign_positive());
        let lvt = shifts(Flavour::Lvt, steps);
        assert!((lvt.n + 0.1).abs() < 1e-12 && (lvt.p - 0.3).abs() < 1e-12);
        let hhvt = shifts(Flavour::Hhvt, steps);
        assert!((hhvt.n - 0.15).abs() < 1e-12 && (hhvt.p + 0.45).abs() < 1e-12);
        for pair in LADDER.windows(2) {
            let (a, b) = (shifts(pair[0], steps), shifts(pair[1], steps));
            assert!((b.n - a.n - 0.05).abs() < 1e-12);
            assert!((a.p - b.p - 0.15).abs() < 1e-12);
        }
    }

    #[test]
    fn fitted_shifts_of_the_wrong_sign_fail() {
        assert!(Steps::from_fits(0.1, -0.3).is_err());
        assert!(Steps::from_fits(-0.1, 0.3).is_err());
        assert!(Steps::from_fits(f64::NAN, -0.3).is_err());
    }

    #[test]
    fn corner_names() {
        let corner = Corner::parse("tt_lvt_b10").unwrap();
        assert_eq!(corner, Corner { flavour: Flavour::Lvt, bias_pct: 10 });
        assert_eq!(corner.name(), "tt_lvt_b10");
        assert_eq!(Corner::parse("tt_svt_b00").unwrap().name(), "tt_svt_b00");
        let names: Vec<String> = matrix().iter().map(Corner::name).collect();
        assert_eq!(names.len(), 35);
        assert_eq!(names[0], "tt_llvt_b00");
        assert_eq!(names[34], "tt_hhvt_b10");
        assert!(names.iter().all(|name| Corner::parse(name).is_ok()));
        for bad in ["ss_svt_b00", "tt_xvt_b00", "tt_svt_b5", "tt_svt_b05", "tt_svt", "tt_svt_bxx"] {
            assert!(Corner::parse(bad).is_err(), "{bad}");
        }
    }
}
