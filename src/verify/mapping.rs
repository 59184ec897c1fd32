use std::collections::BTreeMap;
use std::fs::File;
use std::path::Path;
use std::process::{Command, ExitStatus, Stdio};
use std::time::Instant;

use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::liberty::reader::parse;
use crate::spice::deck::fill;
use crate::verify::fits::aligned;
use crate::verify::liberty::libraries;
use crate::verify::verdict;

pub const BINARY: &str = "yosys";
pub const TEMPLATE: &str = include_str!("../../synth/map.ys");
pub const TEMPLATE_ORIGIN: &str = "synth/map.ys";
pub const DESIGN: &str = "synth/small.v";
pub const TOP: &str = "small";
pub const LIBRARIES: &str = crate::verify::liberty::FOLDER;
pub const FOLDER: &str = "build/verify/mapping";
pub const CSV: &str = "build/verify/mapping.csv";
pub const SCRIPT: &str = "map.ys";
pub const LOG: &str = "yosys.log";
pub const STDOUT: &str = "yosys.out";
pub const STDERR: &str = "yosys.err";
pub const NETLIST: &str = "small.v";

// ABC's scorr step prints this for every design without flip-flops, so this one line alone
// is let through
pub const COMBINATIONAL: &str =
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";

#[derive(Debug, Clone, PartialEq)]
pub struct Count {
    pub cell: String,
    pub count: u64,
    pub area: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Statistics {
    pub cells: Vec<Count>,
    pub total: u64,
    pub area: String,
    pub area_line: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Netlist {
    pub modules: Vec<String>,
    pub instances: Vec<Instance>,
    pub expressions: Vec<(usize, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub library: String,
    pub statistics: Option<Statistics>,
    pub reasons: Vec<String>,
}

impl Netlist {
    pub fn counts(&self) -> BTreeMap<String, u64> {
        let mut counts = BTreeMap::new();
        for instance in &self.instances {
            *counts.entry(instance.cell.clone()).or_insert(0) += 1;
        }
        counts
    }
}

impl Statistics {
    pub fn counts(&self) -> BTreeMap<String, u64> {
        self.cells
            .iter()
            .map(|count| (count.cell.clone(), count.count))
            .collect()
    }
}

// log lines
fn is_flagged(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    (lower.contains("warning:") || lower.contains("error:")) && line.trim() != COMBINATIONAL
}

pub fn log_problems(text: &str, origin: &str) -> Vec<String> {
    text.lines()
        .enumerate()
        .filter(|(_, line)| is_flagged(line))
        .map(|(number, line)| format!("{origin}:{}: {}", number + 1, line.trim()))
        .collect()
}

// a top-level section of the log is "N. Title", its subsections "N.M. Title"
fn is_top_section(line: &str) -> bool {
    line.split_once(". ").is_some_and(|(number, title)| {
        !number.is_empty() && number.chars().all(|c| c.is_ascii_digit()) && !title.is_empty()
    })
}

fn statistics_section(text: &str) -> Option<Vec<(usize, &str)>> {
    let mut section: Option<Vec<(usize, &str)>> = None;
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        if is_top_section(line) {
            inside = line.ends_with(". Printing statistics.");
            if inside {
                section = Some(Vec::new());
            }
            continue;
        }
        if inside && let Some(lines) = section.as_mut() {
            lines.push((number + 1, line));
        }
    }
    section
}

fn count_row(line: &str) -> Option<(u64, &str, &str)> {
    match line.split_whitespace().collect::<Vec<&str>>().as_slice() {
        [count, area, name] => Some((count.parse().ok()?, *area, *name)),
        _ => None,
    }
}

fn is_area(text: &str) -> bool {
    text.parse::<f64>().is_ok_and(f64::is_finite)
}

pub fn statistics(text: &str, origin: &str) -> Result<Statistics> {
    let Some(section) = statistics_section(text) else {
        fail!("{origin}: no statistics of stat -liberty");
    };
    let modules: Vec<&str> = section
        .iter()
        .filter(|(_, line)| line.starts_with("=== "))
        .map(|(_, line)| *line)
        .collect();
    if modules != [format!("=== {TOP} ===")] {
        fail!(
            "{origin}: statistics of {} where module {TOP} alone was expected",
            if modules.is_empty() {
                "no module".to_string()
            } else {
                modules.join(", ")
            }
        );
    }

    // the total row of cells, its cell types below it up to a blank line
    let Some(start) = section
        .iter()
        .position(|(_, line)| count_row(line).is_some_and(|(_, _, name)| name == "cells"))
    else {
        fail!("{origin}: the statistics hold no row of cells with an area");
    };
    let (total_line, total_row) = section[start];
    let (total, total_area, _) = count_row(total_row).unwrap_or_default();
    if !is_area(total_area) {
        fail!(
            "{origin}:{total_line}: the total of cells has no area: {}",
            total_row.trim()
        );
    }
    let mut cells = Vec::new();
    let mut rest = section[start + 1..].iter();
    for (number, line) in rest.by_ref() {
        if line.trim().is_empty() {
            break;
        }
        match count_row(line) {
            Some((count, area, cell)) if is_area(area) => cells.push(Count {
                cell: cell.to_string(),
                count,
                area: area.to_string(),
            }),
            Some((_, "-", cell)) => fail!("{origin}:{number}: {cell} has no area in the library"),
            _ => fail!(
                "{origin}:{number}: a row of count, area and cell expected in \"{}\"",
                line.trim()
            ),
        }
    }
    let summed: u64 = cells.iter().map(|count| count.count).sum();
    if summed != total {
        fail!("{origin}:{total_line}: {total} cells in all but {summed} in the rows below");
    }

    // the chip area
    let mut found = None;
    for (number, line) in rest {
        let trimmed = line.trim();
        if trimmed.starts_with("Area for cell type") {
            fail!("{origin}:{number}: {trimmed}");
        }
        if let Some(after) = trimmed.strip_prefix("Chip area for module ") {
            let area = after.rsplit(": ").next().unwrap_or_default();
            if !is_area(area) {
                fail!("{origin}:{number}: the chip area is not a number in \"{trimmed}\"");
            }
            found = Some((area.to_string(), trimmed.to_string()));
        }
    }
    let Some((area, area_line)) = found else {
        fail!("{origin}: the statistics hold no Chip area");
    };
    Ok(Statistics {
        cells,
        total,
        area,
        area_line,
    })
}

// netlist tokens
#[derive(Debug, Clone, PartialEq)]
struct Token<'a> {
    text: &'a str,
    line: usize,
    start: usize,
    end: usize,
}

fn is_word(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '$' | '\'')
}

