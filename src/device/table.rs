use std::fmt::Write as _;
use std::path::Path;

use crate::device::threshold;
use crate::error::{Error, Result};
use crate::fail;

pub const STEP: f64 = 0.01;
pub const HEADER: &str = "vgs_v,vds_v,id_a";

// a written voltage has two decimals, so a grid value read back lies within this of its place
const GRID_TOLERANCE: f64 = 1e-6;
// a point given exactly on the first or last grid value may carry rounding of this size
const EDGE_TOLERANCE: f64 = 1e-9;

// Id over a square grid of Vgs and Vds from 0 to VDD, held as the current into the drain.
// Both voltages and a p-channel device's on-current are negative, and `sense` carries that sign.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub sense: f64,
    pub points: usize,
    current: Vec<f64>,
}

pub fn points_for(vdd: f64) -> Result<usize> {
    let steps = vdd / STEP;
    if !(steps >= 1.0 && steps.is_finite()) || (steps - steps.round()).abs() > 1e-6 {
        fail!("VDD {vdd} V is not a whole number of {} mV steps", STEP * 1e3);
    }
    Ok(steps.round() as usize + 1)
}

impl Table {
    pub fn new(vdd: f64, p_channel: bool, current: Vec<f64>) -> Result<Table> {
        let points = points_for(vdd)?;
        if current.len() != points * points {
            fail!("a table of {points} by {points} points was given {} currents", current.len());
        }
        if let Some(bad) = current.iter().position(|value| !value.is_finite()) {
            fail!("table current {} at point {bad}", current[bad]);
        }
        Ok(Table { sense: if p_channel { -1.0 } else { 1.0 }, points, current })
    }

    pub fn vdd(&self) -> f64 {
        (self.points - 1) as f64 * STEP
    }

    pub fn grid(&self, index: usize) -> f64 {
        index as f64 * STEP
    }

    pub fn at(&self, vgs_index: usize, vds_index: usize) -> f64 {
        self.current[vds_index * self.points + vgs_index]
    }

    pub fn ion(&self) -> f64 {
        self.at(self.points - 1, self.points - 1).abs()
    }

    pub fn ioff(&self) -> f64 {
        self.at(0, self.points - 1).abs()
    }

    // the gate voltages and abs(Id) along Vgs at abs(Vds) = VDD
    pub fn transfer(&self) -> (Vec<f64>, Vec<f64>) {
        let last = self.points - 1;
        ((0..self.points).map(|index| self.grid(index)).collect(), (0..self.points).map(|index| self.at(index, last).abs()).collect())
    }

    pub fn vth(&self, width_um: f64, length_um: f64) -> Result<f64> {
        let (gate, current) = self.transfer();
        threshold::constant_current(&gate, &current, threshold::level(width_um, length_um)?)
    }

    fn voltage(&self, index: usize) -> String {
        if index == 0 { "0.00".to_string() } else { format!("{:.2}", self.sense * self.grid(index)) }
    }

    pub fn csv(&self) -> String {
        let mut text = String::with_capacity(self.current.len() * 28 + HEADER.len() + 1);
        text.push_str(HEADER);
        text.push('\n');
        for vds in 0..self.points {
            for vgs in 0..self.points {
                writeln!(text, "{},{},{:.7e}", self.voltage(vgs), self.voltage(vds), self.at(vgs, vds)).expect("string");
            }
        }
        text
    }

