mod common;

use std::path::Path;

use fatgate::cell::characterise::{
    Capacitance, CellModel, Ending, LoadLimit, Point, arc_models, geometric_index, geometric_points, input_capacitance, leakage, load_groups, table_quiescent, table_rows,
};
use fatgate::cell::measure::{Edge, charge};
use fatgate::kit::header::read_header;
use fatgate::kit::models::{assignment, find_subckt, statements};
use fatgate::kit::netlist::{Element, Netlist, length_um, read_subckt, spice_number};
use fatgate::liberty::reader::{parse, table};
use fatgate::liberty::{assemble, writer};
use fatgate::spice::pool::Session;

use common::{INV_4, VDD, deck, fixture, folder, inverter, pool, preamble, relative, section, setup};

const EPSILON_0: f64 = 8.854e-12;
const OXIDE_PERMITTIVITY: f64 = 3.9;
const RATIO: &str = "sw_func_tox_lv_ratio";

#[test]
fn leakage_with_a_high_matches_four_p_channel_off_currents() {
    let build = folder("hand-leakage");
    let pool = pool(&build, 2);
    let setup = setup(&fixture());
    let direct = deck(
        "pfet_01v8_hvt off-current",
        &preamble(),
        "xp d g s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nvd d 0 0\nvg g 0 1.8\nvs s 0 1.8\n",
    );

    let off_current = pool
        .run(vec![("pfet_01v8_hvt off".to_string(), move |session: &mut Session| {
            session.load(direct);
            session.command("op");
            session.take(&["i(vd)"])?.scalar("i(vd)")
        })])
        .pop()
        .unwrap()
        .unwrap();
    let states = pool
        .run(vec![("inv_4 leakage".to_string(), |session: &mut Session| leakage(session, &setup))])
        .pop()
        .unwrap()
        .unwrap();

    assert!(off_current > 0.0, "pfet_01v8_hvt drain current {off_current:e} A has the wrong sense");
    let hand = 4.0 * off_current * VDD;
    let power = |high: bool| {
        let state = states.iter().find(|state| state.vector == [("A", high)]).expect("state of A");
        state.power
    };
    let (high, low) = (power(true), power(false));
    println!("pfet_01v8_hvt Ioff {off_current:.4e} A, hand figure 4 x Ioff x 1.8 V = {hand:.4e} W");
    println!("product leakage with A high {high:.4e} W ({:+.2}% from the hand figure), with A low {low:.4e} W", 100.0 * (high / hand - 1.0));
    assert_eq!(states.len(), 2);
    assert!(relative(high, hand) < 0.10, "A high leaks {high:e} W against {hand:e} W from the device off-currents");
    std::fs::remove_dir_all(build).unwrap();
}

// with A and B high the output is held low and both parallel p-channel devices stand off
#[test]
fn leakage_with_a_and_b_high_matches_two_p_channel_off_currents() {
    let build = folder("hand-nand2-leakage");
    let pool = pool(&build, 2);
    let name = "sky130_fd_sc_hd__nand2_1";
    let netlist_path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/fixtures/{name}.extracted.spice"));
    let netlist = read_subckt(&netlist_path, name).unwrap();
    let mut setup = setup(&netlist_path);
    setup.cell = fatgate::cell::catalogue::find(name).unwrap();
    setup.ports = netlist.ports.clone();

    // one width and length for both p-channel devices
    let pulls: Vec<(f64, f64)> = netlist
        .devices()
        .filter(|device| device.model.contains("pfet"))
        .map(|device| (length_um(device.param("w").unwrap()).unwrap(), length_um(device.param("l").unwrap()).unwrap()))
        .collect();
    assert_eq!(pulls.len(), 2, "{name} has {} p-channel devices", pulls.len());
    assert_eq!(pulls[0], pulls[1], "{name} p-channel devices differ: {pulls:?}");
    let (width, length) = pulls[0];
    let direct = deck(
        "pfet_01v8_hvt off-current",
        &preamble(),
        &format!("xp d g s s sky130_fd_pr__pfet_01v8_hvt w={width} l={length}\nvd d 0 0\nvg g 0 1.8\nvs s 0 1.8\n"),
    );

    let off_current = pool
        .run(vec![("pfet_01v8_hvt off".to_string(), move |session: &mut Session| {
            session.load(direct);
            session.command("op");
            session.take(&["i(vd)"])?.scalar("i(vd)")
        })])
        .pop()
        .unwrap()
        .unwrap();
    let states = pool
        .run(vec![("nand2_1 leakage".to_string(), |session: &mut Session| leakage(session, &setup))])
        .pop()
        .unwrap()
        .unwrap();

    assert!(off_current > 0.0, "pfet_01v8_hvt drain current {off_current:e} A has the wrong sense");
    let hand = 2.0 * off_current * VDD;
    let state = states.iter().find(|state| state.vector == [("A", true), ("B", true)]).expect("state A&B");
    let power = state.power;
    println!("pfet_01v8_hvt at W {width} um, L {length} um: Ioff {off_current:.4e} A, hand figure 2 x Ioff x 1.8 V = {hand:.4e} W");
    println!("product leakage with A and B high {power:.4e} W ({:+.2}% from the hand figure)", 100.0 * (power / hand - 1.0));
    assert_eq!(states.len(), 4);
    assert!(relative(power, hand) < 0.10, "A and B high leak {power:e} W against {hand:e} W from two device off-currents");

    // the bound tells one device from two and from four
    assert!(relative(power, hand / 2.0) > 0.10 && relative(power, 2.0 * hand) > 0.10);
    std::fs::remove_dir_all(build).unwrap();
}

