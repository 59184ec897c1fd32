use crate::error::Result;
use crate::fail;
use crate::verify::decks::{KIT_PREFIX, PRODUCT_PREFIX};

#[derive(Debug, Clone, PartialEq)]
pub struct Swap<'a> {
    pub model: &'a str,
    pub into: &'a str,
    pub dvt: Option<f64>,
    pub mu: Option<f64>,
}

// continuation lines are joined first, so that every device is one line
fn logical_lines(netlist: &str, origin: &str) -> Result<Vec<(usize, String)>> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in netlist.lines().enumerate() {
        let line = line.trim_end();
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) if !previous.trim_start().starts_with('*') => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                _ => fail!(
                    "{origin}:{}: continuation with no line to continue",
                    index + 1
                ),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }
    Ok(lines)
}

fn keyword(line: &str) -> String {
    line.split_whitespace()
        .next()
        .unwrap_or("")
        .to_ascii_lowercase()
}

pub fn ports(netlist: &str, origin: &str, cell: &str) -> Result<Vec<String>> {
    for (number, line) in logical_lines(netlist, origin)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        if keyword(&line) == ".subckt"
            && words
                .get(1)
                .is_some_and(|name| name.eq_ignore_ascii_case(cell))
        {
            let ports: Vec<String> = words[2..]
                .iter()
                .take_while(|word| !word.contains('='))
                .map(|word| word.to_string())
                .collect();
            if ports.is_empty() {
                fail!("{origin}:{number}: {cell} has no ports");
            }
            return Ok(ports);
        }
    }
    fail!("{origin}: no subcircuit {cell}")
}

pub fn uses(netlist: &str, origin: &str, model: &str) -> Result<bool> {
    let lines = logical_lines(netlist, origin)?;
    Ok(lines.iter().any(|(_, line)| {
        keyword(line).starts_with('x')
            && line
                .split_whitespace()
                .any(|word| word.eq_ignore_ascii_case(model))
    }))
}

pub fn is_transistor(model: &str) -> bool {
    let lower = model.to_ascii_lowercase();
    [KIT_PREFIX, PRODUCT_PREFIX].iter().any(|prefix| {
        lower
            .strip_prefix(prefix)
            .is_some_and(|base| base.starts_with("nfet_") || base.starts_with("pfet_"))
    })
}

fn model_at(words: &[&str], origin: &str, number: usize, line: &str) -> Result<usize> {
    match words.iter().rposition(|word| !word.contains('=')) {
        Some(at) if at >= 1 => Ok(at),
        _ => fail!("{origin}:{number}: instance without a subcircuit name: {line}"),
    }
}

fn parameter<'a>(words: &[&'a str], key: &str) -> Option<(usize, &'a str)> {
    words.iter().enumerate().find_map(|(at, word)| {
        let (name, value) = word.split_once('=')?;
        name.eq_ignore_ascii_case(key).then_some((at, value))
    })
}

fn plain_number(value: &str, key: &str, origin: &str, number: usize) -> Result<f64> {
    match value.parse::<f64>() {
        Ok(parsed) if parsed.is_finite() => Ok(parsed),
        _ => fail!("{origin}:{number}: {key}={value} is not a plain number"),
    }
}

// a biased length is rounded to 1e-9 um, far under the 1e-6 um that the check allows
fn biased_length(
    words: &[&str],
    bias_pct: u32,
    origin: &str,
    number: usize,
) -> Result<(usize, String)> {
    let Some((at, value)) = parameter(words, "l") else {
        fail!("{origin}:{number}: {} has no l=", words[0]);
    };
    let drawn = plain_number(value, "l", origin, number)?;
    let biased = (drawn * (100 + bias_pct) as f64 / 100.0 * 1e9).round() / 1e9;
    Ok((at, format!("l={biased}")))
}

struct Edited {
    text: String,
    swapped: usize,
    transistors: usize,
}