    pub fn parse(text: &str, origin: &str) -> Result<Table> {
        let mut lines = text.lines().enumerate();
        match lines.next() {
            Some((_, header)) if header.trim() == HEADER => {}
            Some((_, header)) => fail!("{origin}:1: header \"{}\" where \"{HEADER}\" was expected", header.trim()),
            None => fail!("{origin}: empty, no table"),
        }
        let mut rows: Vec<(usize, [f64; 3])> = Vec::new();
        for (index, line) in lines {
            let number = index + 1;
            if line.trim().is_empty() {
                fail!("{origin}:{number}: empty line inside the table");
            }
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            let [vgs, vds, id] = fields[..] else {
                fail!("{origin}:{number}: {} fields, 3 expected", fields.len());
            };
            let mut values = [0.0; 3];
            for (slot, word) in values.iter_mut().zip([vgs, vds, id]) {
                match word.parse::<f64>() {
                    Ok(value) if value.is_finite() => *slot = value,
                    _ => fail!("{origin}:{number}: \"{word}\" is not a finite number"),
                }
            }
            rows.push((number, values));
        }

        // the row count gives the grid, and the last row its sign
        let points = (rows.len() as f64).sqrt().round() as usize;
        if points < 2 || points * points != rows.len() {
            fail!("{origin}: {} rows do not make a square grid of two or more points a side", rows.len());
        }
        let last = rows[rows.len() - 1].1;
        let sense = if last[0] < 0.0 { -1.0 } else { 1.0 };
        let mut current = Vec::with_capacity(rows.len());
        for (row, (number, [vgs, vds, id])) in rows.into_iter().enumerate() {
            let expected = [(row % points) as f64 * STEP * sense, (row / points) as f64 * STEP * sense];
            for (name, found, wanted) in [("vgs", vgs, expected[0]), ("vds", vds, expected[1])] {
                if (found - wanted).abs() > GRID_TOLERANCE {
                    fail!("{origin}:{number}: {name} is {found} V where the grid puts {wanted:.2} V");
                }
            }
            current.push(id);
        }
        Ok(Table { sense, points, current })
    }

