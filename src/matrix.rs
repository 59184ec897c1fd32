use std::fmt::Write as _;
use std::path::Path;

use crate::build::CONFIG as CI_CONFIG;
use crate::error::{Result, error};
use crate::fail;
use crate::files::write_whole;
use crate::flavour::ladder::{Channel, Corner, Flavour, Ladder, matrix};

pub const CONFIG: &str = "signoff/matrix.toml";
pub const LIMITS: &str = "signoff/matrix.limits.toml";
pub const LADDER_FILE: &str = "build/ladder.csv";
pub const COMMAND: &str = "fatgate matrix config";
pub const REFERENCE: &str = "tt_svt_b00";
pub const SHARED_TABLES: [&str; 2] = ["[library]", "[spice]"];

// the lines of one table of a TOML file, from its header to the next header, without trailing blank lines
pub fn table(text: &str, header: &str, origin: &str) -> Result<String> {
    let lines: Vec<&str> = text.lines().collect();
    let starts: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| line.trim() == header).map(|(index, _)| index).collect();
    let start = match starts[..] {
        [one] => one,
        [] => fail!("{origin}: no {header} table"),
        [first, second, ..] => fail!("{origin}:{}: {header} given again (first at line {})", second + 1, first + 1),
    };
    let end = lines[start + 1..].iter().position(|line| line.trim_start().starts_with('[')).map_or(lines.len(), |offset| start + 1 + offset);
    let body: Vec<&str> = lines[start..end].to_vec();
    let kept = body.len() - body.iter().rev().take_while(|line| line.trim().is_empty()).count();
    if kept < 2 {
        fail!("{origin}:{}: {header} holds no key", start + 1);
    }
    Ok(body[..kept].join("\n"))
}

// one value of every [[corner]], which must be written the same in each
pub fn corner_value(text: &str, key: &str, origin: &str) -> Result<String> {
    let mut values: Vec<(usize, String)> = Vec::new();
    let mut corners = 0;
    let mut inside = false;
    let mut found = false;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.starts_with('[') {
            if inside && !found {
                fail!("{origin}: corner {corners} gives no {key}");
            }
            inside = trimmed == "[[corner]]";
            found = false;
            corners += usize::from(inside);
            continue;
        }
        if !inside {
            continue;
        }
        let Some((name, value)) = trimmed.split_once('=') else {
            continue;
        };
        if name.trim() == key {
            if found {
                fail!("{origin}:{}: {key} given again in one corner", index + 1);
            }
            found = true;
            values.push((index + 1, value.trim().to_string()));
        }
    }
    if inside && !found {
        fail!("{origin}: corner {corners} gives no {key}");
    }
    let Some((_, first)) = values.first() else {
        fail!("{origin}: no [[corner]] gives {key}");
    };
    if let Some((line, other)) = values.iter().find(|(_, value)| value != first) {
        fail!("{origin}:{line}: {key} = {other}, where the first corner gives {first}");
    }
    Ok(first.clone())
}

fn millivolts(dvt: f64) -> String {
    format!("{:+.1} mV", dvt * 1e3)
}

// where a synthetic rung's target lies, in foundry steps D = V_S - V_L
fn position(flavour: Flavour) -> Result<&'static str> {
    Ok(match flavour {
        Flavour::Llvt => "half a foundry step below the low-threshold foundry device's",
        Flavour::Slvt => "half a foundry step below the shipped device's",
        Flavour::Hsvt => "half a foundry step above the shipped device's",
        Flavour::Hvt => "a whole foundry step above the shipped device's",
        Flavour::Hhvt => "one and a half foundry steps above the shipped device's",
        Flavour::Lvt | Flavour::Svt => fail!("{} is a foundry rung and has no shift", flavour.name()),
    })
}

fn length(bias_pct: u32) -> String {
    if bias_pct == 0 {
        "every transistor keeps its drawn length".to_string()
    } else {
        format!("every transistor is lengthened to {} times its drawn length", f64::from(100 + bias_pct) / 100.0)
    }
}