fn edit(
    netlist: &str,
    origin: &str,
    cell: &str,
    name: &str,
    swaps: &[Swap],
    bias_pct: Option<u32>,
) -> Result<Edited> {
    let lines = logical_lines(netlist, origin)?;
    let mut text = String::new();
    let mut subckts = 0;
    let mut ends = 0;
    let mut swapped = 0;
    let mut transistors = 0;
    for (number, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let renamed = match keyword(&line).as_str() {
            ".subckt" => {
                if words
                    .get(1)
                    .is_none_or(|found| !found.eq_ignore_ascii_case(cell))
                {
                    fail!(
                        "{origin}:{number}: subcircuit {} where {cell} was expected",
                        words.get(1).unwrap_or(&"")
                    );
                }
                subckts += 1;
                format!(".subckt {name} {}", words[2..].join(" "))
            }
            ".ends" => {
                if words
                    .get(1)
                    .is_some_and(|found| !found.eq_ignore_ascii_case(cell))
                {
                    fail!(
                        "{origin}:{number}: .ends {} where {cell} was expected",
                        words[1]
                    );
                }
                ends += 1;
                format!(".ends {name}")
            }
            word if word.starts_with('x') => {
                let model_at = model_at(&words, origin, number, &line)?;
                let mut changed: Vec<String> = words.iter().map(|word| word.to_string()).collect();
                if let Some(bias_pct) = bias_pct
                    && is_transistor(words[model_at])
                {
                    transistors += 1;
                    let (at, length) = biased_length(&words, bias_pct, origin, number)?;
                    changed[at] = length;
                }
                if let Some(swap) = swaps
                    .iter()
                    .find(|swap| words[model_at].eq_ignore_ascii_case(swap.model))
                {
                    for key in ["dvt", "mu"] {
                        if parameter(&words, key).is_some() {
                            fail!("{origin}:{number}: instance already carries a {key}: {line}");
                        }
                    }
                    swapped += 1;
                    changed[model_at] = swap.into.to_string();
                    if let Some(dvt) = swap.dvt {
                        changed.push(format!("dvt={dvt}"));
                    }
                    if let Some(mu) = swap.mu {
                        changed.push(format!("mu={mu}"));
                    }
                }
                changed.join(" ")
            }
            _ => line.clone(),
        };
        text.push_str(&renamed);
        text.push('\n');
    }

    if subckts != 1 || ends != 1 {
        fail!(
            "{origin}: {subckts} .subckt and {ends} .ends lines, one of each was expected for {cell}"
        );
    }
    Ok(Edited {
        text,
        swapped,
        transistors,
    })
}

pub fn rewrite(netlist: &str, origin: &str, cell: &str, name: &str, swap: &Swap) -> Result<String> {
    let edited = edit(
        netlist,
        origin,
        cell,
        name,
        std::slice::from_ref(swap),
        None,
    )?;
    if edited.swapped == 0 {
        fail!(
            "{origin}: {cell} has no instance of {}, so nothing was rewritten",
            swap.model
        );
    }
    Ok(edited.text)
}

// every transistor is lengthened by the bias, whether or not a swap takes it
pub fn rewrite_biased(
    netlist: &str,
    origin: &str,
    cell: &str,
    name: &str,
    swaps: &[Swap],
    bias_pct: u32,
) -> Result<String> {
    let edited = edit(netlist, origin, cell, name, swaps, Some(bias_pct))?;
    if edited.transistors == 0 {
        fail!("{origin}: {cell} has no transistor to lengthen");
    }
    Ok(edited.text)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub model: String,
    pub length_um: f64,
    pub dvt: Option<f64>,
    pub mu: Option<f64>,
    pub line: usize,
}

