use std::path::{Path, PathBuf};
use std::process::Command;

use crate::cell::measure::Edge;
use crate::error::{Result, error};
use crate::fail;
use crate::files::write_whole;

pub const STA: &str = "sta";
pub const SCRIPT: &str = "sta/chain.tcl";
pub const POWER_SCRIPT: &str = "sta/power.tcl";

// the chain's slews start here and follow its own output, to at most this many passes
pub const START_SLEW_PS: f64 = 50.0;
pub const PASSES: usize = 50;

#[derive(Debug, Clone, PartialEq)]
pub struct Inputs {
    pub liberty: PathBuf,
    pub verilog: PathBuf,
    pub spef: PathBuf,
    pub rise_load_ff: f64,
    pub fall_load_ff: f64,
}

fn braced(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    if text.contains(['{', '}']) {
        fail!("{text}: a path with braces cannot be passed to Tcl");
    }
    Ok(format!("{{{text}}}"))
}

pub fn wrapper(inputs: &Inputs, script: &Path) -> Result<String> {
    Ok(format!(
        "set liberty {}\nset verilog {}\nset spef {}\nset rise_load {}\nset fall_load {}\nset start_slew {START_SLEW_PS}\nset passes {PASSES}\nsource {}\n",
        braced(&inputs.liberty)?,
        braced(&inputs.verilog)?,
        braced(&inputs.spef)?,
        inputs.rise_load_ff,
        inputs.fall_load_ff,
        braced(script)?
    ))
}

// one stage of a timed path, in ps and fF
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Hop {
    pub instance: usize,
    pub input_slew: f64,
    pub output: Edge,
    pub delay: f64,
    pub output_slew: f64,
    pub load: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub start: Edge,
    pub hops: Vec<Hop>,
    pub arrival: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timed {
    pub rising: TimedPath,
    pub falling: TimedPath,
    pub passes: usize,
}

impl Timed {
    // a rising and a falling start each take every stage once, so together they make one period
    pub fn period(&self) -> f64 {
        (self.rising.arrival + self.falling.arrival) * 1e-12
    }
}

fn edge(token: &str) -> Option<Edge> {
    match token {
        "^" => Some(Edge::Rise),
        "v" => Some(Edge::Fall),
        _ => None,
    }
}

fn numbers(words: &[&str], line: &str) -> Result<Vec<f64>> {
    words.iter().map(|word| word.parse::<f64>().map_err(|_| error(format!("\"{word}\" is not a number in: {line}")))).collect()
}

// the instance index of a pin such as x4/A0
fn instance(pin: &str) -> Option<usize> {
    pin.strip_prefix('x')?.split_once('/')?.0.parse().ok()
}

pub fn parse_path(block: &str, stages: usize, output: &str) -> Result<TimedPath> {
    let mut start = None;
    let mut hops: Vec<Hop> = Vec::new();
    let mut input_slew: Option<(usize, f64)> = None;
    let mut arrival = None;
    for line in block.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.ends_with(&["data", "arrival", "time"]) && words.len() == 4 {
            arrival = Some(numbers(&words[..1], line)?[0]);
            continue;
        }
        let Some(at) = words.iter().position(|word| edge(word).is_some()) else {
            continue;
        };
        let rest = &words[at + 1..];
        let Some(direction) = edge(words[at]) else { continue };
        match rest {
            ["input", "external", "delay"] => start = Some(direction),
            [_, "(in)"] | [_, "(out)"] => {}
            [pin, cell] if cell.starts_with('(') => {
                let Some(index) = instance(pin) else {
                    fail!("pin {pin} is no stage's in: {line}");
                };
                let values = numbers(&words[..at], line)?;
                if pin.ends_with(&format!("/{output}")) {
                    let [load, slew, delay, _] = values[..] else {
                        fail!("an output pin's row holds {} numbers, 4 were expected: {line}", values.len());
                    };
                    let Some((_, slew_in)) = input_slew.take().filter(|(from, _)| *from == index) else {
                        fail!("stage x{index} has no input row before its output: {line}");
                    };
                    hops.push(Hop { instance: index, input_slew: slew_in, output: direction, delay, output_slew: slew, load });
                } else {
                    let [slew, _, _] = values[..] else {
                        fail!("an input pin's row holds {} numbers, 3 were expected: {line}", values.len());
                    };
                    input_slew = Some((index, slew));
                }
            }
            _ => {}
        }
    }
    let Some(start) = start else {
        fail!("the path has no input external delay row");
    };
    let Some(arrival) = arrival else {
        fail!("the path has no data arrival time");
    };
    if hops.len() != stages {
        fail!("the path passes {} stages, the chain has {stages}", hops.len());
    }
    let mut expected = start;
    for (position, hop) in hops.iter().enumerate() {
        expected = match expected {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        };
        if hop.instance != position || hop.output != expected {
            fail!("stage {position} of the path is x{} with a {} output, x{position} with a {} output was expected", hop.instance, hop.output.name(), expected.name());
        }
    }
    let summed: f64 = hops.iter().map(|hop| hop.delay).sum();
    if (summed - arrival).abs() > 1e-4 * stages as f64 {
        fail!("the stages' delays sum to {summed} ps against an arrival of {arrival} ps");
    }
    Ok(TimedPath { start, hops, arrival })
}