fn tokens<'a>(text: &'a str, origin: &str) -> Result<Vec<Token<'a>>> {
    let mut found = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < text.len() {
        let rest = &text[at..];
        let c = rest.chars().next().unwrap_or(' ');
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += c.len_utf8();
        } else if rest.starts_with("/*") {
            let Some(end) = rest.find("*/") else {
                fail!("{origin}:{line}: comment is not closed");
            };
            line += rest[..end].matches('\n').count();
            at += end + 2;
        } else if rest.starts_with("//") {
            at += rest.find('\n').unwrap_or(rest.len());
        } else if c == '\\' || is_word(c) {
            let length = if c == '\\' {
                rest[1..]
                    .find(char::is_whitespace)
                    .map_or(rest.len(), |end| end + 1)
            } else {
                rest.find(|c: char| !is_word(c)).unwrap_or(rest.len())
            };
            found.push(Token {
                text: &rest[..length],
                line,
                start: at,
                end: at + length,
            });
            at += length;
        } else {
            found.push(Token {
                text: &rest[..c.len_utf8()],
                line,
                start: at,
                end: at + c.len_utf8(),
            });
            at += c.len_utf8();
        }
    }
    Ok(found)
}

fn identifier(token: &str) -> Option<&str> {
    let name = token.strip_prefix('\\').unwrap_or(token);
    let first = name.chars().next()?;
    (token.starts_with('\\') || first.is_ascii_alphabetic() || first == '_' || first == '$')
        .then_some(name)
}

const DECLARATIONS: [&str; 14] = [
    "input",
    "output",
    "inout",
    "wire",
    "reg",
    "tri",
    "wand",
    "wor",
    "supply0",
    "supply1",
    "parameter",
    "localparam",
    "integer",
    "genvar",
];

struct Walk<'a, 'b> {
    tokens: &'b [Token<'a>],
    at: usize,
    origin: &'b str,
}

impl<'a, 'b> Walk<'a, 'b> {
    fn next(&mut self) -> Option<&'b Token<'a>> {
        let token = self.tokens.get(self.at)?;
        self.at += 1;
        Some(token)
    }

    fn end_line(&self) -> usize {
        self.tokens.last().map_or(1, |token| token.line)
    }

    fn expect(&mut self, wanted: &str, after: &str) -> Result<()> {
        match self.next() {
            Some(token) if token.text == wanted => Ok(()),
            Some(token) => fail!(
                "{}:{}: \"{wanted}\" expected after {after}, \"{}\" found",
                self.origin,
                token.line,
                token.text
            ),
            None => fail!(
                "{}:{}: \"{wanted}\" expected after {after}, the end found",
                self.origin,
                self.end_line()
            ),
        }
    }

