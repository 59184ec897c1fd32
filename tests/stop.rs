mod common;

use std::path::Path;
use std::time::Instant;

use fatgate::cell::bench::{self, Variant};
use fatgate::cell::characterise::{
    Ending, Group, Point, Run, Setup, count_limit, geometric_index, geometric_points, load_groups, stop_command, table_rows,
};
use fatgate::cell::measure::{Edge, crossing};
use fatgate::spice::pool::{Pool, Session};

use common::{VDD, bench_deck, devices, fixture, folder, inverter, pool, preamble, setup};

const SAME: f64 = 1e-18;

type Entry = (Edge, usize, usize, Point);

fn loads() -> Vec<f64> {
    geometric_index(&geometric_points(0.5e-15, 0.5e-12, 8).unwrap()).unwrap()
}

fn groups(pool: &Pool, setup: &Setup, loads: &[f64]) -> Vec<Group> {
    let groups = pool
        .run(vec![("load groups".to_string(), |session: &mut Session| load_groups(session, setup, &setup.cell.arcs[0], &setup.cell.arcs[0].sides[0], loads))])
        .pop()
        .unwrap()
        .unwrap();
    for group in &groups {
        println!(
            "loads from {:.3} fF: step {:.4} ps, settling {:.1} ps",
            group.loads[0] * 1e15,
            group.step * 1e12,
            group.settle * 1e12
        );
    }
    groups
}

// both endings share one queue, job by job, so that both see the same load on the machine
fn tables(pool: &Pool, setup: &Setup, groups: &[Group], edges: &[Edge]) -> [(Vec<Entry>, Vec<f64>); 2] {
    let arc = &setup.cell.arcs[0];
    let side = &arc.sides[0];
    let chunks: Vec<&[f64]> = setup.slews.chunks(5).collect();
    let mut tasks = Vec::new();
    for group in groups {
        for &edge in edges {
            for (index, chunk) in chunks.iter().enumerate() {
                for ending in [Ending::LastCrossing, Ending::StopTime] {
                    let chunk = *chunk;
                    let name = format!("{ending:?} {} slews {index} loads {}", edge.name(), group.first);
                    tasks.push((name, move |session: &mut Session| {
                        let began = Instant::now();
                        let rows = table_rows(session, setup, arc, side, edge, chunk, group, 1.0, ending, None)?;
                        let mut entries = Vec::new();
                        for (row, points) in rows.into_iter().enumerate() {
                            for (column, point) in points.into_iter().enumerate() {
                                entries.push((edge, index * 5 + row, group.first + column, point));
                            }
                        }
                        Ok((ending, group.first, entries, began.elapsed().as_secs_f64()))
                    }));
                }
            }
        }
    }
    let mut stopped = (Vec::new(), vec![0.0; groups.len()]);
    let mut full = (Vec::new(), vec![0.0; groups.len()]);
    for result in pool.run(tasks) {
        let (ending, first, entries, seconds) = result.unwrap();
        let table = if ending == Ending::LastCrossing { &mut stopped } else { &mut full };
        table.0.extend(entries);
        let slot = groups.iter().position(|group| group.first == first).unwrap();
        table.1[slot] += seconds;
    }
    [stopped, full]
}

// largest move of a delay and of a slew
fn compare(stopped: &[Entry], full: &[Entry]) -> (f64, f64, usize) {
    assert_eq!(stopped.len(), full.len());
    let mut largest = (0.0f64, 0.0f64, 0);
    for (edge, row, column, point) in stopped {
        let matched: Vec<&Entry> = full.iter().filter(|entry| (entry.0, entry.1, entry.2) == (*edge, *row, *column)).collect();
        assert_eq!(matched.len(), 1, "{} edge, slew {row}, load {column}", edge.name());
        let other = matched[0].3;
        largest.0 = largest.0.max((point.delay - other.delay).abs());
        largest.1 = largest.1.max((point.slew - other.slew).abs());
        if point.delay.to_bits() == other.delay.to_bits() && point.slew.to_bits() == other.slew.to_bits() {
            largest.2 += 1;
        }
    }
    largest
}