pub fn parse(text: &str, stages: usize, output: &str) -> Result<Timed> {
    refuse_warnings(text)?;
    for wanted in ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."] {
        if !text.lines().any(|line| line.trim() == wanted) {
            fail!("OpenSTA did not report \"{wanted}\", so the SPEF was not read whole");
        }
    }
    let Some(passes) = text.lines().find_map(|line| line.strip_prefix("chain: converged after ")?.strip_suffix(" passes")?.parse::<usize>().ok()) else {
        fail!("the chain's slews did not converge{}", text.lines().rev().find(|line| line.starts_with("chain:")).map(|line| format!(" ({line})")).unwrap_or_default());
    };
    let blocks: Vec<&str> = text.split("Startpoint: ").skip(1).collect();
    let [first, second] = blocks[..] else {
        fail!("OpenSTA reported {} paths, 2 were expected", blocks.len());
    };
    let (one, two) = (parse_path(first, stages, output)?, parse_path(second, stages, output)?);
    let (rising, falling) = match (one.start, two.start) {
        (Edge::Rise, Edge::Fall) => (one, two),
        (Edge::Fall, Edge::Rise) => (two, one),
        _ => fail!("both paths start with a {} edge", one.start.name()),
    };
    Ok(Timed { rising, falling, passes })
}

// the chain's activity for report_power: a clock of the predicted period, the driven and
// output pins switching twice in it and the tied pins held at their level
#[derive(Debug, Clone, PartialEq)]
pub struct Activity {
    pub period_ps: f64,
    pub driven: String,
    pub output: String,
    pub ties: Vec<(String, bool)>,
    pub instance: usize,
}

pub fn power_wrapper(inputs: &Inputs, script: &Path, power_script: &Path, activity: &Activity) -> Result<String> {
    let ties: Vec<String> = activity.ties.iter().map(|(pin, level)| format!("{pin} {}", u8::from(*level))).collect();
    Ok(format!(
        "{}set period {}\nset driven {}\nset output {}\nset ties {{{}}}\nset stage {}\nsource {}\n",
        wrapper(inputs, script)?,
        activity.period_ps,
        activity.driven,
        activity.output,
        ties.join(" "),
        activity.instance,
        braced(power_script)?
    ))
}

