use std::collections::HashSet;
use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::{take_till1, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{all_consuming, recognize};
use nom::multi::separated_list1;
use nom::sequence::delimited;
use nom::{IResult, Parser};

use crate::error::{Error, Result};
use crate::fail;

#[derive(Debug, Clone, PartialEq)]
pub struct Section {
    pub name: String,
    pub file: PathBuf,
    pub params: Vec<(String, String)>,
    pub includes: Vec<PathBuf>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub text: String,
    pub file: PathBuf,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Statement {
    pub line: usize,
    pub text: String,
}

pub fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))
}

// comment lines between a statement and its `+` lines do not end the statement, as in ngspice
pub fn statements(text: &str, origin: &str) -> Result<Vec<Statement>> {
    let mut statements: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some(last) = statements.last_mut() else {
                fail!("{origin}:{line}: continuation line with no statement before it");
            };
            let rest = rest.trim();
            if !rest.is_empty() {
                last.text.push(' ');
                last.text.push_str(rest);
            }
            continue;
        }
        statements.push(Statement {
            line,
            text: trimmed.to_string(),
        });
    }
    Ok(statements)
}

pub fn keyword(statement: &str) -> String {
    statement
        .split_whitespace()
        .next()
        .unwrap_or("")
        .to_ascii_lowercase()
}

fn braced(input: &str) -> IResult<&str, &str> {
    let mut depth = 0usize;
    for (offset, character) in input.char_indices() {
        match character {
            '{' => depth += 1,
            '}' if depth > 0 => {
                depth -= 1;
                if depth == 0 {
                    return Ok((&input[offset + 1..], &input[..offset + 1]));
                }
            }
            _ if depth == 0 => break,
            _ => {}
        }
    }
    Err(nom::Err::Error(nom::error::Error::new(
        input,
        nom::error::ErrorKind::Char,
    )))
}

fn quoted(input: &str) -> IResult<&str, &str> {
    alt((
        recognize(delimited(
            char('\''),
            take_while1(|c| c != '\''),
            char('\''),
        )),
        recognize(delimited(char('"'), take_while1(|c| c != '"'), char('"'))),
    ))
    .parse(input)
}

pub fn value(input: &str) -> IResult<&str, &str> {
    alt((
        braced,
        quoted,
        take_till1(|c: char| c.is_whitespace() || c == '=' || c == '{' || c == '}'),
    ))
    .parse(input)
}

pub fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '$')(input)
}

pub fn assignment(input: &str) -> IResult<&str, (&str, &str)> {
    let (input, (key, _, _, _, value)) = (name, space0, char('='), space0, value).parse(input)?;
    Ok((input, (key, value)))
}

fn param_statement(input: &str) -> IResult<&str, Vec<(&str, &str)>> {
    let (input, _) = (tag_no_case_word(".param"), space1).parse(input)?;
    let (input, assignments) = separated_list1(space1, assignment).parse(input)?;
    let (input, _) = space0(input)?;
    Ok((input, assignments))
}

fn include_statement(input: &str) -> IResult<&str, &str> {
    let (input, _) = (
        alt((tag_no_case_word(".include"), tag_no_case_word(".inc"))),
        space1,
    )
        .parse(input)?;
    let (input, path) = alt((
        delimited(char('"'), take_while1(|c| c != '"'), char('"')),
        delimited(char('\''), take_while1(|c| c != '\''), char('\'')),
        take_till1(|c: char| c.is_whitespace()),
    ))
    .parse(input)?;
    let (input, _) = space0(input)?;
    Ok((input, path))
}

fn tag_no_case_word<'a>(
    word: &'static str,
) -> impl Parser<&'a str, Output = &'a str, Error = nom::error::Error<&'a str>> {
    move |input: &'a str| {
        let (rest, matched) = nom::bytes::complete::tag_no_case(word)(input)?;
        match rest.chars().next() {
            Some(next) if !next.is_whitespace() => Err(nom::Err::Error(nom::error::Error::new(
                input,
                nom::error::ErrorKind::Tag,
            ))),
            _ => Ok((rest, matched)),
        }
    }
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).map_err(|error| Error(format!("{}: {error}", path.display())))
}

