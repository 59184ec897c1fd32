mod common;

use std::time::Instant;

use fatgate::flavour::devices::shifted_devices;
use fatgate::spice::pool::Session;

use common::{deck, folder, pool, preamble, relative, section};

const KIT_N: &str = "sky130_fd_pr__nfet_01v8";
const KIT_P: &str = "sky130_fd_pr__pfet_01v8_hvt";
const KIT_P_REFERENCE: &str = "sky130_fd_pr__pfet_01v8";

fn length_deck(length: f64) -> String {
    let body = format!(".param lpar={length}\nxn d g 0 0 {KIT_N} w=1 l={{lpar}}\nvd d 0 1.8\nvg g 0 1.8\n");
    deck("nfet_01v8 across the 0.18 um bin edge", &preamble(), &body)
}

fn on_current(session: &mut Session, source: &str) -> fatgate::Result<f64> {
    session.command("op");
    let name = format!("i({source})");
    Ok(session.take(&[&name])?.scalar(&name)?.abs())
}

type Job = Box<dyn FnOnce(&mut Session) -> fatgate::Result<Vec<f64>> + Send>;

fn altered_length(length: f64) -> Job {
    Box::new(move |session: &mut Session| {
        session.load(length_deck(0.17));
        let short = on_current(session, "vd")?;
        session.command(format!("alter @m.xn.m{KIT_N}[l] = {length}"));
        Ok(vec![short, on_current(session, "vd")?])
    })
}

#[test]
fn length_crosses_a_bin_edge_by_parameter_and_reset() {
    let build = folder("routes-bin");
    let pool = pool(&build, 4);
    let tasks: Vec<(String, Job)> = vec![
        (
            "alterparam and reset".into(),
            Box::new(|session: &mut Session| {
                session.load(length_deck(0.17));
                let short = on_current(session, "vd")?;
                session.command("alterparam lpar=0.19");
                session.command("reset");
                Ok(vec![short, on_current(session, "vd")?])
            }),
        ),
        (
            "fresh load".into(),
            Box::new(|session: &mut Session| {
                session.load(length_deck(0.19));
                Ok(vec![on_current(session, "vd")?])
            }),
        ),
        ("alter of l to 0.19".into(), altered_length(0.19)),
        ("alter of l to 0.175".into(), altered_length(0.175)),
    ];
    let mut results = pool.run(tasks).into_iter();
    let reset = results.next().unwrap().unwrap();
    let fresh = results.next().unwrap().unwrap();

    let (short, long) = (reset[0], reset[1]);
    println!("Ion at l=0.17 um {short:.6e} A, after alterparam and reset to 0.19 um {long:.6e} A, fresh load at 0.19 um {:.6e} A", fresh[0]);
    println!("relative difference of the two 0.19 um routes {:.2e}", relative(long, fresh[0]));
    assert!(relative(long, fresh[0]) < 1e-6, "reset route {long:e} A against fresh load {:e} A", fresh[0]);
    assert!(relative(short, long) > 0.02, "0.17 and 0.19 um give {short:e} and {long:e} A, too close to tell the routes apart");

    // the kit's scale=1u is not applied to the bin search of an altered length, so ngspice
    // finds no bin for any altered l, across the edge or inside the bin, and the engine fails the job
    for (length, altered) in [(0.19, results.next().unwrap()), (0.175, results.next().unwrap())] {
        match altered {
            Ok(currents) => {
                println!("alter of l to {length} um left {:.6e} A (0.17 um gave {:.6e} A)", currents[1], currents[0]);
                assert_eq!(currents[1], currents[0], "alter of l to {length} um changed the current without an error");
            }
            Err(cause) => {
                println!("alter of l to {length} um failed the job:\n{cause}");
                assert!(cause.0.contains(&format!("job alter of l to {length}:")), "{cause}");
                assert!(cause.0.contains("no model available"), "{cause}");
            }
        }
    }
    std::fs::remove_dir_all(build).unwrap();
}

fn shift_deck(devices: &std::path::Path) -> String {
    let body = format!(
        ".include \"{}\"\n\
         xkitn dkn gn 0 0 {KIT_N} w=0.65 l=0.15\n\
         xshiftn dsn gn 0 0 fatgate_nfet_01v8 w=0.65 l=0.15 dvt=-0.103\n\
         xzeron dzn gn 0 0 fatgate_nfet_01v8 w=0.65 l=0.15 dvt=0\n\
         xignoredn din gn 0 0 {KIT_N} w=0.65 l=0.15 dvt=-0.103\n\
         vdkn dkn 0 1.8\nvdsn dsn 0 1.8\nvdzn dzn 0 1.8\nvdin din 0 1.8\nvgn gn 0 1.8\n\
         xkitp dkp gp vdd vdd {KIT_P} w=1 l=0.15\n\
         xshiftp dsp gp vdd vdd fatgate_pfet_01v8_hvt w=1 l=0.15 dvt=0.299\n\
         xzerop dzp gp vdd vdd fatgate_pfet_01v8_hvt w=1 l=0.15 dvt=0\n\
         vdkp dkp 0 0\nvdsp dsp 0 0\nvdzp dzp 0 0\nvgp gp 0 0\nvvdd vdd 0 1.8\n",
        devices.display()
    );
    deck("kit devices against shifted copies", &preamble(), &body)
}

