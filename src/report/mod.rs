use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use crate::build::BiasRow;
use crate::cell::bench::{Delays, edge_error};
use crate::cell::characterise::Capacitance;
use crate::device::pair::{PairFit, percent, threshold_change_mv};
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::ladder::{LADDER, Steps, shifts};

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

pub fn run_line(root: &Path, command: &str) -> Result<String> {
    let commit = command_line("git", &["rev-parse", "--short=12", "HEAD"], root)?;
    let changes = command_line("git", &["status", "--porcelain", "--untracked-files=no"], root)?;
    let date = command_line("date", &["-u", "+%Y-%m-%d %H:%M UTC"], root)?;
    let state = if changes.is_empty() { String::new() } else { " with uncommitted changes".to_string() };
    Ok(format!("Made by `{command}` at commit {commit}{state} on {date}."))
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

pub fn fits(run: &str, fits: &[PairFit], steps: Steps, bench: &[(String, Delays)]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Fitted flavours and the inv_4 bench\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "Each fit shifts the reference device's VTH0 by an added `dvt` until its Ion and Ioff match the target device, \
         minimising the larger of the two logarithmic errors, as in the study's section 3. \
         The shift that matches Ion alone is given beside it. Currents are taken at 25 C and 1.8 V, Ioff at the drain terminal.\n"
    )
    .expect("string");

    writeln!(text, "| reference | target | W/L (um) | dvt (mV) | change of abs(Vth) (mV) | Ion error | Ioff error | Ion-only dvt (mV) | Ioff error at Ion-only dvt |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|---|").expect("string");
    for fit in fits {
        writeln!(
            text,
            "| {} | {} | {}/{} | {:.1} | {:+.1} | {}% | {}% | {:.1} | {}% |",
            fit.pair.reference,
            fit.pair.target,
            fit.pair.width,
            fit.pair.length,
            fit.study * 1e3,
            fit.study_change_mv()?,
            signed(percent(fit.at_study.on, fit.target.on)),
            signed(percent(fit.at_study.off, fit.target.off)),
            fit.ion_only * 1e3,
            signed(percent(fit.at_ion_only.off, fit.target.off))
        )
        .expect("string");
    }
    writeln!(text).expect("string");
    writeln!(text, "\n## Ladder\n").expect("string");
    writeln!(
        text,
        "The rungs are equal steps of half the fitted shifts, relative to the devices of the shipped cell. \
         Delays are the 50% delays of sky130_fd_sc_hd__inv_4 (extracted netlist) driving 5 fF from a straight ramp of 53.1 ps (20 to 80%).\n"
    )
    .expect("string");
    writeln!(text, "| flavour | n dvt (mV) | p dvt (mV) | n change of abs(Vth) (mV) | p change of abs(Vth) (mV) | rise (ps) | fall (ps) | mean (ps) |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|").expect("string");
    for flavour in LADDER {
        let shift = shifts(flavour, steps);
        let delay = delays(bench, flavour.name())?;
        writeln!(
            text,
            "| {} | {:.1} | {:.1} | {:+.1} | {:+.1} | {} | {} | {} |",
            flavour.name().to_uppercase(),
            shift.n * 1e3,
            shift.p * 1e3,
            threshold_change_mv("sky130_fd_pr__nfet_01v8", shift.n)?,
            threshold_change_mv("sky130_fd_pr__pfet_01v8_hvt", shift.p)?,
            picoseconds(delay.rise),
            picoseconds(delay.fall),
            picoseconds(delay.mean())
        )
        .expect("string");
    }

    writeln!(text, "\n## Fitted steps against real devices\n").expect("string");
    writeln!(
        text,
        "Each fitted step in inv_4 is set against the same cell with the real device in its place. Each edge is judged on its own, \
         because their mean can agree while one edge misses.\n"
    )
    .expect("string");
    writeln!(text, "| fitted | real counterpart | rise (ps) | real rise (ps) | rise error | fall (ps) | real fall (ps) | fall error |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|").expect("string");
    for (fitted, real, description) in [
        ("n_step", "real_n", "nfet_01v8_lvt in place of nfet_01v8"),
        ("p_step", "real_p", "pfet_01v8 in place of pfet_01v8_hvt"),
        ("lvt", "real_lvt", "both"),
    ] {
        let model = delays(bench, fitted)?;
        let counterpart = delays(bench, real)?;
        let (rise_pct, rise_s) = edge_error(model.rise, counterpart.rise);
        let (fall_pct, fall_s) = edge_error(model.fall, counterpart.fall);
        writeln!(
            text,
            "| {} | {} | {} | {} | {}% ({:+.2} ps) | {} | {} | {}% ({:+.2} ps) |",
            fitted.replace('_', " "),
            description,
            picoseconds(model.rise),
            picoseconds(counterpart.rise),
            signed(rise_pct),
            rise_s * 1e12,
            picoseconds(model.fall),
            picoseconds(counterpart.fall),
            signed(fall_pct),
            fall_s * 1e12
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