// internal, switching, leakage and total power in watts
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Power {
    pub internal: f64,
    pub switching: f64,
    pub leakage: f64,
    pub total: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ChainPower {
    pub design: Power,
    pub stage: Power,
    pub instance: usize,
}

// report_power prints six significant digits, so its parts sum to its total within this
pub const PARTS: f64 = 1e-5;

fn power_row(words: &[&str], line: &str) -> Result<Power> {
    let values = numbers(words, line)?;
    let [internal, switching, leakage, total] = values[..] else {
        fail!("a power row holds {} numbers, 4 were expected: {line}", values.len());
    };
    if values.iter().any(|value| !value.is_finite() || *value < 0.0) || total <= 0.0 {
        fail!("a power row holds a negative or zero power: {line}");
    }
    if (internal + switching + leakage - total).abs() > PARTS * total {
        fail!("internal, switching and leakage power sum to {:e} W against a total of {total:e} W: {line}", internal + switching + leakage);
    }
    Ok(Power { internal, switching, leakage, total })
}

pub fn parse_power(text: &str, instance: usize) -> Result<ChainPower> {
    refuse_warnings(text)?;
    let name = format!("x{instance}");
    let (mut design, mut stage) = (Vec::new(), Vec::new());
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["Total", a, b, c, d, percent] if percent.ends_with('%') => design.push(power_row(&[a, b, c, d], line)?),
            [a, b, c, d, last] if last == name => stage.push(power_row(&[a, b, c, d], line)?),
            _ => {}
        }
    }
    let [design] = design[..] else {
        fail!("report_power printed {} design totals, 1 was expected", design.len());
    };
    let [stage] = stage[..] else {
        fail!("report_power printed {} rows of instance {name}, 1 was expected", stage.len());
    };
    Ok(ChainPower { design, stage, instance })
}

fn refuse_warnings(text: &str) -> Result<()> {
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("warning") || lower.contains("error") {
            fail!("OpenSTA reported: {}", line.trim());
        }
    }
    Ok(())
}

// the power run times the chain again before its report, so its slews are the timing run's
pub fn power(wrapper_path: &Path, inputs: &Inputs, script: &Path, power_script: &Path, activity: &Activity) -> Result<ChainPower> {
    let text = run(wrapper_path, &power_wrapper(inputs, script, power_script, activity)?)?;
    let log = wrapper_path.with_extension("txt");
    parse_power(&text, activity.instance).map_err(|cause| error(format!("{}: {cause}", log.display())))
}

// OpenSTA's output is kept beside its wrapper for whoever reads a failure
fn run(wrapper_path: &Path, wrapper_text: &str) -> Result<String> {
    write_whole(wrapper_path, wrapper_text)?;
    let result = Command::new(STA)
        .arg("-no_init")
        .arg("-exit")
        .arg(wrapper_path)
        .output()
        .map_err(|cause| error(format!("cannot run {STA}: {cause}")))?;
    let text = String::from_utf8_lossy(&result.stdout).into_owned() + &String::from_utf8_lossy(&result.stderr);
    let log = wrapper_path.with_extension("txt");
    write_whole(&log, &text)?;
    if !result.status.success() {
        let tail: Vec<&str> = text.lines().filter(|line| !line.trim().is_empty()).collect();
        fail!("{STA} {} exited with {}: {}", wrapper_path.display(), result.status, tail[tail.len().saturating_sub(3)..].join(" / "));
    }
    Ok(text)
}