    // up to and with the semicolon, outside any bracket
    fn statement(&mut self, first: usize) -> Result<&'b [Token<'a>]> {
        let mut depth = 0i32;
        while let Some(token) = self.next() {
            match token.text {
                "(" | "[" | "{" => depth += 1,
                ")" | "]" | "}" => depth -= 1,
                ";" if depth == 0 => return Ok(&self.tokens[first..self.at - 1]),
                _ => {}
            }
        }
        fail!(
            "{}:{}: statement without \";\"",
            self.origin,
            self.tokens[first].line
        )
    }

    fn bracketed(&mut self, after: &str) -> Result<()> {
        self.expect("(", after)?;
        let mut depth = 1;
        while let Some(token) = self.next() {
            match token.text {
                "(" => depth += 1,
                ")" => depth -= 1,
                _ => {}
            }
            if depth == 0 {
                return Ok(());
            }
        }
        fail!(
            "{}:{}: bracket after {after} is not closed",
            self.origin,
            self.end_line()
        )
    }
}

fn spaced(text: &str, tokens: &[Token]) -> String {
    match (tokens.first(), tokens.last()) {
        (Some(first), Some(last)) => text[first.start..last.end]
            .split_whitespace()
            .collect::<Vec<&str>>()
            .join(" "),
        _ => String::new(),
    }
}

pub fn netlist(text: &str, origin: &str) -> Result<Netlist> {
    let tokens = tokens(text, origin)?;
    let mut walk = Walk {
        tokens: &tokens,
        at: 0,
        origin,
    };
    let mut netlist = Netlist::default();
    let mut inside = false;
    while let Some(token) = walk.next().cloned() {
        let first = walk.at - 1;
        match (inside, token.text) {
            (false, "module") => {
                let Some(name) = walk.next().and_then(|name| identifier(name.text)) else {
                    fail!("{origin}:{}: module without a name", token.line);
                };
                netlist.modules.push(name.to_string());
                walk.statement(first)?;
                inside = true;
            }
            (false, _) => fail!(
                "{origin}:{}: \"{}\" outside a module",
                token.line,
                token.text
            ),
            (true, "endmodule") => inside = false,
            (true, keyword) if DECLARATIONS.contains(&keyword) => {
                walk.statement(first)?;
            }
            (true, "assign") => {
                let statement = walk.statement(first)?;
                let Some(equals) = statement.iter().position(|token| token.text == "=") else {
                    fail!("{origin}:{}: assign without \"=\"", token.line);
                };

                // a wire joined to a wire carries names, bit selects, constants and
                // concatenations, anything else is logic that was left unmapped
                let logic = statement[equals + 1..].iter().any(|token| {
                    identifier(token.text).is_none()
                        && !token
                            .text
                            .starts_with(|c: char| c.is_ascii_digit() || c == '\'')
                        && !matches!(token.text, "[" | "]" | "{" | "}" | ":" | ",")
                });
                if logic {
                    netlist
                        .expressions
                        .push((token.line, spaced(text, statement)));
                }
            }
            (true, word) => {
                let Some(cell) = identifier(word) else {
                    fail!(
                        "{origin}:{}: a cell type expected, \"{word}\" found",
                        token.line
                    );
                };
                if walk
                    .tokens
                    .get(walk.at)
                    .is_some_and(|next| next.text == "#")
                {
                    walk.at += 1;
                    walk.bracketed("#")?;
                }
                let Some(name) = walk.next().and_then(|name| identifier(name.text)) else {
                    fail!("{origin}:{}: {cell} without an instance name", token.line);
                };
                let name = name.to_string();
                walk.bracketed(&name)?;
                walk.expect(";", &name)?;
                netlist.instances.push(Instance {
                    cell: cell.to_string(),
                    name,
                    line: token.line,
                });
            }
        }
    }
    if inside {
        fail!(
            "{origin}: module {} has no endmodule",
            netlist.modules.last().map_or("", String::as_str)
        );
    }
    if netlist.modules.is_empty() {
        fail!("{origin}: no module");
    }
    Ok(netlist)
}

pub fn netlist_problems(netlist: &Netlist, defined: &[String], origin: &str) -> Vec<String> {
    let mut problems = Vec::new();
    if netlist.modules != [TOP] {
        problems.push(format!(
            "{origin}: modules {} where {TOP} alone was expected",
            netlist.modules.join(", ")
        ));
    }
    if netlist.instances.is_empty() {
        problems.push(format!("{origin}: no cell instance"));
    }
    for (cell, count) in netlist.counts() {
        let first = netlist
            .instances
            .iter()
            .find(|instance| instance.cell == cell)
            .map_or(0, |instance| instance.line);
        if cell.starts_with('$') {
            problems.push(format!(
                "{origin}:{first}: {cell} is an internal cell left unmapped ({count} in all)"
            ));
        } else if !defined.contains(&cell) {
            problems.push(format!(
                "{origin}:{first}: {cell} is not a cell of the library ({count} in all)"
            ));
        }
    }
    for (line, text) in &netlist.expressions {
        problems.push(format!(
            "{origin}:{line}: logic left unmapped in \"{text}\""
        ));
    }
    problems
}

pub fn library_cells(text: &str, origin: &str) -> Result<Vec<String>> {
    let library = parse(text, origin)?;
    let cells: Vec<String> = library
        .find_all("cell")
        .filter_map(|cell| cell.name.clone())
        .collect();
    if cells.is_empty() {
        fail!("{origin}: no cell");
    }
    Ok(cells)
}

