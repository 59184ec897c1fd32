use std::fmt::Write as _;

use crate::device::pair::{is_p_channel, off_current};
use crate::device::rungs::scale;
use crate::device::table::{STEP, Table, points_for};
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::devices::KIT_PREFIX;
use crate::flavour::ladder::BIASES;
use crate::kit::bins::{Bin, Bins, read_back};
use crate::spice::deck;
use crate::spice::pool::Session;

pub const TEMPLATE: &str = include_str!("../../decks/sweep.sp");
pub const THICK_OXIDE_VDD: f64 = 3.3;
pub const SAMPLES: [&str; 2] = ["ci", "full"];

// the specification's devices, drawn lengths and widths, in um
const CORE: [&str; 4] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"];
const CORE_LENGTHS: [f64; 3] = [0.15, 0.17, 0.50];
const LOW_P_LENGTHS: [f64; 3] = [0.35, 0.47, 1.00];
const THICK_LENGTHS: [f64; 3] = [0.50, 0.55, 1.00];
const CELL_WIDTHS: [f64; 2] = [0.42, 0.65];

#[derive(Debug, Clone, PartialEq)]
pub struct Size {
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub vdd: f64,
    pub sizes: Vec<Size>,
}

// the full sample adds the cell widths of the 1.8 V n-channel devices to W = 1 um
pub fn plan(sample: &str, core_vdd: f64) -> Result<Vec<Group>> {
    let full = match sample {
        "ci" => false,
        "full" => true,
        other => fail!("unknown device sample '{other}', one of {} was expected", SAMPLES.join(" or ")),
    };
    let mut core = Vec::new();
    let add = |sizes: &mut Vec<Size>, device: &str, lengths: &[f64], widths: &[f64]| {
        for width_um in widths {
            for length_um in lengths {
                sizes.push(Size { device: device.to_string(), width_um: *width_um, length_um: *length_um });
            }
        }
    };
    for device in CORE {
        let mut widths = vec![1.0];
        if full && !is_p_channel(device)? {
            widths.splice(0..0, CELL_WIDTHS);
        }
        add(&mut core, device, &CORE_LENGTHS, &widths);
    }
    add(&mut core, "sky130_fd_pr__pfet_01v8_lvt", &LOW_P_LENGTHS, &[1.0]);
    let mut thick = Vec::new();
    for device in ["sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"] {
        add(&mut thick, device, &THICK_LENGTHS, &[1.0]);
    }
    Ok(vec![Group { vdd: core_vdd, sizes: core }, Group { vdd: THICK_OXIDE_VDD, sizes: thick }])
}

pub fn table_count(sample: &str) -> Result<usize> {
    Ok(plan(sample, 1.8)?.iter().map(|group| group.sizes.len()).sum::<usize>() * BIASES.len())
}

pub fn short_name(device: &str) -> Result<&str> {
    match device.strip_prefix(KIT_PREFIX) {
        Some(short) if !short.is_empty() => Ok(short),
        _ => fail!("{device} is not a {KIT_PREFIX} device"),
    }
}

pub fn table_name(size: &Size, bias_pct: u32) -> Result<String> {
    Ok(format!("{}_w{:.2}_l{:.2}_b{bias_pct:02}.csv", short_name(&size.device)?, size.width_um, size.length_um))
}

pub fn biased_length(length_um: f64, bias_pct: u32) -> f64 {
    length_um * scale(bias_pct)
}

fn instance(index: usize, device: &str) -> String {
    format!("m.x{index}.m{}", device.to_ascii_lowercase())
}

// both sizes are written as expressions, because under ngbehavior=hsa ngspice bins a literal
// size by another rule than an expression (tests/devices.rs, edge_bins_depend_on_how_sizes_are_written)
pub fn deck(group: &Group, preamble: &str, temp: f64) -> Result<String> {
    if group.sizes.is_empty() {
        fail!("a sweep at {} V has no devices", group.vdd);
    }
    let mut body = String::new();
    for (index, size) in group.sizes.iter().enumerate() {
        let side = if is_p_channel(&size.device)? { "_p" } else { "" };
        short_name(&size.device)?;
        writeln!(body, "vsense_{index} drain{side} d_{index} 0").expect("string");
        writeln!(body, "x{index} d_{index} gate{side} 0 0 {} w={{{}}} l={{{}*(1+bias)}}", size.device, size.width_um, size.length_um).expect("string");
    }
    deck::fill(
        TEMPLATE,
        "decks/sweep.sp",
        &[
            ("title", format!("Id tables of {} devices at {} V", group.sizes.len(), group.vdd)),
            ("preamble", preamble.trim_end().to_string()),
            ("temp", temp.to_string()),
            ("body", body.trim_end().to_string()),
        ],
    )
}