struct Card {
    name: String,
    values: Vec<(String, String)>,
}

impl Card {
    fn text(&self, key: &str) -> &str {
        match self.values.iter().find(|(known, _)| known.eq_ignore_ascii_case(key)) {
            Some((_, value)) => value,
            None => panic!("model {} has no {key}", self.name),
        }
    }

    fn number(&self, key: &str) -> f64 {
        let text = self.text(key);
        text.parse().unwrap_or_else(|_| panic!("model {} gives {key} = {text}, not a number", self.name))
    }

    // overlaps are written as {value/sw_func_tox_lv_ratio}
    fn per_ratio(&self, key: &str, ratio: f64) -> f64 {
        let text = self.text(key).trim_start_matches('{').trim_end_matches('}');
        match text.split_once('/') {
            Some((value, divisor)) if divisor.trim() == RATIO => value.trim().parse::<f64>().unwrap() / ratio,
            Some(_) => panic!("model {} gives {key} = {text}, which is not divided by {RATIO}", self.name),
            None => text.parse().unwrap_or_else(|_| panic!("model {} gives {key} = {text}", self.name)),
        }
    }

    fn holds(&self, width: f64, length: f64) -> bool {
        let within = |value: f64, low: f64, high: f64| value >= low * (1.0 - 1e-9) && value <= high * (1.0 + 1e-9);
        within(length, self.number("lmin"), self.number("lmax")) && within(width, self.number("wmin"), self.number("wmax"))
    }
}

fn cards(text: &str, origin: &str) -> Vec<Card> {
    let mut found = Vec::new();
    for statement in statements(text, origin).unwrap() {
        let mut words = statement.text.split_whitespace();
        if !words.next().is_some_and(|word| word.eq_ignore_ascii_case(".model")) {
            continue;
        }
        let name = words.next().unwrap().to_string();
        let kind = words.next().unwrap();
        let mut rest = statement.text[statement.text.find(kind).unwrap() + kind.len()..].trim_start();
        let mut values = Vec::new();
        while !rest.is_empty() {
            match assignment(rest) {
                Ok((after, (key, value))) => {
                    values.push((key.to_string(), value.to_string()));
                    rest = after.trim_start();
                }
                Err(_) => panic!("{origin}: model {name} has a parameter that cannot be read at: {rest}"),
            }
        }
        found.push(Card { name, values });
    }
    found
}

// Cox W L + (cgso + cgdo) W for each transistor, plus the wiring of A with A-Y counted twice
// because Y swings against A
struct Hand {
    oxide: f64,
    overlap: f64,
    wiring: f64,
}

impl Hand {
    fn total(&self) -> f64 {
        self.oxide + self.overlap + self.wiring
    }
}