pub fn time(wrapper_path: &Path, inputs: &Inputs, script: &Path, stages: usize, output: &str) -> Result<Timed> {
    let text = run(wrapper_path, &wrapper(inputs, script)?)?;
    let log = wrapper_path.with_extension("txt");
    parse(&text, stages, output).map_err(|cause| error(format!("{}: {cause}", log.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    const RISING: &str = "Startpoint: a (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   3.442678  148.478195    0.000000    0.000000 ^ a (in)
             148.478195    0.000000    0.000000 ^ x0/A0 (sky130_fd_sc_hd__mux2i_1)
   3.442621   73.363014   91.610924   91.610924 v x0/Y (sky130_fd_sc_hd__mux2i_1)
              73.363014    0.000000   91.610924 v x1/A0 (sky130_fd_sc_hd__mux2i_1)
   3.442678  148.471313  119.380142  210.991066 ^ x1/Y (sky130_fd_sc_hd__mux2i_1)
             148.471313    0.000000  210.991066 ^ x2/A0 (sky130_fd_sc_hd__mux2i_1)
   3.443000   73.361389   91.609245  302.600311 v x2/Y (sky130_fd_sc_hd__mux2i_1)
              73.361389    0.000000  302.600311 v y (out)
                                     302.600311   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

";

    fn falling() -> String {
        RISING
            .replace("^ input external", "v input external")
            .replace("^ a (in)", "v a (in)")
            .replace("^ x0/A0", "v x0/A0")
            .replace("v x0/Y", "^ x0/Y")
            .replace("v x1/A0", "^ x1/A0")
            .replace("^ x1/Y", "v x1/Y")
            .replace("^ x2/A0", "v x2/A0")
            .replace("v x2/Y", "^ x2/Y")
            .replace("v y (out)", "^ y (out)")
    }

    fn output(first: &str, second: &str) -> String {
        format!(
            "OpenSTA 3.1.0\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n\
             chain: pass 1 input slews 50 50 ps, output slews 148.4 73.3 ps\nchain: converged after 2 passes\n{first}{second}"
        )
    }

    #[test]
    fn both_paths_are_read_in_either_order() {
        for text in [output(RISING, &falling()), output(&falling(), RISING)] {
            let timed = parse(&text, 3, "Y").unwrap();
            assert_eq!(timed.passes, 2);
            assert_eq!(timed.rising.start, Edge::Rise);
            assert_eq!(timed.falling.start, Edge::Fall);
            let hop = timed.rising.hops[1];
            assert_eq!(hop, Hop { instance: 1, input_slew: 73.363014, output: Edge::Rise, delay: 119.380142, output_slew: 148.471313, load: 3.442678 });
            assert_eq!(timed.falling.hops[0].output, Edge::Rise);
            assert!((timed.period() - 605.200622e-12).abs() < 1e-20);
        }
    }

    #[test]
    fn warnings_errors_and_unread_parasitics_fail() {
        let good = output(RISING, &falling());
        for (text, reason) in [
            (format!("Warning 1656: chain.spef line 34, pin n1 not found.\n{good}"), "OpenSTA reported: Warning 1656"),
            (format!("{good}Error: 1670 chain.spef line 20, syntax error\n"), "OpenSTA reported: Error"),
            (good.replace("Found 0 partially", "Found 3 partially"), "was not read whole"),
            (good.replace("chain: converged after 2 passes\n", ""), "did not converge (chain: pass 1"),
            (output(RISING, ""), "reported 1 paths"),
            (output(RISING, RISING), "both paths start with a rising edge"),
        ] {
            let cause = parse(&text, 3, "Y").unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
    }

    #[test]
    fn garbled_paths_fail() {
        for (text, stages, reason) in [
            (RISING.to_string(), 4, "passes 3 stages, the chain has 4"),
            (RISING.replace("91.610924   91.610924 v x0/Y", "91.61x924   91.610924 v x0/Y"), 3, "is not a number"),
            (RISING.replace("^ x1/Y", "v x1/Y"), 3, "stage 1 of the path is x1 with a falling output"),
            (RISING.replace("302.600311   data", "402.600311   data"), 3, "sum to"),
            (RISING.replace("                                     302.600311   data arrival time\n", ""), 3, "no data arrival time"),
            (RISING.replace("             148.471313    0.000000  210.991066 ^ x2/A0 (sky130_fd_sc_hd__mux2i_1)\n", ""), 3, "stage x2 has no input row"),
        ] {
            let cause = parse_path(&text, stages, "Y").unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
    }

    const POWER: &str = "Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Clock                2.701219e-04 4.739269e-04 6.418256e-11 7.440489e-04 100.0%
------------------------------------------------------------------------
Total                2.701219e-04 4.739269e-04 6.418256e-11 7.440489e-04 100.0%
                            36.3%        63.7%         0.0%
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 2.455654e-05 4.308427e-05 5.834779e-12 6.764082e-05 x5
";

    #[test]
    fn power_is_read_for_the_chain_and_its_stage() {
        let power = parse_power(&output(RISING, &falling()).replace("chain: converged", &format!("{POWER}chain: converged")), 5).unwrap();
        assert_eq!(power.design, Power { internal: 2.701219e-4, switching: 4.739269e-4, leakage: 6.418256e-11, total: 7.440489e-4 });
        assert_eq!(power.stage, Power { internal: 2.455654e-5, switching: 4.308427e-5, leakage: 5.834779e-12, total: 6.764082e-5 });
        assert_eq!(power.instance, 5);
    }

    #[test]
    fn missing_or_garbled_power_fails() {
        for (text, instance, reason) in [
            (String::new(), 5, "printed 0 design totals"),
            (POWER.replace("Total                2.701219e-04", "Total                2.7012x9e-04"), 5, "is not a number"),
            (POWER.replace("Total                2.701219e-04", "Total                5.402438e-04"), 5, "sum to"),
            (POWER.replace("7.440489e-04 100.0%\n   ", "0.000000e+00 100.0%\n   "), 5, "negative or zero power"),
            (POWER.replace("6.764082e-05 x5", "6.764082e-05"), 5, "0 rows of instance x5"),
            (POWER.replace("6.764082e-05 x5", "6.76408-05 x5"), 5, "\"6.76408-05\" is not a number"),
            (POWER.to_string(), 4, "0 rows of instance x4"),
            (format!("{POWER}{POWER}"), 5, "2 design totals"),
            (format!("Warning 310: activity cannot be set on clock ports.\n{POWER}"), 5, "OpenSTA reported: Warning 310"),
            (format!("{POWER}Error: report_power requires a clock\n"), 5, "OpenSTA reported: Error"),
        ] {
            let cause = parse_power(&text, instance).unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
    }

    #[test]
    fn the_power_wrapper_sets_the_activity() {
        let inputs = Inputs { liberty: "/b/lib/tt.lib".into(), verilog: "/b/chain.v".into(), spef: "/b/chain.spef".into(), rise_load_ff: 2.44, fall_load_ff: 2.43 };
        let activity = Activity { period_ps: 2320.5, driven: "A0".into(), output: "Y".into(), ties: vec![("A1".into(), false), ("S".into(), true)], instance: 5 };
        let text = power_wrapper(&inputs, Path::new("/r/sta/chain.tcl"), Path::new("/r/sta/power.tcl"), &activity).unwrap();
        assert!(text.starts_with(&wrapper(&inputs, Path::new("/r/sta/chain.tcl")).unwrap()));
        assert!(text.ends_with("source {/r/sta/chain.tcl}\nset period 2320.5\nset driven A0\nset output Y\nset ties {A1 0 S 1}\nset stage 5\nsource {/r/sta/power.tcl}\n"), "{text}");
    }

    #[test]
    fn wrapper_sets_every_input() {
        let inputs = Inputs { liberty: "/b/lib/tt.lib".into(), verilog: "/b/chain.v".into(), spef: "/b/chain.spef".into(), rise_load_ff: 2.44, fall_load_ff: 2.43 };
        let text = wrapper(&inputs, Path::new("/r/sta/chain.tcl")).unwrap();
        assert_eq!(
            text,
            "set liberty {/b/lib/tt.lib}\nset verilog {/b/chain.v}\nset spef {/b/chain.spef}\nset rise_load 2.44\nset fall_load 2.43\nset start_slew 50\nset passes 50\nsource {/r/sta/chain.tcl}\n"
        );
        let odd = Inputs { spef: "/b/{x}.spef".into(), ..inputs };
        assert!(wrapper(&odd, Path::new("/r/sta/chain.tcl")).is_err());
    }
}
