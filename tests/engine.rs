use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use fatgate::spice::pool::{Pool, Session};
use fatgate::spice::worker::Vectors;

fn pool(name: &str, jobs: usize) -> (Pool, PathBuf) {
    let build = std::env::temp_dir().join(format!("fatgate-engine-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &build, jobs, true).unwrap();
    (pool, build)
}

const DIVIDER: &str = "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 2k\n.end\n";
const RC: &str = "* rc\nv1 in 0 pwl(0 0 1 0)\nr1 in out 1k\nc1 out 0 1p\n.end\n";

fn divider(session: &mut Session) -> fatgate::Result<f64> {
    session.load(DIVIDER);
    session.command("op");
    session.take(&["v(out)"])?.scalar("v(out)")
}

#[test]
fn operating_point_in_memory() {
    let (pool, build) = pool("op", 1);
    assert!(pool.version.starts_with("ngspice-"), "{}", pool.version);
    let mut session = pool.session("divider");
    session.load(DIVIDER);
    session.command("op");
    let vectors = session.take(&["v(out)", "i(v1)"]).unwrap();
    assert!((vectors.scalar("v(out)").unwrap() - 1.2).abs() < 1e-9);
    assert!((vectors.scalar("i(v1)").unwrap() + 0.6e-3).abs() < 1e-12);
    session.close();
    drop(session);
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn usage_counts_runs_loads_kept_circuits_and_the_cache() {
    let (pool, build) = pool("usage", 1);
    let first = pool.run(vec![("divider".to_string(), divider)]).pop().unwrap().unwrap();
    let again = pool.run(vec![("divider again".to_string(), divider)]).pop().unwrap().unwrap();
    assert_eq!(first, again);
    let usage = pool.usage();
    assert_eq!((usage.simulations, usage.cached, usage.loads, usage.kept, usage.workers), (1, 1, 1, 0, 1), "{usage:?}");

    let own = pool
        .run(vec![("divider at another supply".to_string(), |session: &mut Session| {
            session.load(DIVIDER);
            session.command("alter v1 = 0.9");
            session.command("op");
            let volts = session.take(&["v(out)"])?.scalar("v(out)")?;
            Ok((volts, session.usage()))
        })])
        .pop()
        .unwrap()
        .unwrap();
    assert!((own.0 - 0.6).abs() < 1e-9, "{}", own.0);
    let session = own.1;
    assert_eq!((session.simulations, session.cached, session.loads, session.kept, session.workers), (1, 0, 0, 1, 0), "{session:?}");
    assert!(session.session_time >= session.calls(), "{session:?}");

    let usage = pool.usage();
    assert_eq!((usage.simulations, usage.cached, usage.loads, usage.kept), (2, 1, 1, 1), "{usage:?}");
    assert!(usage.load_time > std::time::Duration::ZERO && usage.command_time > std::time::Duration::ZERO && usage.take_time > std::time::Duration::ZERO);
    assert!(usage.session_time >= usage.calls(), "{usage:?}");
    println!(
        "usage: {} runs, {} cached, {} loads, {} kept; load {:?}, commands {:?}, takes {:?}, sessions {:?}",
        usage.simulations, usage.cached, usage.loads, usage.kept, usage.load_time, usage.command_time, usage.take_time, usage.session_time
    );
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn concurrent_runs_share_one_bound() {
    let build = std::env::temp_dir().join(format!("fatgate-engine-bound-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &build, 2, false).unwrap();
    let active = AtomicUsize::new(0);
    let most = AtomicUsize::new(0);
    let task = |session: &mut Session| {
        let now = active.fetch_add(1, Ordering::SeqCst) + 1;
        most.fetch_max(now, Ordering::SeqCst);
        let volts = divider(session);
        for _ in 0..200 {
            std::thread::yield_now();
            most.fetch_max(active.load(Ordering::SeqCst), Ordering::SeqCst);
        }
        active.fetch_sub(1, Ordering::SeqCst);
        volts
    };
    let results: Vec<Vec<fatgate::Result<f64>>> = std::thread::scope(|scope| {
        let runs: Vec<_> = (0..2)
            .map(|run| {
                let pool = &pool;
                scope.spawn(move || pool.run((0..6).map(|index| (format!("run {run} task {index}"), task)).collect()))
            })
            .collect();
        runs.into_iter().map(|handle| handle.join().unwrap()).collect()
    });
    for volts in results.into_iter().flatten() {
        assert!((volts.unwrap() - 1.2).abs() < 1e-9);
    }
    let usage = pool.usage();
    println!("two runs of six tasks on two jobs: at most {} sessions at once, {} workers, {} loads, {} kept", most.load(Ordering::SeqCst), usage.workers, usage.loads, usage.kept);
    assert_eq!(most.load(Ordering::SeqCst), 2);
    assert!(usage.workers <= 2, "{usage:?}");
    assert_eq!(usage.simulations, 12);
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn run_inside_a_task_fails_instead_of_waiting() {
    let (pool, build) = pool("nested", 1);
    let outcome = pool
        .run(vec![("outer".to_string(), |session: &mut Session| {
            let inner = pool.run(vec![("inner".to_string(), divider)]).pop().unwrap();
            let opened = divider(&mut pool.session("opened inside"));
            let own = divider(session)?;
            Ok((inner, opened, own))
        })])
        .pop()
        .unwrap()
        .unwrap();
    let (inner, opened, own) = outcome;
    println!("{}\n{}", inner.as_ref().unwrap_err(), opened.as_ref().unwrap_err());
    assert!(inner.unwrap_err().0.contains("its own slot"));
    assert!(opened.unwrap_err().0.contains("its own slot"));
    assert!((own - 1.2).abs() < 1e-9);
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

fn ramp(session: &mut Session, rising: bool) -> fatgate::Result<(Vectors, String)> {
    session.load(RC);
    session.command(if rising {
        "alter @v1[pwl] = [ 0 0 20.3e-12 0 120.3e-12 1.8 1 1.8 ]"
    } else {
        "alter @v1[pwl] = [ 0 1.8 20.3e-12 1.8 120.3e-12 0 1 0 ]"
    });
    session.command("tran 20p 2n 0 20p");
    let vectors = session.take(&["time", "v(out)"])?;
    Ok((vectors, session.keys().last().unwrap().clone()))
}

#[test]
fn key_on_a_kept_circuit_equals_the_key_on_a_fresh_load() {
    let build = std::env::temp_dir().join(format!("fatgate-engine-keys-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &build, 1, false).unwrap();
    let (fresh, fresh_key) = pool.run(vec![("rise".to_string(), |session: &mut Session| ramp(session, true))]).pop().unwrap().unwrap();
    let (_, fall_key) = pool.run(vec![("fall".to_string(), |session: &mut Session| ramp(session, false))]).pop().unwrap().unwrap();
    let (kept, kept_key) = pool.run(vec![("rise again".to_string(), |session: &mut Session| ramp(session, true))]).pop().unwrap().unwrap();
    let usage = pool.usage();
    assert_eq!((usage.loads, usage.kept, usage.simulations), (1, 2, 3), "{usage:?}");
    assert_eq!(kept_key, fresh_key);
    assert_ne!(fall_key, fresh_key);
    assert_eq!(kept, fresh);
    println!("rise key {} on a fresh load and on a kept circuit", &fresh_key[..16]);
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

fn tree_job(root: &Path) -> impl FnOnce(&mut Session) -> fatgate::Result<f64> + Send + use<> {
    let deck = format!("* load from the tree\n.include \"{}/models/load.spice\"\nv1 in 0 1.8\nr1 in out 1k\nx1 out load\n.end\n", root.display());
    let marker = format!("echo {}/build/marker", root.display());
    move |session: &mut Session| {
        session.load(deck);
        session.command(marker);
        session.command("op");
        session.take(&["v(out)"])?.scalar("v(out)")
    }
}

#[test]
fn copied_tree_finds_its_cache() {
    let base = std::env::temp_dir().join(format!("fatgate-engine-tree-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&base);
    let first = base.join("first");
    std::fs::create_dir_all(first.join("models")).unwrap();
    std::fs::write(first.join("models/load.spice"), ".subckt load a\nr1 a 0 2k\n.ends load\n").unwrap();

    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &first.join("build"), 1, true).unwrap();
    let written = pool.run(vec![("first tree".to_string(), tree_job(&first))]).pop().unwrap().unwrap();
    assert_eq!(pool.usage().simulations, 1);
    assert!((written - 1.2).abs() < 1e-9, "{written}");
    drop(pool);

    let second = base.join("second");
    copy_tree(&first, &second);
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &second.join("build"), 1, true).unwrap();
    let found = pool.run(vec![("copied tree".to_string(), tree_job(&second))]).pop().unwrap().unwrap();
    let usage = pool.usage();
    assert_eq!((usage.simulations, usage.cached), (0, 1), "{usage:?}");
    assert_eq!(found, written);

    // a changed model in the copy is a new key
    std::fs::write(second.join("models/load.spice"), ".subckt load a\nr1 a 0 1k\n.ends load\n").unwrap();
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &second.join("build"), 1, true).unwrap();
    let changed = pool.run(vec![("changed model".to_string(), tree_job(&second))]).pop().unwrap().unwrap();
    assert_eq!((pool.usage().simulations, pool.usage().cached), (1, 0));
    assert!((changed - 0.9).abs() < 1e-9, "{changed}");
    println!("copied tree: {written} V found in the cache, {changed} V after the model changed");
    drop(pool);
    std::fs::remove_dir_all(base).unwrap();
}

// every task loads a divider of its own, so each is a fresh load in one worker at a time
#[test]
fn a_worker_retires_after_its_loads() {
    let (pool, build) = pool("retire", 1);
    let count = 2 * fatgate::spice::pool::LOADS_A_WORKER + 1;
    let tasks: Vec<_> = (0..count)
        .map(|index| {
            (format!("divider {index}"), move |session: &mut Session| {
                session.load(format!("* divider {index}\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 {}k\n.end\n", index + 1));
                session.command("op");
                session.take(&["v(out)"])?.scalar("v(out)")
            })
        })
        .collect();
    for (index, volts) in pool.run(tasks).into_iter().enumerate() {
        let wanted = 1.8 * (index + 1) as f64 / (index + 2) as f64;
        assert!((volts.unwrap() - wanted).abs() < 1e-9);
    }
    let usage = pool.usage();
    assert_eq!((usage.loads, usage.workers), (count, 3), "{usage:?}");
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}

// the kit's models loaded again and again in one process, which is why workers retire
#[test]
fn loads_grow_slower_within_one_worker() {
    let (pool, build) = pool("growth", 1);
    let preamble = fatgate::kit::models::read_section(&fatgate::kit::Kit::open("sky130A").unwrap().combined_lib(), "tt").unwrap().preamble();
    let count = 3 * fatgate::spice::pool::LOADS_A_WORKER;
    let seconds = pool
        .run(vec![("loads".to_string(), move |session: &mut Session| {
            let mut seconds = Vec::new();
            for index in 0..count {
                session.load(format!("* load {index}\n{preamble}vg g 0 1.8\nvd d 0 1.8\nx1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n"));
                let before = session.usage().load_time;
                session.command("op");
                session.take(&["i(vd)"])?;
                seconds.push((session.usage().load_time - before).as_secs_f64());
            }
            Ok(seconds)
        })])
        .pop()
        .unwrap()
        .unwrap();
    let first: f64 = seconds[..5].iter().sum::<f64>() / 5.0;
    let last: f64 = seconds[count - 5..].iter().sum::<f64>() / 5.0;
    println!("mean load of loads 1 to 5: {first:.3} s, of loads {} to {count}: {last:.3} s", count - 4);
    assert!(last > 1.5 * first, "{first} {last}");
    drop(pool);
    std::fs::remove_dir_all(build).unwrap();
}
