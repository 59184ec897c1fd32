use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::cell::bench::{self, Delays};
use crate::cell::catalogue::{self, CellSpec};
use crate::cell::characterise::{self, CellModel, Setup, Thresholds};
use crate::device::pair::{Conditions, PairFit, fit_pair, fitted_pairs};
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::devices::write_shifted_devices;
use crate::flavour::ladder::{Corner, Steps, shifts};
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
            corners: vec![Corner::parse("tt_svt_b00")?, Corner::parse("tt_lvt_b00")?],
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
            (format!("fit {}", pair.target), move |session: &mut Session| fit_pair(session, &pair, &preamble, conditions))
        })
        .collect();
    pool.run(tasks).into_iter().collect()
}

pub fn fits_csv(fits: &[PairFit]) -> Result<String> {
    let mut text = String::from("reference,target,width_um,length_um,dvt_v,vth_change_mv,dvt_ion_only_v,ion_target_a,ioff_target_a,ion_a,ioff_a,ion_error_pct,ioff_error_pct,ion_only_ioff_error_pct,deep_dvt_v,deep_ioff_a\n");
    for fit in fits {
        writeln!(
            text,
            "{},{},{},{},{:.6},{:.1},{:.6},{:e},{:e},{:e},{:e},{:.2},{:.2},{:.2},{:.6},{:e}",
            fit.pair.reference,
            fit.pair.target,
            fit.pair.width,
            fit.pair.length,
            fit.shift,
            fit.threshold_change_mv()?,
            fit.shift_on,
            fit.target.on,
            fit.target.off,
            fit.at_shift.on,
            fit.at_shift.off,
            fit.on_error_pct(),
            fit.off_error_pct(),
            crate::device::pair::percent(fit.at_shift_on.off, fit.target.off),
            fit.deep_shift,
            fit.at_deep_shift.off
        )
        .expect("string");
    }
    Ok(text)
}

pub fn steps(fits: &[PairFit]) -> Result<Steps> {
    let shift = |device: &str| -> Result<f64> {
        match fits.iter().find(|fit| fit.pair.reference == device) {
            Some(fit) => Ok(fit.shift),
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

pub fn setup(context: &Context, corner: &Corner, cell: &CellSpec, steps: Steps) -> Result<Setup> {
    let drawn = context.drawn(cell.name)?;
    let varied = variant(&drawn, shifts(corner.flavour, steps), corner.bias_pct)?;
    let path = context.netlist(&corner.name(), cell.name);
    write(&path, &format!("* {} at {}, written by fatgate from the extracted netlist\n{}", cell.name, corner.name(), varied.to_spice()))?;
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
    Ok(Built { fits, bench, models, excluded, simulations, worker_seconds: busy.as_secs_f64() })
}
