mod common;

use std::time::Instant;

use fatgate::cell::characterise::{LIGHTEST_LOAD, Point, STEP_FRACTION, geometric_index, geometric_points, table_rows};
use fatgate::cell::measure::{Edge, crossing};
use fatgate::spice::pool::Session;

use common::{INV_4, VDD, deck, fixture, folder, inverter, pool, preamble, setup};

const SLEW: f64 = 53.1329e-12;

fn ramp(start: f64) -> String {
    let full = SLEW / 0.6;
    format!("alter @va[pwl] = [ 0 0 {start:e} 0 {:e} {VDD} 1 {VDD} ]", start + full)
}

fn bench_deck() -> String {
    let mut instance = String::from("x1");
    for port in inverter().ports {
        instance.push(' ');
        instance.push_str(&port.to_ascii_lowercase());
    }
    let body = format!(
        ".include \"{}\"\n.option klu reltol=1e-4 method=gear\n\
         vvpwr vpwr 0 {VDD}\nvvpb vpb 0 {VDD}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\n\
         va a 0 pwl(0 0 1 0)\n{instance} {INV_4}\ncload y 0 5f\n",
        fixture().display()
    );
    deck("inv_4 at 5 fF, input ramp moved by alter", &preamble(), &body)
}

fn output_fall(session: &mut Session) -> (f64, f64) {
    session.command("tran 0.2p 400p 0 0.2p");
    let vectors = session.take(&["time", "v(a)", "v(y)"]).unwrap();
    let time = vectors.get("time").unwrap();
    let input = crossing(time, vectors.get("v(a)").unwrap(), VDD / 2.0, Edge::Rise, 0.0).unwrap();
    let output = crossing(time, vectors.get("v(y)").unwrap(), VDD / 2.0, Edge::Fall, 0.0).unwrap();
    (input, output)
}

#[test]
fn pwl_alter_takes_effect_without_reset() {
    let build = folder("step-pwl");
    let pool = pool(&build, 1);
    let mut session = pool.session("pwl without reset");
    session.load(bench_deck());

    session.command(ramp(20e-12));
    let (early_input, early) = output_fall(&mut session);
    session.command(ramp(120e-12));
    let (late_input, late) = output_fall(&mut session);
    session.close();

    let moved = late - early;
    println!(
        "input 50% at {:.3} and {:.3} ps, output 50% at {:.3} and {:.3} ps, output moved {:.3} ps",
        early_input * 1e12,
        late_input * 1e12,
        early * 1e12,
        late * 1e12,
        moved * 1e12
    );
    assert!(early > early_input && late > late_input);
    assert!((moved - 100e-12).abs() < 1e-12, "output moved {moved:e} s where the input moved 100 ps");
    std::fs::remove_dir_all(build).unwrap();
}

type Rows = Vec<Vec<Point>>;

#[test]
fn halving_the_step_moves_no_table_entry() {
    let build = folder("step-half");
    let pool = pool(&build, common::cores());
    let setup = setup(&fixture());
    let arc = &setup.cell.arcs[0];
    let side = &arc.sides[0];

    // fastest output edge, measured as the product's load search does
    let fastest_tasks: Vec<_> = [Edge::Rise, Edge::Fall]
        .into_iter()
        .map(|edge| {
            let (setup, fastest_slew) = (&setup, setup.slews[0]);
            (format!("fastest {} input", edge.name()), move |session: &mut Session| {
                table_rows(session, setup, arc, side, edge, &[fastest_slew], &[LIGHTEST_LOAD], 0.2e-12)
            })
        })
        .collect();
    let fastest = pool
        .run(fastest_tasks)
        .into_iter()
        .map(|rows| rows.unwrap()[0][0].slew)
        .fold(f64::INFINITY, f64::min);
    let step = STEP_FRACTION * fastest;
    println!("fastest output slew {:.3} ps, step {:.3} ps and {:.3} ps", fastest * 1e12, step * 1e12, step * 0.5e12);
    assert!(fastest > 2e-12 && fastest < 10e-12, "fastest output slew {fastest:e} s");

    let loads = geometric_index(&geometric_points(0.5e-15, 0.5e-12, 8).unwrap()).unwrap();
    assert_eq!((setup.slews.len(), loads.len()), (15, 15));
    let chunks: Vec<&[f64]> = setup.slews.chunks(setup.slews.len().div_ceil(common::cores()).max(1)).collect();
    let mut tasks = Vec::new();
    for scale in [1.0, 0.5] {
        for (index, chunk) in chunks.iter().enumerate() {
            let (setup, loads, chunk) = (&setup, &loads, *chunk);
            tasks.push((format!("step x{scale} slews {index}"), move |session: &mut Session| {
                let began = Instant::now();
                let rows = table_rows(session, setup, arc, side, Edge::Rise, chunk, loads, step * scale)?;
                Ok((rows, began.elapsed().as_secs_f64()))
            }));
        }
    }
    let results: Vec<(Rows, f64)> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    let (coarse_parts, fine_parts) = results.split_at(chunks.len());
    let mut tables = Vec::new();
    for (scale, parts) in [(1.0, coarse_parts), (0.5, fine_parts)] {
        let rows: Rows = parts.iter().flat_map(|(rows, _)| rows.clone()).collect();
        let seconds: f64 = parts.iter().map(|(_, seconds)| seconds).sum();
        println!("step x{scale}: {} transients of 15 loads, {:.1} s each on average", rows.len(), seconds / rows.len() as f64);
        tables.push(rows);
    }
    let fine = tables.pop().unwrap();
    let coarse = tables.pop().unwrap();
    assert_eq!((coarse.len(), fine.len()), (15, 15));

    let mut largest = (0.0, "", 0, 0);
    for (row, (coarse_row, fine_row)) in coarse.iter().zip(&fine).enumerate() {
        assert_eq!((coarse_row.len(), fine_row.len()), (15, 15));
        for (column, (a, b)) in coarse_row.iter().zip(fine_row).enumerate() {
            for (what, moved) in [("delay", (a.delay - b.delay).abs()), ("slew", (a.slew - b.slew).abs())] {
                assert!(moved.is_finite());
                if moved > largest.0 {
                    largest = (moved, what, row, column);
                }
            }
        }
    }
    let (moved, what, row, column) = largest;
    println!(
        "largest move {:.4} ps, {what} at slew {:.2} ps and load {:.3} fF (coarse {:?}, fine {:?})",
        moved * 1e12,
        setup.slews[row] * 1e12,
        loads[column] * 1e15,
        coarse[row][column],
        fine[row][column]
    );
    assert!(moved <= 0.5e-12, "halving the step moved a {what} by {moved:e} s");
    std::fs::remove_dir_all(build).unwrap();
}
