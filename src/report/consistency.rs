use std::path::{Path, PathBuf};

use crate::build::{Context, plain_setup};
use crate::cell::catalogue::{CellSpec, POWER, parse_when, when};
use crate::cell::characterise::{self, LeakageState, Setup, vector_deck};
use crate::cell::measure::{self, Source, gmin_agree};
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::ladder::Channel;
use crate::kit::netlist::{Netlist, length_um, read_subckt};
use crate::liberty::kit::kit_leakage;
use crate::spice::pool::{Pool, Session};

pub const INVERTERS: [&str; 7] = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__inv_4",
    "sky130_fd_sc_hd__inv_6",
    "sky130_fd_sc_hd__inv_8",
    "sky130_fd_sc_hd__inv_12",
    "sky130_fd_sc_hd__inv_16",
];
pub const NAND2: [&str; 3] = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__nand2_4"];
pub const KIT_LIBRARIES: [&str; 3] = ["tt_025C_1v80", "ff_n40C_1v76", "ss_n40C_1v76"];

// the p-channel devices of inv_4 are off with A high
pub const SPLIT_CELL: &str = "sky130_fd_sc_hd__inv_4";
pub const SPLIT_STATE: &str = "A";


#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub vector: Vec<(&'static str, bool)>,
    pub off_n: f64,
    pub off_p: f64,
    pub ours: f64,
    pub kit: [f64; 3],
}

impl Row {
    pub fn when(&self) -> String {
        when(&self.vector)
    }

    pub fn off_width(&self) -> f64 {
        self.off_n + self.off_p
    }

    pub fn low_inputs(&self) -> usize {
        self.vector.iter().filter(|(_, level)| !level).count()
    }
}

// each source of one copy named by its pin, with ngspice's current (positive into the source)
#[derive(Debug, Clone, PartialEq)]
pub struct Split {
    pub cell: String,
    pub when: String,
    pub sources: Vec<Source>,
    pub leakage: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Consistency {
    pub inverters: Vec<Row>,
    pub nand2: Vec<Row>,
    pub split: Split,
}

// CellSpec names its pins with static strings, so the few read here are leaked once per build
fn leaked(text: &str) -> &'static str {
    Box::leak(text.to_string().into_boxed_str())
}

// inputs are the signal ports that reach a gate, the output the one that reaches none
pub fn kit_cell(name: &'static str, netlist: &Netlist) -> Result<CellSpec> {
    let gates: Vec<&str> = netlist.devices().filter_map(|device| device.nodes.get(1).map(String::as_str)).collect();
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in &netlist.ports {
        if POWER.iter().any(|(pin, _)| pin == port) {
            continue;
        }
        if gates.iter().any(|gate| gate.eq_ignore_ascii_case(port)) {
            inputs.push(leaked(port));
        } else {
            outputs.push(port.as_str());
        }
    }
    let [output] = outputs[..] else {
        fail!("{name}: ports {outputs:?} reach no gate, where one output was expected");
    };
    if inputs.is_empty() {
        fail!("{name}: no port reaches a gate");
    }
    Ok(CellSpec { name, inputs, output: leaked(output), function: String::new(), arcs: Vec::new() })
}

// summed W in um of the n- and p-channel transistors whose gate is an input held at its off level
pub fn off_widths(netlist: &Netlist, vector: &[(&str, bool)]) -> Result<(f64, f64)> {
    let (mut n, mut p) = (0.0, 0.0);
    for device in netlist.devices() {
        let channel = Channel::of_device(&device.model)?;
        let [_, gate, _, _] = &device.nodes[..] else {
            fail!("{}: {} has {} nodes where 4 were expected", netlist.name, device.name, device.nodes.len());
        };
        for key in ["m", "mult", "nf"] {
            if let Some(value) = device.param(key).filter(|value| *value != "1") {
                fail!("{}: {} has {key}={value}, which the off width does not count", netlist.name, device.name);
            }
        }
        let Some(&(_, level)) = vector.iter().find(|(pin, _)| pin.eq_ignore_ascii_case(gate)) else {
            fail!("{}: the gate of {} is on {gate}, which is not an input, so its level is not known", netlist.name, device.name);
        };
        let Some(width) = device.param("w") else {
            fail!("{}: {} has no w", netlist.name, device.name);
        };
        let width = length_um(width)?;
        match (channel, level) {
            (Channel::N, false) => n += width,
            (Channel::P, true) => p += width,
            _ => {}
        }
    }
    Ok((n, p))
}

pub fn kit_library(tt: &Path, corner: &str) -> PathBuf {
    tt.with_file_name(format!("sky130_fd_sc_hd__{corner}.lib"))
}

