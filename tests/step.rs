mod common;

use std::time::Instant;

use fatgate::cell::characterise::{Ending, Point, STEP_FRACTION, geometric_index, geometric_points, load_groups, table_rows};
use fatgate::cell::measure::{Edge, crossing};
use fatgate::spice::pool::Session;

use common::{VDD, bench_deck, fixture, folder, pool, setup};

const SLEW: f64 = 53.1329e-12;

fn ramp(start: f64) -> String {
    let full = SLEW / 0.6;
    format!("alter @va[pwl] = [ 0 0 {start:e} 0 {:e} {VDD} 1 {VDD} ]", start + full)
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

    // the product's own load groups, each with the step its lightest load needs
    let loads = geometric_index(&geometric_points(0.5e-15, 0.5e-12, 8).unwrap()).unwrap();
    assert_eq!((setup.slews.len(), loads.len()), (15, 15));
    let groups = pool
        .run(vec![("load groups".to_string(), |session: &mut Session| load_groups(session, &setup, arc, side, &loads))])
        .pop()
        .unwrap()
        .unwrap();
    for group in &groups {
        println!(
            "loads from {:.3} fF: step {:.3} ps and {:.3} ps, settling {:.1} ps",
            group.loads[0] * 1e15,
            group.step * 1e12,
            group.step * 0.5e12,
            group.settle * 1e12
        );
    }
    let fastest = groups[0].step / STEP_FRACTION;
    assert!(fastest > 2e-12 && fastest < 10e-12, "fastest output slew {fastest:e} s");

    let chunks: Vec<&[f64]> = setup.slews.chunks(5).collect();
    let mut tasks = Vec::new();
    for scale in [1.0, 0.5] {
        for (index, chunk) in chunks.iter().enumerate() {
            for group in &groups {
                let (setup, chunk) = (&setup, *chunk);
                tasks.push((format!("step x{scale} slews {index} loads {}", group.first), move |session: &mut Session| {
                    let began = Instant::now();
                    let rows = table_rows(session, setup, arc, side, Edge::Rise, chunk, group, scale, Ending::LastCrossing, None)?;
                    Ok((index, group.first, rows, began.elapsed().as_secs_f64()))
                }));
            }
        }
    }
    let results: Vec<(usize, usize, Rows, f64)> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    let (coarse_parts, fine_parts) = results.split_at(results.len() / 2);
    let mut tables = Vec::new();
    for (scale, parts) in [(1.0, coarse_parts), (0.5, fine_parts)] {
        let mut table = vec![vec![None; loads.len()]; setup.slews.len()];
        let mut seconds = 0.0;
        for (chunk, first, rows, spent) in parts {
            seconds += spent;
            for (row, points) in rows.iter().enumerate() {
                for (column, point) in points.iter().enumerate() {
                    table[chunk * 5 + row][first + column] = Some(*point);
                }
            }
        }
        println!("step x{scale}: {} transients, {:.2} s each on average", parts.len() * 5, seconds / (parts.len() * 5) as f64);
        let table: Rows = table.into_iter().map(|row| row.into_iter().map(Option::unwrap).collect()).collect();
        tables.push(table);
    }
    let fine = tables.pop().unwrap();
    let coarse = tables.pop().unwrap();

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