fn folder_of(path: &Path) -> Result<PathBuf> {
    let folder = path.parent().unwrap_or(Path::new(""));
    absolute(if folder.as_os_str().is_empty() {
        Path::new(".")
    } else {
        folder
    })
}

pub fn read_section(path: &Path, name: &str) -> Result<Section> {
    let text = read_text(path)?;
    let origin = path.display().to_string();
    let folder = folder_of(path)?;

    let mut section: Option<Section> = None;
    let mut found_at = 0;
    let mut current: Option<(String, usize)> = None;
    let mut inside_target = false;
    for statement in statements(&text, &origin)? {
        let line = statement.line;
        let words: Vec<&str> = statement.text.split_whitespace().collect();
        let word = keyword(&statement.text);

        // section limits
        if word == ".lib" && words.len() == 2 {
            if let Some((open, start)) = &current {
                fail!(
                    "{origin}:{line}: .lib {} begins inside section {open} of line {start}",
                    words[1]
                );
            }
            current = Some((words[1].to_string(), line));
            if words[1].eq_ignore_ascii_case(name) {
                if section.is_some() {
                    fail!(
                        "{origin}:{line}: section {name} is defined again (first at line {found_at})"
                    );
                }
                found_at = line;
                inside_target = true;
                section = Some(Section {
                    name: words[1].to_string(),
                    file: absolute(path)?,
                    params: Vec::new(),
                    includes: Vec::new(),
                });
            }
            continue;
        }
        if word == ".endl" {
            let Some((open, _)) = current.take() else {
                fail!("{origin}:{line}: .endl outside any section");
            };
            if let Some(closing) = words.get(1)
                && !closing.eq_ignore_ascii_case(&open)
            {
                fail!("{origin}:{line}: .endl {closing} closes section {open}");
            }
            inside_target = false;
            continue;
        }
        if !inside_target {
            continue;
        }
        let Some(target) = section.as_mut() else {
            continue;
        };

        // section body
        match word.as_str() {
            ".param" => {
                let Ok((_, assignments)) =
                    all_consuming(param_statement).parse(statement.text.as_str())
                else {
                    fail!(
                        "{origin}:{line}: cannot read parameter line: {}",
                        statement.text
                    );
                };
                for (key, value) in assignments {
                    target.params.push((key.to_string(), value.to_string()));
                }
            }
            ".include" | ".inc" => {
                let Ok((_, included)) =
                    all_consuming(include_statement).parse(statement.text.as_str())
                else {
                    fail!(
                        "{origin}:{line}: cannot read include line: {}",
                        statement.text
                    );
                };
                if included.contains('"') {
                    fail!("{origin}:{line}: include path {included} holds a quote");
                }
                let resolved = folder.join(included);
                if !resolved.is_file() {
                    fail!(
                        "{origin}:{line}: included file {} not found",
                        resolved.display()
                    );
                }
                target.includes.push(resolved);
            }
            _ => fail!(
                "{origin}:{line}: {} is not read inside a model section, only .param and .include are",
                words[0]
            ),
        }
    }

    if let Some((open, start)) = current {
        fail!("{origin}:{start}: section {open} has no .endl");
    }
    match section {
        Some(section) => Ok(section),
        None => fail!("{origin}: no section {name}"),
    }
}

impl Section {
    pub fn preamble(&self) -> String {
        let mut text = String::new();
        for (key, value) in &self.params {
            text.push_str(&format!(".param {key}={value}\n"));
        }
        for include in &self.includes {
            text.push_str(&format!(".include \"{}\"\n", include.display()));
        }
        text
    }

    pub fn model_files(&self) -> &[PathBuf] {
        &self.includes
    }

    // the cache key needs every file a deck reads, and the kit nests includes three deep
    pub fn all_files(&self) -> Result<Vec<PathBuf>> {
        let mut files = Vec::new();
        let mut seen = HashSet::new();
        for include in &self.includes {
            collect_includes(include, &mut files, &mut seen)?;
        }
        Ok(files)
    }
}

