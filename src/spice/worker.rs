use std::collections::BTreeMap;
use std::io::{BufRead, Write};
use std::path::Path;

use crate::error::{Result, error};
use crate::fail;
use crate::spice::ffi::{Ngspice, strip_stream};

pub fn escape(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for character in text.chars() {
        match character {
            '\\' => out.push_str("\\\\"),
            '\n' => out.push_str("\\n"),
            '\r' => out.push_str("\\r"),
            '\t' => out.push_str("\\t"),
            other => out.push(other),
        }
    }
    out
}

pub fn unescape(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut characters = text.chars();
    while let Some(character) = characters.next() {
        if character != '\\' {
            out.push(character);
            continue;
        }
        match characters.next() {
            Some('\\') => out.push('\\'),
            Some('n') => out.push('\n'),
            Some('r') => out.push('\r'),
            Some('t') => out.push('\t'),
            other => fail!("bad escape \\{} in worker line", other.map(String::from).unwrap_or_default()),
        }
    }
    Ok(out)
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Vectors(pub BTreeMap<String, Vec<f64>>);

impl Vectors {
    pub fn get(&self, name: &str) -> Result<&[f64]> {
        self.0.get(name).map(Vec::as_slice).ok_or_else(|| error(format!("no vector {name} in the result")))
    }

    pub fn scalar(&self, name: &str) -> Result<f64> {
        match self.get(name)? {
            [value] => Ok(*value),
            values => fail!("vector {name} has {} values where one was expected", values.len()),
        }
    }

    pub fn encode(&self) -> String {
        let mut out = String::new();
        for (name, values) in &self.0 {
            out.push_str(name);
            out.push('\t');
            out.push_str(&values.len().to_string());
            for value in values {
                out.push('\t');
                out.push_str(&format!("{:016x}", value.to_bits()));
            }
            out.push('\n');
        }
        out
    }

    pub fn decode(text: &str) -> Result<Vectors> {
        let mut vectors = BTreeMap::new();
        for (number, line) in text.lines().enumerate() {
            let mut fields = line.split('\t');
            let name = fields.next().filter(|name| !name.is_empty());
            let length = fields.next().and_then(|field| field.parse::<usize>().ok());
            let (Some(name), Some(length)) = (name, length) else {
                fail!("vector record {} is garbled", number + 1);
            };
            let values: Vec<f64> = fields
                .map(|field| u64::from_str_radix(field, 16).map(f64::from_bits))
                .collect::<std::result::Result<_, _>>()
                .map_err(|_| error(format!("vector record {} holds a bad value", number + 1)))?;
            if values.len() != length {
                fail!("vector record {} has {} values of {length}", number + 1, values.len());
            }
            vectors.insert(name.to_string(), values);
        }
        Ok(Vectors(vectors))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Request {
    Load(String),
    Command(String),
    Take(Vec<String>),
    Clear,
    Reuse(String),
}

impl Request {
    pub fn line(&self) -> String {
        match self {
            Request::Load(deck) => format!("load {}", escape(deck)),
            Request::Command(text) => format!("command {}", escape(text)),
            Request::Take(names) => format!("take {}", escape(&names.join("\n"))),
            Request::Clear => "clear".to_string(),
            Request::Reuse(deck) => format!("reuse {}", escape(deck)),
        }
    }

    pub fn parse(line: &str) -> Result<Request> {
        let (verb, rest) = line.split_once(' ').unwrap_or((line, ""));
        let rest = unescape(rest)?;
        match verb {
            "load" => Ok(Request::Load(rest)),
            "command" => Ok(Request::Command(rest)),
            "take" => Ok(Request::Take(rest.lines().map(str::to_string).collect())),
            "clear" => Ok(Request::Clear),
            "reuse" => Ok(Request::Reuse(rest)),
            other => fail!("unknown worker request '{other}'"),
        }
    }
}

pub fn serve(folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder)?;
    std::env::set_current_dir(folder)?;
    let ngspice = Ngspice::open(None)?;
    ngspice.command("set num_threads=1")?;
    ngspice.command("set ngbehavior=hsa")?;
    let version = ngspice.version()?;

    let stdin = std::io::stdin();
    let mut stdout = std::io::stdout().lock();
    writeln!(stdout, "ready {}", escape(&version))?;
    stdout.flush()?;

    let mut circuit = Circuit::default();
    for line in stdin.lock().lines() {
        let line = line?;
        let reply = match Request::parse(&line) {
            Ok(request) => handle(&ngspice, request, &mut circuit),
            Err(cause) => Err(cause),
        };

        // a failed request leaves the circuit in a state no fresh load would give
        if reply.is_err() {
            circuit.deck = None;
        }
        match reply {
            Ok(text) => writeln!(stdout, "ok {}", escape(&text))?,
            Err(cause) => writeln!(stdout, "fail {}", escape(&cause.0))?,
        }
        stdout.flush()?;
        if ngspice.exited().is_some() {
            std::process::exit(3);
        }
    }
    Ok(())
}

#[derive(Default)]
struct Circuit {
    present: bool,
    deck: Option<String>,
}

fn handle(ngspice: &Ngspice, request: Request, circuit: &mut Circuit) -> Result<String> {
    match request {
        Request::Load(deck) => {
            circuit.deck = None;
            if circuit.present {
                ngspice.command("destroy all")?;
                ngspice.command("remcirc")?;
            }
            circuit.present = false;
            let reply = ngspice.load(&deck)?;
            circuit.present = true;
            circuit.deck = Some(deck);
            Ok(reply.lines.join("\n"))
        }
        Request::Reuse(deck) => {
            if circuit.deck.as_deref() != Some(deck.as_str()) {
                fail!("the worker holds no circuit of this deck to reuse");
            }
            ngspice.command("destroy all")?;
            clear_stops(ngspice)
        }
        Request::Command(text) => Ok(ngspice.command(&text)?.lines.join("\n")),
        Request::Clear => clear_stops(ngspice),
        Request::Take(names) => {
            let mut vectors = BTreeMap::new();
            for name in names {
                let values = ngspice.vector(&name)?;
                if let Some(bad) = values.iter().position(|value| !value.is_finite()) {
                    fail!("vector {name} holds {} at index {bad}", values[bad]);
                }
                vectors.insert(name, values);
            }
            ngspice.command("destroy all")?;
            Ok(Vectors(vectors).encode())
        }
    }
}

// ngspice keeps every stop condition with the circuit, so an earlier job's condition
// would stop the next run at its first point; status prints nothing once all are gone
pub fn clear_stops(ngspice: &Ngspice) -> Result<String> {
    ngspice.command("delete all")?;
    nothing_listed(&ngspice.command("status")?.lines)?;
    Ok(String::new())
}

pub fn nothing_listed(status: &[String]) -> Result<()> {
    let listed: Vec<&str> = status.iter().map(|line| strip_stream(line).trim()).filter(|text| !text.is_empty() && *text != "stdout" && *text != "stderr").collect();
    if !listed.is_empty() {
        fail!("a stop condition outlived delete all: {}", listed.join("; "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn escapes_round_trip() {
        let text = "a\\b\nc\td\re";
        assert_eq!(unescape(&escape(text)).unwrap(), text);
        assert!(!escape(text).contains('\n'));
        assert!(unescape("bad\\x").is_err());
    }

    #[test]
    fn vectors_round_trip() {
        let mut map = BTreeMap::new();
        map.insert("v(y)".to_string(), vec![0.0, -1.5e-12, 1.8, f64::MIN_POSITIVE]);
        map.insert("time".to_string(), vec![]);
        let vectors = Vectors(map);
        assert_eq!(Vectors::decode(&vectors.encode()).unwrap(), vectors);
    }

    #[test]
    fn garbled_vectors_fail() {
        assert!(Vectors::decode("v(y)\t2\t0000000000000000").is_err());
        assert!(Vectors::decode("v(y)\tx").is_err());
        assert!(Vectors::decode("v(y)\t1\tzz").is_err());
        assert!(Vectors::decode("\t0").is_err());
    }

    #[test]
    fn missing_vector_fails() {
        let vectors = Vectors::default();
        assert!(vectors.get("v(y)").is_err());
    }

    #[test]
    fn requests_round_trip() {
        let line = Request::Take(vec!["v(y)".into(), "i(va)".into()]).line();
        match Request::parse(&line).unwrap() {
            Request::Take(names) => assert_eq!(names, ["v(y)", "i(va)"]),
            _ => panic!("wrong request"),
        }
        assert!(Request::parse("jump x").is_err());
        assert_eq!(Request::parse(&Request::Clear.line()).unwrap(), Request::Clear);
        let reuse = Request::Reuse("* rc\nr1 a 0 1k\n".into());
        assert_eq!(Request::parse(&reuse.line()).unwrap(), reuse);
    }

    fn lines(texts: &[&str]) -> Vec<String> {
        texts.iter().map(|text| text.to_string()).collect()
    }

    #[test]
    fn status_with_nothing_listed_passes() {
        assert!(nothing_listed(&[]).is_ok());
        assert!(nothing_listed(&lines(&["stdout", "stdout ", "stderr   "])).is_ok());
    }

    #[test]
    fn status_with_a_listed_condition_fails() {
        let cause = nothing_listed(&lines(&["stdout 1    stop when v(out) > 1.44"])).unwrap_err();
        assert!(cause.0.ends_with(": 1    stop when v(out) > 1.44"), "{cause}");
        let cause = nothing_listed(&lines(&["stdout ", "stdout 2    stop after 50", "stdout 3    save out"])).unwrap_err();
        assert!(cause.0.ends_with(": 2    stop after 50; 3    save out"), "{cause}");
    }
}