fn hand_capacitance(netlist: &Netlist, ratio: f64) -> Hand {
    let files = section().all_files().unwrap();
    let (mut oxide_total, mut overlap_total) = (0.0, 0.0);
    for device in netlist.devices() {
        let width = length_um(device.param("w").unwrap()).unwrap() * 1e-6;
        let length = length_um(device.param("l").unwrap()).unwrap() * 1e-6;
        let subckt = find_subckt(&files, &device.model).unwrap();
        let bins: Vec<Card> = cards(&subckt.text, &device.model).into_iter().filter(|card| card.holds(width, length)).collect();
        assert!(!bins.is_empty(), "no bin of {} holds w = {width:e} m, l = {length:e} m", device.model);

        // a width on a bin edge is held by two bins, which must then agree
        let figures: Vec<(f64, f64, f64)> =
            bins.iter().map(|card| (card.number("toxe"), card.per_ratio("cgso", ratio), card.per_ratio("cgdo", ratio))).collect();
        assert!(figures.windows(2).all(|pair| pair[0] == pair[1]), "bins of {} disagree: {figures:?}", device.model);
        let (toxe, cgso, cgdo) = figures[0];
        let oxide = OXIDE_PERMITTIVITY * EPSILON_0 / toxe * width * length;
        let overlap = (cgso + cgdo) * width;
        let names: Vec<&str> = bins.iter().map(|card| card.name.as_str()).collect();
        println!(
            "{} {}: bins {names:?}, toxe {toxe:e} m, Cox W L {:.4} fF, overlaps {:.4} fF",
            device.name,
            device.model,
            oxide * 1e15,
            overlap * 1e15
        );
        oxide_total += oxide;
        overlap_total += overlap;
    }
    let mut wiring = 0.0;
    for element in &netlist.elements {
        let Element::Other(line) = element else { continue };
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words[0].to_ascii_lowercase().starts_with('c') || words.len() != 4 {
            continue;
        }
        let (first, second) = (words[1], words[2]);
        if first != "A" && second != "A" {
            continue;
        }
        let farads = spice_number(words[3]).unwrap().1;
        let other = if first == "A" { second } else { first };
        wiring += if other == "Y" { 2.0 * farads } else { farads };
    }
    println!("wiring of A {:.4} fF", wiring * 1e15);
    assert!(wiring > 0.0, "{} has no wiring capacitor on A", netlist.name);
    Hand { oxide: oxide_total, overlap: overlap_total, wiring }
}

fn lengthened(folder: &Path, factor: f64) -> std::path::PathBuf {
    let mut netlist = inverter();
    for element in &mut netlist.elements {
        if let Element::Device(device) = element {
            let length = length_um(device.param("l").unwrap()).unwrap();
            device.set_param("l", format!("{:.6}", length * factor));
        }
    }
    let path = folder.join(format!("{INV_4}.spice"));
    std::fs::write(&path, netlist.to_spice()).unwrap();
    path
}

type Job<'a> = Box<dyn FnOnce(&mut Session) -> fatgate::Result<Capacitance> + Send + 'a>;

#[test]
fn input_capacitance_matches_oxide_overlap_and_wiring() {
    let build = folder("hand-capacitance");
    let pool = pool(&build, 3);
    let biased = lengthened(&build, 1.10);
    let (drawn_setup, biased_setup) = (setup(&fixture()), setup(&biased));
    let probe = deck("tox ratio", &preamble(), &format!("vratio ratio 0 {{{RATIO}}}\nrratio ratio 0 1\n"));

    let ratio = pool
        .run(vec![("tox ratio".to_string(), move |session: &mut Session| {
            session.load(probe);
            session.command("op");
            session.take(&["v(ratio)"])?.scalar("v(ratio)")
        })])
        .pop()
        .unwrap()
        .unwrap();
    let tasks: Vec<(String, Job)> = vec![
        ("drawn".into(), Box::new(|session: &mut Session| input_capacitance(session, &drawn_setup, "A", &[]))),
        ("lengthened 10%".into(), Box::new(|session: &mut Session| input_capacitance(session, &biased_setup, "A", &[]))),
    ];
    let measured: Vec<Capacitance> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    println!("{RATIO} = {ratio}");

    let mut hands = Vec::new();
    for ((name, netlist), product) in [("drawn", fixture()), ("lengthened 10%", biased)].iter().zip(&measured) {
        let hand = hand_capacitance(&read_subckt(netlist, INV_4).unwrap(), ratio);
        println!(
            "{name}: hand {:.4} fF, product rise {:.4} fF ({:+.1}%), fall {:.4} fF ({:+.1}%)",
            hand.total() * 1e15,
            product.rise * 1e15,
            100.0 * (product.rise / hand.total() - 1.0),
            product.fall * 1e15,
            100.0 * (product.fall / hand.total() - 1.0)
        );
        for value in [product.rise, product.fall] {
            assert!(relative(value, hand.total()) < 0.25, "{name}: product {value:e} F against {:e} F from tox, W, L and the overlaps", hand.total());
        }
        hands.push(hand);
    }
    assert!(hands[1].total() > hands[0].total());
    assert!(hands[1].overlap == hands[0].overlap && hands[1].wiring == hands[0].wiring);
    assert!(measured[1].rise > measured[0].rise && measured[1].fall > measured[0].fall, "{measured:?}");

    // the bias adds gate area only, so the growth is the added Cox W dL scaled by the share
    // of Cox W L that the drawn cell shows once its overlaps and wiring are taken off
    let added = hands[1].oxide - hands[0].oxide;
    for (edge, drawn, lengthened) in [("rise", measured[0].rise, measured[1].rise), ("fall", measured[0].fall, measured[1].fall)] {
        let share = (drawn - hands[0].overlap - hands[0].wiring) / hands[0].oxide;
        let growth = lengthened - drawn;
        println!(
            "{edge}: growth {:.4} fF against {:.4} fF of added gate area at a share of {share:.3} ({:+.1}%)",
            growth * 1e15,
            share * added * 1e15,
            100.0 * (growth / (share * added) - 1.0)
        );
        assert!(relative(growth, share * added) < 0.2, "{edge}: growth {growth:e} F against {:e} F", share * added);
    }
    std::fs::remove_dir_all(build).unwrap();
}