#[test]
fn stop_at_the_last_crossing_leaves_the_inv_4_table() {
    let build = folder("stop-table");
    let pool = pool(&build, 3);
    let setup = setup(&fixture());
    let loads = loads();
    let groups = groups(&pool, &setup, &loads);
    let [stopped, full] = tables(&pool, &setup, &groups, &[Edge::Rise, Edge::Fall]);
    assert_eq!(stopped.0.len(), 2 * 15 * 15);

    let (delay, slew, identical) = compare(&stopped.0, &full.0);
    println!(
        "{} entries, {identical} bit-identical, largest move {:.3e} ps in a delay and {:.3e} ps in a slew",
        stopped.0.len(),
        delay * 1e12,
        slew * 1e12
    );
    for (group, (with, without)) in groups.iter().zip(stopped.1.iter().zip(&full.1)) {
        println!(
            "loads from {:.3} fF: job time {with:.2} s with the stop and {without:.2} s to the stop time, {:.1}% saved",
            group.loads[0] * 1e15,
            100.0 * (1.0 - with / without)
        );
    }
    let with: f64 = stopped.1.iter().sum();
    let without: f64 = full.1.iter().sum();
    println!("table: job time {with:.2} s with the stop and {without:.2} s to the stop time, {:.1}% saved", 100.0 * (1.0 - with / without));
    assert!(delay <= SAME && slew <= SAME);
    std::fs::remove_dir_all(build).unwrap();
}

fn lvt_netlist(folder: &Path) -> std::path::PathBuf {
    let text = std::fs::read_to_string(fixture()).unwrap();
    let swapped = text
        .replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ")
        .replace("sky130_fd_pr__pfet_01v8_hvt ", "sky130_fd_pr__pfet_01v8 ");
    assert_eq!(swapped.matches("sky130_fd_pr__nfet_01v8_lvt ").count(), 4);
    assert_eq!(swapped.matches("sky130_fd_pr__pfet_01v8 ").count(), 4);
    let path = folder.join("inv_4_lvt.spice");
    std::fs::write(&path, swapped).unwrap();
    path
}

#[test]
fn negative_delay_at_a_fast_corner_survives_the_stop() {
    let build = folder("stop-lvt");
    let pool = pool(&build, 2);
    let mut setup = setup(&lvt_netlist(&build));
    setup.corner = "tt_lvt_b00".into();
    setup.slews = vec![1.5e-9];
    let groups = groups(&pool, &setup, &loads()[..5]);
    assert_eq!(groups.len(), 1);
    let [stopped, full] = tables(&pool, &setup, &groups, &[Edge::Rise, Edge::Fall]);

    let (delay, slew, identical) = compare(&stopped.0, &full.0);
    for (edge, _, column, point) in &stopped.0 {
        println!(
            "{} input, 1.5 ns slew, {:.3} fF: delay {:.3} ps, slew {:.3} ps",
            edge.name(),
            groups[0].loads[*column] * 1e15,
            point.delay * 1e12,
            point.slew * 1e12
        );
    }
    println!("{identical} of {} entries bit-identical, largest move {:.3e} ps and {:.3e} ps", stopped.0.len(), delay * 1e12, slew * 1e12);
    assert!(delay <= SAME && slew <= SAME);

    let lightest = stopped.0.iter().find(|(edge, row, column, _)| (*edge, *row, *column) == (Edge::Rise, 0, 0)).unwrap();
    assert!(lightest.3.delay < 0.0, "{:?}", lightest.3);
    std::fs::remove_dir_all(build).unwrap();
}

const SLEW: f64 = 53.1329e-12;
const START: f64 = 20.3e-12;

fn ramp(session: &mut Session, input: Edge) -> f64 {
    let end = START + SLEW / 0.6;
    let (from, to) = if input == Edge::Rise { (0.0, VDD) } else { (VDD, 0.0) };
    session.command(format!("alter @va[pwl] = [ 0 {from} {START:e} {from} {end:e} {to} 1 {to} ]"));
    end
}

