use std::path::Path;
use std::sync::Arc;

use nom::IResult;
use nom::bytes::complete::{take_while, take_while1};
use nom::character::complete::char;

use crate::error::{Error, Result, error};
use crate::fail;

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub key: String,
    pub value: Value,
    pub line: usize,
}

// name is the arguments joined by ", ", the form in which groups are looked up
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    pub name: Option<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
    // the line of the closing brace, which is the opening line for a group not yet closed
    pub closing: usize,
    pub origin: Arc<str>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Extent {
    Whole,
    // the top group's statements before its first cell, the cells left unread
    Header,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Group {
    fn matching<'a, 'b>(
        &'a self,
        kind: &'b str,
        name: Option<&'b str>,
    ) -> impl Iterator<Item = &'a Group> + use<'a, 'b> {
        self.groups.iter().filter(move |group| {
            group.kind == kind && (name.is_none() || group.name.as_deref() == name)
        })
    }

    pub fn find(&self, kind: &str, name: Option<&str>) -> Option<&Group> {
        self.matching(kind, name).next()
    }

    pub fn find_all<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn find_one(&self, kind: &str, name: Option<&str>) -> Result<&Group> {
        let mut found = self.matching(kind, name);
        let named = match name {
            Some(name) => format!("{kind} group {name}"),
            None => format!("{kind} group"),
        };
        let Some(first) = found.next() else {
            fail!("{}: no {named}", self.place());
        };
        if let Some(second) = found.next() {
            fail!(
                "{}:{}: {named} given again (first at line {})",
                self.origin,
                second.line,
                first.line
            );
        }
        Ok(first)
    }

    pub fn attribute(&self, key: &str) -> Option<&Value> {
        self.attributes_named(key)
            .next()
            .map(|attribute| &attribute.value)
    }

    pub fn attributes_named<'a, 'b>(
        &'a self,
        key: &'b str,
    ) -> impl Iterator<Item = &'a Attribute> + use<'a, 'b> {
        self.attributes
            .iter()
            .filter(move |attribute| attribute.key == key)
    }

    // a missing attribute is no error here, a repeated one is
    pub fn once(&self, key: &str) -> Result<Option<&Attribute>> {
        let mut found = self.attributes_named(key);
        let first = found.next();
        if let (Some(first), Some(second)) = (first, found.next()) {
            fail!(
                "{}:{}: {key} given again (first at line {})",
                self.origin,
                second.line,
                first.line
            );
        }
        Ok(first)
    }

    pub fn one(&self, key: &str) -> Result<&Attribute> {
        match self.once(key)? {
            Some(attribute) => Ok(attribute),
            None => fail!("{}: no attribute {}", self.place(), key),
        }
    }

    pub fn text(&self, key: &str) -> Result<&str> {
        match &self.one(key)?.value {
            Value::Simple(text) => Ok(text),
            Value::Complex(_) => fail!(
                "{}: {} is a complex attribute, a simple one was expected",
                self.place(),
                key
            ),
        }
    }

    pub fn number(&self, key: &str) -> Result<f64> {
        let text = self.text(key)?;
        match number(text) {
            Some(value) => Ok(value),
            None => fail!(
                "{}: {} is \"{}\", not a finite number",
                self.place(),
                key,
                text
            ),
        }
    }

    pub fn place(&self) -> String {
        match &self.name {
            Some(name) => format!("{}:{}: {} ({})", self.origin, self.line, self.kind, name),
            None => format!("{}:{}: {}", self.origin, self.line, self.kind),
        }
    }
}

fn number(text: &str) -> Option<f64> {
    let value: f64 = text.trim().parse().ok()?;
    value.is_finite().then_some(value)
}

fn numbers(group: &Group, key: &str) -> Result<Vec<Vec<f64>>> {
    let Some(attribute) = group.once(key)? else {
        fail!("{}: no {}", group.place(), key);
    };
    let rows = match &attribute.value {
        Value::Complex(rows) => rows,
        Value::Simple(_) => fail!(
            "{}: {} is a simple attribute, a list was expected",
            group.place(),
            key
        ),
    };
    let mut parsed = Vec::with_capacity(rows.len());
    for row in rows {
        let mut values = Vec::new();
        for item in row.split(',').map(str::trim) {
            match number(item) {
                Some(value) => values.push(value),
                None => fail!(
                    "{}: {} holds \"{}\", not a finite number",
                    group.place(),
                    key,
                    item
                ),
            }
        }
        parsed.push(values);
    }
    Ok(parsed)
}