fn collect_includes(
    path: &Path,
    files: &mut Vec<PathBuf>,
    seen: &mut HashSet<PathBuf>,
) -> Result<()> {
    if !seen.insert(path.to_path_buf()) {
        return Ok(());
    }
    files.push(path.to_path_buf());
    let text = read_text(path)?;
    let origin = path.display().to_string();
    let folder = folder_of(path)?;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        match keyword(trimmed).as_str() {
            ".include" | ".inc" => {
                let Ok((_, included)) = all_consuming(include_statement).parse(trimmed) else {
                    fail!("{origin}:{line}: cannot read include line: {trimmed}");
                };
                let resolved = folder.join(included);
                if !resolved.is_file() {
                    fail!(
                        "{origin}:{line}: included file {} not found",
                        resolved.display()
                    );
                }
                collect_includes(&resolved, files, seen)?;
            }
            ".lib" => fail!("{origin}:{line}: nested .lib is not followed: {trimmed}"),
            _ => {}
        }
    }
    Ok(())
}

fn physical_lines(text: &str) -> Vec<(usize, usize)> {
    let mut lines = Vec::new();
    let mut start = 0;
    for piece in text.split_inclusive('\n') {
        let content = piece.trim_end_matches('\n').trim_end_matches('\r');
        lines.push((start, start + content.len()));
        start += piece.len();
    }
    lines
}

fn find_in_text(text: &str, origin: &str, name: &str) -> Result<Vec<(usize, String)>> {
    let lines = physical_lines(text);
    let mut found = Vec::new();
    let mut index = 0;
    while index < lines.len() {
        let (start, end) = lines[index];
        let mut words = text[start..end].split_whitespace();
        let is_start = words
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
            && words
                .next()
                .is_some_and(|word| word.eq_ignore_ascii_case(name));
        if !is_start {
            index += 1;
            continue;
        }

        // nested definitions are counted so that the right .ends closes it
        let mut depth = 0usize;
        let mut close = None;
        for (offset, &(line_start, line_end)) in lines[index..].iter().enumerate() {
            let first = text[line_start..line_end]
                .split_whitespace()
                .next()
                .unwrap_or("");
            if first.eq_ignore_ascii_case(".subckt") {
                depth += 1;
            } else if first.eq_ignore_ascii_case(".ends") {
                depth -= 1;
                if depth == 0 {
                    close = Some((index + offset, line_end));
                    break;
                }
            }
        }
        let Some((close_index, close_end)) = close else {
            fail!("{origin}:{}: subcircuit {name} has no .ends", index + 1);
        };
        found.push((index + 1, text[start..close_end].to_string()));
        index = close_index + 1;
    }
    Ok(found)
}

