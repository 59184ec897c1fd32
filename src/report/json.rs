use crate::error::{Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Null,
    Bool(bool),
    Number(f64),
    Text(String),
    List(Vec<Value>),
    Object(Vec<(String, Value)>),
}

impl Value {
    pub fn get(&self, key: &str) -> Option<&Value> {
        match self {
            Value::Object(members) => members
                .iter()
                .find(|(name, _)| name == key)
                .map(|(_, value)| value),
            _ => None,
        }
    }

    pub fn kind(&self) -> &'static str {
        match self {
            Value::Null => "null",
            Value::Bool(_) => "a boolean",
            Value::Number(_) => "a number",
            Value::Text(_) => "a string",
            Value::List(_) => "a list",
            Value::Object(_) => "an object",
        }
    }
}

// nesting is bounded, so that a garbled file fails instead of overflowing the stack
const DEEPEST: usize = 64;

struct Reader<'a> {
    text: &'a str,
    at: usize,
    origin: &'a str,
}

impl Reader<'_> {
    fn line(&self) -> usize {
        1 + self.text[..self.at].matches('\n').count()
    }

    fn error(&self, message: &str) -> Error {
        Error(format!("{}:{}: {message}", self.origin, self.line()))
    }

    fn peek(&self) -> Option<u8> {
        self.text.as_bytes().get(self.at).copied()
    }

    fn skip_space(&mut self) {
        while matches!(self.peek(), Some(b' ' | b'\t' | b'\n' | b'\r')) {
            self.at += 1;
        }
    }

    fn found(&self) -> String {
        match self.text[self.at..].chars().next() {
            Some(c) => format!("\"{c}\""),
            None => "the end".to_string(),
        }
    }

    fn value(&mut self, depth: usize) -> Result<Value> {
        if depth > DEEPEST {
            return Err(self.error(&format!("nested deeper than {DEEPEST} levels")));
        }
        self.skip_space();
        match self.peek() {
            Some(b'{') => self.object(depth),
            Some(b'[') => self.list(depth),
            Some(b'"') => Ok(Value::Text(self.string()?)),
            Some(b'-' | b'0'..=b'9') => self.number(),
            Some(b't') => self.word("true", Value::Bool(true)),
            Some(b'f') => self.word("false", Value::Bool(false)),
            Some(b'n') => self.word("null", Value::Null),
            _ => Err(self.error(&format!("a value expected, {} found", self.found()))),
        }
    }

    fn word(&mut self, word: &str, value: Value) -> Result<Value> {
        if !self.text[self.at..].starts_with(word) {
            return Err(self.error(&format!("a value expected, {} found", self.found())));
        }
        self.at += word.len();
        Ok(value)
    }

    fn object(&mut self, depth: usize) -> Result<Value> {
        self.at += 1;
        let mut members: Vec<(String, Value)> = Vec::new();
        self.skip_space();
        if self.peek() == Some(b'}') {
            self.at += 1;
            return Ok(Value::Object(members));
        }
        loop {
            self.skip_space();
            if self.peek() != Some(b'"') {
                return Err(self.error(&format!("a key expected, {} found", self.found())));
            }
            let key = self.string()?;
            if members.iter().any(|(name, _)| *name == key) {
                return Err(self.error(&format!("key \"{key}\" repeats")));
            }
            self.skip_space();
            if self.peek() != Some(b':') {
                return Err(self.error(&format!(
                    "\":\" expected after key \"{key}\", {} found",
                    self.found()
                )));
            }
            self.at += 1;
            let value = self.value(depth + 1)?;
            members.push((key, value));
            self.skip_space();
            match self.peek() {
                Some(b',') => self.at += 1,
                Some(b'}') => {
                    self.at += 1;
                    return Ok(Value::Object(members));
                }
                _ => {
                    return Err(
                        self.error(&format!("\",\" or \"}}\" expected, {} found", self.found()))
                    );
                }
            }
        }
    }

    fn list(&mut self, depth: usize) -> Result<Value> {
        self.at += 1;
        let mut values = Vec::new();
        self.skip_space();
        if self.peek() == Some(b']') {
            self.at += 1;
            return Ok(Value::List(values));
        }
        loop {
            values.push(self.value(depth + 1)?);
            self.skip_space();
            match self.peek() {
                Some(b',') => self.at += 1,
                Some(b']') => {
                    self.at += 1;
                    return Ok(Value::List(values));
                }
                _ => {
                    return Err(
                        self.error(&format!("\",\" or \"]\" expected, {} found", self.found()))
                    );
                }
            }
        }
    }

    fn hex(&mut self) -> Result<u32> {
        let digits = self.text.get(self.at..self.at + 4).unwrap_or_default();
        if digits.len() != 4 || !digits.bytes().all(|byte| byte.is_ascii_hexdigit()) {
            return Err(self.error("four hexadecimal digits expected after \\u"));
        }
        self.at += 4;
        Ok(u32::from_str_radix(digits, 16).unwrap_or_default())
    }

    fn escape(&mut self) -> Result<char> {
        let Some(byte) = self.peek() else {
            return Err(self.error("string is not closed"));
        };
        self.at += 1;
        let plain = match byte {
            b'"' => '"',
            b'\\' => '\\',
            b'/' => '/',
            b'b' => '\u{8}',
            b'f' => '\u{c}',
            b'n' => '\n',
            b'r' => '\r',
            b't' => '\t',
            b'u' => {
                let first = self.hex()?;
                let code = if (0xd800..0xdc00).contains(&first) {
                    if !self.text[self.at..].starts_with("\\u") {
                        return Err(self.error("a high surrogate without its low surrogate"));
                    }
                    self.at += 2;
                    let second = self.hex()?;
                    if !(0xdc00..0xe000).contains(&second) {
                        return Err(self.error("a high surrogate without its low surrogate"));
                    }
                    0x10000 + ((first - 0xd800) << 10) + (second - 0xdc00)
                } else {
                    first
                };
                return char::from_u32(code)
                    .ok_or_else(|| self.error(&format!("\\u{code:04x} is not a character")));
            }
            _ => return Err(self.error(&format!("unknown escape \\{}", byte as char))),
        };
        Ok(plain)
    }

    fn string(&mut self) -> Result<String> {
        self.at += 1;
        let mut text = String::new();
        loop {
            let rest = &self.text[self.at..];
            let Some(stop) = rest.find(|c: char| c == '"' || c == '\\' || c < ' ') else {
                self.at = self.text.len();
                return Err(self.error("string is not closed"));
            };
            text.push_str(&rest[..stop]);
            self.at += stop;
            match self.peek() {
                Some(b'"') => {
                    self.at += 1;
                    return Ok(text);
                }
                Some(b'\\') => {
                    self.at += 1;
                    text.push(self.escape()?);
                }
                _ => return Err(self.error("a control character inside a string")),
            }
        }
    }

    fn digits(&mut self) -> usize {
        let start = self.at;
        while matches!(self.peek(), Some(b'0'..=b'9')) {
            self.at += 1;
        }
        self.at - start
    }

    fn number(&mut self) -> Result<Value> {
        let start = self.at;
        if self.peek() == Some(b'-') {
            self.at += 1;
        }
        let whole = self.at;
        let count = self.digits();
        if count == 0 || (count > 1 && self.text.as_bytes()[whole] == b'0') {
            return Err(self.error("a number with a malformed whole part"));
        }
        if self.peek() == Some(b'.') {
            self.at += 1;
            if self.digits() == 0 {
                return Err(self.error("a number without digits after its point"));
            }
        }
        if matches!(self.peek(), Some(b'e' | b'E')) {
            self.at += 1;
            if matches!(self.peek(), Some(b'+' | b'-')) {
                self.at += 1;
            }
            if self.digits() == 0 {
                return Err(self.error("a number without digits in its exponent"));
            }
        }
        let lexeme = &self.text[start..self.at];
        match lexeme.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(Value::Number(value)),
            _ => Err(self.error(&format!("{lexeme} is out of range"))),
        }
    }
}

