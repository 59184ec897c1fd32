use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::cell::bench::{self, Delays};
use crate::cell::catalogue::{self, CellSpec};
use crate::cell::characterise::{self, Capacitance, CellModel, Setup, Thresholds};
use crate::device::pair::{Conditions, PairFit, fit_pair, fitted_pairs};
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::devices::write_shifted_devices;
use crate::flavour::ladder::{Corner, Steps, matrix, shifts};
use crate::flavour::netlist::variant;
use crate::kit::Kit;
use crate::kit::header::{Header, read_header};
use crate::kit::lef::macro_size;
use crate::kit::models::read_section;
use crate::kit::netlist::{Netlist, read_subckt};
use crate::liberty::{assemble, writer};
use crate::report;
use crate::spice::pool::{Pool, Session};

pub const CONFIG: &str = "signoff/fatgate.toml";
pub const SHIFTED_DEVICES: [&str; 5] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
];

pub struct Sample {
    pub corners: Vec<Corner>,
    pub cells: Vec<CellSpec>,
}

pub fn sample(name: &str) -> Result<Sample> {
    match name {
        "ci" => Ok(Sample {
            corners: vec![Corner::parse("tt_svt_b00")?, Corner::parse("tt_lvt_b10")?],
            cells: catalogue::catalogue(),
        }),
        other => fail!("unknown sample '{other}'; the built sample is ci"),
    }
}

pub struct Context {
    pub root: PathBuf,
    pub build: PathBuf,
    pub kit: Kit,
    pub preamble: String,
    pub header: Header,
    pub conditions: Conditions,
    pub devices: PathBuf,
}

impl Context {
    pub fn open(root: &Path) -> Result<Context> {
        let root = root.canonicalize().map_err(|cause| error(format!("{}: {cause}", root.display())))?;
        let build = root.join("build");
        let kit = Kit::open("sky130A")?;
        let preamble = read_section(&kit.combined_lib(), "tt")?.preamble();
        let header = read_header(&kit.tt_liberty())?;
        let conditions = Conditions { vdd: header.nom_voltage, temp: header.nom_temperature };
        let devices = build.join("models").join("fatgate_devices.spice");
        Ok(Context { root, build, kit, preamble, header, conditions, devices })
    }

    pub fn extracted(&self, cell: &str) -> PathBuf {
        self.build.join("extracted").join(format!("{cell}.spice"))
    }

    pub fn netlist(&self, corner: &str, cell: &str) -> PathBuf {
        self.build.join("netlists").join(corner).join(format!("{cell}.spice"))
    }

    pub fn library(&self, corner: &str) -> PathBuf {
        self.build.join("lib").join(format!("{corner}.lib"))
    }

    pub fn extract(&self, cells: &[&str]) -> Result<()> {
        let missing: Vec<&str> = cells.iter().copied().filter(|cell| !self.extracted(cell).is_file()).collect();
        if missing.is_empty() {
            return Ok(());
        }
        let output = Command::new("signoff")
            .current_dir(&self.root)
            .arg("extract")
            .arg(CONFIG)
            .args(&missing)
            .output()
            .map_err(|cause| error(format!("cannot run signoff extract: {cause}")))?;
        if !output.status.success() {
            fail!(
                "signoff extract failed ({})\n{}{}",
                output.status,
                String::from_utf8_lossy(&output.stdout),
                String::from_utf8_lossy(&output.stderr)
            );
        }
        for cell in missing {
            if !self.extracted(cell).is_file() {
                fail!("signoff extract wrote no {}", self.extracted(cell).display());
            }
        }
        Ok(())
    }

    pub fn drawn(&self, cell: &str) -> Result<Netlist> {
        read_subckt(&self.extracted(cell), cell)
    }
}

pub fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(path, text).map_err(|cause| error(format!("cannot write {}: {cause}", path.display())))
}

pub fn fits(pool: &Pool, context: &Context) -> Result<Vec<PairFit>> {
    let tasks: Vec<_> = fitted_pairs()
        .into_iter()
        .map(|pair| {
            let preamble = context.preamble.clone();
            let conditions = context.conditions;
            let devices = context.devices.clone();
            (format!("fit {}", pair.target), move |session: &mut Session| fit_pair(session, &pair, &preamble, &devices, conditions))
        })
        .collect();
    pool.run(tasks).into_iter().collect()
}