// verdict of one library from the files of its run
pub struct Run<'a> {
    pub library: &'a str,
    pub defined: Result<Vec<String>>,
    pub status: Result<ExitStatus>,
    pub log: Option<&'a str>,
    pub printed: &'a str,
    pub netlist: Option<&'a str>,
}

pub fn judge(run: Run) -> Outcome {
    let library = run.library;
    let mut reasons = Vec::new();
    let mut measured = None;

    // log and statistics
    match run.log {
        Some(log) => {
            reasons.extend(log_problems(log, LOG));
            match statistics(log, LOG) {
                Ok(found) => measured = Some(found),
                Err(error) => reasons.push(error.0),
            }
        }
        None => reasons.push(format!("{LOG}: no log")),
    }

    // the run itself
    match &run.status {
        Ok(status) if status.success() => {}
        Ok(status) => reasons.push(match status.code() {
            Some(code) => format!("{BINARY} exited with code {code}"),
            None => format!("{BINARY} was stopped by a signal"),
        }),
        Err(error) => reasons.push(error.0.clone()),
    }
    let logged: Vec<&str> = run.log.unwrap_or_default().lines().map(str::trim).collect();
    for line in run.printed.lines().map(str::trim) {
        if !line.is_empty() && !logged.contains(&line) {
            reasons.push(format!("{BINARY} printed outside its log: {line}"));
        }
    }

    // netlist against the library and the statistics
    if let Err(error) = &run.defined {
        reasons.push(error.0.clone());
    }
    match (run.netlist, &run.defined) {
        (None, _) => reasons.push(format!("{NETLIST}: no netlist")),
        (Some(_), Err(_)) => {}
        (Some(text), Ok(defined)) => match netlist(text, NETLIST) {
            Ok(netlist) => {
                reasons.extend(netlist_problems(&netlist, defined, NETLIST));
                if let Some(found) = &measured
                    && found.counts() != netlist.counts()
                {
                    reasons.push(format!(
                        "{NETLIST}: the cell counts {} differ from the statistics {}",
                        listed(&netlist.counts()),
                        listed(&found.counts())
                    ));
                }
            }
            Err(error) => reasons.push(error.0),
        },
    }

    Outcome {
        library: library.to_string(),
        statistics: measured,
        reasons: reasons
            .into_iter()
            .map(|reason| format!("{library}: {reason}"))
            .collect(),
    }
}

fn listed(counts: &BTreeMap<String, u64>) -> String {
    let pairs: Vec<String> = counts
        .iter()
        .map(|(cell, count)| format!("{cell} {count}"))
        .collect();
    format!("({})", pairs.join(", "))
}

fn read_if_present(path: &Path) -> Result<Option<String>> {
    match std::fs::read_to_string(path) {
        Ok(text) => Ok(Some(text)),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(None),
        Err(error) => fail!("{}: cannot read: {error}", path.display()),
    }
}

fn absolute(path: &Path) -> Result<String> {
    let full = std::fs::canonicalize(path)
        .map_err(|error| Error(format!("{}: cannot find: {error}", path.display())))?;
    let text = full.display().to_string();
    if text.contains(['"', '\n']) {
        fail!("{text}: a path with a quote or a line end cannot stand in a Yosys script");
    }
    Ok(text)
}

fn script(design: &Path, library: &Path, folder: &Path) -> Result<String> {
    fill(
        TEMPLATE,
        TEMPLATE_ORIGIN,
        &[
            ("design", absolute(design)?),
            ("liberty", absolute(library)?),
            ("netlist", format!("{}/{NETLIST}", absolute(folder)?)),
        ],
    )
}

fn start(folder: &Path) -> Result<ExitStatus> {
    let output = |name: &str| {
        File::create(folder.join(name)).map_err(|error| {
            Error(format!(
                "{}: cannot write: {error}",
                folder.join(name).display()
            ))
        })
    };
    // TMPDIR stays as it is: pointed at a deep folder, ABC hung waiting on its pipe
    let status = Command::new(BINARY)
        .args(["-q", "-l", LOG, "-s", SCRIPT])
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(output(STDOUT)?)
        .stderr(output(STDERR)?)
        .status()
        .map_err(|error| Error(format!("cannot run {BINARY}: {error}")))?;
    Ok(status)
}

fn library_name(library: &Path) -> String {
    library.file_stem().map_or_else(
        || library.display().to_string(),
        |stem| stem.to_string_lossy().into_owned(),
    )
}