pub fn parse(text: &str, origin: &str) -> Result<Value> {
    let mut reader = Reader {
        text,
        at: 0,
        origin,
    };
    let value = reader.value(0)?;
    reader.skip_space();
    if reader.at < text.len() {
        return Err(reader.error(&format!(
            "the end expected after the value, {} found",
            reader.found()
        )));
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn failure(text: &str) -> String {
        parse(text, "report.json").unwrap_err().0
    }

    #[test]
    fn values_of_every_kind() {
        let value = parse(
            "{\n \"name\": \"inv_4/tt/delay\",\n \"gate\": true,\n \"top\": null,\n \"ngspice_ps\": [89.175, -1.5e-3, 0],\n \"empty\": {}\n}\n",
            "report.json",
        )
        .unwrap();
        assert_eq!(
            value.get("name"),
            Some(&Value::Text("inv_4/tt/delay".into()))
        );
        assert_eq!(value.get("gate"), Some(&Value::Bool(true)));
        assert_eq!(value.get("top"), Some(&Value::Null));
        assert_eq!(
            value.get("ngspice_ps"),
            Some(&Value::List(vec![
                Value::Number(89.175),
                Value::Number(-0.0015),
                Value::Number(0.0)
            ]))
        );
        assert_eq!(value.get("empty"), Some(&Value::Object(Vec::new())));
        assert_eq!(value.get("missing"), None);
        assert_eq!(Value::Number(1.0).get("name"), None);
    }

    #[test]
    fn escapes_are_read() {
        let value = parse(r#"["say \"no\" \\ \/ \n\t", "\u00b5s \ud83d\ude00"]"#, "x").unwrap();
        assert_eq!(
            value,
            Value::List(vec![
                Value::Text("say \"no\" \\ / \n\t".into()),
                Value::Text("\u{b5}s \u{1f600}".into())
            ])
        );
    }

    #[test]
    fn numbers_keep_every_digit() {
        let value = parse("[89.17529200039543, 21.569450000000003, 1E2]", "x").unwrap();
        assert_eq!(
            value,
            Value::List(vec![
                Value::Number(89.17529200039543),
                Value::Number(21.569450000000003),
                Value::Number(100.0)
            ])
        );
    }

    #[test]
    fn garbled_text_fails_with_its_line() {
        for (text, says) in [
            ("", "report.json:1: a value expected, the end found"),
            (
                "{\n \"a\": 1,\n}",
                "report.json:3: a key expected, \"}\" found",
            ),
            (
                "{\n \"a\" 1\n}",
                "report.json:2: \":\" expected after key \"a\", \"1\" found",
            ),
            (
                "{\"a\": 1 \"b\": 2}",
                "report.json:1: \",\" or \"}\" expected, \"\"\" found",
            ),
            (
                "[1,\n2\n",
                "report.json:3: \",\" or \"]\" expected, the end found",
            ),
            ("[1, 2,]", "report.json:1: a value expected, \"]\" found"),
            ("{\"a\": 1, \"a\": 2}", "report.json:1: key \"a\" repeats"),
            ("\"open", "report.json:1: string is not closed"),
            (
                "\"tab\tinside\"",
                "report.json:1: a control character inside a string",
            ),
            ("\"\\x\"", "report.json:1: unknown escape \\x"),
            (
                "\"\\u12\"",
                "report.json:1: four hexadecimal digits expected after \\u",
            ),
            (
                "\"\\ud83d\"",
                "report.json:1: a high surrogate without its low surrogate",
            ),
            (
                "[01]",
                "report.json:1: a number with a malformed whole part",
            ),
            ("[-]", "report.json:1: a number with a malformed whole part"),
            (
                "[1.]",
                "report.json:1: a number without digits after its point",
            ),
            (
                "[1e]",
                "report.json:1: a number without digits in its exponent",
            ),
            ("[1e400]", "report.json:1: 1e400 is out of range"),
            ("[NaN]", "report.json:1: a value expected, \"N\" found"),
            ("[tru]", "report.json:1: a value expected, \"t\" found"),
            (
                "{}\n{}",
                "report.json:2: the end expected after the value, \"{\" found",
            ),
        ] {
            assert_eq!(failure(text), says, "{text}");
        }
    }

    #[test]
    fn deep_nesting_fails() {
        let deep = format!("{}{}", "[".repeat(DEEPEST + 2), "]".repeat(DEEPEST + 2));
        assert!(failure(&deep).contains("nested deeper than 64 levels"));
        let allowed = format!("{}{}", "[".repeat(DEEPEST), "]".repeat(DEEPEST));
        assert!(parse(&allowed, "x").is_ok());
    }
}
