mod common;

use fatgate::cell::catalogue::{self, when};
use fatgate::cell::characterise::{leakage, truth_table};
use fatgate::kit::netlist::read_subckt;
use fatgate::spice::pool::Session;

use common::{folder, kit, pool, setup};

// under KLU the sources of a2bb2o_1 at A1_N&!A2_N&!B1&!B2 and xor2_1 at !A&B missed balance
#[test]
fn plain_netlist_leakage_balances_at_every_state() {
    let build = folder("balance");
    let pool = pool(&build, 1);
    for (name, state, count) in [("sky130_fd_sc_hd__a2bb2o_1", "A1_N&!A2_N&!B1&!B2", 16), ("sky130_fd_sc_hd__xor2_1", "!A&B", 4)] {
        let spice = kit().cell_spice();
        let mut setup = setup(&spice);
        setup.cell = catalogue::find(name).unwrap();
        setup.ports = read_subckt(&spice, name).unwrap().ports;
        setup.corner = "tt_svt_b00 on the kit's plain netlist".into();

        // the logic's operating point runs first, as in characterisation, so that the leakage
        // job is given the circuit that KLU has already solved
        let kept = pool.usage().kept;
        pool.run(vec![(format!("{name} logic"), |session: &mut Session| truth_table(session, &setup))]).pop().unwrap().unwrap();
        let states = pool
            .run(vec![(format!("{name} leakage"), |session: &mut Session| leakage(session, &setup))])
            .pop()
            .unwrap()
            .unwrap_or_else(|error| panic!("{name}: {error}"));
        assert_eq!(pool.usage().kept, kept + 1, "{name}: the leakage job did not keep the logic's circuit");
        assert_eq!(states.len(), count, "{name}");
        for found in &states {
            println!("{name} when {}: {:.4} pW", when(&found.vector), found.power * 1e12);
        }
        assert!(states.iter().any(|found| when(&found.vector) == state), "{name} has no state {state}");
    }
    std::fs::remove_dir_all(build).unwrap();
}
