use std::path::Path;

use crate::error::Result;
use crate::fail;
use crate::files::write_whole;
use crate::kit::models::{Section, Subckt, find_subckt};

pub const PREFIX: &str = "fatgate_";
pub const KIT_PREFIX: &str = "sky130_fd_pr__";

pub fn shifted_name(device: &str) -> Result<String> {
    match device.strip_prefix(KIT_PREFIX) {
        Some(base) if !base.is_empty() => Ok(format!("{PREFIX}{base}")),
        _ => fail!("device {device} is not a {KIT_PREFIX} device"),
    }
}

fn is_word_character(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_'
}

fn word_positions(text: &str, word: &str) -> Vec<usize> {
    let lower = text.to_ascii_lowercase();
    let mut positions = Vec::new();
    let mut from = 0;
    while let Some(found) = lower[from..].find(word) {
        let start = from + found;
        let end = start + word.len();
        let before = lower[..start].chars().next_back();
        let after = lower[end..].chars().next();
        if !before.is_some_and(is_word_character) && !after.is_some_and(is_word_character) {
            positions.push(start);
        }
        from = end;
    }
    positions
}

fn is_comment(line: &str) -> bool {
    line.trim_start().starts_with('*')
}

fn shifted_subckt(subckt: &Subckt) -> Result<String> {
    let device = subckt.name.as_str();
    let file = subckt.file.display();
    let at_line = |index: usize| format!("{file}:{}", subckt.line + index);
    let shifted = shifted_name(device)?;
    let text = subckt.text.as_str();
    let mut lines: Vec<String> = text.split('\n').map(str::to_string).collect();

    // a name already in the subcircuit would be shadowed by the new parameters
    for (index, line) in lines.iter().enumerate() {
        if is_comment(line) {
            continue;
        }
        for name in ["dvt", "mu", "mulu0"] {
            if !word_positions(line, name).is_empty() {
                fail!(
                    "{}: subcircuit {device} already uses the name {name}",
                    at_line(index)
                );
            }
        }
    }

    // subcircuit line
    let first = &lines[0];
    let (body, ending) = match first.strip_suffix('\r') {
        Some(body) => (body, "\r"),
        None => (first.as_str(), ""),
    };
    let keyword_end = body.find(|c: char| !c.is_whitespace()).unwrap_or(0) + ".subckt".len();
    let name_start = keyword_end
        + body[keyword_end..]
            .find(|c: char| !c.is_whitespace())
            .unwrap_or(0);
    let name_end = name_start
        + body[name_start..]
            .find(char::is_whitespace)
            .unwrap_or(body.len() - name_start);
    if !body[name_start..name_end].eq_ignore_ascii_case(device) {
        fail!(
            "{}: subcircuit line does not name {device}: {body}",
            at_line(0)
        );
    }
    lines[0] = format!(
        "{}{}{} dvt=0 mu=1{}",
        &body[..name_start],
        shifted,
        &body[name_end..],
        ending
    );

    // delvto expression
    let found: Vec<(usize, usize)> = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| !is_comment(line))
        .flat_map(|(index, line)| {
            word_positions(line, "delvto")
                .into_iter()
                .map(move |at| (index, at))
        })
        .collect();
    let (index, at) = match found.as_slice() {
        [one] => *one,
        [] => fail!(
            "{}: subcircuit {device} has no delvto expression",
            at_line(0)
        ),
        _ => fail!(
            "{}: subcircuit {device} has {} delvto expressions, expected one",
            at_line(0),
            found.len()
        ),
    };
    let line = &lines[index];
    let after_word = &line[at + "delvto".len()..];
    let Some(open) = after_word
        .trim_start()
        .strip_prefix('=')
        .map(str::trim_start)
        .filter(|rest| rest.starts_with('{'))
    else {
        fail!(
            "{}: delvto of {device} is not a braced expression: {}",
            at_line(index),
            line.trim()
        );
    };
    let open_at = line.len() - open.len();
    let mut depth = 0usize;
    let mut close_at = None;
    for (offset, character) in line[open_at..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    close_at = Some(open_at + offset);
                    break;
                }
            }
            _ => {}
        }
    }
    let Some(close_at) = close_at else {
        fail!(
            "{}: delvto expression of {device} does not close on its line",
            at_line(index)
        );
    };

    // an appended term binds to the whole expression only without a conditional at its top
    let expression = &line[open_at + 1..close_at];
    if expression.contains('?') || expression.trim().is_empty() {
        fail!(
            "{}: delvto expression of {device} cannot take an added term: {expression}",
            at_line(index)
        );
    }
    let ending = if line.ends_with('\r') { "\r" } else { "" };
    lines[index] = format!("{}+dvt{}", &line[..close_at], &line[close_at..]);
    lines.insert(index + 1, format!("+ mulu0 = {{mu}}{ending}"));
    Ok(lines.join("\n"))
}