pub fn transistors(netlist: &str, origin: &str) -> Result<Vec<Transistor>> {
    let mut found = Vec::new();
    for (number, line) in logical_lines(netlist, origin)? {
        if !keyword(&line).starts_with('x') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let model = words[model_at(&words, origin, number, &line)?];
        if !is_transistor(model) {
            continue;
        }
        let Some((_, length)) = parameter(&words, "l") else {
            fail!("{origin}:{number}: {} has no l=", words[0]);
        };
        let dvt = match parameter(&words, "dvt") {
            Some((_, value)) => Some(plain_number(value, "dvt", origin, number)?),
            None => None,
        };
        let mu = match parameter(&words, "mu") {
            Some((_, value)) => Some(plain_number(value, "mu", origin, number)?),
            None => None,
        };
        found.push(Transistor {
            name: words[0].to_string(),
            model: model.to_string(),
            length_um: plain_number(length, "l", origin, number)?,
            dvt,
            mu,
            line: number,
        });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV_4: &str = include_str!("../../tests/fixtures/sky130_fd_sc_hd__inv_4.extracted.spice");
    const CELL: &str = "sky130_fd_sc_hd__inv_4";

    fn shifted_n() -> Swap<'static> {
        Swap {
            model: "sky130_fd_pr__nfet_01v8",
            into: "fatgate_nfet_01v8",
            dvt: Some(-0.103369),
            mu: None,
        }
    }

    #[test]
    fn device_line_gets_the_model_and_dvt() {
        let netlist = ".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y\n\
            X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n\
            X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
            .ends sky130_fd_sc_hd__inv_4\n";
        let text = rewrite(netlist, "case.spice", CELL, "inv_4_n_fitted", &shifted_n()).unwrap();
        assert_eq!(
            text,
            ".subckt inv_4_n_fitted A VGND VNB VPB VPWR Y\n\
            X2 Y A VGND VNB fatgate_nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 dvt=-0.103369\n\
            X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
            .ends inv_4_n_fitted\n"
        );
    }

    #[test]
    fn fitted_swap_carries_dvt_and_mu() {
        let swap = Swap {
            model: "sky130_fd_pr__pfet_01v8_hvt",
            into: "fatgate_pfet_01v8",
            dvt: Some(-0.3432),
            mu: Some(1.377),
        };
        let text = rewrite(INV_4, "inv_4.spice", CELL, "inv_4_fitted", &swap).unwrap();
        assert_eq!(text.matches(" fatgate_pfet_01v8 ").count(), 4, "{text}");
        assert_eq!(text.matches(" dvt=-0.3432 mu=1.377\n").count(), 4, "{text}");
        assert_eq!(text.matches("sky130_fd_pr__nfet_01v8 ").count(), 4);
    }

    #[test]
    fn extracted_cell_is_rewritten_line_by_line() {
        let text = rewrite(INV_4, "inv_4.spice", CELL, "inv_4_n_fitted", &shifted_n()).unwrap();
        assert_eq!(text.matches("fatgate_nfet_01v8 ").count(), 4);
        assert_eq!(text.matches(" dvt=-0.103369\n").count(), 4);
        assert_eq!(text.matches("sky130_fd_pr__pfet_01v8_hvt ").count(), 4);
        assert!(!text.contains("sky130_fd_pr__nfet_01v8 "));

        let swap = Swap {
            model: "sky130_fd_pr__nfet_01v8",
            into: "sky130_fd_pr__nfet_01v8_lvt",
            dvt: None,
            mu: None,
        };
        let text = rewrite(INV_4, "inv_4.spice", CELL, "inv_4_n_real", &swap).unwrap();
        assert_eq!(text.matches("sky130_fd_pr__nfet_01v8_lvt ").count(), 4);
        assert!(!text.contains("dvt="));
    }

    #[test]
    fn longer_model_name_is_not_taken() {
        let swap = Swap {
            model: "sky130_fd_pr__pfet_01v8",
            into: "fatgate_pfet_01v8",
            dvt: Some(0.1),
            mu: None,
        };
        let error = rewrite(INV_4, "inv_4.spice", CELL, "inv_4_p", &swap).unwrap_err();
        assert_eq!(
            error.0,
            "inv_4.spice: sky130_fd_sc_hd__inv_4 has no instance of sky130_fd_pr__pfet_01v8, so nothing was rewritten"
        );
    }

    #[test]
    fn ports_are_read() {
        assert_eq!(
            ports(INV_4, "inv_4.spice", CELL).unwrap(),
            ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        );
        let error = ports(INV_4, "inv_4.spice", "sky130_fd_sc_hd__inv_2").unwrap_err();
        assert_eq!(error.0, "inv_4.spice: no subcircuit sky130_fd_sc_hd__inv_2");
        let error = ports(
            ".subckt sky130_fd_sc_hd__inv_4 mult=1\n",
            "case.spice",
            CELL,
        )
        .unwrap_err();
        assert_eq!(error.0, "case.spice:1: sky130_fd_sc_hd__inv_4 has no ports");
    }

    #[test]
    fn uses_matches_whole_names() {
        assert!(uses(INV_4, "inv_4.spice", "sky130_fd_pr__pfet_01v8_hvt").unwrap());
        assert!(uses(INV_4, "inv_4.spice", "sky130_fd_pr__nfet_01v8").unwrap());
        assert!(!uses(INV_4, "inv_4.spice", "sky130_fd_pr__pfet_01v8").unwrap());
        assert!(!uses(INV_4, "inv_4.spice", "sky130_fd_pr__nfet_01v8_lvt").unwrap());
    }

    #[test]
    fn continuation_is_joined() {
        let netlist = ".subckt sky130_fd_sc_hd__inv_4 A Y\nX2 Y A VGND VNB\n+ sky130_fd_pr__nfet_01v8 w=0.65\n+ l=0.15\n.ends\n";
        let text = rewrite(netlist, "case.spice", CELL, "inv", &shifted_n()).unwrap();
        assert!(
            text.contains("\nX2 Y A VGND VNB fatgate_nfet_01v8 w=0.65 l=0.15 dvt=-0.103369\n"),
            "{text}"
        );
    }

    #[test]
    fn bias_lengthens_every_transistor_and_keeps_the_rest() {
        let netlist = ".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y\n\
            X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n\
            X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 L=0.17 m=2\n\
            Cw4 A Y 3.5989e-16\n\
            .ends sky130_fd_sc_hd__inv_4\n";
        let text =
            rewrite_biased(netlist, "case.spice", CELL, "inv_b10", &[shifted_n()], 10).unwrap();
        assert_eq!(
            text,
            ".subckt inv_b10 A VGND VNB VPB VPWR Y\n\
            X2 Y A VGND VNB fatgate_nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.165 dvt=-0.103369\n\
            X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.187 m=2\n\
            Cw4 A Y 3.5989e-16\n\
            .ends inv_b10\n"
        );

        let text = rewrite_biased(INV_4, "inv_4.spice", CELL, "inv_b06", &[], 6).unwrap();
        assert_eq!(text.matches(" l=0.159\n").count(), 8);
        assert!(!text.contains("l=0.15\n"));
        assert_eq!(text.lines().count(), INV_4.lines().count());
        let drawn = transistors(INV_4, "inv_4.spice").unwrap();
        let biased = transistors(&text, "rewrite.spice").unwrap();
        for (drawn, biased) in drawn.iter().zip(&biased) {
            assert_eq!(drawn.name, biased.name);
            assert!((biased.length_um - drawn.length_um * 1.06).abs() < 1e-12);
        }

        let text = rewrite_biased(INV_4, "inv_4.spice", CELL, "inv_b00", &[], 0).unwrap();
        assert_eq!(text.matches(" l=0.15\n").count(), 8);
    }

    #[test]
    fn transistor_without_length_fails() {
        let netlist = ".subckt sky130_fd_sc_hd__inv_4 A Y\n\
            X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n\
            .ends\n";
        let error = rewrite_biased(netlist, "case.spice", CELL, "inv", &[], 10).unwrap_err();
        assert_eq!(error.0, "case.spice:2: X1 has no l=");
        let error = transistors(netlist, "case.spice").unwrap_err();
        assert_eq!(error.0, "case.spice:2: X1 has no l=");

        let garbled = netlist.replace("w=0.65", "w=0.65 l=0.15x");
        let error = rewrite_biased(&garbled, "case.spice", CELL, "inv", &[], 10).unwrap_err();
        assert_eq!(error.0, "case.spice:2: l=0.15x is not a plain number");

        // without a bias the length is not needed
        assert!(rewrite(netlist, "case.spice", CELL, "inv", &shifted_n()).is_ok());

        let empty = ".subckt sky130_fd_sc_hd__inv_4 A Y\nCw0 A Y 1e-16\n.ends\n";
        let error = rewrite_biased(empty, "case.spice", CELL, "inv", &[], 10).unwrap_err();
        assert!(error.0.contains("has no transistor to lengthen"), "{error}");
    }

    #[test]
    fn transistors_are_read_from_either_netlist() {
        let netlist = "* product\n.subckt sky130_fd_sc_hd__inv_4 A Y\n\
            X0 VPWR A Y VPB fatgate_pfet_01v8_hvt w=1 l=0.165000\n+ dvt=-0.448315\n\
            X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
            X9 A Y nokit_cell\n\
            .ends\n";
        let found = transistors(netlist, "product.spice").unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(
            found[0],
            Transistor {
                name: "X0".to_string(),
                model: "fatgate_pfet_01v8_hvt".to_string(),
                length_um: 0.165,
                dvt: Some(-0.448315),
                mu: None,
                line: 3,
            }
        );
        assert_eq!(found[1].dvt, None);
        assert_eq!(found[1].line, 5);
        let with_mu = netlist.replace("+ dvt=-0.448315", "+ dvt=-0.448315 mu=1.377");
        assert_eq!(
            transistors(&with_mu, "product.spice").unwrap()[0].mu,
            Some(1.377)
        );
        assert!(is_transistor("SKY130_FD_PR__PFET_01V8_HVT"));
        assert!(!is_transistor("sky130_fd_pr__res_generic_po"));

        let garbled = netlist.replace("dvt=-0.448315", "dvt=-0.44.8");
        let error = transistors(&garbled, "product.spice").unwrap_err();
        assert_eq!(
            error.0,
            "product.spice:3: dvt=-0.44.8 is not a plain number"
        );
    }

    #[test]
    fn garbled_netlists_fail() {
        for (netlist, reason) in [
            (
                "+ w=1\n",
                "case.spice:1: continuation with no line to continue",
            ),
            (
                ".subckt sky130_fd_sc_hd__inv_2 A Y\n.ends\n",
                "case.spice:1: subcircuit sky130_fd_sc_hd__inv_2 where",
            ),
            (
                ".subckt sky130_fd_sc_hd__inv_4 A Y\nX1 A Y sky130_fd_pr__nfet_01v8 w=1\n",
                "0 .ends lines",
            ),
            (
                ".subckt sky130_fd_sc_hd__inv_4 A Y\nX1 A Y sky130_fd_pr__nfet_01v8 dvt=0\n.ends\n",
                "case.spice:2: instance already carries a dvt",
            ),
            (
                ".subckt sky130_fd_sc_hd__inv_4 A Y\nX1 A Y sky130_fd_pr__nfet_01v8 mu=1\n.ends\n",
                "case.spice:2: instance already carries a mu",
            ),
            (
                ".subckt sky130_fd_sc_hd__inv_4 A Y\n.ends sky130_fd_sc_hd__inv_2\n",
                "case.spice:2: .ends sky130_fd_sc_hd__inv_2",
            ),
        ] {
            let error = rewrite(netlist, "case.spice", CELL, "inv", &shifted_n()).unwrap_err();
            assert!(error.0.contains(reason), "{netlist}: {error}");
        }
    }
}
