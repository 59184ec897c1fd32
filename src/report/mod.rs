pub mod consistency;
pub mod devices;
pub mod histograms;
pub mod leakage;
pub mod matrix;

use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use crate::build::BiasRow;
use crate::cell::bench::{Delays, edge_error, fit_name};
use crate::cell::characterise::{Capacitance, CellModel};
use crate::device::pair::{PairFit, percent};
use crate::device::rungs::Survey;
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::ladder::{BIASES, CHANNELS, Channel, Flavour, LADDER, Ladder};
use crate::liberty::writer::Commit;
use crate::spice::pool::Usage;

fn command_line(program: &str, arguments: &[&str], root: &Path) -> Result<String> {
    let output = Command::new(program)
        .args(arguments)
        .current_dir(root)
        .output()
        .map_err(|cause| error(format!("cannot run {program}: {cause}")))?;
    if !output.status.success() {
        fail!("{program} {} failed: {}", arguments.join(" "), String::from_utf8_lossy(&output.stderr));
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

// a tree without git history still builds, and its run line says that the commit is unknown
pub fn run_line(root: &Path, command: &str) -> Result<String> {
    let commit = Commit::of(root);
    let date = command_line("date", &["-u", "+%Y-%m-%d %H:%M UTC"], root)?;
    Ok(format!("Made by `{command}` at {commit} on {date}."))
}

fn picoseconds(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

fn signed(value: f64) -> String {
    format!("{value:+.1}")
}

fn delays<'a>(bench: &'a [(String, Delays)], name: &str) -> Result<&'a Delays> {
    match bench.iter().find(|(variant, _)| variant == name) {
        Some((_, delays)) => Ok(delays),
        None => fail!("the bench has no variant {name}"),
    }
}

fn millivolts(volts: f64) -> String {
    format!("{:.1}", volts * 1e3)
}

fn edge(value: f64, reference: f64) -> String {
    let (pct, seconds) = edge_error(value, reference);
    format!("{}% ({:+.2} ps)", signed(pct), seconds * 1e12)
}

fn fit_edges(bench: &[(String, Delays)], channel: Channel, fit: &str, bias_pct: u32) -> Result<(Delays, Delays)> {
    Ok((*delays(bench, &fit_name(channel, fit, bias_pct))?, *delays(bench, &fit_name(channel, "real", bias_pct))?))
}

pub fn fits(run: &str, fits: &[PairFit], bench: &[(String, Delays)]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Fitted steps\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "Each pair shifts the reference device through its fatgate_ copy until its Ion and Ioff match the target device. \
         The study's fit, after its section 3, moves VTH0 alone by `dvt` and minimises the larger of the two logarithmic errors. \
         The proof's fit adds `mu`, a factor on the mobility (`mulu0`), and solves both errors to under 0.1% by Newton iteration. \
         The shift that matches Ion alone is given beside them. \
         Currents are taken at 25 C and 1.8 V, Ioff at the drain terminal with the gate at its source's rail, \
         and abs(Vth) by the constant-current method at 100 nA x W/L with abs(Vds) = 1.8 V.\n"
    )
    .expect("string");
    writeln!(
        text,
        "Edges are the 50% delays of sky130_fd_sc_hd__inv_4 (extracted netlist) driving 5 fF from a straight ramp of 53.1 ps (20 to 80%). \
         For the n-channel pair the fitted device replaces nfet_01v8 and the counterpart is the cell with nfet_01v8_lvt. \
         For the p-channel pair the fitted device replaces pfet_01v8_hvt and the counterpart is the shipped cell. \
         `fatgate verify fits` judges the proof's fit against 5% on both currents and 5% or 2 ps on each edge. The study's fit is reported, not judged.\n"
    )
    .expect("string");

    writeln!(text, "| reference | target | W/L (um) | fit | dvt (mV) | mu | Ion error | Ioff error | abs(Vth) (mV) | abs(Vth) against the target (mV) | rise error | fall error |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|").expect("string");
    for fit in fits {
        let channel = Channel::of_device(&fit.pair.reference)?;
        let geometry = format!("{}/{}", fit.pair.width, fit.pair.length);
        let (real_rise, real_fall) = {
            let real = delays(bench, &fit_name(channel, "real", 0))?;
            (real.rise, real.fall)
        };
        writeln!(
            text,
            "| {} | {} | {geometry} | target | | | {:.2} uA | {:.4} pA | {} | | {} ps | {} ps |",
            fit.pair.reference,
            fit.pair.target,
            fit.target.on * 1e6,
            fit.target.off * 1e12,
            millivolts(fit.target.vth),
            picoseconds(real_rise),
            picoseconds(real_fall)
        )
        .expect("string");
        for (name, label, dvt, mu, figures) in [
            ("proof", "two parameters", fit.proof.dvt, Some(fit.proof.mu), fit.at_proof),
            ("study", "VTH0 alone", fit.study, None, fit.at_study),
        ] {
            let (fitted, real) = fit_edges(bench, channel, name, 0)?;
            writeln!(
                text,
                "| {} | {} | {geometry} | {label} | {:.1} | {} | {}% | {}% | {} | {:+.1} | {} | {} |",
                fit.pair.reference,
                fit.pair.target,
                dvt * 1e3,
                mu.map_or("1".to_string(), |mu| format!("{mu:.4}")),
                signed(percent(figures.on, fit.target.on)),
                signed(percent(figures.off, fit.target.off)),
                millivolts(figures.vth),
                (figures.vth - fit.target.vth) * 1e3,
                edge(fitted.rise, real.rise),
                edge(fitted.fall, real.fall)
            )
            .expect("string");
        }
        writeln!(
            text,
            "| {} | {} | {geometry} | Ion alone | {:.1} | 1 | {}% | {}% | {} | {:+.1} | not run | not run |",
            fit.pair.reference,
            fit.pair.target,
            fit.ion_only * 1e3,
            signed(percent(fit.at_ion_only.on, fit.target.on)),
            signed(percent(fit.at_ion_only.off, fit.target.off)),
            millivolts(fit.at_ion_only.vth),
            (fit.at_ion_only.vth - fit.target.vth) * 1e3
        )
        .expect("string");
    }
    let iterations: Vec<String> = fits.iter().map(|fit| format!("{} in {}", fit.pair.reference, fit.iterations)).collect();
    writeln!(text, "\nThe proof's fit converged for {} iterations.", iterations.join(" and ")).expect("string");

    writeln!(text, "\n## Off-currents\n").expect("string");
    writeln!(
        text,
        "Drain and source currents with the gate at its source's rail, for the target device and both fits. \
         The two fits match the target's drain current at 1.8 V only, so the rows at 0.9 and 0.1 V and the source currents show \
         how far the match reaches. Where drain and source currents differ, the rest flows to the body.\n"
    )
    .expect("string");
    writeln!(text, "| reference | device | abs(Vds) (V) | drain (pA) | source (pA) |").expect("string");
    writeln!(text, "|---|---|---|---|---|").expect("string");
    for fit in fits {
        for (label, rows) in [
            (fit.pair.target.as_str(), &fit.target_leakage),
            ("two-parameter fit", &fit.proof_leakage),
            ("one-parameter fit", &fit.study_leakage),
        ] {
            for row in rows {
                writeln!(text, "| {} | {label} | {} | {:.4} | {:.4} |", fit.pair.reference, row.vds, row.drain * 1e12, row.source * 1e12).expect("string");
            }
        }
    }

    writeln!(text, "\n## The proof's fit under bias\n").expect("string");
    writeln!(
        text,
        "The fitted (`dvt`, `mu`) is kept, and both the fitted and the target device are lengthened by the bias. \
         The fit is made at the drawn length only, so these rows show how far it holds at other lengths.\n"
    )
    .expect("string");
    writeln!(text, "| reference | bias | Ion error | Ioff error | abs(Vth) against the target (mV) | rise error | fall error |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|").expect("string");
    for fit in fits {
        let channel = Channel::of_device(&fit.pair.reference)?;
        for row in &fit.biased {
            let (fitted, real) = fit_edges(bench, channel, "proof", row.bias_pct)?;
            writeln!(
                text,
                "| {} | {}% | {}% | {}% | {:+.1} | {} | {} |",
                fit.pair.reference,
                row.bias_pct,
                signed(percent(row.fitted.on, row.target.on)),
                signed(percent(row.fitted.off, row.target.off)),
                (row.fitted.vth - row.target.vth) * 1e3,
                edge(fitted.rise, real.rise),
                edge(fitted.fall, real.fall)
            )
            .expect("string");
        }
    }
    Ok(text)
}