pub fn fits_csv(fits: &[PairFit]) -> Result<String> {
    let mut text = String::from("reference,target,width_um,length_um,dvt_v,vth_change_mv,dvt_ion_only_v,ion_target_a,ioff_target_a,ion_a,ioff_a,ion_error_pct,ioff_error_pct,ion_only_ioff_error_pct\n");
    for fit in fits {
        writeln!(
            text,
            "{},{},{},{},{:.6},{:.1},{:.6},{:e},{:e},{:e},{:e},{:.2},{:.2},{:.2}",
            fit.pair.reference,
            fit.pair.target,
            fit.pair.width,
            fit.pair.length,
            fit.study,
            fit.study_change_mv()?,
            fit.ion_only,
            fit.target.on,
            fit.target.off,
            fit.at_study.on,
            fit.at_study.off,
            crate::device::pair::percent(fit.at_study.on, fit.target.on),
            crate::device::pair::percent(fit.at_study.off, fit.target.off),
            crate::device::pair::percent(fit.at_ion_only.off, fit.target.off)
        )
        .expect("string");
    }
    Ok(text)
}

pub fn steps(fits: &[PairFit]) -> Result<Steps> {
    let shift = |device: &str| -> Result<f64> {
        match fits.iter().find(|fit| fit.pair.reference == device) {
            Some(fit) => Ok(fit.study),
            None => fail!("no fit of {device}"),
        }
    };
    Steps::from_fits(shift("sky130_fd_pr__nfet_01v8")?, shift("sky130_fd_pr__pfet_01v8")?)
}

pub const BENCH_CELL: &str = "sky130_fd_sc_hd__inv_4";

pub fn bench(pool: &Pool, context: &Context, steps: Steps) -> Result<Vec<(String, Delays)>> {
    let drawn = context.drawn(BENCH_CELL)?;
    let variants = bench::variants(&drawn, steps)?;
    let subcircuits = context.build.join("bench").join(format!("{BENCH_CELL}.spice"));
    write(&subcircuits, &bench::subcircuits(&variants))?;
    let deck = bench::deck(&drawn, &variants, &context.preamble, &context.devices, &subcircuits, context.conditions.vdd, context.conditions.temp)?;
    let vdd = context.conditions.vdd;
    pool.run(vec![("inv_4 bench".to_string(), move |session: &mut Session| bench::run(session, deck, &variants, vdd))])
        .pop()
        .expect("one result")
}

pub fn write_netlist(context: &Context, corner: &Corner, drawn: &Netlist, steps: Steps) -> Result<PathBuf> {
    let varied = variant(drawn, shifts(corner.flavour, steps), corner.bias_pct)?;
    let path = context.netlist(&corner.name(), &drawn.name);
    write(&path, &format!("* {} at {}, written by fatgate from the extracted netlist\n{}", drawn.name, corner.name(), varied.to_spice()))?;
    Ok(path)
}

pub fn netlists(context: &Context, cells: &[CellSpec], steps: Steps) -> Result<usize> {
    let mut written = 0;
    for cell in cells {
        let drawn = context.drawn(cell.name)?;
        for corner in matrix() {
            write_netlist(context, &corner, &drawn, steps)?;
            written += 1;
        }
    }
    Ok(written)
}

