mod common;

use fatgate::spice::pool::{Pool, Session};

use common::folder;

const DIVIDER: &str = "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 2k\n.end\n";

fn divider(session: &mut Session) -> fatgate::Result<f64> {
    session.load(DIVIDER);
    session.command("op");
    session.take(&["v(out)"])?.scalar("v(out)")
}

#[test]
fn unknown_model_fails_with_ngspice_lines() {
    let build = folder("failures-model");
    let pool = Pool::new(std::path::PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &build, 1, true).unwrap();
    let deck = "* unknown model\nm1 d g 0 0 nokit_nfet w=1u l=0.15u\nvd d 0 1.8\nvg g 0 1.8\n.end\n";
    let outcome = pool
        .run(vec![("unknown model".to_string(), |session: &mut Session| {
            session.load(deck);
            session.command("op");
            session.take(&["i(vd)"])
        })])
        .pop()
        .unwrap();
    let cause = outcome.unwrap_err();
    println!("{cause}");
    assert!(cause.0.starts_with("job unknown model:"), "{cause}");
    assert!(cause.0.contains("nokit_nfet"), "{cause}");
    assert!(cause.0.lines().any(|line| line.starts_with("stderr ")), "{cause}");

    // a failed run is not stored, and the worker is fit for the next job
    let stored = std::fs::read_dir(build.join("cache")).map(|entries| entries.count()).unwrap_or(0);
    assert_eq!(stored, 0, "a failed run left {stored} files in the cache");
    let volts = pool.run(vec![("divider".to_string(), divider)]).pop().unwrap().unwrap();
    assert!((volts - 1.2).abs() < 1e-9);
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn missing_vector_fails() {
    let build = folder("failures-vector");
    let pool = common::pool(&build, 1);
    let mut session = pool.session("missing vector");
    session.load(DIVIDER);
    session.command("op");
    let cause = session.take(&["v(out)", "v(nowhere)"]).unwrap_err();
    println!("{cause}");
    assert!(cause.0.contains("v(nowhere)"), "{cause}");
    session.close();

    let mut session = pool.session("present vector");
    assert!((divider(&mut session).unwrap() - 1.2).abs() < 1e-9);
    session.close();
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn controlled_exit_fails_the_job_and_a_new_worker_serves_the_next() {
    let build = folder("failures-exit");
    let pool = common::pool(&build, 1);
    let outcome = pool
        .run(vec![("quit".to_string(), |session: &mut Session| {
            session.load(DIVIDER);
            session.command("quit");
            session.take(&["v(out)"])
        })])
        .pop()
        .unwrap();
    let cause = outcome.unwrap_err();
    println!("{cause}");
    assert!(cause.0.starts_with("job quit:"), "{cause}");
    assert!(cause.0.contains("ControlledExit"), "{cause}");

    let volts = pool.run(vec![("after quit".to_string(), divider)]).pop().unwrap().unwrap();
    assert!((volts - 1.2).abs() < 1e-9);
    assert!(build.join("run/worker-1").is_dir(), "no second worker was started");
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn worker_reuses_only_the_deck_it_holds() {
    use std::io::{BufRead, BufReader, Write};

    use fatgate::spice::worker::Request;

    let build = folder("failures-reuse");
    let mut child = std::process::Command::new(env!("CARGO_BIN_EXE_fatgate"))
        .arg("worker")
        .arg("--folder")
        .arg(build.join("worker"))
        .env("HOME", &build)
        .stdin(std::process::Stdio::piped())
        .stdout(std::process::Stdio::piped())
        .stderr(std::process::Stdio::null())
        .spawn()
        .unwrap();
    let mut input = child.stdin.take().unwrap();
    let mut output = BufReader::new(child.stdout.take().unwrap());
    let mut line = String::new();
    output.read_line(&mut line).unwrap();
    assert!(line.starts_with("ready "), "{line}");

    // a failed request makes the worker forget its deck, so the reuse after it fails too
    let other = DIVIDER.replace("2k", "3k");
    let steps = [
        (Request::Reuse(DIVIDER.into()), "fail"),
        (Request::Load(DIVIDER.into()), "ok"),
        (Request::Reuse(DIVIDER.into()), "ok"),
        (Request::Reuse(other), "fail"),
        (Request::Reuse(DIVIDER.into()), "fail"),
        (Request::Load(DIVIDER.into()), "ok"),
        (Request::Command("stop when v(out) > 1".into()), "ok"),
        (Request::Reuse(DIVIDER.into()), "ok"),
        (Request::Command("op".into()), "ok"),
        (Request::Take(vec!["v(out)".into()]), "ok"),
    ];
    for (number, (request, expected)) in steps.into_iter().enumerate() {
        writeln!(input, "{}", request.line()).unwrap();
        input.flush().unwrap();
        line.clear();
        output.read_line(&mut line).unwrap();
        let verdict = line.split(' ').next().unwrap().trim();
        assert_eq!(verdict, expected, "step {number}: {line}");
    }
    drop(input);
    assert!(child.wait().unwrap().success());
    std::fs::remove_dir_all(build).unwrap();
}
