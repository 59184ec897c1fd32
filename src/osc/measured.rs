use std::fmt::Write as _;
use std::path::Path;

use crate::error::{Result, error};
use crate::fail;
use crate::flavour::ladder::{BIASES, Corner, Flavour, LADDER};
use crate::osc::ring::{self, FEWEST_STAGES, TIES};

pub const COLUMNS: [&str; 9] = ["oscillator", "cell", "flavour", "bias_pct", "stages", "vdd_v", "temp_c", "freq_hz", "idd_a"];
pub const SHIFT_COLUMNS: [&str; 2] = ["flavour", "shift_mv"];

// the range of the plan; a row outside it is marked as extrapolated, not refused
pub const TEMPERATURES: (f64, f64) = (-40.0, 125.0);

// a ring as a measurement gives it, with the line of the file it came from
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub oscillator: String,
    pub cell: &'static str,
    pub flavour: Flavour,
    pub bias_pct: u32,
    pub stages: usize,
    pub vdd: f64,
    pub temp: f64,
    pub frequency: f64,
    pub current: f64,
    pub line: usize,
}

impl Measured {
    pub fn corner(&self) -> Corner {
        Corner { flavour: self.flavour, bias_pct: self.bias_pct }
    }
}

pub fn extrapolated(temp: f64) -> bool {
    !(temp >= TEMPERATURES.0 && temp <= TEMPERATURES.1)
}

pub fn number(value: f64) -> String {
    format!("{value:.9e}")
}

pub fn csv(rows: &[Measured]) -> String {
    let mut text = COLUMNS.join(",");
    text.push('\n');
    for row in rows {
        writeln!(
            text,
            "{},{},{},{},{},{},{},{},{}",
            row.oscillator,
            row.cell,
            row.flavour.name(),
            row.bias_pct,
            row.stages,
            row.vdd,
            row.temp,
            number(row.frequency),
            number(row.current)
        )
        .expect("string");
    }
    text
}

// the header line and the lines that carry text, numbered from 1
fn lines(text: &str, origin: &str, columns: &[&str]) -> Result<Vec<(usize, Vec<String>)>> {
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line)).filter(|(_, line)| !line.trim().is_empty());
    let Some((number, header)) = lines.next() else {
        fail!("{origin}:1: the file is empty, where a header of {} was expected", columns.join(","));
    };
    let found: Vec<&str> = header.split(',').map(str::trim).collect();
    for (index, name) in found.iter().enumerate() {
        if !columns.contains(name) {
            fail!("{origin}:{number}: unknown column \"{name}\"; the columns are {}", columns.join(","));
        }
        if found[..index].contains(name) {
            fail!("{origin}:{number}: column {name} is given twice");
        }
    }
    let mut at = Vec::with_capacity(columns.len());
    for name in columns {
        match found.iter().position(|column| column == name) {
            Some(index) => at.push(index),
            None => fail!("{origin}:{number}: no column {name}"),
        }
    }
    let rows: Vec<(usize, Vec<String>)> = lines
        .map(|(number, line)| {
            let fields: Vec<String> = line.split(',').map(|field| field.trim().to_string()).collect();
            if fields.len() != found.len() {
                fail!("{origin}:{number}: {} fields for {} columns", fields.len(), found.len());
            }
            Ok((number, at.iter().map(|index| fields[*index].clone()).collect()))
        })
        .collect::<Result<_>>()?;
    if rows.is_empty() {
        fail!("{origin}:{}: no row after the header", number + 1);
    }
    Ok(rows)
}

fn finite(origin: &str, number: usize, column: &str, field: &str) -> Result<f64> {
    match field.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail!("{origin}:{number}: {column} is \"{field}\", not a finite number"),
    }
}

fn positive(origin: &str, number: usize, column: &str, field: &str) -> Result<f64> {
    let value = finite(origin, number, column, field)?;
    if !(value > 0.0) {
        fail!("{origin}:{number}: {column} is {field}, which is not positive");
    }
    Ok(value)
}

fn flavour(origin: &str, number: usize, field: &str) -> Result<Flavour> {
    Flavour::parse(field).map_err(|_| {
        let names: Vec<&str> = LADDER.iter().map(|flavour| flavour.name()).collect();
        error(format!("{origin}:{number}: unknown flavour \"{field}\"; the flavours are {}", names.join(", ")))
    })
}

