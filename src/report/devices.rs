use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::device::sweep::{Swept, short_name, table_name};
use crate::error::{Result, error};
use crate::fail;
use crate::spice::cache::digest;
use crate::spice::pool::Usage;
use crate::verify::tables::CSV_HEADER;

#[derive(Debug, Clone, PartialEq)]
pub struct Playback {
    pub points: usize,
    pub tables: usize,
    pub worst_pct: f64,
    pub worst_place: String,
    pub figures_compared: usize,
    pub misses: Vec<String>,
}

fn bias_list(biases: &[u32]) -> String {
    let words: Vec<String> = biases.iter().map(|bias| format!("{bias}%")).collect();
    match words.as_slice() {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

// the result file of verify devices, summed up where it covered exactly these tables as they are now
pub fn playback(folder: &Path, path: &Path, swept: &[Swept]) -> Result<Option<Playback>> {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(cause) if cause.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(cause) => fail!("{}: cannot read: {cause}", path.display()),
    };
    let mut digests: BTreeMap<String, String> = BTreeMap::new();
    for row in swept {
        let name = table_name(&row.size, row.bias_pct)?;
        let bytes = std::fs::read(folder.join(&name)).map_err(|cause| error(format!("{}: cannot read: {cause}", folder.join(&name).display())))?;
        digests.insert(name, digest(&bytes));
    }
    summary(&text, &path.display().to_string(), &digests)
}

pub fn summary(text: &str, origin: &str, digests: &BTreeMap<String, String>) -> Result<Option<Playback>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == CSV_HEADER.trim_end() => {}
        _ => fail!("{origin}:1: the header of verify devices' results was expected"),
    }
    let mut covered: BTreeMap<&str, &str> = BTreeMap::new();
    let mut playback = Playback { points: 0, tables: 0, worst_pct: 0.0, worst_place: String::new(), figures_compared: 0, misses: Vec::new() };
    let mut worst: Option<f64> = None;
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let [_, _, _, _, table, sha256, name, vgs, vds, _, _, error_pct, _, verdict] = fields[..] else {
            fail!("{origin}:{}: {} fields, 14 expected", index + 1, fields.len());
        };
        if covered.insert(table, sha256).is_some_and(|earlier| earlier != sha256) {
            fail!("{origin}:{}: table {table} is named with two digests", index + 1);
        }
        if verdict == "miss" {
            playback.misses.push(format!("{name} of {table}"));
        } else if verdict != "pass" {
            fail!("{origin}:{}: verdict \"{verdict}\"", index + 1);
        }
        if vgs.is_empty() {
            playback.figures_compared += 1;
            continue;
        }
        playback.points += 1;
        let Ok(error) = error_pct.parse::<f64>() else {
            continue;
        };
        if worst.is_none_or(|known| error.abs() > known.abs()) {
            worst = Some(error);
            playback.worst_place = format!("{table}, point {name} (Vgs {vgs} V, Vds {vds} V)");
        }
    }
    let same = covered.len() == digests.len() && digests.iter().all(|(table, sha256)| covered.get(table.as_str()) == Some(&sha256.as_str()));
    let Some(worst) = worst.filter(|_| same) else {
        return Ok(None);
    };
    playback.tables = covered.len();
    playback.worst_pct = worst;
    Ok(Some(playback))
}

