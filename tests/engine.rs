use std::path::PathBuf;

use fatgate::spice::pool::Pool;

fn pool(name: &str, jobs: usize) -> (Pool, PathBuf) {
    let build = std::env::temp_dir().join(format!("fatgate-engine-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &build, jobs, true).unwrap();
    (pool, build)
}

const DIVIDER: &str = "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 2k\n.end\n";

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
    std::fs::remove_dir_all(build).unwrap();
}