pub fn parse(text: &str, origin: &str) -> Result<Vec<Measured>> {
    let rows = lines(text, origin, &COLUMNS)?;
    let mut measured: Vec<Measured> = Vec::with_capacity(rows.len());
    for (number, fields) in rows {
        let oscillator = fields[0].clone();
        if oscillator.is_empty() {
            fail!("{origin}:{number}: the oscillator has no name");
        }
        if let Some(earlier) = measured.iter().find(|row| row.oscillator == oscillator) {
            fail!("{origin}:{number}: oscillator {oscillator} is given again, after line {}", earlier.line);
        }
        let Some(tie) = TIES.iter().find(|tie| tie.cell == fields[1]) else {
            let cells: Vec<&str> = TIES.iter().map(|tie| tie.cell).collect();
            let reason = ring::tie(&fields[1]).err().map(|cause| cause.0).unwrap_or_default();
            fail!("{origin}:{number}: unknown cell \"{}\" ({reason}); the cells with a ring are {}", fields[1], cells.join(", "));
        };
        let bias_pct = match fields[3].parse::<u32>() {
            Ok(value) if BIASES.contains(&value) => value,
            _ => fail!("{origin}:{number}: bias_pct is \"{}\", not one of {}", fields[3], BIASES.map(|bias| bias.to_string()).join(", ")),
        };
        let stages = match fields[4].parse::<usize>() {
            Ok(value) if value >= FEWEST_STAGES && value % 2 == 1 => value,
            _ => fail!("{origin}:{number}: stages is \"{}\", not an odd count of at least {FEWEST_STAGES}", fields[4]),
        };
        measured.push(Measured {
            cell: tie.cell,
            flavour: flavour(origin, number, &fields[2])?,
            bias_pct,
            stages,
            vdd: positive(origin, number, COLUMNS[5], &fields[5])?,
            temp: finite(origin, number, COLUMNS[6], &fields[6])?,
            frequency: positive(origin, number, COLUMNS[7], &fields[7])?,
            current: positive(origin, number, COLUMNS[8], &fields[8])?,
            oscillator,
            line: number,
        });
    }
    Ok(measured)
}

pub fn read(path: &Path) -> Result<Vec<Measured>> {
    let text = std::fs::read_to_string(path).map_err(|cause| error(format!("{}: cannot read: {cause}", path.display())))?;
    parse(&text, &path.display().to_string())
}

// the shifts that synth applied, one a flavour
pub fn shifts_csv(shifts: &[(Flavour, f64)]) -> String {
    let mut text = SHIFT_COLUMNS.join(",");
    text.push('\n');
    for (flavour, shift) in shifts {
        writeln!(text, "{},{shift}", flavour.name()).expect("string");
    }
    text
}

pub fn parse_shifts(text: &str, origin: &str) -> Result<Vec<(Flavour, f64)>> {
    let rows = lines(text, origin, &SHIFT_COLUMNS)?;
    let mut shifts: Vec<(Flavour, f64)> = Vec::with_capacity(rows.len());
    for (number, fields) in rows {
        let flavour = flavour(origin, number, &fields[0])?;
        if shifts.iter().any(|(known, _)| *known == flavour) {
            fail!("{origin}:{number}: flavour {} is given again", flavour.name());
        }
        shifts.push((flavour, finite(origin, number, SHIFT_COLUMNS[1], &fields[1])?));
    }
    Ok(shifts)
}