fn index(group: &Group, key: &str) -> Result<Vec<f64>> {
    let rows = numbers(group, key)?;
    if rows.len() != 1 {
        fail!(
            "{}: {} has {} strings, one was expected",
            group.place(),
            key,
            rows.len()
        );
    }
    let values = rows.into_iter().next().unwrap_or_default();
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        fail!("{}: {} does not increase", group.place(), key);
    }
    Ok(values)
}

pub fn table(group: &Group) -> Result<Table> {
    let index_1 = index(group, "index_1")?;
    let index_2 = index(group, "index_2")?;
    let values = numbers(group, "values")?;
    if values.len() != index_1.len() {
        fail!(
            "{}: {} rows of values for {} points of index_1",
            group.place(),
            values.len(),
            index_1.len()
        );
    }
    if let Some(row) = values.iter().position(|row| row.len() != index_2.len()) {
        fail!(
            "{}: row {} has {} values for {} points of index_2",
            group.place(),
            row + 1,
            values[row].len(),
            index_2.len()
        );
    }
    Ok(Table {
        index_1,
        index_2,
        values,
    })
}

fn bracket(axis: &[f64], at: f64, name: &str) -> Result<(usize, f64)> {
    let (first, last) = match (axis.first(), axis.last()) {
        (Some(&first), Some(&last)) => (first, last),
        _ => fail!("{} is empty", name),
    };
    if !(at >= first && at <= last) {
        fail!(
            "{} = {} lies outside the table ({} to {})",
            name,
            at,
            first,
            last
        );
    }
    if axis.len() == 1 {
        return Ok((0, 0.0));
    }
    let low = axis
        .partition_point(|&point| point <= at)
        .clamp(1, axis.len() - 1)
        - 1;
    Ok((low, (at - axis[low]) / (axis[low + 1] - axis[low])))
}

impl Table {
    pub fn at(&self, x: f64, y: f64) -> Result<f64> {
        let (row, u) = bracket(&self.index_1, x, "index_1")?;
        let (column, v) = bracket(&self.index_2, y, "index_2")?;
        let next_row = (row + 1).min(self.index_1.len() - 1);
        let next_column = (column + 1).min(self.index_2.len() - 1);
        let corner = |r: usize, c: usize| self.values[r][c];
        Ok((1.0 - u) * (1.0 - v) * corner(row, column)
            + u * (1.0 - v) * corner(next_row, column)
            + (1.0 - u) * v * corner(row, next_column)
            + u * v * corner(next_row, next_column))
    }
}

pub fn read(path: &Path, extent: Extent) -> Result<Group> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|cause| error(format!("{origin}: cannot read: {cause}")))?;
    parse_extent(&text, &origin, extent)
}

pub fn parse(text: &str, origin: &str) -> Result<Group> {
    parse_extent(text, origin, Extent::Whole)
}

pub fn parse_extent(text: &str, origin: &str, extent: Extent) -> Result<Group> {
    let reader = Reader::new(text, origin, extent);
    let rest = reader.blank(text)?;
    if rest.is_empty() {
        fail!("{}: no library group", origin);
    }
    let (rest, statement) = reader.statement(rest, 0)?;
    let (library, end) = match statement {
        Statement::Group(group, end) => (group, end),
        Statement::Attribute(attribute) => fail!(
            "{}:{}: {} stands outside any group",
            origin,
            attribute.line,
            attribute.key
        ),
        Statement::Cell(line) => fail!("{}:{}: expected a library group, found cell", origin, line),
    };
    if extent == Extent::Header && library.kind != "library" {
        fail!(
            "{}:{}: expected a library group, found {}",
            origin,
            library.line,
            library.kind
        );
    }
    if let End::FirstCell = end {
        return Ok(library);
    }
    let rest = reader.blank(rest)?;
    if !rest.is_empty() {
        fail!(
            "{}:{}: text after the end of {}",
            origin,
            reader.line(rest),
            library.kind
        );
    }
    Ok(library)
}

enum End {
    Closed,
    FirstCell,
}

enum Statement {
    Group(Group, End),
    Attribute(Attribute),
    // a cell group met under the header extent, at its line
    Cell(usize),
}

