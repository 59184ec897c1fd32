mod common;

use std::path::PathBuf;
use std::sync::Barrier;

use fatgate::spice::pool::{Pool, Session};
use fatgate::spice::worker::Vectors;

use common::folder;

const RC: &str = "* rc for kept circuits\nv1 in 0 pwl(0 0 1 0)\nr1 in out 1k\nc1 out 0 1p\n.option reltol=1e-4 method=gear\n.end\n";
const LEAK: &str = "* reverse diode through a large resistor\nv1 in 0 1.8\nr1 in out 1e12\nd1 0 out dleak\n.model dleak d(is=1e-18)\n.option gmin=1e-15\n.end\n";
const VDD: f64 = 1.8;
const RISE: &str = "alter @v1[pwl] = [ 0 0 20.3e-12 0 120.3e-12 1.8 1 1.8 ]";
const FALL: &str = "alter @v1[pwl] = [ 0 1.8 20.3e-12 1.8 120.3e-12 0 1 0 ]";

#[derive(Clone, Copy, PartialEq, Debug)]
enum Edge {
    Rise,
    Fall,
}

fn pool(build: &std::path::Path, jobs: usize) -> Pool {
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), build, jobs, false).unwrap()
}

// the gated form waits for the end of the ramp, as the characteriser's stop does
fn stop(session: &mut Session, condition: String, gated: bool) {
    if gated {
        session.command(format!("stop when time > 120.37p when {condition}"));
    } else {
        session.command(format!("stop when {condition}"));
    }
}

fn stopped_edge(session: &mut Session, edge: Edge, gated: bool) {
    match edge {
        Edge::Rise => {
            session.command(RISE);
            stop(session, format!("v(out) > {}", 0.8 * VDD), gated);
        }
        Edge::Fall => {
            session.command(FALL);
            stop(session, format!("v(out) < {}", 0.2 * VDD), gated);
        }
    }
    session.command("tran 10p 5n 0 10p");
}

fn edge_commands(session: &mut Session, edge: Edge) {
    stopped_edge(session, edge, false);
}

fn edge(session: &mut Session, edge: Edge) -> fatgate::Result<Vectors> {
    session.load(RC);
    edge_commands(session, edge);
    session.take(&["time", "v(out)"])
}

fn gated_edge(session: &mut Session, edge: Edge) -> fatgate::Result<Vectors> {
    session.load(RC);
    stopped_edge(session, edge, true);
    session.take(&["time", "v(out)"])
}

fn one(pool: &Pool, name: &str, job: impl FnOnce(&mut Session) -> fatgate::Result<Vectors> + Send) -> fatgate::Result<Vectors> {
    pool.run(vec![(name.to_string(), job)]).pop().unwrap()
}

fn fresh(name: &str, which: Edge) -> Vectors {
    fresh_by(name, which, edge)
}

fn fresh_by(name: &str, which: Edge, job: fn(&mut Session, Edge) -> fatgate::Result<Vectors>) -> Vectors {
    let build = folder(name);
    let pool = pool(&build, 1);
    let vectors = one(&pool, "fresh", |session| job(session, which)).unwrap();
    assert_eq!(pool.usage().loads, 1);
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
    vectors
}

fn same(label: &str, got: &Vectors, want: &Vectors) {
    assert_eq!(got.0.keys().collect::<Vec<_>>(), want.0.keys().collect::<Vec<_>>(), "{label}");
    for (name, values) in &want.0 {
        let other = got.get(name).unwrap();
        assert_eq!(other.len(), values.len(), "{label}: {name} has {} points against {}", other.len(), values.len());
        for (index, (a, b)) in other.iter().zip(values).enumerate() {
            assert!((a - b).abs() <= 1e-12 * b.abs().max(1e-30), "{label}: {name}[{index}] is {a:e} against {b:e}");
        }
    }
}

fn reached(vectors: &Vectors, which: Edge) {
    let out = vectors.get("v(out)").unwrap();
    let last = out[out.len() - 1];
    assert!(out.len() > 50, "the edge stopped after {} points", out.len());
    match which {
        Edge::Rise => assert!(last > 0.8 * VDD, "rise ended at {last} V"),
        Edge::Fall => assert!(last < 0.2 * VDD, "fall ended at {last} V"),
    }
}

