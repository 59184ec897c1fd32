mod common;

use fatgate::device::pair::{Conditions, Figures, Leakage, Pair, PairFit, Step, fit_pair, fitted_pairs, percent};
use fatgate::device::rungs::{self, RESOLUTION};
use fatgate::flavour::ladder::{Channel, Flavour, LADDER, Rung};
use fatgate::spice::pool::Session;

use common::{devices, folder, pool, preamble};

const CONDITIONS: Conditions = Conditions { vdd: 1.8, temp: 25.0 };

fn within(value: f64, target: f64, bound: f64) -> bool {
    (value / target - 1.0).abs() < bound
}

fn errors(label: &str, at: &Figures, target: &Figures) {
    println!(
        "  {label}: Ion {:.6e} A ({:+.3}%), Ioff {:.6e} A ({:+.3}%), Vth {:.2} mV ({:+.2} mV)",
        at.on,
        percent(at.on, target.on),
        at.off,
        percent(at.off, target.off),
        at.vth * 1e3,
        (at.vth - target.vth) * 1e3
    );
}

fn leakage(label: &str, rows: &[Leakage]) {
    for row in rows {
        println!("  {label} at abs(Vds) {} V: drain {:.4} pA, source {:.4} pA", row.vds, row.drain * 1e12, row.source * 1e12);
    }
}

fn print(fit: &PairFit) {
    println!("{} to {} at {}/{} um", fit.pair.reference, fit.pair.target, fit.pair.width, fit.pair.length);
    println!("  target: Ion {:.6e} A, Ioff {:.6e} A, Vth {:.2} mV", fit.target.on, fit.target.off, fit.target.vth * 1e3);
    errors("unshifted", &fit.unshifted, &fit.target);
    println!("  proof fit dvt {:.2} mV, mu {:.4} after {} Newton iterations", fit.proof.dvt * 1e3, fit.proof.mu, fit.iterations);
    errors("proof", &fit.at_proof, &fit.target);
    println!("  study fit dvt {:.2} mV", fit.study * 1e3);
    errors("study", &fit.at_study, &fit.target);
    println!("  Ion-only dvt {:.2} mV", fit.ion_only * 1e3);
    errors("Ion-only", &fit.at_ion_only, &fit.target);
    leakage("target", &fit.target_leakage);
    leakage("proof", &fit.proof_leakage);
    leakage("study", &fit.study_leakage);
    for biased in &fit.biased {
        errors(&format!("proof at {}% bias against the target at the same length", biased.bias_pct), &biased.fitted, &biased.target);
    }
}

#[test]
fn both_pairs_fit() {
    let build = folder("fits-pairs");
    let devices = devices(&build);
    let pool = pool(&build, 2);
    let preamble = preamble();
    let tasks: Vec<_> = fitted_pairs()
        .into_iter()
        .map(|pair| {
            let (preamble, devices) = (preamble.clone(), devices.clone());
            (pair.target.clone(), move |session: &mut Session| fit_pair(session, &pair, &preamble, &devices, CONDITIONS))
        })
        .collect();
    let fits: Vec<PairFit> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    for fit in &fits {
        print(fit);
    }

    // the proof's fit meets both currents of both pairs
    for fit in &fits {
        assert!(within(fit.at_proof.on, fit.target.on, 1e-3), "{}: Ion {:+.4}%", fit.name(), percent(fit.at_proof.on, fit.target.on));
        assert!(within(fit.at_proof.off, fit.target.off, 1e-3), "{}: Ioff {:+.4}%", fit.name(), percent(fit.at_proof.off, fit.target.off));
        assert_eq!(fit.target_leakage.len(), 3);
        assert_eq!(fit.target_leakage[0].drain, fit.target.off);
        assert_eq!(fit.proof_leakage[0].drain, fit.at_proof.off);
        assert_eq!(fit.study_leakage[0].drain, fit.at_study.off);
        assert_eq!(fit.biased.iter().map(|biased| biased.bias_pct).collect::<Vec<u32>>(), [4, 6, 8, 10]);
    }

    // the n-channel study step meets 5% on both currents
    let n = &fits[0];
    assert!(n.study < -0.09 && n.study > -0.12, "{}", n.study);
    let (on, off) = (percent(n.at_study.on, n.target.on), percent(n.at_study.off, n.target.off));
    assert!(on.abs() < 5.0 && off.abs() < 5.0, "{on} {off}");
    assert!(on < 0.0 && off > 0.0, "{on} {off}");

    // the p-channel study step cannot, as the design review found
    let p = &fits[1];
    assert!(p.study < -0.25 && p.study > -0.35, "{}", p.study);
    assert!(percent(p.at_study.on, p.target.on) < -5.0 && percent(p.at_study.off, p.target.off) > 5.0);
    assert!((p.ion_only + 0.228).abs() < 0.01, "{}", p.ion_only);
    assert!(p.at_ion_only.off / p.target.off > 2.0);

    off_currents_match_the_binary(&build, p);
    std::fs::remove_dir_all(build).unwrap();
}