pub fn shifted_devices(section: &Section, devices: &[&str]) -> Result<String> {
    if devices.is_empty() {
        fail!("no device to shift");
    }
    let files = section.all_files()?;
    let mut text = format!(
        "* generated by fatgate from the kit's combined model file {}, section {}\n",
        section.file.display(),
        section.name
    );
    for (index, device) in devices.iter().enumerate() {
        if devices[..index].contains(device) {
            fail!("device {device} is listed twice");
        }
        let subckt = find_subckt(&files, device)?;
        text.push_str(&format!(
            "\n* {device} from {}:{}\n",
            subckt.file.display(),
            subckt.line
        ));
        text.push_str(&shifted_subckt(&subckt)?);
        text.push('\n');
    }
    Ok(text)
}

pub fn write_shifted_devices(section: &Section, devices: &[&str], path: &Path) -> Result<()> {
    write_whole(path, &shifted_devices(section, devices)?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::kit::models::read_section;

    const DEVICES: [&str; 5] = [
        "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__nfet_01v8_lvt",
        "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt",
        "sky130_fd_pr__pfet_01v8_lvt",
    ];

    fn section() -> Section {
        read_section(&Kit::open("sky130A").unwrap().combined_lib(), "tt").unwrap()
    }

    fn generated_subckt<'a>(file: &'a str, device: &str) -> &'a str {
        let start = file
            .find(&format!(".subckt  {}  ", shifted_name(device).unwrap()))
            .unwrap();
        let end = start + file[start..].find(&format!("\n.ends {device}")).unwrap();
        let end = end + 1 + file[end + 1..].find('\n').unwrap();
        &file[start..end]
    }

    #[test]
    fn names() {
        assert_eq!(
            shifted_name("sky130_fd_pr__nfet_01v8").unwrap(),
            "fatgate_nfet_01v8"
        );
        assert_eq!(
            shifted_name("sky130_fd_pr__pfet_01v8_hvt").unwrap(),
            "fatgate_pfet_01v8_hvt"
        );
        for bad in ["nfet_01v8", "sky130_fd_pr__", "fatgate_nfet_01v8", ""] {
            assert!(shifted_name(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn generated_file_differs_from_the_kit_by_three_edits() {
        let section = section();
        let file = shifted_devices(&section, &DEVICES).unwrap();
        assert!(file.starts_with("* generated by fatgate from the kit's combined model file "));
        assert!(
            file.lines()
                .next()
                .unwrap()
                .contains("libs.tech/combined/sky130.lib.spice")
        );
        let files = section.all_files().unwrap();
        for device in DEVICES {
            let kit = find_subckt(&files, device).unwrap().text;
            let generated = generated_subckt(&file, device);
            let kit_lines: Vec<&str> = kit.split('\n').collect();
            let mut generated_lines: Vec<&str> = generated.split('\n').collect();
            assert_eq!(kit_lines.len() + 1, generated_lines.len(), "{device}");

            // the one inserted line follows the delvto line
            let delvto: Vec<usize> = kit_lines
                .iter()
                .enumerate()
                .filter(|(_, line)| line.trim_start().starts_with("+ delvto = {"))
                .map(|(index, _)| index)
                .collect();
            assert_eq!(delvto.len(), 1, "{device}: delvto lines {delvto:?}");
            let delvto = delvto[0];
            assert_eq!(
                generated_lines.remove(delvto + 1),
                "+ mulu0 = {mu}",
                "{device}"
            );

            let mut changed = Vec::new();
            for (index, (before, after)) in kit_lines.iter().zip(&generated_lines).enumerate() {
                if before != after {
                    changed.push(index);
                }
            }
            assert_eq!(changed, [0, delvto], "{device}: lines {changed:?} changed");
            let subckt_line = format!(
                "{} dvt=0 mu=1",
                kit_lines[0].replacen(device, &shifted_name(device).unwrap(), 1)
            );
            assert_eq!(generated_lines[0], subckt_line);

            let before = kit_lines[delvto];
            let after = generated_lines[delvto];
            assert!(before.ends_with('}'), "{device}: {before}");
            assert_eq!(after, format!("{}+dvt}}", &before[..before.len() - 1]));
        }
    }

    #[test]
    fn written_file_matches_the_text() {
        let section = section();
        let folder = std::env::temp_dir().join(format!("fatgate-devices-{}", std::process::id()));
        let path = folder.join("models/fatgate_devices.spice");
        write_shifted_devices(&section, &DEVICES[..1], &path).unwrap();
        assert_eq!(
            std::fs::read_to_string(&path).unwrap(),
            shifted_devices(&section, &DEVICES[..1]).unwrap()
        );
        let names: Vec<_> = std::fs::read_dir(folder.join("models"))
            .unwrap()
            .map(|entry| entry.unwrap().file_name())
            .collect();
        assert_eq!(names, ["fatgate_devices.spice"]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn device_lists_are_checked() {
        let section = section();
        assert!(shifted_devices(&section, &[]).is_err());
        let error = shifted_devices(&section, &[DEVICES[0], DEVICES[0]]).unwrap_err();
        assert!(error.0.contains("listed twice"), "{error}");
        let error = shifted_devices(&section, &["sky130_fd_pr__nfet_01v9"]).unwrap_err();
        assert!(
            error.0.contains("no subcircuit sky130_fd_pr__nfet_01v9"),
            "{error}"
        );
    }

    fn subckt(text: &str) -> Subckt {
        Subckt {
            name: "sky130_fd_pr__nfet_case".to_string(),
            text: text.to_string(),
            file: "case.spice".into(),
            line: 10,
        }
    }

    #[test]
    fn delvto_must_be_one_braced_expression() {
        let head = ".subckt sky130_fd_pr__nfet_case d g s b mult=1\nM1 d g s b model l={l} w={w}\n";
        let shifted = shifted_subckt(&subckt(&format!(
            "{head}+ delvto = {{a*(1+b)}}\n* + delvto = {{c}}\n.ends"
        )))
        .unwrap();
        assert!(
            shifted.contains("\n+ delvto = {a*(1+b)+dvt}\n+ mulu0 = {mu}\n* + delvto = {c}\n"),
            "{shifted}"
        );
        assert!(shifted.starts_with(".subckt fatgate_nfet_case d g s b mult=1 dvt=0 mu=1\n"));

        for (body, reason) in [
            (
                "+ sw_delvto = {a}\n",
                "case.spice:10: subcircuit sky130_fd_pr__nfet_case has no delvto expression",
            ),
            (
                "+ delvto = {a}\n+ delvto = {b}\n",
                "has 2 delvto expressions",
            ),
            (
                "+ delvto = 0.01\n",
                "case.spice:12: delvto of sky130_fd_pr__nfet_case is not a braced expression",
            ),
            (
                "+ delvto = {a*(b\n+ + c)}\n",
                "case.spice:12: delvto expression of sky130_fd_pr__nfet_case does not close",
            ),
            ("+ delvto = {a > 0 ? a : b}\n", "cannot take an added term"),
            (
                "+ delvto = {a+dvt}\n",
                "case.spice:12: subcircuit sky130_fd_pr__nfet_case already uses the name dvt",
            ),
            (
                "+ delvto = {a}\n+ mulu0 = 1.1\n",
                "case.spice:13: subcircuit sky130_fd_pr__nfet_case already uses the name mulu0",
            ),
            (
                ".param mu = 2\n+ delvto = {a*mu}\n",
                "case.spice:12: subcircuit sky130_fd_pr__nfet_case already uses the name mu",
            ),
        ] {
            let error = shifted_subckt(&subckt(&format!("{head}{body}.ends"))).unwrap_err();
            assert!(error.0.contains(reason), "{body}: {error}");
        }
        let shifted =
            shifted_subckt(&subckt(&format!("{head}+ delvto = {{a}} dvt0 = 0\n.ends"))).unwrap();
        assert!(shifted.contains("+ delvto = {a+dvt} dvt0 = 0\n+ mulu0 = {mu}\n.ends"));

        // names inside comments and inside longer words stay allowed
        let shifted = shifted_subckt(&subckt(&format!(
            "{head}* + mulu0 = sw_u0\n+ delvto = {{mult*a}}\n* mu dvt\n.ends"
        )))
        .unwrap();
        assert!(
            shifted.contains("+ delvto = {mult*a+dvt}\n+ mulu0 = {mu}\n* mu dvt\n"),
            "{shifted}"
        );

        let shifted = shifted_subckt(&subckt(
            &format!("{head}+ delvto = {{a}}\n.ends").replace('\n', "\r\n"),
        ))
        .unwrap();
        assert!(
            shifted.contains("+ delvto = {a+dvt}\r\n+ mulu0 = {mu}\r\n.ends"),
            "{shifted:?}"
        );
    }
}