fn surveyed<'a>(survey: &'a [Survey], flavour: Flavour, channel: Channel, width: f64, bias_pct: u32) -> Result<&'a Survey> {
    match survey.iter().find(|row| row.flavour == flavour && row.channel == channel && (row.width_um - width).abs() < 1e-9 && row.bias_pct == bias_pct) {
        Some(row) => Ok(row),
        None => fail!("the survey has no {} {} row at W = {width} um and {bias_pct}%", flavour.name(), channel.name()),
    }
}

fn bias_header(text: &mut String, first: &str) {
    let columns: Vec<String> = BIASES.iter().map(|bias| format!("{bias}%")).collect();
    writeln!(text, "| {first} | {} |", columns.join(" | ")).expect("string");
    writeln!(text, "|---|{}", "---|".repeat(BIASES.len())).expect("string");
}

pub fn ladder(run: &str, ladder: &Ladder, bisections: &[(Flavour, Channel, usize)], survey: &[Survey], bench: &[(String, Delays)]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Flavour ladder\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "SVT is the shipped cell (nfet_01v8 with pfet_01v8_hvt) and LVT is nfet_01v8_lvt with pfet_01v8, each called by its kit name. \
         V_S and V_L are the constant-current thresholds (abs(Id) = 100 nA x W/L at abs(Vds) = 1.8 V) of a channel's SVT and LVT devices \
         at the geometry of inv_4's devices, and D = V_S - V_L. Each synthetic rung is the nearest foundry device with VTH0 shifted by `dvt` alone, \
         solved by bisection until its threshold lies within 0.1 mV of its target, as in the study's section 4.1 and Table 2. \
         The shift stays fixed under bias.\n"
    )
    .expect("string");
    for channel in CHANNELS {
        let svt = ladder.rung(Flavour::Svt, channel);
        let lvt = ladder.rung(Flavour::Lvt, channel);
        writeln!(
            text,
            "The {} channel at W/L {}/{} um has V_S = {} mV, V_L = {} mV and D = {} mV.",
            channel.name(),
            svt.width_um,
            svt.length_um,
            millivolts(svt.reached_v),
            millivolts(lvt.reached_v),
            millivolts(svt.reached_v - lvt.reached_v)
        )
        .expect("string");
    }

    writeln!(text, "\n| flavour | channel | device | dvt (mV) | target abs(Vth) (mV) | reached abs(Vth) (mV) | error (mV) | bisections |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|").expect("string");
    for flavour in LADDER {
        for channel in CHANNELS {
            let rung = ladder.rung(flavour, channel);
            let count = bisections.iter().find(|(of, on, _)| *of == flavour && *on == channel).map_or(String::new(), |(_, _, count)| count.to_string());
            writeln!(
                text,
                "| {} | {} | {} | {:.2} | {:.2} | {:.2} | {:+.3} | {count} |",
                flavour.name().to_uppercase(),
                channel.name(),
                rung.model()?,
                rung.dvt * 1e3,
                rung.target_v * 1e3,
                rung.reached_v * 1e3,
                (rung.reached_v - rung.target_v) * 1e3
            )
            .expect("string");
        }
    }

    writeln!(text, "\n## inv_4\n").expect("string");
    writeln!(text, "50% delays of sky130_fd_sc_hd__inv_4 (extracted netlist) driving 5 fF from a straight ramp of 53.1 ps (20 to 80%), without bias.\n").expect("string");
    writeln!(text, "| flavour | rise (ps) | fall (ps) | mean (ps) |").expect("string");
    writeln!(text, "|---|---|---|---|").expect("string");
    for flavour in LADDER {
        let delay = delays(bench, flavour.name())?;
        writeln!(text, "| {} | {} | {} | {} |", flavour.name().to_uppercase(), picoseconds(delay.rise), picoseconds(delay.fall), picoseconds(delay.mean())).expect("string");
    }

    let mut widths: Vec<(Channel, f64)> = Vec::new();
    for row in survey {
        if !widths.iter().any(|(channel, width)| *channel == row.channel && (width - row.width_um).abs() < 1e-9) {
            widths.push((row.channel, row.width_um));
        }
    }
    widths.sort_by(|a, b| a.0.cmp(&b.0).then(a.1.total_cmp(&b.1)));
    for (channel, width) in &widths {
        let length = ladder.rung(Flavour::Svt, *channel).length_um;
        writeln!(text, "\n## {} channel at W = {width} um\n", channel.name()).expect("string");
        writeln!(text, "Drawn length {length} um, lengthened by the bias in each column. The second table gives each rung's interval to the rung below it in threshold.\n").expect("string");
        for (title, unit) in [("abs(Vth)", "mV"), ("interval", "mV"), ("Ioff", "pA"), ("Ion", "uA")] {
            bias_header(&mut text, &format!("{title} ({unit})"));
            for (index, flavour) in LADDER.into_iter().enumerate() {
                if title == "interval" && index == 0 {
                    continue;
                }
                let mut cells = Vec::new();
                for bias in BIASES {
                    let row = surveyed(survey, flavour, *channel, *width, bias)?;
                    cells.push(match title {
                        "abs(Vth)" => format!("{:.1}", row.vth * 1e3),
                        "interval" => format!("{:.1}", (row.vth - surveyed(survey, LADDER[index - 1], *channel, *width, bias)?.vth) * 1e3),
                        "Ioff" => format!("{:.4}", row.ioff * 1e12),
                        _ => format!("{:.2}", row.ion * 1e6),
                    });
                }
                let label = if title == "interval" { format!("{} to {}", LADDER[index - 1].name().to_uppercase(), flavour.name().to_uppercase()) } else { flavour.name().to_uppercase() };
                writeln!(text, "| {label} | {} |", cells.join(" | ")).expect("string");
            }
            writeln!(text).expect("string");
        }
    }

    // p-channel leakage above SVT and the seam between the device families
    let p_width = ladder.rung(Flavour::Svt, Channel::P).width_um;
    let above: Vec<f64> = [Flavour::Svt, Flavour::Hsvt, Flavour::Hvt, Flavour::Hhvt]
        .iter()
        .map(|flavour| surveyed(survey, *flavour, Channel::P, p_width, 0).map(|row| row.ioff))
        .collect::<Result<Vec<f64>>>()?;
    let (least, most) = above.iter().fold((f64::INFINITY, 0.0f64), |(least, most), value| (least.min(*value), most.max(*value)));
    let svt_biased = surveyed(survey, Flavour::Svt, Channel::P, p_width, 10)?.ioff;
    let conclusion = if most - least < 0.25 * most { ", so a higher p-channel threshold buys little leakage in these cells" } else { "" };
    writeln!(
        text,
        "At W = {p_width} um without bias, the p-channel rungs SVT to HHVT leak between {:.3} and {:.3} pA{conclusion}. \
         At SVT a 10% longer gate leaks {:.3} pA.",
        least * 1e12,
        most * 1e12,
        svt_biased * 1e12
    )
    .expect("string");
    for channel in CHANNELS {
        let width = ladder.rung(Flavour::Svt, channel).width_um;
        let seam = |bias: u32| -> Result<f64> { Ok(surveyed(survey, Flavour::Slvt, channel, width, bias)?.vth - surveyed(survey, Flavour::Lvt, channel, width, bias)?.vth) };
        writeln!(
            text,
            "The {} channel's interval from LVT to SLVT, where the device family changes, is {:.1} mV without bias and {:.1} mV at 10%.",
            channel.name(),
            seam(0)? * 1e3,
            seam(10)? * 1e3
        )
        .expect("string");
    }
    Ok(text)
}