#[derive(Debug, Clone, PartialEq)]
pub struct Swept {
    pub size: Size,
    pub bias_pct: u32,
    pub vdd: f64,
    pub table: Table,
    pub ion: f64,
    pub ioff: f64,
    pub ioff_fine: f64,
    pub vth: f64,
    pub vth_bsim: f64,
    pub model: String,
    pub bin: Bin,
    pub drawn_bin: Bin,
    pub read_back: u32,
}

impl Swept {
    pub fn biased_length_um(&self) -> f64 {
        biased_length(self.size.length_um, self.bias_pct)
    }

    pub fn crossing(&self) -> bool {
        self.bin.index != self.drawn_bin.index
    }
}

// the sweep vectors must lie on the table's grid, Vgs running fastest
pub fn check_grid(gate: &[f64], drain: &[f64], points: usize) -> Result<()> {
    if gate.len() != points * points || drain.len() != points * points {
        fail!("the sweep gave {} gate and {} drain values for a grid of {points} by {points}", gate.len(), drain.len());
    }
    for (index, (gate_value, drain_value)) in gate.iter().zip(drain).enumerate() {
        let wanted = [(index % points) as f64 * STEP, (index / points) as f64 * STEP];
        if (gate_value - wanted[0]).abs() > 1e-9 || (drain_value - wanted[1]).abs() > 1e-9 {
            fail!("sweep point {index} lies at Vgs {gate_value} V and Vds {drain_value} V, off the grid point ({:.2}, {:.2}) V", wanted[0], wanted[1]);
        }
    }
    Ok(())
}

pub fn expected_bins(group: &Group, bins: &[Bins], bias_pct: u32) -> Result<Vec<(String, Bin, Bin)>> {
    group
        .sizes
        .iter()
        .map(|size| {
            let Some(device) = bins.iter().find(|bins| bins.device == size.device) else {
                fail!("no bins were read for {}", size.device);
            };
            let bin = device.choose(biased_length(size.length_um, bias_pct), size.width_um)?;
            let drawn = device.choose(size.length_um, size.width_um)?;
            Ok((device.model.clone(), bin, drawn))
        })
        .collect()
}

pub fn same_bin(label: &str, (model, index): (&str, u32), (found_model, found): (String, u32)) -> Result<u32> {
    if found_model != model || found != index {
        fail!("{label}: ngspice chose {found_model}.{found} where the model file gives {model}.{index}");
    }
    Ok(found)
}