// the reason of every corner but the reference, in the words of the CI configuration's tt_hsvt_b10
pub fn unlike_kit(ladder: &Ladder, corner: &Corner) -> Result<Option<String>> {
    if corner.name() == REFERENCE {
        return Ok(None);
    }
    let bias = match corner.bias_pct {
        0 => "without gate-length bias".to_string(),
        8 => "with an 8% gate-length bias".to_string(),
        other => format!("with a {other}% gate-length bias"),
    };
    let (n, p) = (ladder.rung(corner.flavour, Channel::N), ladder.rung(corner.flavour, Channel::P));
    let rung = corner.flavour.name().to_ascii_uppercase();
    let reason = match corner.flavour {
        Flavour::Svt => format!(
            "{rung} rung of the flavour ladder {bias}: every n-channel device is {} and every p-channel device {}, the shipped cell's own devices without a shift, and {}",
            n.model()?,
            p.model()?,
            length(corner.bias_pct)
        ),
        Flavour::Lvt => format!(
            "{rung} rung of the flavour ladder {bias}: every n-channel device is {} and every p-channel device {}, the kit's low-threshold devices without a shift, and {}",
            n.model()?,
            p.model()?,
            length(corner.bias_pct)
        ),
        flavour => format!(
            "{rung} rung of the flavour ladder {bias}: every n-channel device is {} with dvt {} and every p-channel device {} with dvt {}, the shifts that put each threshold {} ({LADDER_FILE}), and {}",
            n.model()?,
            millivolts(n.dvt),
            p.model()?,
            millivolts(p.dvt),
            position(flavour)?,
            length(corner.bias_pct)
        ),
    };
    if reason.contains(['"', '\\']) {
        fail!("the reason of {} holds a quote or a backslash: {reason}", corner.name());
    }
    Ok(Some(reason))
}

pub fn config(ladder: &Ladder, ci: &str, ci_origin: &str) -> Result<String> {
    let vdd = corner_value(ci, "vdd", ci_origin)?;
    let temp = corner_value(ci, "temp", ci_origin)?;
    let mut text = format!("# written by `{COMMAND}` from {LADDER_FILE} and the {} tables of {CI_CONFIG}\n", SHARED_TABLES.join(" and "));
    writeln!(text, "include = \"{LIMITS}\"").expect("string");
    for corner in matrix() {
        let name = corner.name();
        write!(text, "\n[[corner]]\nname = \"{name}\"\nvdd = {vdd}\ntemp = {temp}\nlib = [\"build/lib/{name}.lib\"]\n").expect("string");
        if let Some(reason) = unlike_kit(ladder, &corner)? {
            writeln!(text, "unlike_kit = \"{reason}\"").expect("string");
        }
    }
    for header in SHARED_TABLES {
        write!(text, "\n{}\n", table(ci, header, ci_origin)?).expect("string");
    }
    Ok(text)
}