fn change(value: f64, reference: f64) -> String {
    format!("{:+.1}%", percent(value, reference))
}

pub fn bias(run: &str, rows: &[BiasRow]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Gate-length bias on inv_4\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "Every transistor of sky130_fd_sc_hd__inv_4 (extracted netlist) is lengthened by the bias, from its drawn 0.15 um. \
         Delays are 50% delays driving 5 fF from a straight ramp of 53.1 ps (20 to 80%). \
         Input capacitance is the charge drawn from the input source over a full swing divided by VDD, with the output unloaded, \
         at the middle slew of the table index. Changes are against the same flavour without bias.\n"
    )
    .expect("string");
    writeln!(text, "| corner | L (nm) | rise (ps) | fall (ps) | rise change | fall change | rise capacitance (fF) | fall capacitance (fF) | rise capacitance change | fall capacitance change |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|").expect("string");
    let reference = |row: &BiasRow| -> Result<BiasRow> {
        match rows.iter().find(|other| other.corner.flavour == row.corner.flavour && other.corner.bias_pct == 0) {
            Some(found) => Ok(*found),
            None => fail!("no unbiased {} row for {}", row.corner.flavour.name(), row.corner.name()),
        }
    };
    for row in rows {
        let base = reference(row)?;
        writeln!(
            text,
            "| {} | {:.0} | {} | {} | {} | {} | {:.3} | {:.3} | {} | {} |",
            row.corner.name(),
            150.0 * (1.0 + row.corner.bias_pct as f64 / 100.0),
            picoseconds(row.delays.rise),
            picoseconds(row.delays.fall),
            change(row.delays.rise, base.delays.rise),
            change(row.delays.fall, base.delays.fall),
            row.capacitance.rise * 1e15,
            row.capacitance.fall * 1e15,
            change(row.capacitance.rise, base.capacitance.rise),
            change(row.capacitance.fall, base.capacitance.fall)
        )
        .expect("string");
    }
    writeln!(text).expect("string");
    for row in rows.iter().filter(|row| row.corner.bias_pct == 10) {
        let base = reference(row)?;
        let mean = |capacitance: Capacitance| 0.5 * (capacitance.rise + capacitance.fall);
        writeln!(
            text,
            "At {} the 10% bias raises the input capacitance by {:.1}% ({:+.3} fF, mean of both swings) and the mean delay by {:.1}%.",
            row.corner.flavour.name().to_ascii_uppercase(),
            percent(mean(row.capacitance), mean(base.capacitance)),
            (mean(row.capacitance) - mean(base.capacitance)) * 1e15,
            percent(row.delays.mean(), base.delays.mean())
        )
        .expect("string");
    }
    Ok(text)
}

