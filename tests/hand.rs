mod common;

use std::path::Path;

use fatgate::cell::characterise::{Capacitance, input_capacitance, leakage};
use fatgate::kit::models::{assignment, find_subckt, statements};
use fatgate::kit::netlist::{Element, Netlist, length_um, read_subckt, spice_number};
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