// drain and source off-currents at 0.1 V, the least drain voltage of the report, through the
// ngspice binary and verify's own copy of the devices
fn off_currents_match_the_binary(build: &std::path::Path, fit: &PairFit) {
    let copy = build.join("binary/devices.spice");
    std::fs::create_dir_all(copy.parent().unwrap()).unwrap();
    std::fs::write(&copy, fatgate::verify::devices::text(&common::section()).unwrap()).unwrap();
    let row = |rows: &[Leakage]| *rows.iter().find(|row| row.vds == 0.1).unwrap();
    let (target, fitted) = (row(&fit.target_leakage), row(&fit.proof_leakage));
    let deck = format!(
        "* off-currents at abs(Vds) = 0.1 V\n{}.include \"{}\"\n.temp 25\n.option gmin=1e-15\n\
         vrail rail 0 1.8\n\
         vdt dt 0 1.7\nvst st 0 1.8\nxt dt rail st rail {} w={} l={}\n\
         vdf df 0 1.7\nvsf sf 0 1.8\nxf df rail sf rail fatgate_pfet_01v8 w={} l={} dvt={} mu={}\n\
         .control\nop\n\
         let target_drain = abs(i(vdt))\nlet target_source = abs(i(vst))\n\
         let fitted_drain = abs(i(vdf))\nlet fitted_source = abs(i(vsf))\n\
         print target_drain target_source fitted_drain fitted_source\n.endc\n.end\n",
        preamble(),
        copy.display(),
        fit.pair.target,
        fit.pair.width,
        fit.pair.length,
        fit.pair.width,
        fit.pair.length,
        fit.proof.dvt,
        fit.proof.mu
    );
    let output = fatgate::verify::ngspice::run(&build.join("binary/off.sp"), &deck).unwrap();
    let names = ["target_drain", "target_source", "fitted_drain", "fitted_source"];
    let direct = fatgate::verify::ngspice::values(&output, &names).unwrap();
    for (name, (product, binary)) in names.iter().zip([target.drain, target.source, fitted.drain, fitted.source].into_iter().zip(direct)) {
        println!("{name} at 0.1 V: product {:.5} pA, binary {:.5} pA", product * 1e12, binary * 1e12);
        assert!(within(product, binary, 0.02), "{name}: product {product:e} A against the binary's {binary:e} A");
    }
}

#[test]
fn proof_fit_recovers_a_known_step() {
    let build = folder("fits-known");
    let devices = devices(&build);
    let pool = pool(&build, 1);
    let known = Step { dvt: -0.07, mu: 1.15 };
    let pair = Pair { target: "sky130_fd_pr__nfet_01v8".into(), target_step: Some(known), ..fitted_pairs()[0].clone() };
    let mut session = pool.session("known step");
    let fit = fit_pair(&mut session, &pair, &preamble(), &devices, CONDITIONS).unwrap();
    session.close();
    print(&fit);
    println!(
        "known step (-70 mV, 1.15) recovered as ({:.3} mV, {:.5}), {:+.3} mV and {:+.3}% off",
        fit.proof.dvt * 1e3,
        fit.proof.mu,
        (fit.proof.dvt - known.dvt) * 1e3,
        percent(fit.proof.mu, known.mu)
    );
    assert!((fit.proof.dvt - known.dvt).abs() < 0.5e-3, "{:?}", fit.proof);
    assert!(within(fit.proof.mu, known.mu, 5e-3), "{:?}", fit.proof);
    std::fs::remove_dir_all(build).unwrap();
}

