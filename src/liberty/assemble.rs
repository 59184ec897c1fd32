use crate::cell::catalogue::{POWER, Unate, when};
use crate::cell::characterise::{CellModel, Point};
use crate::error::{Result, error};
use crate::fail;
use crate::liberty::writer::{Capacitance, Cell, Direction, InputPower, Leakage, Pin, PgPin, Sense, Timing};

pub const NANOSECOND: f64 = 1e-9;
pub const PICOFARAD: f64 = 1e-12;
pub const NANOWATT: f64 = 1e-9;

// the capacitive load unit times the voltage unit squared, which the writer holds to pF and V
pub const PICOJOULE: f64 = 1e-12;

pub fn pg_pins() -> Vec<PgPin> {
    POWER
        .iter()
        .map(|(pin, high)| {
            let (pg_type, physical) = match (*pin, *high) {
                ("VPB", _) => ("nwell", Some("device_layer".to_string())),
                ("VNB", _) => ("pwell", Some("device_layer".to_string())),
                (_, true) => ("primary_power", None),
                (_, false) => ("primary_ground", None),
            };
            PgPin { name: pin.to_string(), pg_type: pg_type.to_string(), voltage_name: pin.to_string(), physical_connection: physical }
        })
        .collect()
}

fn scaled(points: &[Vec<Point>], pick: fn(&Point) -> f64) -> Vec<Vec<f64>> {
    points.iter().map(|row| row.iter().map(|point| pick(point) / NANOSECOND).collect()).collect()
}

fn energies(points: &[Vec<Point>], place: &str) -> Result<Vec<Vec<f64>>> {
    points
        .iter()
        .enumerate()
        .map(|(row, entries)| {
            entries
                .iter()
                .enumerate()
                .map(|(column, point)| point.energy.map(|joules| joules / PICOJOULE).ok_or_else(|| error(format!("{place} has no energy at slew {} and load {}", row + 1, column + 1))))
                .collect()
        })
        .collect()
}

pub fn cell(model: &CellModel, area: f64) -> Result<Cell> {
    let spec = &model.cell;
    let slews: Vec<f64> = model.slews.iter().map(|slew| slew / NANOSECOND).collect();
    let mut pins = Vec::new();
    for pin in &spec.inputs {
        let Some((_, value)) = model.capacitance.iter().find(|(name, _)| name == pin) else {
            fail!("{}: no capacitance for input {pin}", spec.name);
        };
        pins.push(Pin {
            name: pin.to_string(),
            direction: Direction::Input,
            function: None,
            capacitance: Some(Capacitance { rise: value.rise / PICOFARAD, fall: value.fall / PICOFARAD }),
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            max_transition: None,
            max_capacitance: None,
            timing: Vec::new(),
            power: model
                .holding
                .iter()
                .filter(|energy| energy.pin == *pin)
                .map(|energy| InputPower {
                    when: when(&energy.side),
                    slews: slews.clone(),
                    rise: energy.rise.iter().map(|joules| joules / PICOJOULE).collect(),
                    fall: energy.fall.iter().map(|joules| joules / PICOJOULE).collect(),
                })
                .collect(),
        });
    }

    let loads: Vec<f64> = model.loads.iter().map(|load| load / PICOFARAD).collect();
    let mut timing = Vec::new();
    for arc in &model.arcs {
        let place = match &arc.when {
            Some(when) => format!("{} arc from {} when {when}", spec.name, arc.arc.input),
            None => format!("{} arc from {}", spec.name, arc.arc.input),
        };
        timing.push(Timing {
            related_pin: arc.arc.input.to_string(),
            sense: match arc.arc.unate {
                Unate::Negative => Sense::NegativeUnate,
                Unate::Positive => Sense::PositiveUnate,
            },
            when: arc.when.clone(),
            slews: slews.clone(),
            loads: loads.clone(),
            cell_rise: scaled(&arc.rise, |point| point.delay),
            cell_fall: scaled(&arc.fall, |point| point.delay),
            rise_transition: scaled(&arc.rise, |point| point.slew),
            fall_transition: scaled(&arc.fall, |point| point.slew),
            rise_power: energies(&arc.rise, &format!("{place}, rising output"))?,
            fall_power: energies(&arc.fall, &format!("{place}, falling output"))?,
        });
    }
    pins.push(Pin {
        name: spec.output.to_string(),
        direction: Direction::Output,
        function: Some(spec.function.to_string()),
        capacitance: None,
        related_power_pin: "VPWR".into(),
        related_ground_pin: "VGND".into(),
        max_transition: None,
        max_capacitance: Some(model.limit.load / PICOFARAD),
        timing,
        power: Vec::new(),
    });

    let leakage = model
        .leakage
        .iter()
        .map(|state| Leakage { when: when(&state.vector), value: state.power / NANOWATT })
        .collect();
    Ok(Cell { name: spec.name.to_string(), area, pg_pins: pg_pins(), pins, leakage })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wells_and_rails() {
        let pins = pg_pins();
        let kind = |name: &str| pins.iter().find(|pin| pin.name == name).unwrap().pg_type.clone();
        assert_eq!(kind("VPWR"), "primary_power");
        assert_eq!(kind("VGND"), "primary_ground");
        assert_eq!(kind("VPB"), "nwell");
        assert_eq!(kind("VNB"), "pwell");
    }
}