// one variant of the group's circuit: the bias by alterparam and reset, then the nested sweep
pub fn sweep(session: &mut Session, deck: String, group: &Group, bins: &[Bins], bias_pct: u32) -> Result<Vec<Swept>> {
    let points = points_for(group.vdd)?;
    let expected = expected_bins(group, bins, bias_pct)?;
    session.load(deck);
    if bias_pct != 0 {
        session.command(format!("alterparam bias={}", f64::from(bias_pct) / 100.0));
        session.command("reset");
    }

    // bins read back
    let mut read = Vec::new();
    for (index, (size, (model, bin, _))) in group.sizes.iter().zip(&expected).enumerate() {
        let name = instance(index, &size.device);
        let found = read_back(&session.print(&format!("showmod {name} : lmin"))?, &name)?;
        let label = format!("{} at W {} um and L {:.4} um", size.device, size.width_um, biased_length(size.length_um, bias_pct));
        read.push(same_bin(&label, (model, bin.index), found)?);
    }

    // table
    let vdd = group.vdd;
    session.command(format!("dc vgs 0 {vdd} {STEP} vds 0 {vdd} {STEP}"));
    let senses: Vec<String> = (0..group.sizes.len()).map(|index| format!("i(vsense_{index})")).collect();
    let mut names = vec!["v(gate)".to_string(), "v(drain)".to_string()];
    names.extend(senses.iter().cloned());
    let vectors = session.take(&names.iter().map(String::as_str).collect::<Vec<_>>())?;
    check_grid(vectors.get("v(gate)")?, vectors.get("v(drain)")?, points)?;

    // off state at both gmin values, and BSIM4's own threshold there
    session.command("alter vgs dc=0");
    session.command(format!("alter vds dc={vdd}"));
    session.command("op");
    let thresholds: Vec<String> = (0..group.sizes.len()).map(|index| format!("vth_{index}")).collect();
    for (index, size) in group.sizes.iter().enumerate() {
        session.command(format!("let vth_{index} = @{}[vth]", instance(index, &size.device)));
    }
    let bsim = session.take(&thresholds.iter().map(String::as_str).collect::<Vec<_>>())?;
    session.command("option gmin=1e-16");
    session.command("op");
    let fine = session.take(&senses.iter().map(String::as_str).collect::<Vec<_>>())?;

    let mut swept = Vec::new();
    for (index, (size, (model, bin, drawn_bin))) in group.sizes.iter().zip(expected).enumerate() {
        let label = format!("{} at W {} um, L {} um, bias {bias_pct}%", size.device, size.width_um, size.length_um);
        let p_channel = is_p_channel(&size.device)?;
        let table = Table::new(vdd, p_channel, vectors.get(&senses[index])?.to_vec())?;
        let (ion, ioff) = (table.ion(), table.ioff());
        let on_sense = table.at(points - 1, points - 1) * table.sense;
        if !(on_sense > 0.0) {
            fail!("{label}: Ion {:e} A has the wrong sense", table.at(points - 1, points - 1));
        }
        let ioff_fine = fine.scalar(&senses[index])?.abs();
        off_current(ioff, ioff_fine, &label)?;
        let vth = table.vth(size.width_um, biased_length(size.length_um, bias_pct)).map_err(|cause| error(format!("{label}: {cause}")))?;
        let vth_bsim = bsim.scalar(&thresholds[index])?.abs();
        swept.push(Swept { size: size.clone(), bias_pct, vdd, table, ion, ioff, ioff_fine, vth, vth_bsim, model, bin, drawn_bin, read_back: read[index] });
    }
    Ok(swept)
}

pub fn figures_csv(swept: &[Swept]) -> Result<String> {
    let mut text = String::from("device,width_um,length_um,bias_pct,biased_length_um,vdd_v,table,ion_a,ioff_a,ioff_fine_a,vth_v,vth_bsim_v\n");
    for row in swept {
        writeln!(
            text,
            "{},{},{},{},{:.4},{},{},{:e},{:e},{:e},{:.7},{:.7}",
            row.size.device,
            row.size.width_um,
            row.size.length_um,
            row.bias_pct,
            row.biased_length_um(),
            row.vdd,
            table_name(&row.size, row.bias_pct)?,
            row.ion,
            row.ioff,
            row.ioff_fine,
            row.vth,
            row.vth_bsim
        )
        .expect("string");
    }
    Ok(text)
}

fn micrometres(metres: f64) -> String {
    format!("{}", (metres * 1e6 * 1e6).round() / 1e6)
}

pub fn bins_csv(swept: &[Swept]) -> String {
    let mut text = String::from("device,width_um,length_um,bias_pct,biased_length_um,model,bin,lmin_um,lmax_um,wmin_um,wmax_um,drawn_bin,crossing,read_back\n");
    for row in swept {
        writeln!(
            text,
            "{},{},{},{},{:.4},{},{},{},{},{},{},{},{},{}",
            row.size.device,
            row.size.width_um,
            row.size.length_um,
            row.bias_pct,
            row.biased_length_um(),
            row.model,
            row.bin.index,
            micrometres(row.bin.lmin),
            micrometres(row.bin.lmax),
            micrometres(row.bin.wmin),
            micrometres(row.bin.wmax),
            row.drawn_bin.index,
            if row.crossing() { "yes" } else { "no" },
            row.read_back
        )
        .expect("string");
    }
    text
}