// the second review's case S1: this state leaks so little that a 5 pA floor would pass
// a zero or a doubled value, and the leakage check takes 5% or 0.05 pA instead
#[test]
fn nand2_1_with_both_inputs_high_leaks_under_the_old_floor() {
    let build = folder("hand-nand2");
    let pool = pool(&build, 1);
    let name = "sky130_fd_sc_hd__nand2_1";
    let spice = common::kit().cell_spice();
    let mut setup = setup(&spice);
    setup.cell = fatgate::cell::catalogue::find(name).unwrap();
    setup.ports = read_subckt(&spice, name).unwrap().ports;

    let states = pool
        .run(vec![("nand2_1 leakage".to_string(), |session: &mut Session| leakage(session, &setup))])
        .pop()
        .unwrap()
        .unwrap();
    let both_high = states.iter().find(|state| state.vector == [("A", true), ("B", true)]).expect("state A&B");
    let current = both_high.power / VDD;
    println!("nand2_1 with A and B high leaks {:.3} pA ({:.3} pW)", current * 1e12, both_high.power * 1e12);
    assert!(current < 5e-12, "the case no longer holds: {current:e} A");
    assert!(current > 20.0 * 0.05e-12, "0.05 pA is no longer under 5% of this state: {current:e} A");
    std::fs::remove_dir_all(build).unwrap();
}