pub fn read_steps(path: &Path) -> Result<Steps> {
    let text = std::fs::read_to_string(path).map_err(|cause| error(format!("{}: cannot read: {cause}", path.display())))?;
    let mut lines = text.lines().enumerate();
    let Some((_, header)) = lines.next() else {
        fail!("{}: empty", path.display());
    };
    let columns: Vec<&str> = header.split(',').collect();
    let column = |name: &str| -> Result<usize> {
        match columns.iter().position(|column| *column == name) {
            Some(index) => Ok(index),
            None => fail!("{}:1: no column {name}", path.display()),
        }
    };
    let (reference, dvt) = (column("reference")?, column("dvt_v")?);
    let mut found: Vec<(String, f64)> = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != columns.len() {
            fail!("{}:{}: {} fields for {} columns", path.display(), index + 1, fields.len(), columns.len());
        }
        let value: f64 = match fields[dvt].parse() {
            Ok(value) => value,
            Err(_) => fail!("{}:{}: dvt_v is \"{}\", not a number", path.display(), index + 1, fields[dvt]),
        };
        found.push((fields[reference].to_string(), value));
    }
    let shift = |device: &str| -> Result<f64> {
        match found.iter().find(|(reference, _)| reference == device) {
            Some((_, value)) => Ok(*value),
            None => fail!("{}: no fit of {device}", path.display()),
        }
    };
    Steps::from_fits(shift("sky130_fd_pr__nfet_01v8")?, shift("sky130_fd_pr__pfet_01v8")?)
}