pub fn report(run: &str, swept: &[Swept], playback: Option<&Playback>) -> Result<String> {
    if swept.is_empty() {
        fail!("no device was swept, so there is no device report");
    }
    let mut text = String::new();
    writeln!(text, "# Device tables\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "Each table holds the drain current of one kit device at one width, drawn length and gate-length bias, over Vgs and Vds from 0 to VDD in 10 mV steps with VDD included, \
         at Vbs = 0 and 25 C. The 1.8 V devices run at 1.8 V and the thick-oxide pair at 3.3 V. \
         The devices of one supply share one circuit, and each bias is set by `alterparam` and `reset` before one nested `.dc`. \
         The tables themselves are written to `build/devices/` and are not committed.\n"
    )
    .expect("string");
    writeln!(
        text,
        "Ion is abs(Id) at abs(Vgs) = abs(Vds) = VDD. Ioff is abs(Id) at the drain terminal with Vgs = 0 and abs(Vds) = VDD, taken at gmin 1e-15 and held within 1% or 0.05 pA of a run at 1e-16. \
         abs(Vth) is the constant-current threshold at 100 nA x W / L with the biased L, taken from the table's Vgs column at abs(Vds) = VDD, log-linear between points, by the ladder's code. \
         BSIM4 vth is the model's own `vth` of the instance at Vgs = 0 and abs(Vds) = VDD, given beside it as a second figure. \
         The bin is the model bin ngspice chose at the biased length, which the run read back from each instance with `showmod` and found equal to the bin taken from the combined model file.\n"
    )
    .expect("string");

    // figures by device
    let mut devices: Vec<&str> = Vec::new();
    for row in swept {
        if !devices.contains(&row.size.device.as_str()) {
            devices.push(&row.size.device);
        }
    }
    for device in &devices {
        let rows: Vec<&Swept> = swept.iter().filter(|row| row.size.device == *device).collect();
        writeln!(text, "## {} at {} V\n", short_name(device)?, rows[0].vdd).expect("string");
        writeln!(text, "| W (um) | L (um) | bias | biased L (um) | Ion (uA) | Ioff (pA) | abs(Vth) (mV) | BSIM4 vth (mV) | bin | crossing |").expect("string");
        writeln!(text, "|---|---|---|---|---|---|---|---|---|---|").expect("string");
        for row in rows {
            writeln!(
                text,
                "| {:.2} | {:.2} | {}% | {:.4} | {:.2} | {:.4} | {:.1} | {:.1} | {} | {} |",
                row.size.width_um,
                row.size.length_um,
                row.bias_pct,
                row.biased_length_um(),
                row.ion * 1e6,
                row.ioff * 1e12,
                row.vth * 1e3,
                row.vth_bsim * 1e3,
                row.bin.index,
                if row.crossing() { format!("from {}", row.drawn_bin.index) } else { "no".to_string() }
            )
            .expect("string");
        }
        writeln!(text).expect("string");
    }

    // crossings
    writeln!(text, "## Bin crossings\n").expect("string");
    writeln!(
        text,
        "ngspice takes a size within 1 nm of a bin's limit as inside that bin, and of several bins that hold a size it takes the last one in the model file, which in this kit is the one with the shorter and narrower range. \
         A drawn length that lies on a bin edge therefore sits in the shorter bin and crosses into the next at any bias, although the two bins give the same current at the edge itself. \
         A biased length less than 1 nm past an edge stays in the drawn bin.\n"
    )
    .expect("string");
    writeln!(text, "| device | W (um) | L (um) | drawn bin | biases that cross | bin at those biases |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|").expect("string");
    let mut crossings = 0;
    let mut seen: Vec<(String, u64, u64)> = Vec::new();
    for row in swept {
        let key = (row.size.device.clone(), (row.size.width_um * 1e3).round() as u64, (row.size.length_um * 1e3).round() as u64);
        if seen.contains(&key) {
            continue;
        }
        seen.push(key);
        let same: Vec<&Swept> = swept
            .iter()
            .filter(|other| other.size == row.size && other.crossing())
            .collect();
        if same.is_empty() {
            continue;
        }
        crossings += same.len();
        let biases: Vec<u32> = same.iter().map(|other| other.bias_pct).collect();
        let mut landed: Vec<String> = same.iter().map(|other| other.bin.index.to_string()).collect();
        landed.dedup();
        writeln!(
            text,
            "| {} | {:.2} | {:.2} | {} | {} | {} |",
            short_name(&row.size.device)?,
            row.size.width_um,
            row.size.length_um,
            row.drawn_bin.index,
            bias_list(&biases),
            landed.join(", ")
        )
        .expect("string");
    }
    writeln!(text, "\n{crossings} of {} tables lie in another bin than their drawn length.\n", swept.len()).expect("string");

    // playback
    writeln!(text, "## Playback\n").expect("string");
    match playback {
        Some(playback) => {
            writeln!(
                text,
                "`fatgate verify devices` compared {} interpolated currents at fixed off-grid points of these {} tables with direct operating points of the ngspice binary. \
                 The worst error was {:+.3}% at {}, against a limit of 5%. It also compared {} figures and bins with its own runs{}.",
                playback.points,
                playback.tables,
                playback.worst_pct,
                playback.worst_place,
                playback.figures_compared,
                if playback.misses.is_empty() { ", and none missed".to_string() } else { format!(", and these missed: {}", playback.misses.join("; ")) }
            )
            .expect("string");
        }
        None => writeln!(text, "The playback of `fatgate verify devices` has not been run on these tables.").expect("string"),
    }
    Ok(text)
}

pub struct Bench<'a> {
    pub swept: &'a [Swept],
    pub usage: &'a Usage,
    pub wall_seconds: f64,
    pub jobs: usize,
    pub cores: usize,
}

