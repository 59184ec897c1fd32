use std::collections::BTreeMap;

use crate::error::Result;
use crate::fail;

pub fn fill(template: &str, origin: &str, values: &[(&str, String)]) -> Result<String> {
    let table: BTreeMap<&str, &String> = values.iter().map(|(name, value)| (*name, value)).collect();
    let mut used = vec![false; values.len()];
    let mut out = String::with_capacity(template.len());

    for (number, line) in template.lines().enumerate() {
        let mut rest = line;
        while let Some(position) = rest.find(['{', '}']) {
            out.push_str(&rest[..position]);
            let tail = &rest[position..];
            if tail.starts_with("{{") {
                out.push('{');
                rest = &tail[2..];
            } else if tail.starts_with("}}") {
                out.push('}');
                rest = &tail[2..];
            } else if tail.starts_with('}') {
                fail!("{origin}:{}: lone '}}'", number + 1);
            } else {
                let Some(end) = tail.find('}') else {
                    fail!("{origin}:{}: unclosed placeholder", number + 1);
                };
                let name = &tail[1..end];
                if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                    fail!("{origin}:{}: bad placeholder '{{{name}}}'", number + 1);
                }
                let Some(value) = table.get(name) else {
                    fail!("{origin}:{}: no value for '{{{name}}}'", number + 1);
                };
                if let Some(index) = values.iter().position(|(key, _)| *key == name) {
                    used[index] = true;
                }
                out.push_str(value);
                rest = &tail[end + 1..];
            }
        }
        out.push_str(rest);
        out.push('\n');
    }

    if let Some(index) = used.iter().position(|used| !used) {
        fail!("{origin}: value '{}' has no placeholder", values[index].0);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_and_keeps_expressions() {
        let template = "* {title}\nm1 d g 0 0 n l={{l*(1+{bias})}}\n";
        let deck = fill(template, "t.sp", &[("title", "x".into()), ("bias", "0.1".into())]).unwrap();
        assert_eq!(deck, "* x\nm1 d g 0 0 n l={l*(1+0.1)}\n");
    }

    #[test]
    fn missing_and_unused_values_fail() {
        assert!(fill("{a} {b}\n", "t.sp", &[("a", "1".into())]).unwrap_err().0.contains("t.sp:1"));
        assert!(fill("{a}\n", "t.sp", &[("a", "1".into()), ("b", "2".into())]).is_err());
    }

    #[test]
    fn garbled_templates_fail() {
        assert!(fill("x {a\n", "t.sp", &[("a", "1".into())]).is_err());
        assert!(fill("x }\n", "t.sp", &[]).is_err());
        assert!(fill("x {a b}\n", "t.sp", &[]).is_err());
    }
}
