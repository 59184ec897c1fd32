mod common;

use fatgate::cell::characterise::{
    Ending, Group, Point, Quiescent, Run, Setup, Transient, drawn_current, geometric_index, geometric_points, internal_energy, load_groups, quiescent, settled,
    table_deck, table_quiescent, table_rows,
};
use fatgate::cell::measure::{Edge, ramp_crossing};
use fatgate::spice::pool::{Pool, Session};
use fatgate::spice::worker::Vectors;

use common::{VDD, fixture, folder, pool, setup};

const SLEW: f64 = 0.1e-9;
const START: f64 = 20.3e-12;
const SPAN: f64 = 0.6;
const SETTLED_SPAN: f64 = 20e-9;

// the heaviest group of an inv_4 table whose loads run to 300 fF, as in the design review's case
fn heaviest_group(pool: &Pool, setup: &Setup) -> Group {
    let loads = geometric_index(&geometric_points(0.5e-15, 0.3e-12, 8).unwrap()).unwrap();
    let arc = &setup.cell.arcs[0];
    let groups = pool
        .run(vec![("load groups".to_string(), |session: &mut Session| load_groups(session, setup, arc, &arc.sides[0], &loads))])
        .pop()
        .unwrap()
        .unwrap();
    let group = groups.last().unwrap().clone();
    println!(
        "heaviest group: {:?} fF, step {:.3} ps, settling {:.1} ps",
        group.loads.iter().map(|load| (load * 1e15 * 10.0).round() / 10.0).collect::<Vec<_>>(),
        group.step * 1e12,
        group.settle * 1e12
    );
    group
}

// a falling input at 100 ps, written here and not by the product
fn falling_input(session: &mut Session) -> (f64, f64) {
    let end = START + SLEW / SPAN;
    session.command(format!("alter @va[pwl] = [ 0 {VDD} {START:e} {VDD} {end:e} 0 1 0 ]"));
    (START, end)
}

struct Record {
    vectors: Vectors,
    quiescent: Quiescent,
    crossing: f64,
}

impl Record {
    fn output(&self, copy: usize) -> &[f64] {
        self.vectors.get(&format!("v(y{copy})")).unwrap()
    }

    // the definition as written: every joule from the supplies, less leakage, less C VDD^2
    fn rising_energy(&self, setup: &Setup, copy: usize, load: f64) -> f64 {
        let drawn = drawn_current(&self.vectors, &setup.supply_names(copy)).unwrap();
        let leakage = self.quiescent.before_and_after(copy, Edge::Fall).unwrap();
        let time = self.vectors.get("time").unwrap();
        internal_energy(time, &drawn, VDD, self.crossing, time[time.len() - 1], leakage, load * VDD).unwrap()
    }
}

fn record(session: &mut Session, setup: &Setup, loads: &[f64], run: Run) -> fatgate::Result<Record> {
    session.load(table_deck(setup, &setup.cell.arcs[0], &[], loads)?);
    let quiescent = quiescent(session, setup, "A", loads.len())?;
    let (start, end) = falling_input(session);
    let mut names = vec!["time".to_string()];
    for copy in 0..loads.len() {
        names.push(format!("v(y{copy})"));
        names.extend(setup.supply_names(copy));
    }
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let vectors = run.take(session, &refs)?;
    Ok(Record { vectors, quiescent, crossing: ramp_crossing(start, end, Edge::Fall, 50.0)? })
}