// the folder is emptied first, so that no file of an earlier run is judged
pub fn map(design: &Path, library: &Path, folder: &Path) -> Outcome {
    let name = library_name(library);
    let failed = |error: Error| Outcome {
        library: name.clone(),
        statistics: None,
        reasons: vec![format!("{name}: {error}")],
    };
    if folder.exists()
        && let Err(error) = std::fs::remove_dir_all(folder)
    {
        return failed(Error(format!(
            "{}: cannot empty: {error}",
            folder.display()
        )));
    }
    if let Err(error) = std::fs::create_dir_all(folder) {
        return failed(Error(format!("{}: cannot make: {error}", folder.display())));
    }
    let text = match script(design, library, folder) {
        Ok(text) => text,
        Err(error) => return failed(error),
    };
    if let Err(error) = write_whole(&folder.join(SCRIPT), &text) {
        return failed(error);
    }

    let status = start(folder);
    let origin = library.display().to_string();
    let defined = std::fs::read_to_string(library)
        .map_err(|error| Error(format!("{origin}: cannot read: {error}")))
        .and_then(|text| library_cells(&text, &origin));
    let read = |name: &str| read_if_present(&folder.join(name));
    let (stdout, stderr, log, netlist) =
        match (read(STDOUT), read(STDERR), read(LOG), read(NETLIST)) {
            (Ok(stdout), Ok(stderr), Ok(log), Ok(netlist)) => (stdout, stderr, log, netlist),
            (Err(error), ..) | (_, Err(error), ..) | (.., Err(error), _) | (.., Err(error)) => {
                return failed(error);
            }
        };
    let printed = format!(
        "{}{}",
        stdout.unwrap_or_default(),
        stderr.unwrap_or_default()
    );
    judge(Run {
        library: &name,
        defined,
        status,
        log: log.as_deref(),
        printed: &printed,
        netlist: netlist.as_deref(),
    })
}

pub fn csv(outcomes: &[Outcome]) -> String {
    let mut text = String::from("library,cell,count,area\n");
    for outcome in outcomes {
        let library = &outcome.library;
        match &outcome.statistics {
            Some(statistics) => {
                for count in &statistics.cells {
                    text.push_str(&format!(
                        "{library},{},{},{}\n",
                        count.cell, count.count, count.area
                    ));
                }
                text.push_str(&format!(
                    "{library},chip,{},{}\n",
                    statistics.total, statistics.area
                ));
            }
            None => text.push_str(&format!("{library},chip,,\n")),
        }
    }
    text
}

fn report(outcome: &Outcome, library: &Path) {
    println!("{}: {}", outcome.library, library.display());
    match &outcome.statistics {
        Some(statistics) => {
            let rows: Vec<[String; 3]> = statistics
                .cells
                .iter()
                .map(|count| {
                    [
                        count.cell.clone(),
                        count.count.to_string(),
                        count.area.clone(),
                    ]
                })
                .collect();
            let rows: Vec<[&str; 3]> = rows
                .iter()
                .map(|row| [row[0].as_str(), row[1].as_str(), row[2].as_str()])
                .collect();
            for line in aligned(&["cell", "count", "area"], &rows).lines() {
                println!("  {line}");
            }
            println!("  {}", statistics.area_line);
        }
        None => println!("  no statistics"),
    }
    for reason in &outcome.reasons {
        println!("  {reason}");
    }
}

pub fn check(root: &Path) -> Result<Vec<Outcome>> {
    let design = root.join(DESIGN);
    if !design.is_file() {
        fail!("{}: no design to map", design.display());
    }
    let mut outcomes = Vec::new();
    for library in libraries(root)? {
        let outcome = map(
            &design,
            &library,
            &root.join(FOLDER).join(library_name(&library)),
        );
        report(&outcome, &library);
        outcomes.push(outcome);
    }
    write_whole(&root.join(CSV), &csv(&outcomes))?;
    Ok(outcomes)
}

pub fn run(root: &Path) -> Result<()> {
    let begun = Instant::now();
    let outcomes = match check(root) {
        Ok(outcomes) => outcomes,
        Err(error) => {
            println!("verify mapping: FAIL ({error})");
            return Err(error);
        }
    };
    println!(
        "mapping: {} libraries in {:.1} s",
        outcomes.len(),
        begun.elapsed().as_secs_f64()
    );
    let reasons: Vec<String> = outcomes
        .into_iter()
        .flat_map(|outcome| outcome.reasons)
        .collect();
    verdict("mapping", &reasons)
}

#[cfg(test)]
mod tests {
    use std::os::unix::process::ExitStatusExt;

    use super::*;

    const MAPPED_LOG: &str = include_str!("../../tests/cases/mapping/mapped.log.txt");
    const MAPPED_NETLIST: &str = include_str!("../../tests/cases/mapping/mapped.v");
    const INVERTER_LOG: &str = include_str!("../../tests/cases/mapping/inverter.log.txt");
    const INVERTER_STDERR: &str = include_str!("../../tests/cases/mapping/inverter.err");
    const CELLS: &str = include_str!("../../tests/cases/mapping/cells.lib");

    const FIRST_ROW: &str = "       24       60   test_inv";
    const SECOND_ROW: &str = "       75   281.25   test_nand2";
    const CHIP_AREA: &str = "   Chip area for module '\\small': 341.250000";