#[test]
fn shift_by_copied_device_equals_shift_by_alter() {
    let build = folder("routes-shift");
    let devices = build.join("fatgate_devices.spice");
    std::fs::write(&devices, shifted_devices(&section(), &[KIT_N, KIT_P]).unwrap()).unwrap();
    let pool = pool(&build, 1);
    let mut session = pool.session("two routes of the shift");
    session.load(shift_deck(&devices));

    let kit_n = format!("@m.xkitn.m{KIT_N}[delvto]");
    let kit_p = format!("@m.xkitp.m{KIT_P}[delvto]");
    let names = ["i(vdkn)", "i(vdsn)", "i(vdzn)", "i(vdin)", "i(vdkp)", "i(vdsp)", "i(vdzp)", kit_n.as_str(), kit_p.as_str()];
    session.command("op");
    let before = session.take(&names).unwrap();
    let value = |name: &str| before.scalar(name).unwrap();
    let (delvto_n, delvto_p) = (value(&kit_n), value(&kit_p));
    println!("kit delvto nfet_01v8 {delvto_n:.6} V, pfet_01v8_hvt {delvto_p:.6} V");

    // a dvt given to the kit device itself is dropped without a message
    let (kit, ignored) = (value("i(vdkn)"), value("i(vdin)"));
    println!("kit nfet_01v8 called with dvt=-0.103 {:.9e} A, without {:.9e} A", ignored.abs(), kit.abs());
    assert!(relative(ignored, kit) < 1e-9, "{ignored:e} A against {kit:e} A");

    session.command(format!("alter {kit_n} = {:.9}", delvto_n - 0.103));
    session.command(format!("alter {kit_p} = {:.9}", delvto_p + 0.299));
    session.command("op");
    let after = session.take(&["i(vdkn)", "i(vdkp)"]).unwrap();
    session.close();

    for (device, kit, shifted, zero, altered, bound) in [
        ("nfet_01v8 at dvt -0.103", "i(vdkn)", "i(vdsn)", "i(vdzn)", after.scalar("i(vdkn)").unwrap(), 1e-3),
        ("pfet_01v8_hvt at dvt +0.299", "i(vdkp)", "i(vdsp)", "i(vdzp)", after.scalar("i(vdkp)").unwrap(), 1e-3),
    ] {
        let (kit, shifted, zero) = (value(kit).abs(), value(shifted).abs(), value(zero).abs());
        let altered = altered.abs();
        println!(
            "{device}: copied device {shifted:.6e} A, altered kit device {altered:.6e} A ({:.2e} apart); dvt=0 copy {zero:.9e} A, kit {kit:.9e} A ({:.2e} apart)",
            relative(shifted, altered),
            relative(zero, kit)
        );
        assert!(relative(shifted, altered) < bound, "{device}: {shifted:e} A against {altered:e} A");
        assert!(relative(zero, kit) < 1e-6, "{device}: dvt=0 gives {zero:e} A against the kit's {kit:e} A");
        assert!(relative(shifted, kit) > 0.05, "{device}: the shift moves Ion from {kit:e} A only to {shifted:e} A");
    }
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn lib_route_equals_direct_includes() {
    let build = folder("routes-lib");
    let pool = pool(&build, 2);
    let combined = common::kit().combined_lib();
    let body = format!("xn d g 0 0 {KIT_N} w=0.65 l=0.15\nvd d 0 1.8\nvg g 0 1.8\n");
    let routes = [
        ("lib", format!(".lib \"{}\" tt\n", combined.display())),
        ("direct", preamble()),
    ];
    let tasks: Vec<_> = routes
        .iter()
        .map(|(route, models)| {
            let text = deck(&format!("nfet_01v8 by the {route} route"), models, &body);
            (route.to_string(), move |session: &mut Session| {
                let start = Instant::now();
                session.load(text);
                let current = on_current(session, "vd")?;
                Ok((current, start.elapsed().as_secs_f64()))
            })
        })
        .collect();
    let results: Vec<(f64, f64)> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    let ((by_lib, lib_time), (direct, direct_time)) = (results[0], results[1]);
    println!("Ion by .lib {by_lib:.9e} A in {lib_time:.2} s, by direct includes {direct:.9e} A in {direct_time:.2} s, {:.2e} apart", relative(by_lib, direct));
    assert!(relative(by_lib, direct) < 1e-6, "{by_lib:e} A against {direct:e} A");
    std::fs::remove_dir_all(build).unwrap();
}

fn two_parameter_deck(devices: &std::path::Path, dvt: f64, mu: f64) -> String {
    let mut body = format!(".include \"{}\"\nvrail rail 0 1.8\n", devices.display());
    for (label, device, width, drain, gate_on, gate_off, source) in [
        ("n", KIT_N, 0.65, "1.8", "rail", "0", "0"),
        ("p", KIT_P_REFERENCE, 1.0, "0", "0", "rail", "rail"),
    ] {
        let copy = device.replace("sky130_fd_pr__", "fatgate_");
        for (state, gate) in [("on", gate_on), ("off", gate_off)] {
            body.push_str(&format!(
                "xkit{label}{state} dkit{label}{state} {gate} {source} {source} {device} w={width} l=0.15\n\
                 vkit{label}{state} dkit{label}{state} 0 {drain}\n\
                 xcopy{label}{state} dcopy{label}{state} {gate} {source} {source} {copy} w={width} l=0.15 dvt={dvt} mu={mu}\n\
                 vcopy{label}{state} dcopy{label}{state} 0 {drain}\n"
            ));
        }
    }
    deck("kit devices altered in delvto and mulu0 against copies with dvt and mu", &preamble(), &body)
}

#[test]
fn two_parameter_copy_equals_alter_of_delvto_and_mulu0() {
    let build = folder("routes-two");
    let devices = build.join("fatgate_devices.spice");
    std::fs::write(&devices, shifted_devices(&section(), &[KIT_N, KIT_P_REFERENCE]).unwrap()).unwrap();
    let pool = pool(&build, 1);
    let mut session = pool.session("two parameters by two routes");
    let (dvt, mu) = (-0.1, 1.2);
    session.load(two_parameter_deck(&devices, dvt, mu));

    let instances: Vec<String> = ["non", "noff", "pon", "poff"]
        .iter()
        .map(|name| {
            let device = if name.starts_with('n') { KIT_N } else { KIT_P_REFERENCE };
            format!("@m.xkit{name}.m{device}")
        })
        .collect();
    let delvto: Vec<String> = instances.iter().map(|instance| format!("{instance}[delvto]")).collect();
    let copied_mulu0 = format!("@m.xcopypon.m{KIT_P_REFERENCE}[mulu0]");
    let mut names: Vec<&str> = delvto.iter().map(String::as_str).collect();
    names.extend(["i(vcopynon)", "i(vcopynoff)", "i(vcopypon)", "i(vcopypoff)", "i(vkitnon)", copied_mulu0.as_str()]);
    session.command("op");
    let before = session.take(&names).unwrap();

    for (instance, delvto) in instances.iter().zip(&delvto) {
        let kit = before.scalar(delvto).unwrap();
        session.command(format!("alter {instance}[delvto] = {:.9}", kit + dvt));
        session.command(format!("alter {instance}[mulu0] = {mu}"));
    }
    session.command("op");
    let altered_mulu0 = format!("{}[mulu0]", instances[0]);
    let after = session.take(&["i(vkitnon)", "i(vkitnoff)", "i(vkitpon)", "i(vkitpoff)", &altered_mulu0]).unwrap();
    session.close();

    // the copy's mu reaches the BSIM4 instance inside it
    let (copied, altered) = (before.scalar(&copied_mulu0).unwrap(), after.scalar(&altered_mulu0).unwrap());
    println!("mulu0 of the pfet_01v8 copy's instance {copied}, of the altered nfet_01v8 kit instance {altered}");
    assert!(relative(copied, mu) < 1e-12 && relative(altered, mu) < 1e-12, "{copied} and {altered} against {mu}");

    let unaltered = before.scalar("i(vkitnon)").unwrap().abs();
    for (label, name) in [("nfet_01v8 Ion", "non"), ("nfet_01v8 Ioff", "noff"), ("pfet_01v8 Ion", "pon"), ("pfet_01v8 Ioff", "poff")] {
        let copy = before.scalar(&format!("i(vcopy{name})")).unwrap().abs();
        let altered = after.scalar(&format!("i(vkit{name})")).unwrap().abs();
        println!("{label} at dvt {dvt} V, mu {mu}: copy {copy:.6e} A, altered kit instance {altered:.6e} A, {:.2e} apart", relative(copy, altered));
        assert!(relative(copy, altered) < 1e-3, "{label}: {copy:e} A against {altered:e} A");
    }
    let shifted = after.scalar("i(vkitnon)").unwrap().abs();
    println!("nfet_01v8 Ion unaltered {unaltered:.6e} A");
    assert!(relative(shifted, unaltered) > 0.1, "the step moves Ion only from {unaltered:e} to {shifted:e} A");
    std::fs::remove_dir_all(build).unwrap();
}