pub fn read_shifts(path: &Path) -> Result<Vec<(Flavour, f64)>> {
    let text = std::fs::read_to_string(path).map_err(|cause| error(format!("{}: cannot read: {cause}", path.display())))?;
    parse_shifts(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "oscillator,cell,flavour,bias_pct,stages,vdd_v,temp_c,freq_hz,idd_a\n\
        ro1,sky130_fd_sc_hd__inv_4,svt,0,11,1.8,25,1.2550e9,4.1296e-4\n\
        ro2,sky130_fd_sc_hd__mux2i_1,hsvt,10,11,1.8,-40,3.342e8,4.579e-5\n";

    fn cause(text: &str) -> String {
        parse(text, "shuttle.csv").unwrap_err().0
    }

    // the second row of GOOD with one field replaced
    fn edited(column: usize, value: &str) -> String {
        let mut lines: Vec<String> = GOOD.lines().map(str::to_string).collect();
        let mut fields: Vec<String> = lines[2].split(',').map(str::to_string).collect();
        fields[column] = value.to_string();
        lines[2] = fields.join(",");
        lines.join("\n")
    }

    #[test]
    fn rows_are_read_in_any_column_order_and_written_back() {
        let rows = parse(GOOD, "shuttle.csv").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].cell, "sky130_fd_sc_hd__mux2i_1");
        assert_eq!(rows[1].corner().name(), "tt_hsvt_b10");
        assert_eq!((rows[1].temp, rows[1].frequency, rows[1].current, rows[1].line), (-40.0, 3.342e8, 4.579e-5, 3));
        assert_eq!(parse(&csv(&rows), "again").unwrap(), rows);

        let swapped = "idd_a, freq_hz ,oscillator,cell,flavour,bias_pct,stages,vdd_v,temp_c\n\n4.1296e-4,1.2550e9,ro1,sky130_fd_sc_hd__inv_4,svt,0,11,1.8,25\n";
        let row = &parse(swapped, "swapped").unwrap()[0];
        assert_eq!((row.frequency, row.current, row.line), (1.2550e9, 4.1296e-4, 3));
    }

    #[test]
    fn a_missing_or_unknown_column_names_the_header_line() {
        let missing = GOOD.replace(",idd_a", "").replace(",4.1296e-4", "").replace(",4.579e-5", "");
        assert_eq!(cause(&missing), "shuttle.csv:1: no column idd_a");
        assert!(cause(&GOOD.replace("temp_c", "temp")).starts_with("shuttle.csv:1: unknown column \"temp\"; the columns are oscillator,"));
        assert_eq!(cause(&GOOD.replace("temp_c", "vdd_v")), "shuttle.csv:1: column vdd_v is given twice");
        assert_eq!(cause(&GOOD.replace(",4.579e-5", "")), "shuttle.csv:3: 8 fields for 9 columns");
    }

    #[test]
    fn a_field_that_is_not_a_number_names_its_line() {
        assert_eq!(cause(&edited(7, "fast")), "shuttle.csv:3: freq_hz is \"fast\", not a finite number");
        assert_eq!(cause(&edited(8, "")), "shuttle.csv:3: idd_a is \"\", not a finite number");
        assert_eq!(cause(&edited(6, "NaN")), "shuttle.csv:3: temp_c is \"NaN\", not a finite number");
        assert_eq!(cause(&edited(5, "inf")), "shuttle.csv:3: vdd_v is \"inf\", not a finite number");
        assert_eq!(cause(&edited(7, "0")), "shuttle.csv:3: freq_hz is 0, which is not positive");
        assert_eq!(cause(&edited(8, "-1e-5")), "shuttle.csv:3: idd_a is -1e-5, which is not positive");
        assert_eq!(cause(&edited(3, "5")), "shuttle.csv:3: bias_pct is \"5\", not one of 0, 4, 6, 8, 10");
        assert_eq!(cause(&edited(3, "4.0")), "shuttle.csv:3: bias_pct is \"4.0\", not one of 0, 4, 6, 8, 10");
        assert_eq!(cause(&edited(4, "10")), "shuttle.csv:3: stages is \"10\", not an odd count of at least 3");
        assert_eq!(cause(&edited(4, "1")), "shuttle.csv:3: stages is \"1\", not an odd count of at least 3");
        assert!(parse(&edited(4, "3"), "three").is_ok());
        assert!(parse(&edited(6, "150"), "hot").is_ok());
    }

    #[test]
    fn an_unknown_cell_or_flavour_names_its_line() {
        let unknown = cause(&edited(1, "sky130_fd_sc_hd__nor2_1"));
        assert!(
            unknown.starts_with(
                "shuttle.csv:3: unknown cell \"sky130_fd_sc_hd__nor2_1\" (sky130_fd_sc_hd__nor2_1 has no ring tie); the cells with a ring are sky130_fd_sc_hd__inv_4, "
            ),
            "{unknown}"
        );
        assert!(cause(&edited(1, "sky130_fd_sc_hd__buf_1")).contains("(sky130_fd_sc_hd__buf_1 has no inverting input and gets no ring)"));
        assert!(cause(&edited(1, "inv_4")).starts_with("shuttle.csv:3: unknown cell \"inv_4\""));
        assert_eq!(cause(&edited(2, "uhvt")), "shuttle.csv:3: unknown flavour \"uhvt\"; the flavours are llvt, lvt, slvt, svt, hsvt, hvt, hhvt");
        assert!(cause(&edited(2, "SVT")).starts_with("shuttle.csv:3: unknown flavour \"SVT\""));
    }

    #[test]
    fn a_repeated_or_nameless_oscillator_names_both_lines() {
        assert_eq!(cause(&edited(0, "ro1")), "shuttle.csv:3: oscillator ro1 is given again, after line 2");
        assert_eq!(cause(&edited(0, "")), "shuttle.csv:3: the oscillator has no name");
    }

    #[test]
    fn an_empty_file_or_a_header_alone_fails() {
        assert_eq!(cause(""), "shuttle.csv:1: the file is empty, where a header of oscillator,cell,flavour,bias_pct,stages,vdd_v,temp_c,freq_hz,idd_a was expected");
        assert!(cause("\n  \n").starts_with("shuttle.csv:1: the file is empty"));
        assert_eq!(cause(GOOD.lines().next().unwrap()), "shuttle.csv:2: no row after the header");
    }

    #[test]
    fn temperatures_past_either_end_are_extrapolated() {
        for temp in [-40.0, 25.0, 125.0] {
            assert!(!extrapolated(temp), "{temp}");
        }
        for temp in [-40.01, 125.01, -55.0, 150.0, f64::NAN] {
            assert!(extrapolated(temp), "{temp}");
        }
    }

    #[test]
    fn shifts_are_read_back_and_a_repeated_flavour_fails() {
        let shifts = vec![(Flavour::Svt, 17.0), (Flavour::Hsvt, -23.0)];
        assert_eq!(parse_shifts(&shifts_csv(&shifts), "known").unwrap(), shifts);
        let repeated = "flavour,shift_mv\nsvt,17\nsvt,-23\n";
        assert_eq!(parse_shifts(repeated, "known").unwrap_err().0, "known:3: flavour svt is given again");
        assert_eq!(parse_shifts("flavour\nsvt\n", "known").unwrap_err().0, "known:1: no column shift_mv");
        assert_eq!(parse_shifts("flavour,shift_mv\nsvt,x\n", "known").unwrap_err().0, "known:2: shift_mv is \"x\", not a finite number");
    }
}