fn kept_order(name: &str, first: Edge, second: Edge) {
    let build = folder(name);
    let pool = pool(&build, 1);
    let earlier = one(&pool, "first edge", |session| edge(session, first)).unwrap();
    let later = one(&pool, "second edge", |session| edge(session, second)).unwrap();
    let usage = pool.usage();
    assert_eq!((usage.loads, usage.kept, usage.simulations), (1, 1, 2), "{usage:?}");
    reached(&earlier, first);
    reached(&later, second);

    let alone = fresh(&format!("{name}-fresh"), second);
    same(&format!("{second:?} after {first:?}"), &later, &alone);
    let time = later.get("time").unwrap();
    println!(
        "{second:?} after {first:?} on a kept circuit: {} points to {:.4e} s, equal to a fresh load",
        time.len(),
        time[time.len() - 1]
    );
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn rise_then_fall_on_a_kept_circuit_equals_fresh_loads() {
    kept_order("kept-rise-fall", Edge::Rise, Edge::Fall);
}

#[test]
fn fall_then_rise_on_a_kept_circuit_equals_fresh_loads() {
    kept_order("kept-fall-rise", Edge::Fall, Edge::Rise);
}

#[test]
fn gated_stops_on_a_kept_circuit_equal_fresh_loads() {
    let build = folder("kept-gated");
    let pool = pool(&build, 1);
    for (first, second) in [(Edge::Rise, Edge::Fall), (Edge::Fall, Edge::Rise)] {
        reached(&one(&pool, "first edge", |session| gated_edge(session, first)).unwrap(), first);
        let later = one(&pool, "second edge", |session| gated_edge(session, second)).unwrap();
        reached(&later, second);
        same(&format!("gated {second:?} after {first:?}"), &later, &fresh_by("kept-gated-fresh", second, gated_edge));
        let time = later.get("time").unwrap();
        assert!(time.contains(&120.37e-12), "no time point at the gate");
        println!("gated {second:?} after {first:?} on a kept circuit: {} points, equal to a fresh load", time.len());
    }
    let usage = pool.usage();
    assert_eq!((usage.loads, usage.kept), (1, 3), "{usage:?}");
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn without_the_clear_the_second_edge_stops_at_once() {
    let build = folder("kept-no-clear");
    let pool = pool(&build, 1);
    let mut session = pool.session("two edges in one circuit");
    session.load(RC);
    edge_commands(&mut session, Edge::Rise);
    reached(&session.take(&["time", "v(out)"]).unwrap(), Edge::Rise);

    edge_commands(&mut session, Edge::Fall);
    let stopped = session.take(&["time", "v(out)"]).unwrap();
    let out = stopped.get("v(out)").unwrap();
    println!("fall after rise without the clear: {} points, v(out) {:.4} V at the end", out.len(), out[out.len() - 1]);
    assert!(out.len() <= 2, "the fall ran {} points", out.len());
    assert!(out[out.len() - 1] > 0.8 * VDD);

    session.clear_stops();
    edge_commands(&mut session, Edge::Fall);
    let cleared = session.take(&["time", "v(out)"]).unwrap();
    session.close();
    same("fall after the clear", &cleared, &fresh("kept-no-clear-fresh", Edge::Fall));
    println!("fall after the clear: {} points, equal to a fresh load", cleared.get("time").unwrap().len());
    drop(session);
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

fn failed_then_good(name: &str, failing: fn(&mut Session) -> fatgate::Result<Vectors>, expected: &str) {
    let build = folder(name);
    let pool = pool(&build, 1);
    reached(&one(&pool, "rise", |session| edge(session, Edge::Rise)).unwrap(), Edge::Rise);
    let cause = one(&pool, "failing", failing).unwrap_err();
    println!("{name}: {}", cause.0.lines().next().unwrap_or(""));
    assert!(cause.0.contains(expected), "{cause}");
    assert_eq!(pool.usage().kept, 1, "the failing job did not run on the kept circuit");

    let after = one(&pool, "fall", |session| edge(session, Edge::Fall)).unwrap();
    let usage = pool.usage();
    assert_eq!((usage.loads, usage.kept, usage.workers), (2, 1, 2), "{usage:?}");
    same("fall after a failed job", &after, &fresh(&format!("{name}-fresh"), Edge::Fall));
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn missing_vector_on_a_kept_circuit_leaves_a_fresh_load() {
    failed_then_good(
        "kept-missing-vector",
        |session| {
            session.load(RC);
            edge_commands(session, Edge::Fall);
            session.take(&["time", "v(nowhere)"])
        },
        "v(nowhere)",
    );
}

#[test]
fn bad_command_on_a_kept_circuit_leaves_a_fresh_load() {
    failed_then_good(
        "kept-bad-command",
        |session| {
            session.load(RC);
            session.command(FALL);
            session.command("nosuchcommand 1");
            session.command("tran 10p 5n 0 10p");
            session.take(&["time", "v(out)"])
        },
        "nosuchcommand",
    );
}

fn leak(commands: &'static [&'static str]) -> impl FnOnce(&mut Session) -> fatgate::Result<Vectors> + Send {
    move |session: &mut Session| {
        session.load(LEAK);
        for command in commands {
            session.command(*command);
        }
        session.take(&["v(out)"])
    }
}

#[test]
fn changed_values_are_set_again_or_the_circuit_is_loaded_afresh() {
    let build = folder("kept-changes");
    let pool = pool(&build, 1);
    let volts = |vectors: fatgate::Result<Vectors>| vectors.unwrap().scalar("v(out)").unwrap();

    // the leakage pattern leaves gmin at 1e-12, because its last option is never sent
    let left_behind = pool
        .run(vec![("gmin left behind".to_string(), |session: &mut Session| {
            session.load(LEAK);
            session.command("op");
            let coarse = session.take(&["v(out)"])?.scalar("v(out)")?;
            session.command("option gmin=1e-12");
            session.command("op");
            let fine = session.take(&["v(out)"])?.scalar("v(out)")?;
            session.command("option gmin=1e-15");
            Ok((coarse, fine))
        })])
        .pop()
        .unwrap()
        .unwrap();
    println!("v(out) at gmin 1e-15 {:.6} V, at 1e-12 {:.6} V", left_behind.0, left_behind.1);
    assert!(left_behind.0 > 1.79 && left_behind.1 < 1.0, "{left_behind:?}");

    let plain = volts(one(&pool, "op after the option", leak(&["op"])));
    assert_eq!(plain, left_behind.0);
    assert_eq!((pool.usage().loads, pool.usage().kept), (2, 0));

    let setting = volts(one(&pool, "option set again", leak(&["option gmin=1e-12", "op"])));
    assert_eq!(setting, left_behind.1);
    let again = volts(one(&pool, "option set back", leak(&["option gmin=1e-15", "op"])));
    assert_eq!(again, left_behind.0);
    assert_eq!((pool.usage().loads, pool.usage().kept), (2, 2));

    let altered = volts(one(&pool, "larger resistor", leak(&["option gmin=1e-15", "alter r1 = 2e12", "op"])));
    assert!(altered < left_behind.0 - 1e-3, "{altered} against {}", left_behind.0);
    let unaltered = volts(one(&pool, "resistor from the deck", leak(&["option gmin=1e-15", "op"])));
    assert_eq!(unaltered, left_behind.0);
    assert_eq!((pool.usage().loads, pool.usage().kept), (3, 3));

    let reset = volts(one(&pool, "reset", leak(&["option gmin=1e-15", "reset", "op"])));
    assert_eq!(reset, left_behind.0);
    let after_reset = volts(one(&pool, "after reset", leak(&["option gmin=1e-15", "op"])));
    assert_eq!(after_reset, left_behind.0);
    assert_eq!((pool.usage().loads, pool.usage().kept), (4, 4));
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

type Job<'a> = Box<dyn FnOnce(&mut Session) -> fatgate::Result<Vectors> + Send + 'a>;

#[test]
fn a_session_prefers_the_worker_that_keeps_its_deck() {
    let build = folder("kept-affinity");
    let pool = pool(&build, 2);
    let barrier = Barrier::new(2);
    let jobs: Vec<(String, Job)> = vec![
        (
            "rc".to_string(),
            Box::new(|session: &mut Session| {
                let vectors = edge(session, Edge::Rise);
                barrier.wait();
                vectors
            }),
        ),
        (
            "leak".to_string(),
            Box::new(|session: &mut Session| {
                let vectors = leak(&["op"])(session);
                barrier.wait();
                vectors
            }),
        ),
    ];
    for result in pool.run(jobs) {
        result.unwrap();
    }
    assert_eq!((pool.usage().loads, pool.usage().workers), (2, 2));

    for round in 0..2 {
        one(&pool, "rc again", |session| edge(session, Edge::Fall)).unwrap();
        one(&pool, "leak again", leak(&["op"])).unwrap();
        let usage = pool.usage();
        assert_eq!((usage.loads, usage.kept, usage.workers), (2, 2 * round + 2, 2), "{usage:?}");
    }
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}
