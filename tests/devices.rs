mod common;

use fatgate::device::sweep::{self, Group, Size, Swept};
use fatgate::kit::bins::{self, Bins};
use fatgate::spice::pool::Session;

use common::{deck, folder, pool, preamble, relative, section};

const N: &str = "sky130_fd_pr__nfet_01v8";
const P: &str = "sky130_fd_pr__pfet_01v8";

fn size(device: &str, length_um: f64) -> Size {
    Size { device: device.to_string(), width_um: 1.0, length_um }
}

fn binned() -> Vec<Bins> {
    [N, P].iter().map(|device| bins::read(section().model_files(), device).unwrap()).collect()
}

fn run(group: Group, biases: Vec<u32>) -> Vec<Vec<Swept>> {
    let build = folder(&format!("devices-{}", biases.iter().map(u32::to_string).collect::<Vec<_>>().join("-")));
    let pool = pool(&build, 4);
    let binned = binned();
    let text = sweep::deck(&group, &preamble(), 25.0).unwrap();
    let tasks: Vec<_> = biases
        .iter()
        .map(|bias_pct| {
            let (text, group, binned, bias_pct) = (text.clone(), &group, &binned, *bias_pct);
            (format!("bias {bias_pct}"), move |session: &mut Session| sweep::sweep(session, text, group, binned, bias_pct))
        })
        .collect();
    pool.run(tasks).into_iter().map(|outcome| outcome.unwrap()).collect()
}

// the sweep's alterparam and reset across the 0.18 um edge against a fresh load at the biased length
#[test]
fn biased_sweep_crosses_the_bin_edge_like_a_fresh_load() {
    let across = run(Group { vdd: 1.8, sizes: vec![size(N, 0.17), size(P, 0.17)] }, vec![0, 8]);
    let fresh = run(Group { vdd: 1.8, sizes: vec![size(N, 0.1836), size(P, 0.1836)] }, vec![0]);
    for (index, device) in [N, P].iter().enumerate() {
        let (drawn, biased, loaded) = (&across[0][index], &across[1][index], &fresh[0][index]);
        assert_eq!((drawn.bin.index, drawn.read_back), (40, 40), "{device}");
        assert_eq!((biased.bin.index, biased.read_back, biased.drawn_bin.index), (39, 39, 40), "{device}");
        assert!(biased.crossing() && !drawn.crossing());
        assert_eq!(loaded.read_back, 39);
        let points = biased.table.points;
        let mut worst: f64 = 0.0;
        for vds in 1..points {
            for vgs in 0..points {
                let (value, reference) = (biased.table.at(vgs, vds), loaded.table.at(vgs, vds));
                if reference.abs() > 1e-12 {
                    worst = worst.max(relative(value, reference));
                }
            }
        }
        assert!(worst < 1e-6, "{device}: {worst:e}");
        assert!(relative(biased.ion, loaded.ion) < 1e-9);
        assert!(relative(biased.vth, loaded.vth) < 1e-9);
        assert!(relative(biased.ion, drawn.ion) > 0.02, "{device}: the bias moved Ion by less than 2%");
    }
}

fn direct(vgs: f64, vds: f64) -> f64 {
    let build = folder("devices-direct");
    let pool = pool(&build, 1);
    let body = format!("vd d 0 {vds}\nvg g 0 {vgs}\nvsense d d_0 0\nx0 d_0 g 0 0 {N} w=1 l=0.15\n");
    let text = deck("nfet_01v8 at one point", &preamble(), &body);
    let mut found = pool.run(vec![("direct".to_string(), move |session: &mut Session| {
        session.load(text);
        session.command("op");
        session.take(&["i(vsense)"])?.scalar("i(vsense)")
    })]);
    found.pop().unwrap().unwrap()
}

// the design review's points, where 0.2 V gate steps were 433% and 30% off
#[test]
fn table_plays_back_the_review_points() {
    let swept = run(Group { vdd: 1.8, sizes: vec![size(N, 0.15)] }, vec![0]);
    let table = &swept[0][0].table;
    for (vgs, vds) in [(0.5, 0.905), (1.205, 0.905), (0.6037, 1.7953)] {
        let (interpolated, reference) = (table.current(vgs, vds).unwrap(), direct(vgs, vds));
        let error = interpolated / reference - 1.0;
        println!("nfet_01v8 1/0.15 at Vgs {vgs} V, Vds {vds} V: {interpolated:e} A against {reference:e} A, {:+.3}%", 100.0 * error);
        assert!(error.abs() < 0.05, "{error}");
    }
}