// At the fastest input slew the falling input turns the n-channel devices off before the output
// moves, so nearly all that the supply gives inv_4 beyond its load's C VDD^2 charges the cell's
// own output node. That node's capacitance comes from a run of the cell alone, with no load,
// as the charge its supply gives over a settled falling input. A heavy load holds the output
// still while the input moves, so the supply also restores the charge that the gate-drain
// overlap took from the output node, and the falling edge gives that charge back: the written
// rising energy lies above C_out VDD^2 by about the falling energy's magnitude, and their sum
// lies on it.
#[test]
fn rising_energy_of_inv_4_is_its_own_output_charge() {
    let build = folder("hand-energy");
    let pool = pool(&build, 2);
    let mut setup = setup(&fixture());
    let fastest = setup.slews[0];
    setup.slews = vec![fastest];
    let arc = setup.cell.arcs[0].clone();
    let loads = geometric_index(&geometric_points(0.5e-15, 0.3e-12, 8).unwrap()).unwrap();
    let group = pool
        .run(vec![("load groups".to_string(), |session: &mut Session| load_groups(session, &setup, &arc, &[], &loads))])
        .pop()
        .unwrap()
        .unwrap()
        .pop()
        .unwrap();
    let heavy = *group.loads.last().unwrap();

    // the written library of one slew and the heaviest group
    type Job<'a> = Box<dyn FnOnce(&mut Session) -> fatgate::Result<Vec<Vec<Point>>> + Send + 'a>;
    let tasks: Vec<(String, Job)> = [Edge::Rise, Edge::Fall]
        .into_iter()
        .map(|edge| {
            let (setup, arc, group) = (&setup, &arc, &group);
            let job: Job = Box::new(move |session: &mut Session| {
                let quiescent = table_quiescent(session, setup, arc, &[], group)?;
                table_rows(session, setup, arc, &[], edge, &[fastest], group, 1.0, Ending::Settled, Some(&quiescent))
            });
            (format!("{} input", edge.name()), job)
        })
        .collect();
    let mut rows: Vec<Vec<Vec<Point>>> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    let (falling_output, rising_output) = (rows.remove(0), rows.remove(0));
    let capacitance = pool.run(vec![("capacitance".to_string(), |session: &mut Session| input_capacitance(session, &setup, "A", &[]))]).pop().unwrap().unwrap();
    let states = pool.run(vec![("leakage".to_string(), |session: &mut Session| leakage(session, &setup))]).pop().unwrap().unwrap();
    let model = CellModel {
        cell: setup.cell.clone(),
        corner: setup.corner.clone(),
        slews: setup.slews.clone(),
        loads: group.loads.clone(),
        limit: LoadLimit { load: heavy, fastest_slew: fastest },
        limited_by: "A".to_string(),
        groups: vec![group.clone()],
        arcs: arc_models(&arc, vec![(rising_output, falling_output)]).unwrap(),
        capacitance: vec![("A", capacitance)],
        leakage: states,
        holding: Vec::new(),
        transients: 2,
        table_seconds: 0.0,
    };
    let header = read_header(&common::kit().tt_liberty()).unwrap();
    let library = writer::Library {
        name: writer::library_name("tt_svt_b00").unwrap(),
        header,
        commit: writer::Commit::Unknown,
        cells: vec![assemble::cell(&model, 3.75).unwrap()],
    };
    let text = writer::write(&library).unwrap();
    let read = parse(&text, "hand.lib").unwrap();
    let power = read.find("cell", None).unwrap().find("pin", Some("Y")).unwrap().find("internal_power", None).unwrap();
    let written = |name: &str| table(power.find(name, None).unwrap()).unwrap().at(fastest / 1e-9, heavy / 1e-12).unwrap() * 1e-12;
    let (rise, fall) = (written("rise_power"), written("fall_power"));

    // the cell alone, written here, with its supply charge over a falling input
    let end = 20.3e-12 + fastest / 0.6;
    let mut instance = String::from("x1");
    for port in inverter().ports {
        instance.push(' ');
        instance.push_str(&match port.as_str() {
            "VPWR" | "VPB" => "vdd".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            other => other.to_ascii_lowercase(),
        });
    }
    let alone = deck(
        "inv_4 alone, falling input",
        &preamble(),
        &format!(
            ".include \"{}\"\n.option klu reltol=1e-4 method=gear\nvdd vdd 0 {VDD}\nva a 0 pwl(0 {VDD} 20.3p {VDD} {end:e} 0 1 0)\n{instance} {INV_4}\n",
            fixture().display()
        ),
    );
    let (time, drawn) = pool
        .run(vec![("inv_4 alone".to_string(), move |session: &mut Session| {
            session.load(alone);
            session.command("tran 0.1p 1n 0 0.1p");
            let vectors = session.take(&["time", "i(vdd)", "v(y)"])?;
            let settled = *vectors.get("v(y)")?.last().unwrap();
            assert!((settled - VDD).abs() < 1e-4, "the output stands at {settled} V after 1 ns");
            let drawn: Vec<f64> = vectors.get("i(vdd)")?.iter().map(|amps| -amps).collect();
            Ok((vectors.get("time")?.to_vec(), drawn))
        })])
        .pop()
        .unwrap()
        .unwrap();
    let own = charge(&time, &drawn, time[0], time[time.len() - 1]).unwrap() / VDD;
    let hand = own * VDD * VDD;
    println!(
        "inv_4 at {:.1} ps and {:.1} fF: written rise_power {:.4} fJ, fall_power {:.4} fJ; output node alone {:.4} fF, C VDD^2 {:.4} fJ ({:+.1}%, with the fall {:+.2}%)",
        fastest * 1e12,
        heavy * 1e15,
        rise * 1e15,
        fall * 1e15,
        own * 1e15,
        hand * 1e15,
        100.0 * (rise / hand - 1.0),
        100.0 * ((rise + fall) / hand - 1.0)
    );
    assert!(relative(rise, hand) < 0.25, "written rising-output energy {rise:e} J against {hand:e} J");
    assert!(relative(rise + fall, hand) < 0.03, "written rise and fall {:e} J against {hand:e} J", rise + fall);

    // the bound tells the rising energy from half and twice itself and from the falling one
    assert!(relative(2.0 * rise, hand) > 0.25 && relative(rise / 2.0, hand) > 0.25);
    assert!(relative(fall, hand) > 0.25, "falling-output energy {fall:e} J");
    std::fs::remove_dir_all(build).unwrap();
}