#[cfg(test)]
pub mod tests {
    use super::*;

    #[test]
    fn samples_hold_the_specified_sizes() {
        let ci = plan("ci", 1.8).unwrap();
        assert_eq!(ci.iter().map(|group| (group.vdd, group.sizes.len())).collect::<Vec<_>>(), [(1.8, 15), (3.3, 6)]);
        assert!(ci.iter().flat_map(|group| &group.sizes).all(|size| size.width_um == 1.0));
        assert_eq!(table_count("ci").unwrap(), 105);

        let full = plan("full", 1.8).unwrap();
        assert_eq!(full[0].sizes.len(), 27);
        assert_eq!(table_count("full").unwrap(), 165);
        let widths = |device: &str| {
            let mut found: Vec<f64> = full[0].sizes.iter().filter(|size| size.device == device).map(|size| size.width_um).collect();
            found.dedup();
            found
        };
        assert_eq!(widths("sky130_fd_pr__nfet_01v8_lvt"), [0.42, 0.65, 1.0]);
        assert_eq!(widths("sky130_fd_pr__pfet_01v8_hvt"), [1.0]);
        let lengths: Vec<f64> = full[0].sizes.iter().filter(|size| size.device == "sky130_fd_pr__pfet_01v8_lvt").map(|size| size.length_um).collect();
        assert_eq!(lengths, [0.35, 0.47, 1.0]);
        assert!(full[1].sizes.iter().all(|size| size.device.contains("g5v0d10v5") && [0.5, 0.55, 1.0].contains(&size.length_um)));
        assert!(plan("all", 1.8).unwrap_err().0.contains("unknown device sample 'all', one of ci or full"));
    }

    #[test]
    fn names_and_lengths() {
        assert_eq!(table_name(&Size { device: "sky130_fd_pr__pfet_g5v0d10v5".into(), width_um: 1.0, length_um: 0.55 }, 6).unwrap(), "pfet_g5v0d10v5_w1.00_l0.55_b06.csv");
        assert!(table_name(&Size { device: "nfet_01v8".into(), width_um: 1.0, length_um: 0.15 }, 0).is_err());
        assert!((biased_length(0.17, 8) - 0.1836).abs() < 1e-12);
        assert_eq!(biased_length(0.5, 0), 0.5);
    }

    #[test]
    fn deck_biases_every_length_and_negates_the_p_side() {
        let group = Group { vdd: 1.8, sizes: vec![Size { device: "sky130_fd_pr__nfet_01v8".into(), width_um: 0.42, length_um: 0.17 }, Size { device: "sky130_fd_pr__pfet_01v8".into(), width_um: 1.0, length_um: 0.5 }] };
        let text = deck(&group, ".include \"/kit/models.spice\"\n", 25.0).unwrap();
        assert!(text.contains("\nvsense_0 drain d_0 0\nx0 d_0 gate 0 0 sky130_fd_pr__nfet_01v8 w={0.42} l={0.17*(1+bias)}\n"), "{text}");
        assert!(text.contains("\nvsense_1 drain_p d_1 0\nx1 d_1 gate_p 0 0 sky130_fd_pr__pfet_01v8 w={1} l={0.5*(1+bias)}\n"), "{text}");
        assert!(text.contains("\negate_p gate_p 0 gate 0 -1\nedrain_p drain_p 0 drain 0 -1\n"), "{text}");
        assert!(text.contains("\n.param bias=0\n") && text.contains("\n.option gmin=1e-15\n"), "{text}");
        assert_eq!(instance(1, "sky130_fd_pr__pfet_01v8"), "m.x1.msky130_fd_pr__pfet_01v8");
        assert!(deck(&Group { vdd: 1.8, sizes: Vec::new() }, "", 25.0).is_err());
        let foreign = Group { vdd: 1.8, sizes: vec![Size { device: "sky130_fd_pr__res_generic_po".into(), width_um: 1.0, length_um: 1.0 }] };
        assert!(deck(&foreign, "", 25.0).is_err());
    }