// The design review's case M3: a transient stopped at the heaviest copy's last slew threshold
// left that copy's load with 80% of its charge, and its rising-output energy came out negative.
// The product's settled run of the same group must agree with a single copy run for 20 ns.
#[test]
fn heaviest_copy_of_a_group_is_held_to_a_settled_run() {
    let build = folder("power-heaviest");
    let pool = pool(&build, 2);
    let setup = setup(&fixture());
    let arc = &setup.cell.arcs[0];
    let group = heaviest_group(&pool, &setup);
    let heaviest = group.loads.len() - 1;
    let load = group.loads[heaviest];

    type Job<'a> = Box<dyn FnOnce(&mut Session) -> fatgate::Result<(Vec<Vec<Point>>, Option<Record>)> + Send + 'a>;
    let (setup_ref, group_ref) = (&setup, &group);
    let tasks: Vec<(String, Job)> = vec![
        (
            "settled table".into(),
            Box::new(move |session: &mut Session| {
                let quiescent = table_quiescent(session, setup_ref, arc, &[], group_ref)?;
                Ok((table_rows(session, setup_ref, arc, &[], Edge::Fall, &[SLEW], group_ref, 1.0, Ending::Settled, Some(&quiescent))?, None))
            }),
        ),
        (
            "stopped table".into(),
            Box::new(move |session: &mut Session| {
                let rows = table_rows(session, setup_ref, arc, &[], Edge::Fall, &[SLEW], group_ref, 1.0, Ending::LastCrossing, None)?;
                let transient = Transient { setup: setup_ref, arc, input_edge: Edge::Fall, step: group_ref.step, settle: group_ref.settle, scale: 1.0, ending: Ending::LastCrossing, energy: None };
                let run = transient.plan(SLEW, group_ref.loads.len())?;
                Ok((rows, Some(record(session, setup_ref, &group_ref.loads, run)?)))
            }),
        ),
        (
            "single copy for 20 ns".into(),
            Box::new(move |session: &mut Session| {
                let run = Run::new(group_ref.step, START + SLEW / SPAN + SETTLED_SPAN)?;
                Ok((Vec::new(), Some(record(session, setup_ref, &[load], run)?)))
            }),
        ),
    ];
    let mut results: Vec<(Vec<Vec<Point>>, Option<Record>)> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    let (_, single) = results.pop().unwrap();
    let (stopped_rows, stopped) = results.pop().unwrap();
    let (settled_rows, _) = results.pop().unwrap();
    let (single, stopped) = (single.unwrap(), stopped.unwrap());

    let product = settled_rows[0][heaviest].energy.unwrap();
    let reference = single.rising_energy(&setup, 0, load);
    settled(single.output(0), VDD, VDD, "the single copy").unwrap();
    let tail = (single.output(0).last().unwrap() - VDD).abs();
    let early = stopped.rising_energy(&setup, heaviest, load);
    println!(
        "{:.1} fF, 100 ps falling input: product {:.4} fJ, single copy settled to {tail:.2e} V {:.4} fJ ({:+.3}%), stopped at the last threshold {:.4} fJ",
        load * 1e15,
        product * 1e15,
        reference * 1e15,
        100.0 * (product / reference - 1.0),
        early * 1e15
    );
    assert!(reference > 0.0, "{reference:e}");
    assert!((product - reference).abs() <= (0.01 * reference).max(0.01e-15), "product {product:e} J against {reference:e} J");

    // without the settling the same copy's energy is negative, and the rule refuses it
    assert!(early < 0.0, "{early:e}");
    let refused = settled(stopped.output(heaviest), VDD, VDD, "the stopped copy").unwrap_err();
    assert!(refused.0.contains("has not settled"), "{refused}");

    // the longer run leaves every delay and slew of the group as the stop left it
    for (copy, (kept, stopped)) in settled_rows[0].iter().zip(&stopped_rows[0]).enumerate() {
        assert_eq!((kept.delay.to_bits(), kept.slew.to_bits()), (stopped.delay.to_bits(), stopped.slew.to_bits()), "copy {copy}");
        assert!(kept.energy.is_some() && stopped.energy.is_none());
    }
    std::fs::remove_dir_all(build).unwrap();
}