pub fn write_config(root: &Path) -> Result<String> {
    let ladder = Ladder::read(&root.join(LADDER_FILE))?;
    let ci_path = root.join(CI_CONFIG);
    let ci = std::fs::read_to_string(&ci_path).map_err(|cause| error(format!("{}: cannot read: {cause}", ci_path.display())))?;
    let text = config(&ladder, &ci, CI_CONFIG)?;
    write_whole(&root.join(CONFIG), &text)?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flavour::ladder::tests::sample;

    fn committed(file: &str) -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(file)).unwrap()
    }

    // the ladder's HSVT shifts set to those that the CI configuration names
    fn hsvt_ladder() -> Ladder {
        let mut ladder = sample();
        for rung in &mut ladder.rungs {
            if rung.flavour == Flavour::Hsvt {
                rung.dvt = if rung.channel == Channel::N { 0.0428 } else { -0.1351 };
            }
        }
        ladder
    }

    #[test]
    fn hsvt_b10_reads_as_the_ci_configuration() {
        let ci = committed(CI_CONFIG);
        let reason = unlike_kit(&hsvt_ladder(), &Corner::parse("tt_hsvt_b10").unwrap()).unwrap().unwrap();
        assert!(ci.contains(&format!("unlike_kit = \"{reason}\"\n")), "{reason}");
    }

    #[test]
    fn every_corner_but_the_reference_names_devices_shifts_and_bias() {
        let ladder = sample();
        assert_eq!(unlike_kit(&ladder, &Corner::parse(REFERENCE).unwrap()).unwrap(), None);
        let svt = unlike_kit(&ladder, &Corner::parse("tt_svt_b04").unwrap()).unwrap().unwrap();
        assert_eq!(
            svt,
            "SVT rung of the flavour ladder with a 4% gate-length bias: every n-channel device is sky130_fd_pr__nfet_01v8 and every p-channel device sky130_fd_pr__pfet_01v8_hvt, \
             the shipped cell's own devices without a shift, and every transistor is lengthened to 1.04 times its drawn length"
        );
        let lvt = unlike_kit(&ladder, &Corner::parse("tt_lvt_b00").unwrap()).unwrap().unwrap();
        assert_eq!(
            lvt,
            "LVT rung of the flavour ladder without gate-length bias: every n-channel device is sky130_fd_pr__nfet_01v8_lvt and every p-channel device sky130_fd_pr__pfet_01v8, \
             the kit's low-threshold devices without a shift, and every transistor keeps its drawn length"
        );
        let llvt = unlike_kit(&ladder, &Corner::parse("tt_llvt_b06").unwrap()).unwrap().unwrap();
        assert_eq!(
            llvt,
            "LLVT rung of the flavour ladder with a 6% gate-length bias: every n-channel device is fatgate_nfet_01v8_lvt with dvt +10.0 mV and every p-channel device fatgate_pfet_01v8 with dvt -10.0 mV, \
             the shifts that put each threshold half a foundry step below the low-threshold foundry device's (build/ladder.csv), and every transistor is lengthened to 1.06 times its drawn length"
        );
        let hhvt = unlike_kit(&ladder, &Corner::parse("tt_hhvt_b08").unwrap()).unwrap().unwrap();
        assert!(hhvt.contains("fatgate_nfet_01v8 with dvt +70.0 mV and every p-channel device fatgate_pfet_01v8_hvt with dvt -70.0 mV"), "{hhvt}");
        assert!(hhvt.starts_with("HHVT rung of the flavour ladder with an 8% gate-length bias: "), "{hhvt}");
        assert!(hhvt.contains("one and a half foundry steps above the shipped device's") && hhvt.ends_with("1.08 times its drawn length"), "{hhvt}");
    }

    #[test]
    fn configuration_lists_the_35_corners_and_the_ci_tables() {
        let ci = committed(CI_CONFIG);
        let text = config(&sample(), &ci, CI_CONFIG).unwrap();
        assert!(text.starts_with(
            "# written by `fatgate matrix config` from build/ladder.csv and the [library] and [spice] tables of signoff/fatgate.toml\n\
             include = \"signoff/matrix.limits.toml\"\n\n[[corner]]\nname = \"tt_llvt_b00\"\nvdd = 1.8\ntemp = 25\nlib = [\"build/lib/tt_llvt_b00.lib\"]\nunlike_kit = \"LLVT rung"
        ));
        assert_eq!(text.matches("[[corner]]").count(), 35);
        assert_eq!(text.matches("unlike_kit = ").count(), 34);
        assert!(text.contains("name = \"tt_svt_b00\"\nvdd = 1.8\ntemp = 25\nlib = [\"build/lib/tt_svt_b00.lib\"]\n\n[[corner]]\nname = \"tt_svt_b04\""));
        for header in SHARED_TABLES {
            assert!(text.contains(&table(&ci, header, CI_CONFIG).unwrap()), "{header}");
        }
        for absent in ["[[rebuilt]]", "[[fault]]", "[[goal]]"] {
            assert!(!text.contains(absent), "{absent}");
        }
        assert!(text.ends_with("options = \"gmin=1e-15\"\n"), "{text}");
    }

    #[test]
    fn committed_matrix_shares_the_ci_tables() {
        let (ci, matrix) = (committed(CI_CONFIG), committed(CONFIG));
        for header in SHARED_TABLES {
            assert_eq!(table(&matrix, header, CONFIG).unwrap(), table(&ci, header, CI_CONFIG).unwrap(), "{header}");
        }
        assert!(matrix.starts_with("# written by `fatgate matrix config` from build/ladder.csv"));
        assert_eq!(corner_value(&matrix, "vdd", CONFIG).unwrap(), corner_value(&ci, "vdd", CI_CONFIG).unwrap());
        assert_eq!(matrix.matches("[[corner]]").count(), 35);
    }

    #[test]
    fn missing_or_uneven_ci_tables_fail() {
        let ci = committed(CI_CONFIG);
        let ladder = sample();
        let cause = config(&ladder, &ci.replace("[spice]", "[spices]"), "ci.toml").unwrap_err();
        assert_eq!(cause.0, "ci.toml: no [spice] table");
        let twice = format!("{ci}\n[library]\ncells = []\n");
        assert!(config(&ladder, &twice, "ci.toml").unwrap_err().0.contains("[library] given again (first at line"));
        let empty = ci.replace("[spice]\n", "[spice]\n\n[other]\n");
        assert!(config(&ladder, &empty, "ci.toml").unwrap_err().0.contains("[spice] holds no key"));
        let warm = ci.replacen("temp = 25", "temp = 85", 1);
        assert!(config(&ladder, &warm, "ci.toml").unwrap_err().0.contains("temp = 25, where the first corner gives 85"));
        let without = ci.replacen("vdd = 1.8\n", "", 1);
        assert_eq!(config(&ladder, &without, "ci.toml").unwrap_err().0, "ci.toml: corner 1 gives no vdd");
        let last = ci.replace("vdd = 1.8\ntemp = 25\nlib = [\"build/lib/tt_hsvt_b10.lib\"]", "temp = 25\nlib = [\"build/lib/tt_hsvt_b10.lib\"]");
        assert_eq!(config(&ladder, &last, "ci.toml").unwrap_err().0, "ci.toml: corner 2 gives no vdd");
    }

    #[test]
    fn missing_ladder_fails_before_writing() {
        let root = std::env::temp_dir().join(format!("fatgate-matrix-config-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::write(root.join(CI_CONFIG), committed(CI_CONFIG)).unwrap();
        let cause = write_config(&root).unwrap_err();
        assert!(cause.0.contains("build/ladder.csv: cannot read"), "{cause}");
        assert!(!root.join(CONFIG).exists());
        std::fs::remove_dir_all(root).unwrap();
    }
}