pub fn find_subckt(files: &[PathBuf], name: &str) -> Result<Subckt> {
    let mut found: Option<Subckt> = None;
    for file in files {
        let text = read_text(file)?;
        let origin = file.display().to_string();
        for (line, body) in find_in_text(&text, &origin, name)? {
            if let Some(first) = &found {
                fail!(
                    "{origin}:{line}: subcircuit {name} is defined again (first at {}:{})",
                    first.file.display(),
                    first.line
                );
            }
            found = Some(Subckt {
                name: name.to_string(),
                text: body,
                file: file.clone(),
                line,
            });
        }
    }
    match found {
        Some(subckt) => Ok(subckt),
        None => {
            let names: Vec<String> = files
                .iter()
                .map(|file| file.display().to_string())
                .collect();
            fail!("no subcircuit {name} in {}", names.join(", "))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models")
    }

    #[test]
    fn kit_tt_section_lists_its_includes_in_order() {
        let kit = Kit::open("sky130A").unwrap();
        let section = read_section(&kit.combined_lib(), "tt").unwrap();
        let folder = kit.combined_lib().parent().unwrap().to_path_buf();
        let expected: Vec<PathBuf> = [
            "continuous/parameters_fet_tt.spice",
            "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice",
            "continuous/models_global.spice",
            "continuous/models_fet.spice",
            "continuous/models_bjt.spice",
            "continuous/models_diodes.spice",
            "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice",
            "corners/tt.spice",
            "corners/tt/specialized_cells.spice",
            "rescap/res_typical__cap_typical.spice",
            "rescap/res_typical__cap_typical__lin.spice",
        ]
        .iter()
        .map(|name| folder.join(name))
        .collect();
        assert_eq!(section.model_files(), expected.as_slice());
        assert_eq!(
            section.params.first(),
            Some(&("MC_MM_SWITCH".to_string(), "0".to_string()))
        );
        assert_eq!(section.params.len(), 5);

        let preamble = section.preamble();
        assert!(preamble.starts_with(".param MC_MM_SWITCH=0\n"));
        assert!(preamble.contains(&format!(".include \"{}\"\n", expected[4].display())));
        assert!(!preamble.contains(".lib"));
        assert!(section.all_files().unwrap().len() > expected.len());
    }

    #[test]
    fn section_stops_at_its_own_end() {
        let section = read_section(&cases().join("sections.spice"), "tt").unwrap();
        assert_eq!(
            section.model_files(),
            [cases().join("inside.spice")].as_slice()
        );
        assert_eq!(
            section.params,
            vec![
                ("corner_factor".to_string(), "1".to_string()),
                ("shift".to_string(), "{0.5 * corner_factor}".to_string()),
                ("spread".to_string(), "'2 * shift'".to_string()),
            ]
        );
    }

    #[test]
    fn missing_section_fails_naming_the_file() {
        let path = cases().join("no_tt.spice");
        let error = read_section(&path, "tt").unwrap_err();
        assert!(
            error.0.contains("no_tt.spice") && error.0.contains("no section tt"),
            "{error}"
        );
    }

    #[test]
    fn missing_include_fails_naming_file_and_line() {
        let error = read_section(&cases().join("missing_include.spice"), "tt").unwrap_err();
        assert!(error.0.contains("missing_include.spice:4:"), "{error}");
        assert!(error.0.contains("absent.spice"), "{error}");
    }

    #[test]
    fn unclosed_section_fails() {
        let error = read_section(&cases().join("unclosed.spice"), "tt").unwrap_err();
        assert!(
            error
                .0
                .contains("unclosed.spice:1: section tt has no .endl"),
            "{error}"
        );
    }

    #[test]
    fn statements_join_continuations_across_comments() {
        let text = "* title\n.param a=1\n* note\n+ b=2\n\n+c=3\nX1 a b\n";
        let joined = statements(text, "case").unwrap();
        assert_eq!(joined.len(), 2);
        assert_eq!(
            joined[0],
            Statement {
                line: 2,
                text: ".param a=1 b=2 c=3".to_string()
            }
        );
        assert_eq!(joined[1].line, 7);
        let error = statements("+ x=1\n", "case").unwrap_err();
        assert!(error.0.starts_with("case:1:"), "{error}");
    }

    #[test]
    fn subckt_text_is_exact() {
        let path = cases().join("inside.spice");
        let subckt = find_subckt(std::slice::from_ref(&path), "outer").unwrap();
        let text = read_text(&path).unwrap();
        assert_eq!(subckt.line, 2);
        assert!(text.contains(&subckt.text));
        assert!(subckt.text.starts_with(".subckt outer a b"));
        assert!(subckt.text.ends_with(".ends outer"));
        assert!(subckt.text.contains(".ends inner"));

        let error = find_subckt(std::slice::from_ref(&path), "absent").unwrap_err();
        assert!(error.0.contains("no subcircuit absent"), "{error}");
        let error = find_subckt(&[path.clone(), path], "outer").unwrap_err();
        assert!(error.0.contains("defined again"), "{error}");
    }

    #[test]
    fn kit_device_subckt() {
        let kit = Kit::open("sky130A").unwrap();
        let section = read_section(&kit.combined_lib(), "tt").unwrap();
        let subckt = find_subckt(section.model_files(), "sky130_fd_pr__nfet_01v8").unwrap();
        assert!(subckt.file.ends_with("continuous/models_fet.spice"));
        assert!(subckt.text.starts_with(".subckt  sky130_fd_pr__nfet_01v8 "));
        assert!(subckt.text.ends_with(".ends sky130_fd_pr__nfet_01v8"));
    }
}