// a settled run that cannot settle before its stop time fails, and gives no energy
#[test]
fn a_run_that_does_not_settle_fails_its_energy() {
    let build = folder("power-unsettled");
    let pool = pool(&build, 1);
    let setup = setup(&fixture());
    let arc = &setup.cell.arcs[0];
    let group = Group { first: 0, loads: vec![100e-15, 200e-15], step: 2e-12, settle: 0.3e-9 };
    let outcome = pool
        .run(vec![("short settled run".to_string(), |session: &mut Session| {
            let quiescent = table_quiescent(session, &setup, arc, &[], &group)?;
            table_rows(session, &setup, arc, &[], Edge::Fall, &[SLEW], &group, 1.0, Ending::Settled, Some(&quiescent))
        })])
        .pop()
        .unwrap();
    let error = outcome.unwrap_err();
    println!("{error}");
    assert!(error.0.contains("without meeting its condition (stop when time >"), "{error}");
    assert!(error.0.contains("when v(y1) > 1.798200e0)"), "{error}");

    let missing = pool
        .run(vec![("settled run without its quiescent power".to_string(), |session: &mut Session| {
            table_rows(session, &setup, arc, &[], Edge::Fall, &[SLEW], &group, 1.0, Ending::Settled, None)
        })])
        .pop()
        .unwrap();
    assert!(missing.unwrap_err().0.contains("a settled run needs the loads and the quiescent power of its copies"));
    std::fs::remove_dir_all(build).unwrap();
}

// both endings share one queue, job by job, so that both see the same load on the machine
#[test]
fn settled_inv_4_table_keeps_every_delay_and_slew() {
    let build = folder("power-table");
    let pool = pool(&build, 2);
    let setup = setup(&fixture());
    let arc = &setup.cell.arcs[0];
    let loads = geometric_index(&geometric_points(0.5e-15, 0.5e-12, 8).unwrap()).unwrap();
    let groups = pool
        .run(vec![("load groups".to_string(), |session: &mut Session| load_groups(session, &setup, arc, &[], &loads))])
        .pop()
        .unwrap()
        .unwrap();

    type Job<'a> = Box<dyn FnOnce(&mut Session) -> fatgate::Result<(Ending, Vec<Vec<Point>>, f64)> + Send + 'a>;
    let mut tasks: Vec<(String, Job)> = Vec::new();
    for group in &groups {
        for edge in [Edge::Rise, Edge::Fall] {
            for (index, chunk) in setup.slews.chunks(5).enumerate() {
                for ending in [Ending::LastCrossing, Ending::Settled] {
                    let setup = &setup;
                    let name = format!("{ending:?} {} slews {index} loads {}", edge.name(), group.first);
                    tasks.push((
                        name,
                        Box::new(move |session: &mut Session| {
                            let began = std::time::Instant::now();
                            let quiescent = if ending == Ending::Settled { Some(table_quiescent(session, setup, arc, &[], group)?) } else { None };
                            let rows = table_rows(session, setup, arc, &[], edge, chunk, group, 1.0, ending, quiescent.as_ref())?;
                            Ok((ending, rows, began.elapsed().as_secs_f64()))
                        }),
                    ));
                }
            }
        }
    }
    let results: Vec<(Ending, Vec<Vec<Point>>, f64)> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    let mut seconds = [0.0; 2];
    let mut entries = 0;
    for pair in results.chunks(2) {
        let [(stopped_ending, stopped, stopped_time), (settled_ending, settled, settled_time)] = pair else { panic!("unpaired jobs") };
        assert_eq!((*stopped_ending, *settled_ending), (Ending::LastCrossing, Ending::Settled));
        seconds[0] += stopped_time;
        seconds[1] += settled_time;
        for (row, settled_row) in stopped.iter().zip(settled) {
            for (point, kept) in row.iter().zip(settled_row) {
                assert_eq!((point.delay.to_bits(), point.slew.to_bits()), (kept.delay.to_bits(), kept.slew.to_bits()));
                assert!(kept.energy.is_some());
                entries += 1;
            }
        }
    }
    println!(
        "{entries} entries bit-identical; job time {:.2} s stopped at the last threshold and {:.2} s settled, {:.2} times",
        seconds[0],
        seconds[1],
        seconds[1] / seconds[0]
    );
    assert_eq!(entries, 2 * 15 * 15);
    std::fs::remove_dir_all(build).unwrap();
}
