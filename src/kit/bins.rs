use std::path::PathBuf;

use crate::error::Result;
use crate::fail;
use crate::kit::models::{find_subckt, keyword, statements};

// ngspice takes a size within 1 nm of a bin's limit as inside it (in_range of its binning code),
// and of several bins that hold the size it takes the last one in the file
pub const EDGE_TOLERANCE_M: f64 = 1e-9;
pub const SCALE_M: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bin {
    pub index: u32,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Bins {
    pub device: String,
    pub model: String,
    pub bins: Vec<Bin>,
}

fn in_range(value: f64, min: f64, max: f64) -> bool {
    (value - min).abs() < EDGE_TOLERANCE_M || (value - max).abs() < EDGE_TOLERANCE_M || (min < value && value < max)
}

fn model_of(statement: &str, device: &str, origin: &str) -> Result<String> {
    let words: Vec<&str> = statement.split_whitespace().collect();
    match words.get(5) {
        Some(model) if !model.contains('=') => Ok(model.to_ascii_lowercase()),
        _ => fail!("{origin}: the transistor of {device} names no model: {statement}"),
    }
}

// `lmin = 8E-6` and `lmin=8E-6` alike
fn limits(statement: &str, origin: &str) -> Result<[f64; 4]> {
    let joined = statement.split('=').map(str::trim).collect::<Vec<_>>().join("=");
    let mut found: [Option<f64>; 4] = [None; 4];
    for token in joined.split_whitespace() {
        let Some((key, value)) = token.split_once('=') else { continue };
        let Some(slot) = ["lmin", "lmax", "wmin", "wmax"].iter().position(|name| key.eq_ignore_ascii_case(name)) else {
            continue;
        };
        if found[slot].is_some() {
            fail!("{origin}: {key} is given twice");
        }
        match value.parse::<f64>() {
            Ok(number) if number.is_finite() && number >= 0.0 => found[slot] = Some(number),
            _ => fail!("{origin}: {key} is \"{value}\", not a length in metres"),
        }
    }
    let mut values = [0.0; 4];
    for ((slot, value), name) in values.iter_mut().zip(found).zip(["lmin", "lmax", "wmin", "wmax"]) {
        let Some(value) = value else {
            fail!("{origin}: no {name}");
        };
        *slot = value;
    }
    if !(values[0] < values[1] && values[2] < values[3]) {
        fail!("{origin}: lmin {} to lmax {} and wmin {} to wmax {} are not ranges", values[0], values[1], values[2], values[3]);
    }
    Ok(values)
}

pub fn parse(text: &str, device: &str, origin: &str) -> Result<Bins> {
    let mut model: Option<String> = None;
    let mut bins = Vec::new();
    let all = statements(text, origin)?;
    for statement in &all {
        if keyword(&statement.text).starts_with('m') {
            if model.is_some() {
                fail!("{origin}:{}: {device} holds a second transistor", statement.line);
            }
            model = Some(model_of(&statement.text, device, &format!("{origin}:{}", statement.line))?);
        }
    }
    let Some(model) = model else {
        fail!("{origin}: {device} holds no transistor");
    };
    for statement in &all {
        if keyword(&statement.text) != ".model" {
            continue;
        }
        let place = format!("{origin}:{}", statement.line);
        let Some(name) = statement.text.split_whitespace().nth(1) else {
            fail!("{place}: .model without a name");
        };
        let Some((base, index)) = name.rsplit_once('.') else { continue };
        if !base.eq_ignore_ascii_case(&model) {
            continue;
        }
        let Ok(index) = index.parse::<u32>() else {
            fail!("{place}: bin {name} has no number");
        };
        if bins.iter().any(|bin: &Bin| bin.index == index) {
            fail!("{place}: bin {name} is defined twice");
        }
        let [lmin, lmax, wmin, wmax] = limits(&statement.text, &format!("{place}: {name}"))?;
        bins.push(Bin { index, lmin, lmax, wmin, wmax });
    }
    if bins.is_empty() {
        fail!("{origin}: {device} has no bins of {model}");
    }
    Ok(Bins { device: device.to_string(), model, bins })
}

pub fn read(files: &[PathBuf], device: &str) -> Result<Bins> {
    let subckt = find_subckt(files, device)?;
    parse(&subckt.text, device, &format!("{}:{}", subckt.file.display(), subckt.line))
}

impl Bins {
    pub fn choose(&self, length_um: f64, width_um: f64) -> Result<Bin> {
        let (length, width) = (length_um * SCALE_M, width_um * SCALE_M);
        match self.bins.iter().rev().find(|bin| in_range(length, bin.lmin, bin.lmax) && in_range(width, bin.wmin, bin.wmax)) {
            Some(bin) => Ok(*bin),
            None => fail!("{}: no bin of {} holds W {width_um} um by L {length_um} um", self.device, self.model),
        }
    }
}

// showmod prints the model of an instance inside a subcircuit as "model  x1:nshort_model.40"
pub fn read_back(output: &str, instance: &str) -> Result<(String, u32)> {
    let mut found = Vec::new();
    for line in output.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(position) = words.iter().position(|word| *word == "model") else { continue };
        let Some(name) = words.get(position + 1) else { continue };
        found.push(name.to_string());
    }
    let [name] = &found[..] else {
        fail!("showmod of {instance} printed {} model lines where one was expected:\n{output}", found.len());
    };
    let local = name.rsplit_once(':').map_or(name.as_str(), |(_, local)| local);
    let Some((model, index)) = local.rsplit_once('.') else {
        fail!("showmod of {instance} names model {name}, which has no bin number");
    };
    let Ok(index) = index.parse::<u32>() else {
        fail!("showmod of {instance} names model {name}, whose bin is not a number");
    };
    Ok((model.to_ascii_lowercase(), index))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::kit::models::read_section;

    const DEVICE: &str = ".subckt dev d g s b mult=1\n\
        .param l=1 w=1\n\
        Mdev d g s b edge_model l = {l} w = {w}\n\
        + delvto = 0\n\
        .model edge_model.1 nmos\n\
        + level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 1E-6\n\
        + wmax = 2E-6 vth0 = {0.5+x}\n\
        .model edge_model.2 nmos level=54 lmin=1.8E-7 lmax=2.5E-7 wmin=1E-6 wmax=2E-6\n\
        .model edge_model.3 nmos level=54 lmin=1.5E-7 lmax=1.8E-7 wmin=1E-6 wmax=2E-6\n\
        .model other_model.4 nmos level=54 lmin=1E-7 lmax=9E-6 wmin=1E-7 wmax=9E-6\n\
        .ends dev\n";

    fn bins() -> Bins {
        parse(DEVICE, "dev", "dev.spice").unwrap()
    }

    #[test]
    fn bins_are_read_in_file_order() {
        let bins = bins();
        assert_eq!(bins.model, "edge_model");
        assert_eq!(bins.bins.iter().map(|bin| bin.index).collect::<Vec<_>>(), [1, 2, 3]);
        assert_eq!(bins.bins[0], Bin { index: 1, lmin: 2.5e-7, lmax: 5e-7, wmin: 1e-6, wmax: 2e-6 });
    }

    #[test]
    fn inside_a_bin() {
        assert_eq!(bins().choose(0.21, 1.5).unwrap().index, 2);
        assert_eq!(bins().choose(0.4, 1.5).unwrap().index, 1);
    }

    #[test]
    fn one_nanometre_beyond_the_limits() {
        let bins = bins();
        assert_eq!(bins.choose(0.1809, 1.5).unwrap().index, 3);
        assert_eq!(bins.choose(0.1811, 1.5).unwrap().index, 2);
        assert_eq!(bins.choose(0.1491, 1.5).unwrap().index, 3);
        assert!(bins.choose(0.1489, 1.5).unwrap_err().0.contains("no bin of edge_model holds W 1.5 um by L 0.1489 um"));
        assert_eq!(bins.choose(0.3, 2.0009).unwrap().index, 1);
        assert!(bins.choose(0.3, 2.0011).is_err());
        assert!(bins.choose(0.3, 0.9989).is_err());
    }

    #[test]
    fn the_last_bin_in_the_file_wins_at_a_shared_edge() {
        assert_eq!(bins().choose(0.18, 1.5).unwrap().index, 3);
        assert_eq!(bins().choose(0.25, 1.5).unwrap().index, 2);
        let swapped = DEVICE
            .replace(".model edge_model.3 nmos level=54 lmin=1.5E-7 lmax=1.8E-7 wmin=1E-6 wmax=2E-6\n", "")
            .replace(".model edge_model.2", ".model edge_model.3 nmos level=54 lmin=1.5E-7 lmax=1.8E-7 wmin=1E-6 wmax=2E-6\n.model edge_model.2");
        let swapped = parse(&swapped, "dev", "swapped.spice").unwrap();
        assert_eq!(swapped.bins.iter().map(|bin| bin.index).collect::<Vec<_>>(), [1, 3, 2]);
        assert_eq!(swapped.choose(0.18, 1.5).unwrap().index, 2);
    }

    #[test]
    fn garbled_models_fail() {
        for (text, reason) in [
            (DEVICE.replace("lmin = 2.5E-7 ", ""), "edge_model.1: no lmin"),
            (DEVICE.replace("lmin=1.8E-7", "lmin=1.8u"), "lmin is \"1.8u\", not a length"),
            (DEVICE.replace("lmin=1.8E-7", "lmin=3E-7"), "are not ranges"),
            (DEVICE.replace("wmax=2E-6 vth0", "wmax=2E-6 wmax=3E-6 vth0").replace("+ wmax = 2E-6 vth0", "+ wmax = 2E-6 wmax = 3E-6 vth0"), "wmax is given twice"),
            (DEVICE.replace("edge_model.3", "edge_model.2"), "bin edge_model.2 is defined twice"),
            (DEVICE.replace("edge_model.3", "edge_model.x"), "has no number"),
            (DEVICE.replace("Mdev d g s b edge_model", "Mdev d g s b l=1"), "names no model"),
            (DEVICE.replace("Mdev d g s b edge_model l = {l} w = {w}\n", "").replace("+ delvto = 0\n", ""), "holds no transistor"),
            (DEVICE.replace("edge_model.", "lost_model."), "has no bins of edge_model"),
            (DEVICE.replace(".model edge_model.1", "Mtwo d g s b edge_model\n.model edge_model.1"), "a second transistor"),
        ] {
            let cause = parse(&text, "dev", "dev.spice").unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
    }

    #[test]
    fn read_back_of_showmod() {
        let output = " BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n      model    x1:nshort_model.40\n       lmin               1.5e-07\n";
        assert_eq!(read_back(output, "m.x1").unwrap(), ("nshort_model".to_string(), 40));
        let spaced = "stdout       model       xn_7:nhv_model.49\nstdout        lmin               5e-07\n";
        assert_eq!(read_back(spaced, "m.xn_7").unwrap(), ("nhv_model".to_string(), 49));
        for (text, reason) in [
            ("", "printed 0 model lines"),
            ("model x1:a.1\nmodel x1:a.2\n", "printed 2 model lines"),
            ("      model    x1:nshort_model\n", "has no bin number"),
            ("      model    x1:nshort_model.4a\n", "is not a number"),
        ] {
            let cause = read_back(text, "m.x1").unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
    }

    // the bins that ngspice 45 chose in showmod probes of the kit's nfet_01v8 at W = 1 um
    #[test]
    fn kit_bins_at_the_edges() {
        let kit = Kit::open("sky130A").unwrap();
        let section = read_section(&kit.combined_lib(), "tt").unwrap();
        let bins = read(section.model_files(), "sky130_fd_pr__nfet_01v8").unwrap();
        assert_eq!(bins.model, "nshort_model");
        for (length, index) in [(0.15, 40), (0.17, 40), (0.17 * 1.06, 40), (0.181, 40), (0.1815, 39), (0.17 * 1.08, 39), (0.5, 38), (0.52, 37), (2.0009, 36), (2.0011, 35)] {
            assert_eq!(bins.choose(length, 1.0).unwrap().index, index, "L {length}");
        }
        assert_eq!(bins.choose(0.15, 1.005).unwrap().index, 32);
        assert_eq!(bins.choose(0.5, 0.42).unwrap().index, 46);
        let high = read(section.model_files(), "sky130_fd_pr__nfet_g5v0d10v5").unwrap();
        assert_eq!(high.model, "nhv_model");
        assert_eq!(high.choose(0.55, 1.0).unwrap().index, 49);
        assert_eq!(high.choose(0.605, 1.0).unwrap().index, 48);
    }
}
