use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::kit::Kit;
use crate::kit::models::{Section, find_subckt, read_section};
use crate::verify::decks::product_name;

pub const FILE: &str = "build/verify/devices.spice";
pub const DEVICES: [&str; 5] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
];
pub const PARAMETERS: &str = "dvt=0 mu=1";
pub const MOBILITY_LINE: &str = "+ mulu0 = {mu}";

fn is_comment(line: &str) -> bool {
    line.trim_start().starts_with('*')
}

fn has_word(line: &str, word: &str) -> bool {
    line.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
        .any(|found| found.eq_ignore_ascii_case(word))
}

// the kit's subcircuit text, from its .subckt line to its .ends line
pub fn copy_subckt(kit: &str, device: &str, origin: &str, first_line: usize) -> Result<String> {
    let copy = product_name(device)?;
    let place = |index: usize| format!("{origin}:{}", first_line + index);
    let mut lines: Vec<String> = kit.lines().map(str::to_string).collect();

    // subcircuit line
    let first = lines.first().cloned().unwrap_or_default();
    let words: Vec<&str> = first.split_whitespace().collect();
    if words.len() < 2
        || !words[0].eq_ignore_ascii_case(".subckt")
        || !words[1].eq_ignore_ascii_case(device)
    {
        fail!(
            "{}: the text does not begin with .subckt {device}: {first}",
            place(0)
        );
    }
    let name_at = first.find(words[1]).unwrap_or(0);
    lines[0] = format!(
        "{}{copy}{} {PARAMETERS}",
        &first[..name_at],
        first[name_at + words[1].len()..].trim_end()
    );

    // a name already in use would be shadowed by the new parameters
    for (index, line) in kit
        .lines()
        .enumerate()
        .filter(|(_, line)| !is_comment(line))
    {
        for word in ["dvt", "mu", "mulu0"] {
            if has_word(line, word) {
                fail!("{}: {device} already uses the name {word}", place(index));
            }
        }
    }

    // delvto line
    let found: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| !is_comment(line) && has_word(line, "delvto"))
        .map(|(index, _)| index)
        .collect();
    let [at] = found.as_slice() else {
        fail!(
            "{}: {device} has {} delvto lines, one was expected",
            place(0),
            found.len()
        );
    };
    let line = lines[*at].trim_end().to_string();
    let Some(open) = line.find('{') else {
        fail!("{}: delvto of {device} is not braced: {line}", place(*at));
    };
    let mut depth = 0i32;
    let mut close = None;
    for (offset, character) in line[open..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    close = Some(open + offset);
                    break;
                }
            }
            _ => {}
        }
    }
    if close != Some(line.len() - 1) {
        fail!(
            "{}: delvto of {device} is not one braced expression ending its line: {line}",
            place(*at)
        );
    }

    // an appended term binds to the whole expression only without a conditional
    let expression = &line[open + 1..line.len() - 1];
    if expression.contains('?') || expression.trim().is_empty() {
        fail!(
            "{}: delvto of {device} cannot take an added term: {expression}",
            place(*at)
        );
    }
    lines[*at] = format!("{}+dvt}}", &line[..line.len() - 1]);
    lines.insert(at + 1, MOBILITY_LINE.to_string());
    Ok(lines.join("\n"))
}

