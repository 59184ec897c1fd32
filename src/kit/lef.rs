use std::path::Path;

use nom::bytes::complete::tag;
use nom::character::complete::{char, space0, space1};
use nom::combinator::all_consuming;
use nom::number::complete::double;
use nom::{IResult, Parser};

use crate::error::Result;
use crate::fail;
use crate::kit::models::read_text;

fn size(input: &str) -> IResult<&str, (f64, f64)> {
    let (rest, (_, _, width, _, _, _, height, _, _)) = all_consuming((
        tag("SIZE"),
        space1,
        double,
        space1,
        tag("BY"),
        space1,
        double,
        space0,
        char(';'),
    ))
    .parse(input)?;
    Ok((rest, (width, height)))
}

pub fn macro_size(path: &Path, cell: &str) -> Result<(f64, f64)> {
    let text = read_text(path)?;
    let origin = path.display();
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let starts: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 2 && words[0] == "MACRO" && words[1] == cell
        })
        .map(|(index, _)| index)
        .collect();
    let start = match starts.as_slice() {
        [one] => *one,
        [] => fail!("{origin}: no MACRO {cell}"),
        [first, second, ..] => fail!(
            "{origin}:{}: MACRO {cell} is defined again (first at line {})",
            second + 1,
            first + 1
        ),
    };

    let mut found: Option<(usize, (f64, f64))> = None;
    for (index, line) in lines.iter().enumerate().skip(start + 1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["END", name] if *name == cell => {
                return match found {
                    Some((_, size)) => Ok(size),
                    None => fail!("{origin}:{}: MACRO {cell} has no SIZE", start + 1),
                };
            }
            ["MACRO", ..] => break,
            ["SIZE", ..] => {
                let Ok((_, (width, height))) = size(line) else {
                    fail!("{origin}:{}: cannot read SIZE of {cell}: {line}", index + 1);
                };
                if let Some((first, _)) = found {
                    fail!(
                        "{origin}:{}: SIZE of {cell} given again (first at line {})",
                        index + 1,
                        first + 1
                    );
                }
                if !(width.is_finite() && height.is_finite() && width > 0.0 && height > 0.0) {
                    fail!(
                        "{origin}:{}: SIZE of {cell} is not positive: {line}",
                        index + 1
                    );
                }
                found = Some((index, (width, height)));
            }
            _ => {}
        }
    }
    fail!("{origin}:{}: MACRO {cell} has no END {cell}", start + 1)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    fn cases() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/macros.lef")
    }

    #[test]
    fn kit_inv_4_size() {
        let kit = Kit::open("sky130A").unwrap();
        assert_eq!(
            macro_size(&kit.lef(), "sky130_fd_sc_hd__inv_4").unwrap(),
            (2.30, 2.72)
        );
    }

    #[test]
    fn case_sizes() {
        assert_eq!(macro_size(&cases(), "wide").unwrap(), (4.6, 2.72));
        assert_eq!(macro_size(&cases(), "tall").unwrap(), (0.46, 5.44));
    }

    #[test]
    fn size_of_the_next_macro_is_not_taken() {
        let error = macro_size(&cases(), "sizeless").unwrap_err();
        assert!(
            error
                .0
                .ends_with("macros.lef:12: MACRO sizeless has no SIZE"),
            "{error}"
        );
    }

    #[test]
    fn broken_macros_fail() {
        let error = macro_size(&cases(), "garbled").unwrap_err();
        assert!(
            error
                .0
                .contains("macros.lef:23: cannot read SIZE of garbled"),
            "{error}"
        );
        let error = macro_size(&cases(), "twice").unwrap_err();
        assert!(
            error
                .0
                .contains("macros.lef:29: SIZE of twice given again (first at line 28)"),
            "{error}"
        );
        let error = macro_size(&cases(), "flat").unwrap_err();
        assert!(
            error
                .0
                .contains("macros.lef:34: SIZE of flat is not positive"),
            "{error}"
        );
        let error = macro_size(&cases(), "unended").unwrap_err();
        assert!(
            error
                .0
                .contains("macros.lef:37: MACRO unended has no END unended"),
            "{error}"
        );
        let error = macro_size(&cases(), "absent").unwrap_err();
        assert!(error.0.contains("macros.lef: no MACRO absent"), "{error}");
    }
}