fn print_rungs(rungs: &[Rung], bisections: &[usize]) {
    let svt = rungs.iter().find(|rung| rung.flavour == Flavour::Svt).unwrap().reached_v;
    let lvt = rungs.iter().find(|rung| rung.flavour == Flavour::Lvt).unwrap().reached_v;
    println!("{} channel: V_S {:.2} mV, V_L {:.2} mV, D {:.2} mV", rungs[0].channel.name(), svt * 1e3, lvt * 1e3, (svt - lvt) * 1e3);
    for (rung, count) in rungs.iter().zip(bisections) {
        println!(
            "  {:>4} on {}: dvt {:+.3} mV, target {:.3} mV, reached {:.3} mV ({:+.4} mV), {count} bisections",
            rung.flavour.name(),
            rung.device,
            rung.dvt * 1e3,
            rung.target_v * 1e3,
            rung.reached_v * 1e3,
            (rung.reached_v - rung.target_v) * 1e3
        );
    }
}

#[test]
fn ladder_rungs_meet_their_targets() {
    let build = folder("fits-ladder");
    let devices = devices(&build);
    let pool = pool(&build, 2);
    let preamble = preamble();
    let tasks: Vec<_> = [(Channel::N, 0.65), (Channel::P, 1.0)]
        .into_iter()
        .map(|(channel, width)| {
            let (preamble, devices) = (preamble.clone(), devices.clone());
            (format!("ladder {}", channel.name()), move |session: &mut Session| rungs::solve(session, channel, width, 0.15, &preamble, &devices, CONDITIONS))
        })
        .collect();
    let solved: Vec<(Vec<Rung>, Vec<usize>)> = pool.run(tasks).into_iter().map(Result::unwrap).collect();

    let mut all = Vec::new();
    for (rungs, bisections) in &solved {
        print_rungs(rungs, bisections);
        assert_eq!(rungs.iter().map(|rung| rung.flavour).collect::<Vec<_>>(), LADDER);
        for (rung, count) in rungs.iter().zip(bisections) {
            assert!((rung.reached_v - rung.target_v).abs() <= RESOLUTION, "{rung:?}");
            if rung.flavour.is_foundry() {
                assert_eq!((rung.dvt, *count), (0.0, 0), "{rung:?}");
            } else {
                assert!(*count > 0 && rung.dvt != 0.0, "{rung:?}");
            }
        }

        // a raised n-channel threshold takes a positive dvt, a raised p-channel one a negative dvt
        let sign = if rungs[0].channel == Channel::N { 1.0 } else { -1.0 };
        for flavour in [Flavour::Hsvt, Flavour::Hvt, Flavour::Hhvt] {
            assert!(sign * rungs.iter().find(|rung| rung.flavour == flavour).unwrap().dvt > 0.0, "{flavour:?}");
        }
        all.extend(rungs.iter().cloned());
    }

    // the survey at the bench geometry reads back the thresholds that the bisection reached
    let widths = [0.42, 0.65, 1.0];
    let biases = [0, 10];
    let mut session = pool.session("ladder survey");
    let survey = rungs::survey(&mut session, &all, &widths, &biases, &preamble, &devices, CONDITIONS).unwrap();
    session.close();
    assert_eq!(survey.len(), all.len() * widths.len() * biases.len());
    for row in &survey {
        println!(
            "  {:>4} {} W {} um bias {:>2}%: Vth {:.2} mV, Ioff {:.4} pA, Ion {:.2} uA",
            row.flavour.name(),
            row.channel.name(),
            row.width_um,
            row.bias_pct,
            row.vth * 1e3,
            row.ioff * 1e12,
            row.ion * 1e6
        );
    }
    for rung in &all {
        let row = survey.iter().find(|row| row.flavour == rung.flavour && row.channel == rung.channel && row.width_um == rung.width_um && row.bias_pct == 0).unwrap();
        assert!((row.vth - rung.reached_v).abs() < 1e-6, "{rung:?} against {row:?}");
    }
    std::fs::remove_dir_all(build).unwrap();
}