    fn defined() -> Vec<String> {
        library_cells(CELLS, "cells.lib").unwrap()
    }

    fn mapped(log: Option<&str>, netlist: Option<&str>) -> Outcome {
        judge(Run {
            library: "cells",
            defined: Ok(defined()),
            status: Ok(ExitStatus::from_raw(0)),
            log,
            printed: "",
            netlist,
        })
    }

    fn counts(pairs: &[(&str, u64)]) -> BTreeMap<String, u64> {
        pairs
            .iter()
            .map(|(cell, count)| (cell.to_string(), *count))
            .collect()
    }

    fn has(reasons: &[String], wanted: &str) -> bool {
        reasons.iter().any(|reason| reason.contains(wanted))
    }

    #[test]
    fn mapped_run_passes() {
        let outcome = mapped(Some(MAPPED_LOG), Some(MAPPED_NETLIST));
        assert_eq!(outcome.reasons, Vec::<String>::new());
        let statistics = outcome.statistics.unwrap();
        assert_eq!(
            statistics.counts(),
            counts(&[("test_inv", 24), ("test_nand2", 75)])
        );
        assert_eq!(statistics.total, 99);
        assert_eq!(statistics.area, "341.250000");
        assert_eq!(statistics.area_line, CHIP_AREA.trim());
        assert_eq!(defined(), ["test_inv", "test_buf", "test_nand2"]);
    }

    #[test]
    fn statistics_are_those_of_the_last_top_level_stat() {
        assert!(MAPPED_LOG.contains("2.27. Printing statistics."));
        let found = statistics(MAPPED_LOG, LOG).unwrap();
        assert!(found.cells.iter().all(|count| !count.cell.starts_with('$')));

        let cut = MAPPED_LOG.replace("5. Printing statistics.", "5. Executing STAT pass.");
        let error = statistics(&cut, LOG).unwrap_err();
        assert_eq!(error.0, "yosys.log: no statistics of stat -liberty");
    }

    #[test]
    fn warning_in_the_log_fails() {
        let warned = MAPPED_LOG.replacen(
            "Dumping module",
            "Warning: wire '\\chain' is assigned in a block.\nDumping module",
            1,
        );
        let outcome = mapped(Some(&warned), Some(MAPPED_NETLIST));
        assert_eq!(outcome.reasons.len(), 1, "{:?}", outcome.reasons);
        assert!(
            outcome.reasons[0]
                .starts_with("cells: yosys.log:156: Warning: wire '\\chain' is assigned"),
            "{:?}",
            outcome.reasons
        );
    }

    #[test]
    fn abc_warning_fails_but_the_combinational_notice() {
        assert_eq!(MAPPED_LOG.matches(COMBINATIONAL).count(), 2);
        assert!(log_problems(MAPPED_LOG, LOG).is_empty());
        for other in [
            "ABC: Warning: The network is combinational.",
            "ABC: Warning: Detected 2 multi-output gates.",
            "ABC: Error: The library has no buffer.",
        ] {
            let text = MAPPED_LOG.replacen(COMBINATIONAL, other, 1);
            let problems = log_problems(&text, LOG);
            assert_eq!(problems.len(), 1, "{other}");
            assert!(problems[0].ends_with(other), "{problems:?}");
        }
    }

    #[test]
    fn library_not_available_fails_with_its_line() {
        let outcome = judge(Run {
            library: "inverter",
            defined: Ok(vec!["test_inv".to_string()]),
            status: Ok(ExitStatus::from_raw(1 << 8)),
            log: Some(INVERTER_LOG),
            printed: INVERTER_STDERR,
            netlist: None,
        });
        let reasons = &outcome.reasons;
        assert!(
            has(
                reasons,
                "inverter: yosys.log:73: ABC: Error: Current library is not available."
            ),
            "{reasons:?}"
        );
        assert!(
            has(
                reasons,
                "yosys.log:74: ERROR: ABC script did not complete successfully"
            ),
            "{reasons:?}"
        );
        assert!(has(reasons, "yosys exited with code 1"), "{reasons:?}");
        assert!(
            has(
                reasons,
                "yosys printed outside its log: Library with only 1 cell classes cannot be used."
            ),
            "{reasons:?}"
        );
        assert!(
            has(reasons, "yosys.log: no statistics of stat -liberty"),
            "{reasons:?}"
        );
        assert!(has(reasons, "small.v: no netlist"), "{reasons:?}");
        assert!(
            !has(reasons, "printed outside its log: ERROR"),
            "{reasons:?}"
        );
        assert_eq!(outcome.statistics, None);
    }