// sizes within a nanometre of a bin's limits, written as the sweep writes them, where ngspice's
// choice and the model file's rule must agree
#[test]
fn ngspice_takes_bins_as_the_rule_gives() {
    let sizes = [(0.1809, 1.0), (0.1811, 1.0), (0.1491, 1.0), (0.18, 1.0), (0.5, 1.0), (2.0009, 1.0), (2.0011, 1.0), (0.15, 1.0009), (0.15, 1.0011), (0.5, 0.42)];
    let binned = bins::read(section().model_files(), N).unwrap();
    let mut body = String::from("vd d 0 1.8\nvg g 0 1.8\n");
    for (index, (length, width)) in sizes.iter().enumerate() {
        body.push_str(&format!("x{index} d g 0 0 {N} w={{{width}}} l={{{length}}}\n"));
    }
    let text = deck("nfet_01v8 at bin limits", &preamble(), &body);
    let build = folder("devices-bins");
    let pool = pool(&build, 1);
    let count = sizes.len();
    let found = pool
        .run(vec![("bins".to_string(), move |session: &mut Session| {
            session.load(text);
            (0..count)
                .map(|index| {
                    let name = format!("m.x{index}.m{N}");
                    bins::read_back(&session.print(&format!("showmod {name} : lmin"))?, &name)
                })
                .collect::<fatgate::Result<Vec<_>>>()
        })])
        .pop()
        .unwrap()
        .unwrap();
    let chosen: Vec<u32> = found.iter().map(|(_, index)| *index).collect();
    let rule: Vec<u32> = sizes.iter().map(|(length, width)| binned.choose(*length, *width).unwrap().index).collect();
    assert_eq!(chosen, rule);
    assert_eq!(chosen, [40, 39, 40, 40, 38, 36, 35, 40, 32, 46]);
}

// under ngbehavior=hsa a size written as a number takes min <= size < max, and one written as an
// expression takes the rule of src/kit/bins.rs. At an edge both bins give currents within 1e-8 of each other.
#[test]
fn edge_bins_depend_on_how_sizes_are_written() {
    let body = format!(
        "vd d 0 1.8\nvg g 0 1.8\nvs d d_0 0\nx0 d_0 g 0 0 {N} w=1 l=0.18\nvt d d_1 0\nx1 d_1 g 0 0 {N} w={{1}} l={{0.18}}\n\
         vu d d_2 0\nx2 d_2 g 0 0 {N} w=0.9 l=0.5\nvw d d_3 0\nx3 d_3 g 0 0 {N} w={{0.9}} l={{0.5}}\n"
    );
    let text = deck("nfet_01v8 on bin edges", &preamble(), &body);
    let build = folder("devices-edges");
    let pool = pool(&build, 1);
    let (chosen, currents) = pool
        .run(vec![("edges".to_string(), move |session: &mut Session| {
            session.load(text);
            let chosen = (0..4)
                .map(|index| {
                    let name = format!("m.x{index}.m{N}");
                    Ok(bins::read_back(&session.print(&format!("showmod {name} : lmin"))?, &name)?.1)
                })
                .collect::<fatgate::Result<Vec<u32>>>()?;
            session.command("op");
            let names = ["i(vs)", "i(vt)", "i(vu)", "i(vw)"];
            let vectors = session.take(&names)?;
            Ok((chosen, names.iter().map(|name| vectors.scalar(name)).collect::<fatgate::Result<Vec<f64>>>()?))
        })])
        .pop()
        .unwrap()
        .unwrap();
    assert_eq!(chosen, [31, 40, 37, 38]);
    let binned = bins::read(section().model_files(), N).unwrap();
    assert_eq!([binned.choose(0.18, 1.0).unwrap().index, binned.choose(0.5, 0.9).unwrap().index], [40, 38]);
    assert!(relative(currents[0], currents[1]) < 1e-8, "{currents:?}");
    assert!(relative(currents[2], currents[3]) < 1e-8, "{currents:?}");
}
