use crate::error::Result;
use crate::fail;

#[derive(Debug, Clone, PartialEq)]
pub struct Swap<'a> {
    pub model: &'a str,
    pub into: &'a str,
    pub dvt: Option<f64>,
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

pub fn rewrite(netlist: &str, origin: &str, cell: &str, name: &str, swap: &Swap) -> Result<String> {
    let lines = logical_lines(netlist, origin)?;
    let mut text = String::new();
    let mut subckts = 0;
    let mut ends = 0;
    let mut swapped = 0;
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
                let Some(model_at) = words.iter().rposition(|word| !word.contains('=')) else {
                    fail!("{origin}:{number}: instance without a subcircuit name: {line}");
                };
                if model_at < 1 || !words[model_at].eq_ignore_ascii_case(swap.model) {
                    line.clone()
                } else {
                    if words
                        .iter()
                        .any(|word| word.to_ascii_lowercase().starts_with("dvt="))
                    {
                        fail!("{origin}:{number}: instance already carries a dvt: {line}");
                    }
                    swapped += 1;
                    let mut changed: Vec<String> =
                        words.iter().map(|word| word.to_string()).collect();
                    changed[model_at] = swap.into.to_string();
                    if let Some(dvt) = swap.dvt {
                        changed.push(format!("dvt={dvt}"));
                    }
                    changed.join(" ")
                }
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
    if swapped == 0 {
        fail!(
            "{origin}: {cell} has no instance of {}, so nothing was rewritten",
            swap.model
        );
    }
    Ok(text)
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
                ".subckt sky130_fd_sc_hd__inv_4 A Y\n.ends sky130_fd_sc_hd__inv_2\n",
                "case.spice:2: .ends sky130_fd_sc_hd__inv_2",
            ),
        ] {
            let error = rewrite(netlist, "case.spice", CELL, "inv", &shifted_n()).unwrap_err();
            assert!(error.0.contains(reason), "{netlist}: {error}");
        }
    }
}