#[test]
fn stop_condition_never_met_fails_the_job() {
    let build = folder("stop-unmet");
    let pool = pool(&build, 1);
    let task = |level: f64| {
        move |session: &mut Session| {
            session.load(bench_deck());
            let mut last = Vec::new();

            // a falling output first, so that its condition would end the rising one at once if it stayed
            for (input, output, threshold) in [(Edge::Rise, Edge::Fall, level), (Edge::Fall, Edge::Rise, 0.8 * VDD)] {
                let end = ramp(session, input);
                let mut run = Run::new(1e-12, 600e-12)?;
                run.condition = Some(stop_command(end, "v(y)", output, threshold));
                let vectors = run.take(session, &["time", "v(y)"])?;
                let time = vectors.get("time")?;
                let at = crossing(time, vectors.get("v(y)")?, threshold, output, 0.0)?;
                last.push((time[time.len() - 1], at, time.len()));
            }
            Ok(last)
        }
    };
    let mut results = pool.run(vec![("inv_4 lower threshold".to_string(), task(0.2 * VDD)), ("inv_4 level under ground".to_string(), task(-0.1))]);

    let error = results.pop().unwrap().unwrap_err();
    println!("{error}");
    assert!(error.0.starts_with("job inv_4 level under ground: the run reached its stop time of 6e-10 s without meeting its condition"), "{error}");

    for (last, at, points) in results.pop().unwrap().unwrap() {
        println!("crossing at {:.3} ps, run stopped at {:.3} ps after {points} points", at * 1e12, last * 1e12);
        assert!(last > at && last < START + SLEW / 0.6 + 100e-12, "stopped at {last:e} s");
    }
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn count_limit_fails_the_job() {
    let build = folder("stop-count");
    let pool = pool(&build, 1);
    let task = |limit: Option<usize>| {
        move |session: &mut Session| {
            session.load(bench_deck());
            let mut counts = Vec::new();
            for (step, stop) in [(0.2e-12, 600e-12), (1e-12, 600e-12), (5e-12, 2e-9)] {
                ramp(session, Edge::Rise);
                let mut run = Run::new(step, stop)?;
                if let Some(limit) = limit {
                    run.limit = limit;
                }
                let vectors = run.take(session, &["time"])?;
                counts.push((step, stop, vectors.get("time")?.len(), run.limit));
            }
            Ok(counts)
        }
    };
    let mut results = pool.run(vec![("inv_4 own limit".to_string(), task(None)), ("inv_4 tiny limit".to_string(), task(Some(50)))]);

    let error = results.pop().unwrap().unwrap_err();
    println!("{error}");
    assert!(error.0.starts_with("job inv_4 tiny limit: the run reached its count limit of 50 points"), "{error}");

    for (step, stop, points, limit) in results.pop().unwrap().unwrap() {
        let expected = stop / step;
        println!(
            "step {:.1} ps to {:.0} ps: {points} points, {:.2} times the {expected:.0} expected, limit {limit}",
            step * 1e12,
            stop * 1e12,
            points as f64 / expected
        );
        assert_eq!(limit, count_limit(stop, step).unwrap());
        assert!(points < limit);
    }
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn bench_runs_under_its_count_limit() {
    let build = folder("stop-bench");
    let pool = pool(&build, 1);
    let variants = vec![Variant { name: "shipped".to_string(), netlist: inverter() }];
    let subcircuits = build.join("bench.spice");
    std::fs::write(&subcircuits, bench::subcircuits(&variants)).unwrap();
    let text = bench::deck(&inverter(), &variants, &preamble(), &devices(&build), &subcircuits, VDD, 25.0).unwrap();
    let delays = pool
        .run(vec![("inv_4 bench".to_string(), |session: &mut Session| bench::run(session, text, &variants, VDD))])
        .pop()
        .unwrap()
        .unwrap();
    let (name, delays) = &delays[0];
    println!("{name}: rise {:.6} ps, fall {:.6} ps", delays.rise * 1e12, delays.fall * 1e12);
    assert!(delays.rise > 10e-12 && delays.rise < 100e-12, "{delays:?}");
    assert!(delays.fall > 10e-12 && delays.fall < 100e-12, "{delays:?}");
    std::fs::remove_dir_all(build).unwrap();
}