struct Reader<'a> {
    text: &'a str,
    origin: Arc<str>,
    extent: Extent,
    line_starts: Vec<usize>,
    last_line: usize,
}

fn is_name(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '.'
}

fn is_bare(c: char) -> bool {
    !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | '{' | '}' | ';' | '"' | ':' | '\\')
}

fn name(input: &str) -> IResult<&str, &str> {
    take_while1(is_name)(input)
}

fn bare(input: &str) -> IResult<&str, &str> {
    take_while1(is_bare)(input)
}

fn spaces(input: &str) -> IResult<&str, &str> {
    take_while(|c| c == ' ' || c == '\t')(input)
}

impl<'a> Reader<'a> {
    fn new(text: &'a str, origin: &str, extent: Extent) -> Self {
        let mut line_starts = vec![0];
        line_starts.extend(text.match_indices('\n').map(|(at, _)| at + 1));
        Reader {
            text,
            origin: Arc::from(origin),
            extent,
            line_starts,
            last_line: text.lines().count().max(1),
        }
    }

    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        self.line_starts
            .partition_point(|&start| start <= offset)
            .min(self.last_line)
    }

    fn garbled(&self, rest: &str, reason: &str) -> Error {
        let line = self.line(rest);
        let start = self.line_starts[line - 1];
        let end = self.text[start..]
            .find('\n')
            .map_or(self.text.len(), |at| start + at);
        error(format!(
            "{}:{}: cannot read: {} ({})",
            self.origin,
            line,
            self.text[start..end].trim(),
            reason
        ))
    }

    // whitespace, comments and line continuations
    fn blank(&self, mut input: &'a str) -> Result<&'a str> {
        loop {
            let trimmed = input.trim_start();
            if let Some(comment) = trimmed.strip_prefix("/*") {
                match comment.find("*/") {
                    Some(end) => input = &comment[end + 2..],
                    None => fail!(
                        "{}:{}: comment is not closed",
                        self.origin,
                        self.line(trimmed)
                    ),
                }
            } else if let Some(after) = trimmed.strip_prefix('\\') {
                let after = after.trim_start_matches([' ', '\t', '\r']);
                match after.strip_prefix('\n') {
                    Some(next) if next.trim_start().is_empty() => fail!(
                        "{}:{}: statement continues past the end of the file",
                        self.origin,
                        self.line(trimmed)
                    ),
                    Some(next) => input = next,
                    None => return Err(self.garbled(trimmed, "a line end expected after \\")),
                }
            } else {
                return Ok(trimmed);
            }
        }
    }

    fn quoted(&self, input: &'a str) -> Result<(&'a str, String)> {
        let Ok((mut rest, _)) = char::<&str, nom::error::Error<&str>>('"')(input) else {
            return Err(self.garbled(input, "a quoted string expected"));
        };
        let mut text = String::new();
        loop {
            let mut characters = rest.chars();
            match characters.next() {
                None | Some('\n') => return Err(self.garbled(input, "quoted string not closed")),
                Some('"') => return Ok((characters.as_str(), text)),
                Some('\\') => match characters.next() {
                    Some('\n') => {}
                    Some('\r') if characters.as_str().starts_with('\n') => {
                        characters.next();
                    }
                    Some(escaped) => text.push(escaped),
                    None => return Err(self.garbled(input, "quoted string not closed")),
                },
                Some(c) => text.push(c),
            }
            rest = characters.as_str();
        }
    }

    fn argument(&self, input: &'a str) -> Result<(&'a str, String)> {
        if input.starts_with('"') {
            return self.quoted(input);
        }
        match bare(input) {
            Ok((rest, word)) => Ok((rest, word.to_string())),
            Err(_) => Err(self.garbled(input, "an argument expected")),
        }
    }

    fn arguments(&self, input: &'a str) -> Result<(&'a str, Vec<String>)> {
        let mut rest = self.blank(input)?;
        let mut arguments = Vec::new();
        if let Some(after) = rest.strip_prefix(')') {
            return Ok((after, arguments));
        }
        loop {
            let (after, argument) = self.argument(rest)?;
            arguments.push(argument);
            rest = self.blank(after)?;
            if let Some(after) = rest.strip_prefix(',') {
                rest = self.blank(after)?;
            } else if let Some(after) = rest.strip_prefix(')') {
                return Ok((after, arguments));
            } else if rest.is_empty() {
                fail!(
                    "{}:{}: argument list is not closed",
                    self.origin,
                    self.line(input)
                );
            } else {
                return Err(self.garbled(rest, "\",\" or \")\" expected"));
            }
        }
    }

    fn simple(&self, input: &'a str) -> Result<(&'a str, Value)> {
        let rest = self.blank(input)?;
        let (rest, value) = if rest.starts_with('"') {
            self.quoted(rest)?
        } else {
            let Ok((after, word)) = bare(rest) else {
                return Err(self.garbled(rest, "a value expected"));
            };
            (after, word.to_string())
        };

        // a simple attribute ends with ";" or at the end of its line
        let (end, _) = spaces(rest).unwrap_or((rest, ""));
        if let Some(after) = end.strip_prefix(';') {
            Ok((after, Value::Simple(value)))
        } else if end.is_empty() || end.starts_with(['\n', '\r', '}']) || end.starts_with("/*") {
            Ok((end, Value::Simple(value)))
        } else {
            Err(self.garbled(end, "\";\" expected after the value"))
        }
    }

    fn statement(&self, input: &'a str, depth: usize) -> Result<(&'a str, Statement)> {
        let Ok((rest, kind)) = name(input) else {
            return Err(self.garbled(input, "an attribute or group name expected"));
        };
        let opening = self.line(input);
        let rest = self.blank(rest)?;

        if let Some(rest) = rest.strip_prefix(':') {
            let (rest, value) = self.simple(rest)?;
            let attribute = Attribute {
                key: kind.to_string(),
                value,
                line: opening,
            };
            return Ok((rest, Statement::Attribute(attribute)));
        }
        let Some(rest) = rest.strip_prefix('(') else {
            return Err(self.garbled(rest, "\":\" or \"(\" expected after a name"));
        };

        let (rest, arguments) = self.arguments(rest)?;
        let after = self.blank(rest)?;
        let Some(mut rest) = after.strip_prefix('{') else {
            let (after_spaces, _) = spaces(rest).unwrap_or((rest, ""));
            let rest = after_spaces.strip_prefix(';').unwrap_or(rest);
            let attribute = Attribute {
                key: kind.to_string(),
                value: Value::Complex(arguments),
                line: opening,
            };
            return Ok((rest, Statement::Attribute(attribute)));
        };
        if self.extent == Extent::Header && kind == "cell" {
            return Ok((input, Statement::Cell(opening)));
        }

        let mut group = Group {
            kind: kind.to_string(),
            name: (!arguments.is_empty()).then(|| arguments.join(", ")),
            arguments,
            attributes: Vec::new(),
            groups: Vec::new(),
            line: opening,
            closing: opening,
            origin: self.origin.clone(),
        };
        loop {
            rest = self.blank(rest)?;
            if let Some(after) = rest.strip_prefix('}') {
                group.closing = self.line(rest);
                let after = self.blank(after)?;
                let after = after.strip_prefix(';').unwrap_or(after);
                return Ok((after, Statement::Group(group, End::Closed)));
            }
            if rest.is_empty() {
                fail!(
                    "{}:{}: file ends inside group {} of line {}",
                    self.origin,
                    self.last_line,
                    group.kind,
                    opening
                );
            }
            let (after, statement) = self.statement(rest, depth + 1)?;
            match statement {
                Statement::Group(child, _) => group.groups.push(child),
                Statement::Attribute(attribute) => group.attributes.push(attribute),
                Statement::Cell(_) if depth == 0 => {
                    return Ok((after, Statement::Group(group, End::FirstCell)));
                }
                Statement::Cell(_) => fail!(
                    "{}:{}: group {} is not closed before the first cell",
                    self.origin,
                    opening,
                    group.kind
                ),
            }
            rest = after;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"/* a library */
library ("small") {
    define (extra, library, string);
    time_unit : "1ns";
    nom_voltage : 1.5 ;
    default_wire_load_mode : top
    capacitive_load_unit (1, "pf");
    cell ("one") {
        area : 2.5;
        pin (A) { direction : input; capacitance : 0.002; }
        pin ("Y") {
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    index_1 ("0.1, 0.2");
                    index_2 ("1, 2, 3");
                    values ("1, 2, 3", \
                            "4, 5, 6");
                }
            }
        }
    }
}
"#;

    #[test]
    fn reads_groups_and_attributes() {
        let library = parse(SMALL, "small.lib").unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.name.as_deref(), Some("small"));
        assert_eq!(library.line, 2);
        assert_eq!(
            library.attribute("time_unit"),
            Some(&Value::Simple("1ns".to_string()))
        );
        assert_eq!(library.number("nom_voltage").unwrap(), 1.5);
        assert_eq!(
            library.attribute("default_wire_load_mode"),
            Some(&Value::Simple("top".to_string()))
        );
        assert_eq!(
            library.attribute("capacitive_load_unit"),
            Some(&Value::Complex(vec!["1".to_string(), "pf".to_string()]))
        );
        assert_eq!(
            library.attribute("define"),
            Some(&Value::Complex(vec![
                "extra".to_string(),
                "library".to_string(),
                "string".to_string()
            ]))
        );

        let cell = library.find("cell", Some("one")).unwrap();
        assert_eq!(cell.number("area").unwrap(), 2.5);
        assert_eq!(
            cell.find("pin", Some("A"))
                .unwrap()
                .number("capacitance")
                .unwrap(),
            0.002
        );
        let output = cell.find("pin", Some("Y")).unwrap();
        assert_eq!(output.text("function").unwrap(), "(!A)");
        let rise = output
            .find("timing", None)
            .unwrap()
            .find("cell_rise", None)
            .unwrap();
        assert_eq!(rise.line, 15);
        let table = table(rise).unwrap();
        assert_eq!(table.index_1, vec![0.1, 0.2]);
        assert_eq!(table.index_2, vec![1.0, 2.0, 3.0]);
        assert_eq!(table.values, vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]);
    }

    #[test]
    fn missing_and_wrong_attributes_name_the_group() {
        let library = parse(SMALL, "small.lib").unwrap();
        let error = library.number("time_unit").unwrap_err();
        assert!(error.0.starts_with("small.lib:2:"), "{}", error);
        let cell = library.find("cell", Some("one")).unwrap();
        let error = cell.number("leakage").unwrap_err();
        assert!(error.0.starts_with("small.lib:8:"), "{}", error);
        assert!(library.find("cell", Some("two")).is_none());
    }

    #[test]
    fn garbled_line_fails_with_its_line() {
        let text = SMALL.replace("area : 2.5;", "area 2.5;");
        let error = parse(&text, "garbled.lib").unwrap_err();
        assert!(error.0.starts_with("garbled.lib:9:"), "{}", error);
        let text = SMALL.replace("area : 2.5;", "area : 2.5 3;");
        let error = parse(&text, "garbled.lib").unwrap_err();
        assert!(error.0.starts_with("garbled.lib:9:"), "{}", error);
        let text = SMALL.replace("area : 2.5;", "area : ;");
        let error = parse(&text, "garbled.lib").unwrap_err();
        assert!(error.0.starts_with("garbled.lib:9:"), "{}", error);
    }

    #[test]
    fn unterminated_pieces_fail_with_their_line() {
        let text = SMALL.trim_end().strip_suffix('}').unwrap();
        let error = parse(text, "open.lib").unwrap_err();
        assert_eq!(
            error.0,
            "open.lib:23: file ends inside group library of line 2"
        );
        let text = SMALL.replace("function : \"(!A)\";", "function : \"(!A);");
        let error = parse(&text, "open.lib").unwrap_err();
        assert!(error.0.starts_with("open.lib:12:"), "{}", error);
        let text = SMALL.replace("/* a library */", "/* a library");
        let error = parse(&text, "open.lib").unwrap_err();
        assert!(
            error.0.starts_with("open.lib:1: comment is not closed"),
            "{}",
            error
        );
        assert!(parse("", "empty.lib").is_err());
        let error = parse(&format!("{}\ncell (x) {{ }}\n", SMALL), "twice.lib").unwrap_err();
        assert!(error.0.starts_with("twice.lib:26:"), "{}", error);
    }

    #[test]
    fn table_size_must_match_its_index() {
        let text = SMALL.replace("\"4, 5, 6\"", "\"4, 5\"");
        let library = parse(&text, "short.lib").unwrap();
        let timing = library
            .find("cell", None)
            .unwrap()
            .find("pin", Some("Y"))
            .unwrap()
            .find("timing", None)
            .unwrap();
        let error = table(timing.find("cell_rise", None).unwrap()).unwrap_err();
        assert!(error.0.starts_with("short.lib:15:"), "{}", error);
        let text = SMALL.replace("\"4, 5, 6\"", "\"4, 5, nan\"");
        let library = parse(&text, "nan.lib").unwrap();
        let timing = library
            .find("cell", None)
            .unwrap()
            .find("pin", Some("Y"))
            .unwrap()
            .find("timing", None)
            .unwrap();
        assert!(table(timing.find("cell_rise", None).unwrap()).is_err());
    }

    #[test]
    fn missing_file_fails() {
        for extent in [Extent::Whole, Extent::Header] {
            let error = read(Path::new("/nonexistent/none.lib"), extent).unwrap_err();
            assert!(
                error.0.starts_with("/nonexistent/none.lib: cannot read: "),
                "{error}"
            );
        }
    }

    #[test]
    fn unclosed_brace_fails() {
        let text = SMALL.replace("capacitance : 0.002; }", "capacitance : 0.002;");
        let error = parse(&text, "unclosed.lib").unwrap_err();
        assert_eq!(
            error.0,
            "unclosed.lib:24: file ends inside group library of line 2"
        );
        let text = SMALL.replace("cell_rise (\"t\") {", "cell_rise (\"t\")");
        let error = parse(&text, "unopened.lib").unwrap_err();
        assert_eq!(error.0, "unopened.lib:24: text after the end of library");
    }

    #[test]
    fn attribute_without_value_fails() {
        let text = SMALL.replace("area : 2.5;", "area : ;");
        let error = parse(&text, "bare.lib").unwrap_err();
        assert_eq!(
            error.0,
            "bare.lib:9: cannot read: area : ; (a value expected)"
        );
        let text = SMALL.replace("area : 2.5;", "area :");
        let error = parse(&text, "bare.lib").unwrap_err();
        assert_eq!(
            error.0,
            "bare.lib:10: cannot read: pin (A) { direction : input; capacitance : 0.002; } (\";\" expected after the value)"
        );
    }

    #[test]
    fn repeated_attribute_fails_where_one_is_required() {
        let text = SMALL.replace("area : 2.5;", "area : 2.5;\n        area : 3;");
        let library = parse(&text, "twice.lib").unwrap();
        let cell = library.find("cell", Some("one")).unwrap();
        let expected = "twice.lib:10: area given again (first at line 9)";
        assert_eq!(cell.number("area").unwrap_err().0, expected);
        assert_eq!(cell.text("area").unwrap_err().0, expected);
        assert_eq!(cell.one("area").unwrap_err().0, expected);
        assert_eq!(cell.attributes_named("area").count(), 2);
        assert!(cell.once("leakage").unwrap().is_none());
        assert_eq!(
            cell.one("leakage").unwrap_err().0,
            "twice.lib:8: cell (one): no attribute leakage"
        );

        let text = SMALL.replace("pin (A) {", "pin (A) { }\n        pin (A) {");
        let library = parse(&text, "twice.lib").unwrap();
        let cell = library.find("cell", Some("one")).unwrap();
        assert_eq!(
            cell.find_one("pin", Some("A")).unwrap_err().0,
            "twice.lib:11: pin group A given again (first at line 10)"
        );
        assert_eq!(
            cell.find_one("pin", Some("B")).unwrap_err().0,
            "twice.lib:8: cell (one): no pin group B"
        );
        assert_eq!(cell.find_one("pin", Some("Y")).unwrap().line, 12);
    }

    #[test]
    fn header_extent_stops_at_the_first_cell() {
        let text = SMALL.replace("area : 2.5;", "this line is not Liberty");
        assert!(parse(&text, "head.lib").is_err());
        let library = parse_extent(&text, "head.lib", Extent::Header).unwrap();
        assert_eq!(library.text("time_unit").unwrap(), "1ns");
        assert_eq!(library.attributes.len(), 5);
        assert!(library.groups.is_empty());
        assert_eq!(
            parse_extent(SMALL, "head.lib", Extent::Header).unwrap(),
            library
        );

        let whole = parse(SMALL, "small.lib").unwrap();
        let cut = SMALL.replace("    cell (\"one\") {", "    }\n    cell (\"one\") {");
        let error = parse_extent(&cut, "cut.lib", Extent::Header).unwrap_err();
        assert_eq!(error.0, "cut.lib:9: text after the end of library");
        let error = parse_extent("cell (x) {\n}\n", "cell.lib", Extent::Header).unwrap_err();
        assert_eq!(error.0, "cell.lib:1: expected a library group, found cell");
        let error = parse_extent("\nbook (x) {\n}\n", "book.lib", Extent::Header).unwrap_err();
        assert_eq!(error.0, "book.lib:2: expected a library group, found book");
        assert_eq!(parse("\nbook (x) {\n}\n", "book.lib").unwrap().kind, "book");
        assert_eq!(
            parse_extent(SMALL, "small.lib", Extent::Whole).unwrap(),
            whole
        );
    }

    #[test]
    fn arguments_and_name() {
        let text = SMALL.replace("timing () {", "timing (\"A\", B) {");
        let library = parse(&text, "small.lib").unwrap();
        let timing = library
            .find("cell", None)
            .unwrap()
            .find("pin", Some("Y"))
            .unwrap()
            .find("timing", None)
            .unwrap();
        assert_eq!(timing.arguments, vec!["A".to_string(), "B".to_string()]);
        assert_eq!(timing.name.as_deref(), Some("A, B"));
        let library = parse(SMALL, "small.lib").unwrap();
        let timing = library
            .find("cell", None)
            .unwrap()
            .find("pin", Some("Y"))
            .unwrap()
            .find("timing", None)
            .unwrap();
        assert!(timing.arguments.is_empty());
        assert_eq!(timing.name, None);
        assert_eq!(library.one("time_unit").unwrap().line, 4);
    }

    fn corners() -> Table {
        Table {
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0, 50.0],
            values: vec![
                vec![1.0, 2.0, 4.5],
                vec![3.0, 7.0, 11.0],
                vec![5.5, 13.0, 29.0],
            ],
        }
    }

    fn bilinear(low: (f64, f64), high: (f64, f64), values: [[f64; 2]; 2], x: f64, y: f64) -> f64 {
        let u = (x - low.0) / (high.0 - low.0);
        let v = (y - low.1) / (high.1 - low.1);
        values[0][0] * (1.0 - u) * (1.0 - v)
            + values[1][0] * u * (1.0 - v)
            + values[0][1] * (1.0 - u) * v
            + values[1][1] * u * v
    }

    #[test]
    fn interpolates_off_the_grid() {
        let table = corners();
        let expected = bilinear(
            (1.0, 10.0),
            (2.0, 20.0),
            [[1.0, 2.0], [3.0, 7.0]],
            1.3,
            17.0,
        );
        assert!((table.at(1.3, 17.0).unwrap() - expected).abs() < 1e-12);
        let expected = bilinear(
            (2.0, 20.0),
            (4.0, 50.0),
            [[7.0, 11.0], [13.0, 29.0]],
            3.5,
            44.0,
        );
        assert!((table.at(3.5, 44.0).unwrap() - expected).abs() < 1e-12);
        let expected = bilinear(
            (2.0, 10.0),
            (4.0, 20.0),
            [[3.0, 7.0], [5.5, 13.0]],
            2.9,
            11.0,
        );
        assert!((table.at(2.9, 11.0).unwrap() - expected).abs() < 1e-12);
    }

    #[test]
    fn returns_the_grid_at_its_points() {
        let table = corners();
        assert_eq!(table.at(1.0, 10.0).unwrap(), 1.0);
        assert_eq!(table.at(4.0, 10.0).unwrap(), 5.5);
        assert_eq!(table.at(1.0, 50.0).unwrap(), 4.5);
        assert_eq!(table.at(4.0, 50.0).unwrap(), 29.0);
        assert_eq!(table.at(2.0, 20.0).unwrap(), 7.0);
    }

    #[test]
    fn refuses_points_outside() {
        let table = corners();
        assert!(table.at(0.999, 20.0).is_err());
        assert!(table.at(4.001, 20.0).is_err());
        assert!(table.at(2.0, 9.99).is_err());
        assert!(table.at(2.0, 50.01).is_err());
        assert!(table.at(f64::NAN, 20.0).is_err());
    }
}