pub fn throughput(run: &str, bench: &Bench) -> Result<String> {
    let usage = bench.usage;
    if !(bench.wall_seconds > 0.0) || usage.simulations == 0 {
        fail!("the device sweep ran no simulation, so it has no throughput");
    }
    if usage.cached > 0 {
        fail!("{} of the device sweep's results came from the cache, so its time is not a benchmark", usage.cached);
    }
    let points: usize = bench.swept.iter().map(|row| row.table.points * row.table.points).sum();
    let inside = usage.load_time.as_secs_f64() + usage.command_time.as_secs_f64();
    let available = bench.wall_seconds * bench.jobs as f64;
    let mut text = String::new();
    writeln!(text, "# Device sweep throughput\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "The benchmark runs the full device sample afresh, without the cache. \
         Time inside ngspice is the summed time of the circuit loads and of the commands (sweeps, operating points and `showmod`), as the parent measures each call. \
         Transfer time is the summed time of sending the vectors back from the workers. \
         The share is the time inside ngspice over the wall time times the worker processes.\n"
    )
    .expect("string");
    writeln!(text, "| figure | value |").expect("string");
    writeln!(text, "|---|---|").expect("string");
    for (figure, value) in [
        ("worker processes (`--jobs`)", bench.jobs.to_string()),
        ("cores the machine reports", bench.cores.to_string()),
        ("tables", bench.swept.len().to_string()),
        ("table points", points.to_string()),
        ("circuit loads", usage.loads.to_string()),
        ("summed load time (s)", format!("{:.1}", usage.load_time.as_secs_f64())),
        ("summed command time (s)", format!("{:.1}", usage.command_time.as_secs_f64())),
        ("summed transfer time (s)", format!("{:.1}", usage.take_time.as_secs_f64())),
        ("wall time of the sweep (s)", format!("{:.1}", bench.wall_seconds)),
        ("points a second", format!("{:.0}", points as f64 / bench.wall_seconds)),
        ("share of wall time inside ngspice", format!("{:.1}%", 100.0 * inside / available)),
    ] {
        writeln!(text, "| {figure} | {value} |").expect("string");
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use std::time::Duration;

    use super::*;
    use crate::device::sweep::tests::swept;

    #[test]
    fn report_gives_figures_crossings_and_playback() {
        let rows = [
            swept("sky130_fd_pr__nfet_01v8", 0.17, 0, (40, 40)),
            swept("sky130_fd_pr__nfet_01v8", 0.17, 8, (39, 40)),
            swept("sky130_fd_pr__nfet_01v8", 0.17, 10, (39, 40)),
        ];
        let text = report("Made by a test.", &rows, None).unwrap();
        assert!(text.contains("## nfet_01v8 at 0.01 V\n"), "{text}");
        assert!(text.contains("| 1.00 | 0.17 | 8% | 0.1836 | 300.00 | 2.0000 | 599.5 | 770.7 | 39 | from 40 |"), "{text}");
        assert!(text.contains("| 1.00 | 0.17 | 0% | 0.1700 | 300.00 | 2.0000 | 599.5 | 770.7 | 40 | no |"), "{text}");
        assert!(text.contains("| nfet_01v8 | 1.00 | 0.17 | 40 | 8% and 10% | 39 |"), "{text}");
        assert!(text.contains("2 of 3 tables lie in another bin"), "{text}");
        assert!(text.contains("has not been run on these tables"), "{text}");

        let playback = Playback { points: 18, tables: 3, worst_pct: -0.412, worst_place: "nfet_01v8_w1.00_l0.17_b08.csv near threshold".into(), figures_compared: 15, misses: Vec::new() };
        let text = report("Made by a test.", &rows, Some(&playback)).unwrap();
        assert!(text.contains("compared 18 interpolated currents at fixed off-grid points of these 3 tables"), "{text}");
        assert!(text.contains("The worst error was -0.412% at nfet_01v8_w1.00_l0.17_b08.csv near threshold"), "{text}");
        assert!(report("Made by a test.", &[], None).is_err());
    }

    fn results(rows: &[&str]) -> String {
        let mut text = CSV_HEADER.to_string();
        for row in rows {
            text.push_str(row);
            text.push('\n');
        }
        text
    }

    const MIDDLE: &str = "sky130_fd_pr__nfet_01v8,1,0.17,8,a.csv,aa,middle,1.2037,0.9062,1e-4,1e-4,-0.0100,,pass";
    const LAST: &str = "sky130_fd_pr__nfet_01v8,1,0.17,8,a.csv,aa,last,1.7937,1.7962,4e-4,4e-4,0.0300,,pass";
    const OTHER: &str = "sky130_fd_pr__pfet_01v8,1,0.15,0,b.csv,bb,threshold,-0.5937,-0.9062,-5e-7,-5e-7,-0.0200,,pass";
    const FIGURE: &str = "sky130_fd_pr__pfet_01v8,1,0.15,0,b.csv,bb,vth,,,0.5,0.5,,0.0100,pass";

    fn digests(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
        pairs.iter().map(|(table, sha256)| (table.to_string(), sha256.to_string())).collect()
    }

    #[test]
    fn playback_summary_takes_the_worst_in_both_orders() {
        let both = digests(&[("a.csv", "aa"), ("b.csv", "bb")]);
        for rows in [[MIDDLE, LAST, OTHER, FIGURE], [FIGURE, OTHER, LAST, MIDDLE]] {
            let found = summary(&results(&rows), "devices.csv", &both).unwrap().unwrap();
            assert_eq!((found.points, found.tables, found.figures_compared), (3, 2, 1));
            assert_eq!(found.worst_pct, 0.03);
            assert_eq!(found.worst_place, "a.csv, point last (Vgs 1.7937 V, Vds 1.7962 V)");
            assert!(found.misses.is_empty());
        }
        let missed = summary(&results(&[MIDDLE, &OTHER.replace(",pass", ",miss")]), "devices.csv", &both).unwrap().unwrap();
        assert_eq!(missed.misses, ["threshold of b.csv"]);
    }

    #[test]
    fn playback_of_other_tables_is_not_summed() {
        let rows = results(&[MIDDLE, OTHER]);
        assert!(summary(&rows, "devices.csv", &digests(&[("a.csv", "aa"), ("b.csv", "changed")])).unwrap().is_none());
        assert!(summary(&rows, "devices.csv", &digests(&[("a.csv", "aa")])).unwrap().is_none());
        assert!(summary(&rows, "devices.csv", &digests(&[("a.csv", "aa"), ("b.csv", "bb"), ("c.csv", "cc")])).unwrap().is_none());
        assert!(summary(&results(&[FIGURE]), "devices.csv", &digests(&[("b.csv", "bb")])).unwrap().is_none());
    }

    #[test]
    fn garbled_playback_results_fail() {
        let both = digests(&[("a.csv", "aa"), ("b.csv", "bb")]);
        assert!(summary("device,table\n", "devices.csv", &both).unwrap_err().0.contains("header"));
        assert!(summary("", "devices.csv", &both).is_err());
        assert!(summary(&results(&["a,b,c"]), "devices.csv", &both).unwrap_err().0.contains("3 fields, 14 expected"));
        assert!(summary(&results(&[&MIDDLE.replace(",pass", ",maybe")]), "devices.csv", &both).unwrap_err().0.contains("verdict"));
        assert!(summary(&results(&[MIDDLE, &LAST.replace(",aa,", ",ab,")]), "devices.csv", &both).unwrap_err().0.contains("two digests"));
    }

    #[test]
    fn bias_lists_read_as_prose() {
        assert_eq!(bias_list(&[10]), "10%");
        assert_eq!(bias_list(&[8, 10]), "8% and 10%");
        assert_eq!(bias_list(&[4, 6, 8, 10]), "4%, 6%, 8% and 10%");
    }

    #[test]
    fn throughput_by_hand() {
        let rows = [swept("sky130_fd_pr__nfet_01v8", 0.15, 0, (40, 40)), swept("sky130_fd_pr__pfet_01v8", 0.15, 0, (40, 40))];
        let usage = Usage { simulations: 6, loads: 2, load_time: Duration::from_millis(500), command_time: Duration::from_millis(3500), take_time: Duration::from_secs(1), ..Usage::default() };
        let bench = Bench { swept: &rows, usage: &usage, wall_seconds: 2.5, jobs: 2, cores: 8 };
        let text = throughput("Made by a test.", &bench).unwrap();

        // 8 points in 2.5 s, and 4 s inside ngspice of 2 x 2.5 s
        assert!(text.contains("| table points | 8 |"), "{text}");
        assert!(text.contains("| points a second | 3 |"), "{text}");
        assert!(text.contains("| share of wall time inside ngspice | 80.0% |"), "{text}");
        assert!(text.contains("| cores the machine reports | 8 |"), "{text}");

        let cached = Usage { cached: 1, ..usage };
        assert!(throughput("t", &Bench { usage: &cached, ..bench }).unwrap_err().0.contains("came from the cache"));
        let idle = Usage::default();
        assert!(throughput("t", &Bench { usage: &idle, ..bench }).unwrap_err().0.contains("ran no simulation"));
    }
}