pub fn text(section: &Section) -> Result<String> {
    let files = section.all_files()?;
    let mut text = format!(
        "* the kit's devices with dvt and mu, from {} section {}\n",
        section.file.display(),
        section.name
    );
    for device in DEVICES {
        let subckt = find_subckt(&files, device)?;
        let origin = subckt.file.display().to_string();
        text.push_str(&format!("\n* {device} from {origin}:{}\n", subckt.line));
        text.push_str(&copy_subckt(&subckt.text, device, &origin, subckt.line)?);
        text.push('\n');
    }
    Ok(text)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Models {
    pub preamble: String,
    pub devices: PathBuf,
}

// written aside and renamed, so that no deck reads half a file
pub fn prepare(root: &Path) -> Result<Models> {
    let kit = Kit::open("sky130A")?;
    let section = read_section(&kit.combined_lib(), "tt")?;
    let path = root.join(FILE);
    write_whole(&path, &text(&section)?)?;
    let devices = path
        .canonicalize()
        .map_err(|error| Error(format!("{}: cannot find: {error}", path.display())))?;
    Ok(Models {
        preamble: section.preamble(),
        devices,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_text(device: &str) -> (String, String, usize) {
        let kit = Kit::open("sky130A").unwrap();
        let section = read_section(&kit.combined_lib(), "tt").unwrap();
        let subckt = find_subckt(&section.all_files().unwrap(), device).unwrap();
        (subckt.text, subckt.file.display().to_string(), subckt.line)
    }

    // every line of the kit comes back unchanged but the subcircuit and delvto lines, and one is added
    #[test]
    fn copy_differs_from_the_kit_by_the_three_edits() {
        for device in DEVICES {
            let (kit, origin, line) = kit_text(device);
            let copy = copy_subckt(&kit, device, &origin, line).unwrap();
            let kit: Vec<&str> = kit.lines().collect();
            let copy: Vec<&str> = copy.lines().collect();
            assert_eq!(copy.len(), kit.len() + 1, "{device}");

            let added: Vec<usize> = (0..copy.len())
                .filter(|at| copy[*at] == MOBILITY_LINE)
                .collect();
            let [added] = added[..] else {
                panic!("{device}: {added:?}");
            };
            let mut back = copy.clone();
            back.remove(added);

            let base = device.strip_prefix("sky130_fd_pr__").unwrap();
            let subckt = format!(
                "{} dvt=0 mu=1",
                kit[0].replacen(device, &format!("fatgate_{base}"), 1)
            );
            assert_eq!(back[0], subckt, "{device}");
            let delvto = added - 1;
            assert!(
                kit[delvto].starts_with("+ delvto = {"),
                "{device}: {}",
                kit[delvto]
            );
            assert_eq!(
                back[delvto],
                format!("{}+dvt}}", kit[delvto].strip_suffix('}').unwrap()),
                "{device}"
            );
            let changed: Vec<usize> = (0..kit.len()).filter(|at| back[*at] != kit[*at]).collect();
            assert_eq!(changed, vec![0, delvto], "{device}");
        }
    }

    #[test]
    fn file_holds_every_device_once() {
        let kit = Kit::open("sky130A").unwrap();
        let section = read_section(&kit.combined_lib(), "tt").unwrap();
        let text = text(&section).unwrap();
        for device in DEVICES {
            let base = device.strip_prefix("sky130_fd_pr__").unwrap();
            let line = format!(".subckt  fatgate_{base}  d g s b  mult=1 dvt=0 mu=1\n");
            assert_eq!(text.matches(&line).count(), 1, "{device}");
        }
        assert_eq!(text.matches("\n+ mulu0 = {mu}\n").count(), 5);
        assert_eq!(text.matches("+dvt}\n").count(), 5);
    }

    const CASE: &str = ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n\
        Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}\n\
        * + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8\n\
        + delvto = {swx_vth*(0.008*8/l+0.992)}\n\
        .ends sky130_fd_pr__nfet_01v8";

    #[test]
    fn small_case_is_copied() {
        let copy = copy_subckt(CASE, "sky130_fd_pr__nfet_01v8", "case.spice", 1).unwrap();
        assert_eq!(
            copy,
            ".subckt  fatgate_nfet_01v8  d g s b  mult=1 dvt=0 mu=1\n\
            Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}\n\
            * + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8\n\
            + delvto = {swx_vth*(0.008*8/l+0.992)+dvt}\n\
            + mulu0 = {mu}\n\
            .ends sky130_fd_pr__nfet_01v8"
        );
    }

    #[test]
    fn unexpected_kit_text_fails() {
        let device = "sky130_fd_pr__nfet_01v8";
        for (text, reason) in [
            (
                CASE.replacen(
                    "sky130_fd_pr__nfet_01v8 ",
                    "sky130_fd_pr__nfet_01v8_lvt ",
                    1,
                ),
                "does not begin with .subckt sky130_fd_pr__nfet_01v8",
            ),
            (
                CASE.replace("+ delvto", "* + delvto"),
                "case.spice:1: sky130_fd_pr__nfet_01v8 has 0 delvto lines",
            ),
            (
                CASE.replace("+ delvto", "+ delvto = {0}\n+ delvto"),
                "has 2 delvto lines",
            ),
            (
                CASE.replace("{swx_vth*(0.008*8/l+0.992)}", "0.01"),
                "case.spice:4: delvto of sky130_fd_pr__nfet_01v8 is not braced",
            ),
            (
                CASE.replace("0.992)}", "0.992)} + 0.01"),
                "is not one braced expression ending its line",
            ),
            (
                CASE.replace("{swx_vth*(0.008*8/l+0.992)}", "{l > 1 ? 0.01 : 0.02}"),
                "cannot take an added term",
            ),
            (
                CASE.replace("w = {w}", "w = {w} dvt = 0"),
                "case.spice:2: sky130_fd_pr__nfet_01v8 already uses the name dvt",
            ),
            (
                CASE.replace("* + mulu0", "+ mulu0"),
                "already uses the name mulu0",
            ),
        ] {
            let error = copy_subckt(&text, device, "case.spice", 1).unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
    }
}