pub fn bench_csv(bench: &[(String, Delays)]) -> String {
    let mut text = String::from("variant,rise_s,fall_s,mean_s\n");
    for (name, delays) in bench {
        writeln!(text, "{name},{:e},{:e},{:e}", delays.rise, delays.fall, delays.mean()).expect("string");
    }
    text
}

pub struct Throughput<'a> {
    pub usage: &'a Usage,
    pub finished: &'a [(String, Usage)],
    pub models: &'a [CellModel],
    pub wall_seconds: f64,
    pub jobs: usize,
    pub cores: usize,
}

// tasks of one cell and corner carry its name as their first word
pub fn cell_usage(finished: &[(String, Usage)], cell: &str, corner: &str) -> Usage {
    let prefix = format!("{cell}/{corner} ");
    let mut sum = Usage::default();
    for (name, usage) in finished {
        if name.starts_with(&prefix) {
            sum.add(usage);
        }
    }
    sum
}

pub fn throughput(run: &str, figures: &Throughput) -> Result<String> {
    let usage = figures.usage;
    let solve = usage.command_time.as_secs_f64();
    if !(solve > 0.0) {
        fail!("no solve time was measured, so the benchmark has no ratio");
    }
    let mut text = String::new();
    writeln!(text, "# Build throughput\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "Solve time is the time spent in ngspice commands (transients, operating points and sweeps), load time the time spent loading circuits and their models, \
         and worker time the time from a session's checkout of a worker to its return. \
         A kept circuit is a load that a worker skipped because it already held the same deck. \
         The ratio is the wall time times the worker processes, divided by the summed solve time.\n"
    )
    .expect("string");
    writeln!(text, "| figure | value |").expect("string");
    writeln!(text, "|---|---|").expect("string");
    let table_transients: usize = figures.models.iter().map(|model| model.transients).sum();
    for (figure, value) in [
        ("worker processes (`--jobs`)", figures.jobs.to_string()),
        ("cores the machine reports", figures.cores.to_string()),
        ("simulations run", usage.simulations.to_string()),
        ("simulations from the cache", usage.cached.to_string()),
        ("table transients", table_transients.to_string()),
        ("circuit loads", usage.loads.to_string()),
        ("kept circuits", usage.kept.to_string()),
        ("summed solve time (s)", format!("{solve:.1}")),
        ("summed load time (s)", format!("{:.1}", usage.load_time.as_secs_f64())),
        ("summed worker time (s)", format!("{:.1}", usage.session_time.as_secs_f64())),
        ("wall time (s)", format!("{:.1}", figures.wall_seconds)),
        ("wall time x workers / solve time", format!("{:.2}", figures.wall_seconds * figures.jobs as f64 / solve)),
    ] {
        writeln!(text, "| {figure} | {value} |").expect("string");
    }
    writeln!(text, "\n| cell | corner | table transients | circuit loads | kept circuits | solve time (s) | worker time (s) |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|").expect("string");
    let mut cells = Usage::default();
    for model in figures.models {
        let sum = cell_usage(figures.finished, model.cell.name, &model.corner);
        cells.add(&sum);
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.1} | {:.1} |",
            model.cell.name,
            model.corner,
            model.transients,
            sum.loads,
            sum.kept,
            sum.command_time.as_secs_f64(),
            sum.session_time.as_secs_f64()
        )
        .expect("string");
    }
    writeln!(
        text,
        "\nThe fits, the ladder, its survey, the bench, the bias study and the device tables took {:.1} s of the {:.1} s of worker time.",
        usage.session_time.as_secs_f64() - cells.session_time.as_secs_f64(),
        usage.session_time.as_secs_f64()
    )
    .expect("string");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::time::Duration;

    fn usage(seconds: u64) -> Usage {
        Usage { loads: 1, session_time: Duration::from_secs(seconds), command_time: Duration::from_secs(seconds), ..Usage::default() }
    }

    #[test]
    fn run_line_outside_git_history_says_the_commit_is_unknown() {
        let folder = std::env::temp_dir().join(format!("fatgate-run-line-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let line = run_line(&folder, "fatgate build --sample ci").unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(line.starts_with("Made by `fatgate build --sample ci` at commit unknown on "), "{line}");
        assert!(line.ends_with(" UTC."), "{line}");
    }

    #[test]
    fn cell_usage_sums_its_own_tasks() {
        let finished = vec![
            ("sky130_fd_sc_hd__inv_4/tt_svt_b00 load index".to_string(), usage(3)),
            ("sky130_fd_sc_hd__inv_4/tt_svt_b00 A rise side 0 slews 0 loads 0".to_string(), usage(5)),
            ("sky130_fd_sc_hd__inv_4/tt_svt_b10 load index".to_string(), usage(7)),
            ("bias study sky130_fd_sc_hd__inv_4 at tt_svt_b00 capacitance".to_string(), usage(11)),
        ];
        let sum = cell_usage(&finished, "sky130_fd_sc_hd__inv_4", "tt_svt_b00");
        assert_eq!(sum.session_time, Duration::from_secs(8));
        assert_eq!(sum.loads, 2);
        assert_eq!(cell_usage(&finished, "sky130_fd_sc_hd__inv_4", "tt_svt_b1").loads, 0);
    }

    #[test]
    fn throughput_needs_a_solve_time() {
        let figures = Throughput { usage: &Usage::default(), finished: &[], models: &[], wall_seconds: 10.0, jobs: 2, cores: 2 };
        assert!(throughput("Made by a test.", &figures).unwrap_err().0.contains("no solve time"));
        let measured = usage(40);
        let figures = Throughput { usage: &measured, finished: &[], models: &[], wall_seconds: 30.0, jobs: 2, cores: 2 };
        let text = throughput("Made by a test.", &figures).unwrap();
        assert!(text.contains("| wall time x workers / solve time | 1.50 |"), "{text}");
    }
}