pub fn kit_value(cell: &CellSpec, library: &str, states: &[(String, f64)], vector: &[(&'static str, bool)]) -> Result<f64> {
    let found: Vec<f64> = states.iter().filter(|(text, _)| parse_when(text, &cell.inputs).is_ok_and(|parsed| parsed == vector)).map(|(_, value)| *value).collect();
    match found[..] {
        [value] => Ok(value),
        _ => fail!("{}: {library} gives {} leakage states for {}", cell.name, found.len(), when(vector)),
    }
}

pub fn rows(cell: &CellSpec, netlist: &Netlist, ours: &[LeakageState], kit: &[Vec<(String, f64)>]) -> Result<Vec<Row>> {
    if kit.len() != KIT_LIBRARIES.len() {
        fail!("{}: {} kit libraries were read where {} are compared", cell.name, kit.len(), KIT_LIBRARIES.len());
    }
    let vectors = cell.vectors();
    if ours.len() != vectors.len() {
        fail!("{}: {} states were run where the cell has {}", cell.name, ours.len(), vectors.len());
    }
    let mut rows = Vec::new();
    for (vector, state) in vectors.into_iter().zip(ours) {
        if state.vector != vector {
            fail!("{}: the leakage job gave {} where {} was expected", cell.name, when(&state.vector), when(&vector));
        }
        let (off_n, off_p) = off_widths(netlist, &vector)?;
        let mut values = [0.0; 3];
        for ((value, library), states) in values.iter_mut().zip(KIT_LIBRARIES).zip(kit) {
            *value = kit_value(cell, library, states, &vector)?;
        }
        rows.push(Row { cell: cell.name.to_string(), vector, off_n, off_p, ours: state.power, kit: values });
    }
    Ok(rows)
}

// the same deck and operating points as the leakage job, with each source's current kept
pub fn rail_currents(session: &mut Session, setup: &Setup, state: &str) -> Result<Vec<Source>> {
    let vector = parse_when(state, &setup.cell.inputs)?;
    let Some(index) = setup.cell.vectors().iter().position(|known| *known == vector) else {
        fail!("{} has no state {state}", setup.cell.name);
    };
    let (deck, sources) = vector_deck(setup)?;
    let list = &sources[index];
    let names: Vec<String> = list.iter().map(|(source, _)| format!("i({source})")).collect();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    session.load(deck);
    session.command("option sparse");
    session.command("op");
    let coarse = session.take(&refs)?;
    session.command("option gmin=1e-16");
    session.command("op");
    let fine = session.take(&refs)?;
    session.command("option gmin=1e-15");

    let suffix = format!("_{index}");
    let mut rails = Vec::new();
    for ((source, volts), name) in list.iter().zip(&names) {
        let first = coarse.scalar(name)?;
        let second = fine.scalar(name)?;
        if !gmin_agree(first, second) {
            fail!("{} at {state}: {source} carries {first:e} A at gmin 1e-15 and {second:e} A at 1e-16", setup.cell.name);
        }
        let pin = source.strip_prefix('v').and_then(|rest| rest.strip_suffix(&suffix)).ok_or_else(|| error(format!("source {source} names no pin")))?;
        rails.push(Source { name: pin.to_ascii_uppercase(), volts: *volts, amps: first });
    }
    measure::balance(&format!("{} at {state}", setup.cell.name), &rails)?;
    Ok(rails)
}

enum Outcome {
    Leakage(Vec<LeakageState>),
    Rails(Vec<Source>),
}

pub fn study(pool: &Pool, context: &Context) -> Result<Consistency> {
    let spice = context.kit.cell_spice();
    let names: Vec<&'static str> = INVERTERS.iter().chain(NAND2.iter()).copied().collect();
    let netlists = names.iter().map(|name| read_subckt(&spice, name)).collect::<Result<Vec<Netlist>>>()?;
    let cells = names.iter().zip(&netlists).map(|(name, netlist)| kit_cell(name, netlist)).collect::<Result<Vec<CellSpec>>>()?;

    // the kit's files first, so that a missing one fails before any run
    let tt = context.kit.tt_liberty();
    let mut kit = Vec::new();
    for cell in &cells {
        kit.push(KIT_LIBRARIES.iter().map(|corner| kit_leakage(&kit_library(&tt, corner), cell.name)).collect::<Result<Vec<_>>>()?);
    }

    // one leakage job per cell and the rails of one state share the pool's queue
    let setups = cells.iter().map(|cell| plain_setup(context, cell)).collect::<Result<Vec<Setup>>>()?;
    let Some(split) = setups.iter().find(|setup| setup.cell.name == SPLIT_CELL) else {
        fail!("{SPLIT_CELL} is not among the cells of the consistency study");
    };
    type Task<'a> = Box<dyn FnOnce(&mut Session) -> Result<Outcome> + Send + 'a>;
    let mut tasks: Vec<(String, Task<'_>)> = Vec::new();
    for setup in &setups {
        tasks.push((format!("kit consistency {}", setup.cell.name), Box::new(move |session: &mut Session| Ok(Outcome::Leakage(characterise::leakage(session, setup)?)))));
    }
    tasks.push((
        format!("kit consistency {SPLIT_CELL} rails at {SPLIT_STATE}"),
        Box::new(move |session: &mut Session| Ok(Outcome::Rails(rail_currents(session, split, SPLIT_STATE)?))),
    ));
    let mut outcomes = pool.run(tasks);
    let rails = outcomes.pop();

    let mut inverters = Vec::new();
    let mut nand2 = Vec::new();
    for (((cell, netlist), states), outcome) in cells.iter().zip(&netlists).zip(&kit).zip(outcomes) {
        let Outcome::Leakage(ours) = outcome? else {
            fail!("{}: the leakage job returned no leakage", cell.name);
        };
        let found = rows(cell, netlist, &ours, states)?;
        if INVERTERS.contains(&cell.name) {
            inverters.extend(found);
        } else {
            nand2.extend(found);
        }
    }
    let sources = match rails {
        Some(Ok(Outcome::Rails(sources))) => sources,
        Some(Err(cause)) => return Err(cause),
        _ => fail!("{SPLIT_CELL}: the rail currents at {SPLIT_STATE} were not measured"),
    };

    // the rails must give the leakage job's power for the same state
    let vector = parse_when(SPLIT_STATE, &split.cell.inputs)?;
    let Some(row) = inverters.iter().find(|row| row.cell == SPLIT_CELL && row.vector == vector) else {
        fail!("{SPLIT_CELL}: no leakage row at {SPLIT_STATE}");
    };
    let power = measure::leakage_power(&sources)?;
    if !gmin_agree(power / context.conditions.vdd, row.ours / context.conditions.vdd) {
        fail!("{SPLIT_CELL} at {SPLIT_STATE}: the rail currents give {power:e} W where the leakage job gave {:e} W", row.ours);
    }
    let split = Split { cell: SPLIT_CELL.to_string(), when: SPLIT_STATE.to_string(), sources, leakage: row.ours };
    Ok(Consistency { inverters, nand2, split })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::kit::netlist::parse_subckt;

    const NAND: &str = ".subckt nokit_nand2 A B VGND VNB VPB VPWR Y\n\
        X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        X2 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        X3 mid A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
        .ends\n";

    fn netlist(text: &str) -> Netlist {
        parse_subckt(text, "test", "nokit_nand2").unwrap()
    }

    #[test]
    fn pins_come_from_the_netlist() {
        let cell = kit_cell("nokit_nand2", &netlist(NAND)).unwrap();
        assert_eq!(cell.inputs, ["A", "B"]);
        assert_eq!(cell.output, "Y");
        let unused = NAND.replace("VPWR Y\n", "VPWR Y Z\n");
        let error = kit_cell("nokit_nand2", &netlist(&unused)).unwrap_err();
        assert!(error.0.contains("ports [\"Y\", \"Z\"] reach no gate"), "{error}");
    }

    #[test]
    fn off_widths_by_hand() {
        let nand = netlist(NAND);
        let both_low = off_widths(&nand, &[("A", false), ("B", false)]).unwrap();
        assert!((both_low.0 - 1.07).abs() < 1e-12 && both_low.1 == 0.0, "{both_low:?}");
        let a_low = off_widths(&nand, &[("A", false), ("B", true)]).unwrap();
        assert!((a_low.0 - 0.42).abs() < 1e-12 && (a_low.1 - 1.0).abs() < 1e-12, "{a_low:?}");
        assert_eq!(off_widths(&nand, &[("A", true), ("B", true)]).unwrap(), (0.0, 2.0));

        let internal = netlist(&NAND.replace("X0 Y A VPWR", "X0 Y mid VPWR"));
        assert!(off_widths(&internal, &[("A", true), ("B", true)]).unwrap_err().0.contains("on mid, which is not an input"));
        let multiplied = netlist(&NAND.replace("w=420000u l=150000u", "w=420000u l=150000u m=2"));
        assert!(off_widths(&multiplied, &[("A", true), ("B", true)]).unwrap_err().0.contains("X3 has m=2"));
    }

    #[test]
    fn a_missing_or_repeated_kit_state_fails() {
        let cell = kit_cell("nokit_nand2", &netlist(NAND)).unwrap();
        let states = vec![("!A&!B".to_string(), 1e-12), ("B&!A".to_string(), 2e-12), ("A&!B".to_string(), 3e-12)];
        assert_eq!(kit_value(&cell, "ff_n40C_1v76", &states, &[("A", false), ("B", true)]).unwrap(), 2e-12);
        let error = kit_value(&cell, "ff_n40C_1v76", &states, &[("A", true), ("B", true)]).unwrap_err();
        assert!(error.0.ends_with("nokit_nand2: ff_n40C_1v76 gives 0 leakage states for A&B"), "{error}");
        let repeated = [states.clone(), vec![("!B&A".to_string(), 4e-12)]].concat();
        let error = kit_value(&cell, "ss_n40C_1v76", &repeated, &[("A", true), ("B", false)]).unwrap_err();
        assert!(error.0.ends_with("gives 2 leakage states for A&!B"), "{error}");

        let ours: Vec<LeakageState> = cell.vectors().into_iter().map(|vector| LeakageState { vector, power: 1e-12 }).collect();
        let kit = vec![states.clone(), states.clone(), states];
        assert!(rows(&cell, &netlist(NAND), &ours, &kit).unwrap_err().0.contains("gives 0 leakage states for A&B"));
        assert!(rows(&cell, &netlist(NAND), &ours, &kit[..2]).unwrap_err().0.contains("2 kit libraries were read"));
    }

    #[test]
    fn rows_take_each_library_in_order() {
        let cell = kit_cell("nokit_nand2", &netlist(NAND)).unwrap();
        let ours: Vec<LeakageState> = cell.vectors().into_iter().enumerate().map(|(index, vector)| LeakageState { vector, power: index as f64 }).collect();
        let library = |scale: f64| -> Vec<(String, f64)> { ["!A&!B", "!A&B", "A&!B", "A&B"].iter().enumerate().map(|(index, text)| (text.to_string(), scale * index as f64)).collect() };
        let found = rows(&cell, &netlist(NAND), &ours, &[library(1.0), library(10.0), library(100.0)]).unwrap();
        assert_eq!(found[1].kit, [1.0, 10.0, 100.0]);
        assert_eq!(found[1].when(), "!A&B");
        assert_eq!(found[0].low_inputs(), 2);
        assert!((found[0].off_width() - 1.07).abs() < 1e-12);
        let swapped = [ours[1].clone(), ours[0].clone(), ours[2].clone(), ours[3].clone()];
        assert!(rows(&cell, &netlist(NAND), &swapped, &[library(1.0), library(1.0), library(1.0)]).unwrap_err().0.contains("gave !A&B where !A&!B was expected"));
    }

    #[test]
    fn a_missing_kit_file_fails() {
        let folder = std::env::temp_dir().join(format!("fatgate-consistency-{}", std::process::id()));
        let error = kit_leakage(&kit_library(&folder.join("sky130_fd_sc_hd__tt_025C_1v80.lib"), "ff_n40C_1v76"), "sky130_fd_sc_hd__inv_4").unwrap_err();
        assert!(error.0.contains("sky130_fd_sc_hd__ff_n40C_1v76.lib: cannot read"), "{error}");
    }

    // the kit gives 0.0070790 nW with A high in both files, and 7.72848e-05 and 7.72620e-05 nW with A low
    #[test]
    fn kit_corners_of_inv_4() {
        let kit = Kit::open("sky130A").unwrap();
        let tt = kit.tt_liberty();
        let cell = CellSpec { name: "sky130_fd_sc_hd__inv_4", inputs: vec!["A"], output: "Y", function: String::new(), arcs: Vec::new() };
        for (corner, low) in [("ff_n40C_1v76", 7.72848e-14), ("ss_n40C_1v76", 7.72620e-14)] {
            let states = kit_leakage(&kit_library(&tt, corner), cell.name).unwrap();
            assert!((kit_value(&cell, corner, &states, &[("A", true)]).unwrap() / 7.079e-12 - 1.0).abs() < 1e-9);
            assert!((kit_value(&cell, corner, &states, &[("A", false)]).unwrap() / low - 1.0).abs() < 1e-9);
        }
        assert_eq!(kit_library(&tt, "tt_025C_1v80"), tt);
        assert!(kit_leakage(&kit_library(&tt, "ff_n40C_1v76"), "nokit_inv_1").is_err());
    }
}