    #[test]
    fn cell_outside_the_library_fails() {
        let text = MAPPED_NETLIST.replacen("test_inv _090_", "test_nor2 _090_", 1);
        let outcome = mapped(Some(MAPPED_LOG), Some(&text));
        assert!(
            has(
                &outcome.reasons,
                "cells: small.v:116: test_nor2 is not a cell of the library (1 in all)"
            ),
            "{:?}",
            outcome.reasons
        );
        assert!(
            has(&outcome.reasons, "differ from the statistics"),
            "{:?}",
            outcome.reasons
        );

        let netlist = netlist(MAPPED_NETLIST, NETLIST).unwrap();
        let problems = netlist_problems(&netlist, &["test_inv".to_string()], NETLIST);
        assert_eq!(
            problems,
            ["small.v:156: test_nand2 is not a cell of the library (75 in all)"]
        );
    }

    #[test]
    fn internal_cell_fails() {
        let text = MAPPED_NETLIST.replacen("test_inv _090_", "\\$_AND_  _090_", 1);
        let found = netlist(&text, NETLIST).unwrap();
        assert_eq!(found.instances[0].cell, "$_AND_");
        let problems = netlist_problems(&found, &defined(), NETLIST);
        assert_eq!(
            problems,
            ["small.v:116: $_AND_ is an internal cell left unmapped (1 in all)"]
        );

        let text = MAPPED_NETLIST.replacen(
            "  test_inv _090_",
            "  assign _001_ = a[0] & b[0];\n  test_inv _090_",
            1,
        );
        let found = netlist(&text, NETLIST).unwrap();
        let problems = netlist_problems(&found, &defined(), NETLIST);
        assert_eq!(
            problems,
            ["small.v:116: logic left unmapped in \"assign _001_ = a[0] & b[0]\""]
        );
        for wire in [
            "assign _001_ = ~a[0];",
            "assign _001_ = select ? a[0] : b[0];",
            "assign _001_ = {a[0], b[0]} + 2'h1;",
        ] {
            let text = MAPPED_NETLIST.replacen(
                "  test_inv _090_",
                &format!("  {wire}\n  test_inv _090_"),
                1,
            );
            assert_eq!(
                netlist(&text, NETLIST).unwrap().expressions.len(),
                1,
                "{wire}"
            );
        }
        assert!(
            netlist(MAPPED_NETLIST, NETLIST)
                .unwrap()
                .expressions
                .is_empty()
        );
    }

    #[test]
    fn statistics_without_chip_area_fail() {
        let text = MAPPED_LOG.replace(CHIP_AREA, "");
        let outcome = mapped(Some(&text), Some(MAPPED_NETLIST));
        assert_eq!(
            outcome.reasons,
            ["cells: yosys.log: the statistics hold no Chip area"]
        );

        let unknown = MAPPED_LOG.replace(SECOND_ROW, "       75        -   test_nand2");
        let error = statistics(&unknown, LOG).unwrap_err();
        assert_eq!(
            error.0,
            "yosys.log:146: test_nand2 has no area in the library"
        );

        let text = MAPPED_LOG.replace(CHIP_AREA, "   Area for cell type $_AND_ is unknown!\n");
        let error = statistics(&text, LOG).unwrap_err();
        assert_eq!(
            error.0,
            "yosys.log:148: Area for cell type $_AND_ is unknown!"
        );

        let text = MAPPED_LOG.replace("341.250000", "nan");
        assert!(
            statistics(&text, LOG)
                .unwrap_err()
                .0
                .contains("the chip area is not a number")
        );
    }

    #[test]
    fn missing_log_or_netlist_fails() {
        let outcome = mapped(None, Some(MAPPED_NETLIST));
        assert_eq!(outcome.reasons, ["cells: yosys.log: no log"]);
        assert_eq!(outcome.statistics, None);

        let outcome = mapped(Some(MAPPED_LOG), None);
        assert_eq!(outcome.reasons, ["cells: small.v: no netlist"]);

        let outcome = mapped(Some(""), Some(MAPPED_NETLIST));
        assert_eq!(
            outcome.reasons,
            ["cells: yosys.log: no statistics of stat -liberty"]
        );
    }

    #[test]
    fn garbled_inputs_fail() {
        let text = MAPPED_LOG.replace(FIRST_ROW, "       24     sixty   test_inv");
        let error = statistics(&text, LOG).unwrap_err();
        assert!(
            error
                .0
                .starts_with("yosys.log:145: a row of count, area and cell expected"),
            "{error}"
        );

        let text = MAPPED_LOG.replace(FIRST_ROW, "       23       60   test_inv");
        let error = statistics(&text, LOG).unwrap_err();
        assert_eq!(
            error.0,
            "yosys.log:144: 99 cells in all but 98 in the rows below"
        );

        let cut = &MAPPED_NETLIST[..MAPPED_NETLIST.find("endmodule").unwrap()];
        assert!(
            netlist(cut, NETLIST)
                .unwrap_err()
                .0
                .contains("has no endmodule")
        );
        let cut = &MAPPED_NETLIST[..MAPPED_NETLIST.find("    .Y(_025_)").unwrap()];
        assert!(netlist(cut, NETLIST).is_err());
        let text = MAPPED_NETLIST.replacen("test_inv _090_ (", "test_inv (", 1);
        assert!(netlist(&text, NETLIST).is_err());
        assert_eq!(netlist("", NETLIST).unwrap_err().0, "small.v: no module");

        let outcome = judge(Run {
            library: "cells",
            defined: library_cells("library (\"x\") {\n", "cells.lib"),
            status: Ok(ExitStatus::from_raw(0)),
            log: Some(MAPPED_LOG),
            printed: "",
            netlist: Some(MAPPED_NETLIST),
        });
        assert_eq!(outcome.reasons.len(), 1, "{:?}", outcome.reasons);
        assert!(
            outcome.reasons[0].starts_with("cells: cells.lib:"),
            "{:?}",
            outcome.reasons
        );
    }