    pub fn read(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path).map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))?;
        Table::parse(&text, &path.display().to_string())
    }

    fn locate(&self, voltage: f64, axis: &str) -> Result<(usize, f64)> {
        let magnitude = voltage * self.sense;
        let vdd = self.vdd();
        if !magnitude.is_finite() || magnitude < -EDGE_TOLERANCE || magnitude > vdd + EDGE_TOLERANCE {
            fail!("{axis} {voltage} V lies outside the table, which spans 0 to {:.2} V", self.sense * vdd);
        }
        let position = (magnitude / STEP).clamp(0.0, (self.points - 1) as f64);
        let index = (position.floor() as usize).min(self.points - 2);
        Ok((index, position - index as f64))
    }

    // ln abs(Id) is interpolated along Vgs, except between currents of opposite sign or zero,
    // and Id is interpolated linearly along Vds
    pub fn current(&self, vgs: f64, vds: f64) -> Result<f64> {
        let (gate, along_gate) = self.locate(vgs, "Vgs")?;
        let (drain, along_drain) = self.locate(vds, "Vds")?;
        let column = |vds_index: usize| {
            let (low, high) = (self.at(gate, vds_index), self.at(gate + 1, vds_index));
            if low * high > 0.0 {
                low.signum() * (low.abs().ln() + along_gate * (high.abs().ln() - low.abs().ln())).exp()
            } else {
                low + along_gate * (high - low)
            }
        };
        let (low, high) = (column(drain), column(drain + 1));
        Ok(low + along_drain * (high - low))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // a table of 0.03 V whose four corners all differ: Id = 1 nA x 10^(20 Vgs) x (1 + 30 Vds) x (1 + Vgs Vds)
    fn model(vgs: f64, vds: f64) -> f64 {
        1e-9 * 10f64.powf(20.0 * vgs) * (1.0 + 30.0 * vds) * (1.0 + vgs * vds)
    }

    fn small(p_channel: bool) -> Table {
        let points = 4;
        let mut current = Vec::new();
        for vds in 0..points {
            for vgs in 0..points {
                let value = model(vgs as f64 * STEP, vds as f64 * STEP);
                current.push(if p_channel { -value } else { value });
            }
        }
        Table::new(0.03, p_channel, current).unwrap()
    }

    fn expected(table: &Table, vgs: f64, vds: f64) -> f64 {
        let gate = (vgs / STEP).floor().min(2.0) * STEP;
        let drain = (vds / STEP).floor().min(2.0) * STEP;
        let (along_gate, along_drain) = ((vgs - gate) / STEP, (vds - drain) / STEP);
        let log_along = |at: f64| {
            let (low, high) = (model(gate, at), model(gate + STEP, at));
            (low.ln() + along_gate * (high.ln() - low.ln())).exp()
        };
        let (low, high) = (log_along(drain), log_along(drain + STEP));
        table.sense * (low + along_drain * (high - low))
    }

    #[test]
    fn corners_all_differ() {
        let table = small(false);
        let corners = [table.at(0, 0), table.at(3, 0), table.at(0, 3), table.at(3, 3)];
        for (index, first) in corners.iter().enumerate() {
            for second in &corners[index + 1..] {
                assert!((first - second).abs() > 1e-12, "{corners:?}");
            }
        }
    }

    #[test]
    fn off_the_grid_in_both_axes() {
        let table = small(false);
        let (vgs, vds) = (0.0137, 0.0042);
        let found = table.current(vgs, vds).unwrap();
        let wanted = expected(&table, vgs, vds);
        assert!((found / wanted - 1.0).abs() < 1e-12, "{found:e} against {wanted:e}");

        // exponential along Vgs comes back exactly, linear along Vds only approximately
        let direct = model(vgs, vds);
        assert!((found / direct - 1.0).abs() < 0.01, "{found:e} against {direct:e}");
        assert!((found / direct - 1.0).abs() > 1e-9);
    }

    #[test]
    fn in_the_last_interval_of_each_axis() {
        let table = small(false);
        for (vgs, vds) in [(0.0263, 0.0137), (0.0137, 0.0263), (0.0263, 0.0288)] {
            let found = table.current(vgs, vds).unwrap();
            let wanted = expected(&table, vgs, vds);
            assert!((found / wanted - 1.0).abs() < 1e-12, "({vgs}, {vds}): {found:e} against {wanted:e}");
        }
        assert!((table.current(0.03, 0.03).unwrap() / table.at(3, 3) - 1.0).abs() < 1e-12);
        assert!((table.current(0.0, 0.0).unwrap() - table.at(0, 0)).abs() < 1e-24);
    }

    #[test]
    fn p_channel_takes_negative_voltages() {
        let table = small(true);
        let found = table.current(-0.0137, -0.0042).unwrap();
        assert!(found < 0.0);
        assert!((found / expected(&table, 0.0137, 0.0042) - 1.0).abs() < 1e-12);
        let outside = table.current(0.0137, -0.0042).unwrap_err();
        assert!(outside.0.contains("Vgs 0.0137 V lies outside the table, which spans 0 to -0.03 V"), "{outside}");
    }

    #[test]
    fn points_outside_fail() {
        let table = small(false);
        for (vgs, vds, axis) in [(0.0301, 0.01, "Vgs"), (-0.0001, 0.01, "Vgs"), (0.01, 0.0301, "Vds"), (0.01, -0.0001, "Vds"), (f64::NAN, 0.01, "Vgs")] {
            let cause = table.current(vgs, vds).unwrap_err();
            assert!(cause.0.starts_with(&format!("{axis} ")) && cause.0.contains("outside the table"), "{cause}");
        }
        assert!(table.current(0.03 + 0.5e-9, 0.0).is_ok());
        assert!(table.current(0.03 + 2e-9, 0.0).is_err());
    }

    #[test]
    fn opposite_signs_and_zero_fall_back_to_linear() {
        let mut current = vec![0.0; 4];
        current[0] = -1e-12;
        current[1] = 3e-12;
        current[2] = 0.0;
        current[3] = 5e-12;
        let table = Table::new(0.01, false, current).unwrap();
        let found = table.current(0.0025, 0.0).unwrap();
        assert!((found - 0.0).abs() < 1e-24, "{found:e}");
        let found = table.current(0.0025, 0.01).unwrap();
        assert!((found - 1.25e-12).abs() < 1e-24, "{found:e}");
    }

    #[test]
    fn written_table_reads_back() {
        for p_channel in [false, true] {
            let table = small(p_channel);
            let text = table.csv();
            assert!(text.starts_with("vgs_v,vds_v,id_a\n0.00,0.00,"), "{text}");
            let read = Table::parse(&text, "small.csv").unwrap();
            assert_eq!(read.points, 4);
            assert_eq!(read.sense, table.sense);
            for index in 0..16 {
                let (written, back) = (table.current[index], read.current[index]);
                assert!((back / written - 1.0).abs() < 1e-7, "{written:e} {back:e}");
            }
        }
        assert!(small(true).csv().contains("\n-0.03,-0.03,-"));
        assert!(!small(true).csv().contains("-0.00,"));
    }

    #[test]
    fn garbled_tables_fail() {
        let good = small(false).csv();
        let mut lines: Vec<String> = good.lines().map(str::to_string).collect();
        let cases: Vec<(String, &str)> = vec![
            (String::new(), "empty"),
            (good.replacen("vgs_v,vds_v,id_a", "vds_v,vgs_v,id_a", 1), "header"),
            (good.replacen("0.00,0.00,", "0.00,0.00,x", 1), "is not a finite number"),
            (good.replacen("0.00,0.00,", "0.00,", 1), "2 fields"),
            (good.replacen("0.01,0.00,", "0.02,0.00,", 1), "vgs is 0.02 V where the grid puts 0.01 V"),
            (good.replacen("0.00,0.01,", "0.00,0.02,", 1), "vds is 0.02 V where the grid puts 0.01 V"),
            (lines[..lines.len() - 1].join("\n"), "15 rows do not make a square grid"),
            (good.replacen("\n0.01,0.00,", "\n\n0.01,0.00,", 1), "empty line"),
            (good.replacen("e-9", "NaN", 1), "is not a finite number"),
        ];
        for (text, reason) in cases {
            let cause = Table::parse(&text, "bad.csv").unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
        lines.truncate(2);
        assert!(Table::parse(&lines.join("\n"), "one.csv").unwrap_err().0.contains("1 rows"));
        assert!(Table::read(Path::new("/nonexistent/table.csv")).unwrap_err().0.contains("cannot read"));
    }

    #[test]
    fn grid_counts() {
        assert_eq!(points_for(1.8).unwrap(), 181);
        assert_eq!(points_for(3.3).unwrap(), 331);
        assert!(points_for(1.805).is_err());
        assert!(points_for(0.0).is_err());
        assert!(Table::new(0.03, false, vec![0.0; 15]).is_err());
        assert!(Table::new(0.03, false, vec![f64::INFINITY; 16]).is_err());
    }

    #[test]
    fn figures_of_a_table() {
        let table = small(true);
        assert!((table.ion() - model(0.03, 0.03)).abs() < 1e-20);
        assert!((table.ioff() - model(0.0, 0.03)).abs() < 1e-20);

        // 1 nA x 10^(20 Vgs) x 1.9 x (1 + 0.03 Vgs) reaches 100 nA x 0.05 / 1 = 5 nA near 0.021 V
        let found = table.vth(0.05, 1.0).unwrap();
        let (gate, current) = table.transfer();
        let (low, high) = (current[2], current[3]);
        let wanted = gate[2] + STEP * ((5e-9f64).ln() - low.ln()) / (high.ln() - low.ln());
        assert!((found - wanted).abs() < 1e-12, "{found} {wanted}");
        assert!((found - 0.021).abs() < 2e-4, "{found}");
        assert!(table.vth(0.6, 0.0001).is_err());
    }
}