    fn grid(points: usize) -> (Vec<f64>, Vec<f64>) {
        let gate = (0..points * points).map(|index| (index % points) as f64 * STEP).collect();
        let drain = (0..points * points).map(|index| (index / points) as f64 * STEP).collect();
        (gate, drain)
    }

    #[test]
    fn read_back_must_name_the_same_bin() {
        assert_eq!(same_bin("n", ("nshort_model", 39), ("nshort_model".into(), 39)).unwrap(), 39);
        let cause = same_bin("n at W 1 um and L 0.1836 um", ("nshort_model", 39), ("nshort_model".into(), 40)).unwrap_err();
        assert_eq!(cause.0, "n at W 1 um and L 0.1836 um: ngspice chose nshort_model.40 where the model file gives nshort_model.39");
        assert!(same_bin("n", ("nshort_model", 40), ("nlowvt_model".into(), 40)).is_err());
    }

    pub fn swept(device: &str, length_um: f64, bias_pct: u32, bins: (u32, u32)) -> Swept {
        let p_channel = device.contains("pfet");
        let sense = if p_channel { -1.0 } else { 1.0 };
        let current = vec![0.0, 0.0, sense * 2e-12, sense * 3e-4];
        let bin = |index| Bin { index, lmin: 1.5e-7, lmax: 1.8e-7, wmin: 5.5e-7, wmax: 1e-6 };
        Swept {
            size: Size { device: device.into(), width_um: 1.0, length_um },
            bias_pct,
            vdd: 0.01,
            table: Table::new(0.01, p_channel, current).unwrap(),
            ion: 3e-4,
            ioff: 2e-12,
            ioff_fine: 1.99e-12,
            vth: 0.5995,
            vth_bsim: 0.7707,
            model: "nshort_model".into(),
            bin: bin(bins.0),
            drawn_bin: bin(bins.1),
            read_back: bins.0,
        }
    }

    #[test]
    fn figures_and_bins_are_written_with_their_units() {
        let rows = [swept("sky130_fd_pr__nfet_01v8", 0.17, 8, (39, 40)), swept("sky130_fd_pr__pfet_01v8", 0.15, 0, (40, 40))];
        let figures = figures_csv(&rows).unwrap();
        let lines: Vec<&str> = figures.lines().collect();
        assert_eq!(lines[0], "device,width_um,length_um,bias_pct,biased_length_um,vdd_v,table,ion_a,ioff_a,ioff_fine_a,vth_v,vth_bsim_v");
        assert_eq!(lines[1], "sky130_fd_pr__nfet_01v8,1,0.17,8,0.1836,0.01,nfet_01v8_w1.00_l0.17_b08.csv,3e-4,2e-12,1.99e-12,0.5995000,0.7707000");
        let bins = bins_csv(&rows);
        let lines: Vec<&str> = bins.lines().collect();
        assert_eq!(lines[0], "device,width_um,length_um,bias_pct,biased_length_um,model,bin,lmin_um,lmax_um,wmin_um,wmax_um,drawn_bin,crossing,read_back");
        assert_eq!(lines[1], "sky130_fd_pr__nfet_01v8,1,0.17,8,0.1836,nshort_model,39,0.15,0.18,0.55,1,40,yes,39");
        assert!(lines[2].ends_with(",40,no,40"), "{}", lines[2]);
    }

    #[test]
    fn sweep_grid_limits() {
        let (mut gate, mut drain) = grid(3);
        assert!(check_grid(&gate, &drain, 3).is_ok());
        gate[4] += 0.9e-9;
        assert!(check_grid(&gate, &drain, 3).is_ok());
        gate[4] += 0.2e-9;
        assert!(check_grid(&gate, &drain, 3).unwrap_err().0.contains("sweep point 4 lies at Vgs"));
        let (gate, _) = grid(3);
        drain[8] -= 1.1e-9;
        assert!(check_grid(&gate, &drain, 3).unwrap_err().0.contains("point 8"));

        // the outer loop in place of the inner one
        let (gate, drain) = grid(3);
        assert!(check_grid(&drain, &gate, 3).is_err());
        assert!(check_grid(&gate[..8], &drain, 3).unwrap_err().0.contains("8 gate and 9 drain values"));
    }
}