    #[test]
    fn counts_read_in_both_orders() {
        let swapped = MAPPED_LOG.replace(
            &format!("{FIRST_ROW}\n{SECOND_ROW}\n"),
            &format!(
                "{}\n{}\n",
                SECOND_ROW.replace("test_nand2", "test_inv"),
                FIRST_ROW.replace("test_inv", "test_nand2")
            ),
        );
        assert_ne!(swapped, MAPPED_LOG);
        let forward = statistics(MAPPED_LOG, LOG).unwrap();
        let backward = statistics(&swapped, LOG).unwrap();
        assert_eq!(
            forward.counts(),
            counts(&[("test_inv", 24), ("test_nand2", 75)])
        );
        assert_eq!(
            backward.counts(),
            counts(&[("test_inv", 75), ("test_nand2", 24)])
        );
        assert_eq!(backward.cells[0].cell, "test_inv");
        assert_eq!(backward.cells[0].area, "281.25");

        let instance =
            |cell: &str, name: &str| format!("  {cell} {name} (\n    .A(a),\n    .Y(y)\n  );\n");
        let module = |body: String| {
            format!("module \\small (a, y);\n  input a;\n  output y;\n{body}endmodule\n")
        };
        let forward = module(
            instance("test_inv", "_1_")
                + &instance("test_nand2", "_2_")
                + &instance("test_nand2", "_3_"),
        );
        let backward = module(
            instance("test_nand2", "_1_")
                + &instance("test_nand2", "_2_")
                + &instance("test_inv", "_3_"),
        );
        for text in [forward, backward] {
            let found = netlist(&text, NETLIST).unwrap();
            assert_eq!(
                found.counts(),
                counts(&[("test_inv", 1), ("test_nand2", 2)])
            );
            assert_eq!(found.modules, [TOP]);
        }
    }

    #[test]
    fn no_library_fails() {
        let root =
            std::env::temp_dir().join(format!("fatgate-mapping-empty-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join(LIBRARIES)).unwrap();
        let error = libraries(&root).unwrap_err();
        assert!(
            error.0.ends_with("build/lib: holds no Liberty"),
            "{error}"
        );
        assert!(
            libraries(Path::new("/nonexistent"))
                .unwrap_err()
                .0
                .contains("cannot list")
        );

        let error = check(&root).unwrap_err();
        assert!(
            error.0.ends_with("synth/small.v: no design to map"),
            "{error}"
        );
        std::fs::create_dir_all(root.join("synth")).unwrap();
        std::fs::write(root.join(DESIGN), "module \\small ();\nendmodule\n").unwrap();
        let error = run(&root).unwrap_err();
        assert!(error.0.ends_with("holds no Liberty"), "{error}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn csv_holds_every_library() {
        let passed = mapped(Some(MAPPED_LOG), Some(MAPPED_NETLIST));
        let mut failed = mapped(None, None);
        failed.library = "inverter".to_string();
        assert_eq!(
            csv(&[passed, failed]),
            "library,cell,count,area\n\
             cells,test_inv,24,60\n\
             cells,test_nand2,75,281.25\n\
             cells,chip,99,341.250000\n\
             inverter,chip,,\n"
        );
    }

    #[test]
    fn template_fills_every_placeholder() {
        let design = Path::new(env!("CARGO_MANIFEST_DIR")).join(DESIGN);
        let library = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mapping/cells.lib");
        let folder = std::env::temp_dir();
        let text = script(&design, &library, &folder).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 6, "{text}");
        assert!(
            lines[0].starts_with("read_verilog \"/") && lines[0].ends_with("synth/small.v\""),
            "{text}"
        );
        assert_eq!(lines[1], "synth -top small -flatten");
        assert!(
            lines[2].starts_with("abc -liberty \"/") && lines[2].ends_with("cells.lib\""),
            "{text}"
        );
        assert_eq!(lines[3], "opt_clean");
        assert_eq!(lines[4].replace("stat", "abc"), lines[2]);
        assert!(
            lines[5].starts_with("write_verilog -noattr \"/") && lines[5].ends_with("/small.v\""),
            "{text}"
        );
        assert!(
            script(&design, Path::new("/nonexistent.lib"), &folder)
                .unwrap_err()
                .0
                .contains("cannot find")
        );
    }
}