pub fn write_netlists(root: &Path, sample_name: &str) -> Result<usize> {
    let context = Context::open(root)?;
    let sample = sample(sample_name)?;
    let steps = read_steps(&context.build.join("fits.csv"))?;
    netlists(&context, &sample.cells, steps)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BiasRow {
    pub corner: Corner,
    pub delays: Delays,
    pub capacitance: Capacitance,
}

pub fn bias_study(pool: &Pool, context: &Context, steps: Steps, bench: &[(String, Delays)]) -> Result<Vec<BiasRow>> {
    let Some(cell) = catalogue::catalogue().into_iter().find(|cell| cell.name == BENCH_CELL) else {
        fail!("{BENCH_CELL} is not in the catalogue");
    };
    let corners = bench::bias_corners();
    let setups = corners.iter().map(|corner| setup(context, corner, &cell, steps)).collect::<Result<Vec<Setup>>>()?;
    let tasks: Vec<_> = setups
        .iter()
        .map(|setup| (format!("{BENCH_CELL}/{} bias capacitance", setup.corner), move |session: &mut Session| characterise::input_capacitance(session, setup, "A", &[])))
        .collect();
    let mut rows = Vec::new();
    for (corner, capacitance) in corners.iter().zip(pool.run(tasks)) {
        let name = bench::bias_name(corner);
        let Some((_, delays)) = bench.iter().find(|(variant, _)| *variant == name) else {
            fail!("the bench has no variant {name}");
        };
        rows.push(BiasRow { corner: *corner, delays: *delays, capacitance: capacitance? });
    }
    Ok(rows)
}

pub fn setup(context: &Context, corner: &Corner, cell: &CellSpec, steps: Steps) -> Result<Setup> {
    let drawn = context.drawn(cell.name)?;
    let path = write_netlist(context, corner, &drawn, steps)?;
    let unit = context.header.time_unit_seconds()?;
    let slews = characterise::geometric_index(&context.header.driver_waveform_slews)?.into_iter().map(|slew| slew * unit).collect();
    Ok(Setup {
        cell: cell.clone(),
        corner: corner.name(),
        preamble: context.preamble.clone(),
        devices: Some(context.devices.clone()),
        netlist: path,
        ports: drawn.ports.clone(),
        vdd: context.conditions.vdd,
        temp: context.conditions.temp,
        thresholds: Thresholds::from_header(&context.header),
        max_transition: context.header.default_max_transition * unit,
        slews,
    })
}

pub fn models(root: &Path) -> Result<()> {
    let context = Context::open(root)?;
    let section = read_section(&context.kit.combined_lib(), "tt")?;
    write_shifted_devices(&section, &SHIFTED_DEVICES, &context.devices)
}

pub struct Built {
    pub fits: Vec<PairFit>,
    pub bench: Vec<(String, Delays)>,
    pub bias: Vec<BiasRow>,
    pub models: Vec<CellModel>,
    pub excluded: Vec<String>,
    pub simulations: usize,
    pub worker_seconds: f64,
}

pub fn build(root: &Path, sample_name: &str, jobs: usize, cache: bool) -> Result<Built> {
    let context = Context::open(root)?;
    let sample = sample(sample_name)?;
    let names: Vec<&str> = sample.cells.iter().map(|cell| cell.name).collect();
    context.extract(&names)?;

    models(root)?;

    let executable = std::env::current_exe()?;
    let pool = Pool::new(executable, &context.build, jobs, cache)?;

    let fits = fits(&pool, &context)?;
    write(&context.build.join("fits.csv"), &fits_csv(&fits)?)?;
    let steps = steps(&fits)?;
    let bench = bench(&pool, &context, steps)?;
    write(&context.build.join("bench.csv"), &report::bench_csv(&bench))?;
    let run = report::run_line(&context.root, &format!("fatgate build --sample {sample_name}"))?;
    write(&context.build.join("reports").join("fits.md"), &report::fits(&run, &fits, steps, &bench)?)?;
    let bias = bias_study(&pool, &context, steps, &bench)?;
    write(&context.build.join("reports").join("bias.md"), &report::bias(&run, &bias)?)?;

    netlists(&context, &sample.cells, steps)?;

    let mut models = Vec::new();
    let mut excluded = Vec::new();
    for corner in &sample.corners {
        let mut cells = Vec::new();
        for cell in &sample.cells {
            let outcome = setup(&context, corner, cell, steps).and_then(|setup| characterise::characterise(&pool, &setup, 1.0));
            match outcome {
                Ok(model) => {
                    let (width, height) = macro_size(&context.kit.lef(), cell.name)?;
                    cells.push(assemble::cell(&model, width * height)?);
                    models.push(model);
                }
                Err(cause) => {
                    let first = cause.0.lines().next().unwrap_or("").to_string();
                    excluded.push(format!("fatgate:liberty:{}/{}/present  characterisation failed: {first}", cell.name, corner.name()));
                    eprintln!("fatgate: {} at {} left out\n{cause}", cell.name, corner.name());
                }
            }
        }
        let library = writer::Library { name: writer::library_name(&corner.name())?, header: context.header.clone(), cells };
        write(&context.library(&corner.name()), &writer::write(&library)?)?;
    }
    write(&context.build.join("excluded.txt"), &excluded.iter().map(|row| format!("{row}\n")).collect::<String>())?;
    let (simulations, busy) = pool.usage();
    Ok(Built { fits, bench, bias, models, excluded, simulations, worker_seconds: busy.as_secs_f64() })
}

#[cfg(test)]
mod tests {
    use super::*;

    const FITS: &str = "reference,target,width_um,length_um,dvt_v\n\
        sky130_fd_pr__nfet_01v8,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,-0.103369\n\
        sky130_fd_pr__pfet_01v8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-0.298877\n";

    fn steps_of(name: &str, text: &str) -> Result<Steps> {
        let folder = std::env::temp_dir().join(format!("fatgate-steps-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("fits.csv");
        std::fs::write(&path, text).unwrap();
        let steps = read_steps(&path);
        std::fs::remove_dir_all(&folder).unwrap();
        steps
    }

    #[test]
    fn steps_come_from_both_fits() {
        let steps = steps_of("good", FITS).unwrap();
        assert_eq!(steps, Steps { n_lowering: 0.103369, p_lowering: 0.298877 });
        let lines: Vec<&str> = FITS.lines().collect();
        let swapped = format!("{}\n{}\n{}\n", lines[0], lines[2], lines[1]);
        assert_eq!(steps_of("swapped", &swapped).unwrap(), steps);
    }

    #[test]
    fn garbled_fits_fail() {
        for (name, text, reason) in [
            ("empty", "", "empty"),
            ("column", &FITS.replace("dvt_v", "shift"), "no column dvt_v"),
            ("number", &FITS.replace("-0.298877", "-0.29x"), "dvt_v is \"-0.29x\""),
            ("fields", &FITS.replace(",0.65,", ","), "4 fields for 5 columns"),
            ("missing", &FITS[..FITS.rfind("sky130_fd_pr__pfet_01v8,").unwrap()], "no fit of sky130_fd_pr__pfet_01v8"),
            ("sign", &FITS.replace("-0.103369", "0.103369"), "must both be negative"),
        ] {
            let error = steps_of(name, text).unwrap_err();
            assert!(error.0.contains(reason), "{name}: {error}");
        }
        assert!(read_steps(Path::new("/nonexistent/fits.csv")).unwrap_err().0.contains("cannot read"));
    }
}
