use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use rayon::prelude::*;

use crate::cell::bench::{self, Delays};
use crate::cell::catalogue::{self, CellSpec, parse_when, when};
use crate::cell::characterise::{self, Capacitance, CellModel, LeakageState, Setup, Thresholds};
use crate::device::pair::{Conditions, PairFit, fit_pair, fitted_pairs, percent, threshold_change_mv};
use crate::device::rungs::{self, Survey};
use crate::device::sweep::{self, Swept};
use crate::error::{Result, error};
use crate::fail;
use crate::files;
use crate::flavour::devices::write_shifted_devices;
use crate::flavour::ladder::{BIASES, CHANNELS, Channel, Corner, Flavour, Ladder, Rung, matrix};
use crate::flavour::netlist::variant;
use crate::kit::Kit;
use crate::kit::bins;
use crate::kit::header::{Header, read_header};
use crate::kit::lef::macro_size;
use crate::kit::models::read_section;
use crate::kit::netlist::{Netlist, length_um, read_subckt};
use crate::liberty::kit::kit_leakage;
use crate::liberty::{assemble, writer};
use crate::pending;
use crate::report;
use crate::report::leakage::KitState;
use crate::spice::pool::{Pool, Session, Usage};

pub const CONFIG: &str = "signoff/fatgate.toml";
pub const SHIFTED_DEVICES: [&str; 5] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
];

pub const SAMPLES: [&str; 2] = ["ci", "full"];

// project is the name of the signoff configuration that judges the sample, and so of its pending rows
pub struct Sample {
    pub corners: Vec<Corner>,
    pub cells: Vec<CellSpec>,
    pub project: &'static str,
}

pub fn sample(name: &str) -> Result<Sample> {
    match name {
        "ci" => Ok(Sample {
            corners: vec![Corner::parse("tt_svt_b00")?, Corner::parse("tt_hsvt_b10")?],
            cells: catalogue::catalogue(),
            project: pending::PROJECT,
        }),
        "full" => Ok(Sample { corners: matrix(), cells: catalogue::catalogue(), project: pending::MATRIX }),
        other => fail!("unknown sample '{other}'; the built samples are {}", SAMPLES.join(" and ")),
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
    files::write_whole(path, text)
}

enum Device {
    Fit(PairFit),
    Rungs(Vec<Rung>, Vec<usize>),
}

// both fits and both channels of the ladder share one queue
pub fn devices(pool: &Pool, context: &Context, geometry: &[(Channel, f64, f64)]) -> Result<Devices> {
    type Task = Box<dyn FnOnce(&mut Session) -> Result<Device> + Send>;
    let mut tasks: Vec<(String, Task)> = Vec::new();
    for pair in fitted_pairs() {
        let (preamble, devices, conditions) = (context.preamble.clone(), context.devices.clone(), context.conditions);
        tasks.push((format!("fit {}", pair.target), Box::new(move |session: &mut Session| Ok(Device::Fit(fit_pair(session, &pair, &preamble, &devices, conditions)?)))));
    }
    for &(channel, width, length) in geometry {
        let (preamble, devices, conditions) = (context.preamble.clone(), context.devices.clone(), context.conditions);
        tasks.push((
            format!("ladder {} channel", channel.name()),
            Box::new(move |session: &mut Session| {
                let (rungs, bisections) = rungs::solve(session, channel, width, length, &preamble, &devices, conditions)?;
                Ok(Device::Rungs(rungs, bisections))
            }),
        ));
    }
    let mut fits = Vec::new();
    let mut found = Vec::new();
    let mut bisections = Vec::new();
    for outcome in pool.run(tasks) {
        match outcome? {
            Device::Fit(fit) => fits.push(fit),
            Device::Rungs(list, counts) => {
                bisections.extend(list.iter().zip(counts).map(|(rung, count)| (rung.flavour, rung.channel, count)));
                found.extend(list);
            }
        }
    }
    Ok(Devices { fits, ladder: Ladder::new(found)?, bisections })
}

pub fn fits_csv(fits: &[PairFit]) -> Result<String> {
    let mut text = String::from(
        "reference,target,width_um,length_um,dvt_v,mu,iterations,vth_change_mv,ion_target_a,ioff_target_a,vth_target_v,ion_a,ioff_a,vth_v,ion_error_pct,ioff_error_pct,\
         study_dvt_v,study_ion_error_pct,study_ioff_error_pct,ion_only_dvt_v,ion_only_ioff_error_pct\n",
    );
    for fit in fits {
        writeln!(
            text,
            "{},{},{},{},{:.7},{:.7},{},{:.1},{:e},{:e},{:.7},{:e},{:e},{:.7},{:.4},{:.4},{:.7},{:.3},{:.3},{:.7},{:.3}",
            fit.pair.reference,
            fit.pair.target,
            fit.pair.width,
            fit.pair.length,
            fit.proof.dvt,
            fit.proof.mu,
            fit.iterations,
            threshold_change_mv(&fit.pair.reference, fit.proof.dvt)?,
            fit.target.on,
            fit.target.off,
            fit.target.vth,
            fit.at_proof.on,
            fit.at_proof.off,
            fit.at_proof.vth,
            percent(fit.at_proof.on, fit.target.on),
            percent(fit.at_proof.off, fit.target.off),
            fit.study,
            percent(fit.at_study.on, fit.target.on),
            percent(fit.at_study.off, fit.target.off),
            fit.ion_only,
            percent(fit.at_ion_only.off, fit.target.off)
        )
        .expect("string");
    }
    Ok(text)
}

pub const BENCH_CELL: &str = "sky130_fd_sc_hd__inv_4";

// the ladder's thresholds are set at the geometry of the bench cell's own devices
pub fn bench_geometry(drawn: &Netlist) -> Result<Vec<(Channel, f64, f64)>> {
    let mut geometry = Vec::new();
    for channel in CHANNELS {
        let mut sizes: Vec<(f64, f64)> = Vec::new();
        for device in drawn.devices() {
            if Channel::of_device(&device.model)? != channel {
                continue;
            }
            let (Some(width), Some(length)) = (device.param("w"), device.param("l")) else {
                fail!("{}: device {} lacks w or l", drawn.name, device.name);
            };
            let size = (length_um(width)?, length_um(length)?);
            if !sizes.iter().any(|known| (known.0 - size.0).abs() < 1e-9 && (known.1 - size.1).abs() < 1e-9) {
                sizes.push(size);
            }
        }
        let [(width, length)] = sizes[..] else {
            fail!("{}: the {} devices come in {} sizes, one was expected", drawn.name, channel.name(), sizes.len());
        };
        geometry.push((channel, width, length));
    }
    Ok(geometry)
}

// every width of each channel that the sample's cells use
pub fn cell_widths(context: &Context, cells: &[CellSpec]) -> Result<Vec<(Channel, Vec<f64>)>> {
    let mut widths: Vec<(Channel, Vec<f64>)> = CHANNELS.iter().map(|channel| (*channel, Vec::new())).collect();
    for cell in cells {
        let drawn = context.drawn(cell.name)?;
        for device in drawn.devices() {
            let channel = Channel::of_device(&device.model)?;
            let Some(width) = device.param("w") else {
                fail!("{}: device {} has no width", drawn.name, device.name);
            };
            let width = (length_um(width)? * 1e6).round() / 1e6;
            let list = &mut widths.iter_mut().find(|(known, _)| *known == channel).expect("both channels").1;
            if !list.contains(&width) {
                list.push(width);
            }
        }
    }
    for (_, list) in &mut widths {
        list.sort_by(f64::total_cmp);
    }
    Ok(widths)
}

// all seven rungs of a channel share one deck, so the models load once a channel
pub fn survey(pool: &Pool, context: &Context, ladder: &Ladder, widths: &[(Channel, Vec<f64>)]) -> Result<Vec<Survey>> {
    let tasks: Vec<_> = CHANNELS
        .iter()
        .map(|channel| {
            let (preamble, devices, conditions) = (context.preamble.clone(), context.devices.clone(), context.conditions);
            let list = widths.iter().find(|(of, _)| of == channel).map(|(_, list)| list.clone()).unwrap_or_default();
            let rungs: Vec<Rung> = ladder.rungs.iter().filter(|rung| rung.channel == *channel).cloned().collect();
            (format!("survey {} channel", channel.name()), move |session: &mut Session| rungs::survey(session, &rungs, &list, &BIASES, &preamble, &devices, conditions))
        })
        .collect();
    let mut rows = Vec::new();
    for outcome in pool.run(tasks) {
        rows.extend(outcome?);
    }
    Ok(rows)
}

pub fn bench(pool: &Pool, context: &Context, ladder: &Ladder, fits: &[PairFit]) -> Result<Vec<(String, Delays)>> {
    let drawn = context.drawn(BENCH_CELL)?;
    let variants = bench::variants(&drawn, ladder, fits)?;
    let subcircuits = context.build.join("bench").join(format!("{BENCH_CELL}.spice"));
    write(&subcircuits, &bench::subcircuits(&variants))?;
    let deck = bench::deck(&drawn, &variants, &context.preamble, &context.devices, &subcircuits, context.conditions.vdd, context.conditions.temp)?;
    let vdd = context.conditions.vdd;
    pool.run(vec![("inv_4 bench".to_string(), move |session: &mut Session| bench::run(session, deck, &variants, vdd))])
        .pop()
        .expect("one result")
}

pub fn write_netlist(context: &Context, corner: &Corner, drawn: &Netlist, ladder: &Ladder) -> Result<PathBuf> {
    let varied = variant(drawn, ladder, corner.flavour, corner.bias_pct)?;
    let path = context.netlist(&corner.name(), &drawn.name);
    write(&path, &format!("* {} at {}, written by fatgate from the extracted netlist\n{}", drawn.name, corner.name(), varied.to_spice()))?;
    Ok(path)
}

pub fn netlists(context: &Context, cells: &[CellSpec], ladder: &Ladder) -> Result<usize> {
    let mut written = 0;
    for cell in cells {
        let drawn = context.drawn(cell.name)?;
        for corner in matrix() {
            write_netlist(context, &corner, &drawn, ladder)?;
            written += 1;
        }
    }
    Ok(written)
}

pub fn ladder_path(context: &Context) -> PathBuf {
    context.build.join("ladder.csv")
}

pub fn write_netlists(root: &Path, sample_name: &str) -> Result<usize> {
    let context = Context::open(root)?;
    let sample = sample(sample_name)?;
    let ladder = Ladder::read(&ladder_path(&context))?;
    netlists(&context, &sample.cells, &ladder)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BiasRow {
    pub corner: Corner,
    pub delays: Delays,
    pub capacitance: Capacitance,
}

pub fn bias_study(pool: &Pool, context: &Context, bench: &[(String, Delays)]) -> Result<Vec<BiasRow>> {
    let Some(cell) = catalogue::catalogue().into_iter().find(|cell| cell.name == BENCH_CELL) else {
        fail!("{BENCH_CELL} is not in the catalogue");
    };
    let corners = bench::bias_corners();
    let setups = corners.iter().map(|corner| setup(context, corner, &cell)).collect::<Result<Vec<Setup>>>()?;
    let tasks: Vec<_> = setups
        .iter()
        .map(|setup| (format!("bias study {BENCH_CELL} at {} capacitance", setup.corner), move |session: &mut Session| characterise::input_capacitance(session, setup, "A", &[])))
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

// the netlist is written beforehand, because setups of one corner run side by side and must not rewrite it
pub fn setup(context: &Context, corner: &Corner, cell: &CellSpec) -> Result<Setup> {
    let drawn = context.drawn(cell.name)?;
    let path = context.netlist(&corner.name(), &drawn.name);
    if !path.is_file() {
        fail!("{}: the variant netlist is not written", path.display());
    }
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

pub fn devices_folder(context: &Context) -> PathBuf {
    context.build.join("devices")
}

// one task a supply and bias, each loading its supply's circuit once
pub fn device_tables(pool: &Pool, context: &Context, sample_name: &str) -> Result<Vec<Swept>> {
    let groups = sweep::plan(sample_name, context.conditions.vdd)?;
    let section = read_section(&context.kit.combined_lib(), "tt")?;
    let mut devices: Vec<&str> = Vec::new();
    for size in groups.iter().flat_map(|group| &group.sizes) {
        if !devices.contains(&size.device.as_str()) {
            devices.push(&size.device);
        }
    }
    let binned = devices.iter().map(|device| bins::read(section.model_files(), device)).collect::<Result<Vec<_>>>()?;

    let mut tasks = Vec::new();
    for group in &groups {
        let deck = sweep::deck(group, &context.preamble, context.conditions.temp)?;
        for bias_pct in BIASES {
            let (deck, binned) = (deck.clone(), &binned);
            tasks.push((format!("devices at {} V b{bias_pct:02}", group.vdd), move |session: &mut Session| sweep::sweep(session, deck, group, binned, bias_pct)));
        }
    }
    let mut swept = Vec::new();
    for outcome in pool.run(tasks) {
        swept.extend(outcome?);
    }
    let order = |row: &Swept| (row.size.device.clone(), (row.size.width_um * 1e3).round() as i64, (row.size.length_um * 1e3).round() as i64, row.bias_pct);
    swept.sort_by_key(order);
    Ok(swept)
}

// tables of an earlier sample are removed first, so that the folder holds this run's alone
pub fn write_device_tables(context: &Context, swept: &[Swept]) -> Result<()> {
    let folder = devices_folder(context);
    if folder.is_dir() {
        for entry in std::fs::read_dir(&folder)? {
            let path = entry?.path();
            if path.extension().is_some_and(|extension| extension == "csv") {
                std::fs::remove_file(&path).map_err(|cause| error(format!("{}: cannot remove: {cause}", path.display())))?;
            }
        }
    }
    swept
        .par_iter()
        .map(|row| write(&folder.join(sweep::table_name(&row.size, row.bias_pct)?), &row.table.csv()))
        .collect::<Result<Vec<()>>>()?;
    write(&folder.join("figures.csv"), &sweep::figures_csv(swept)?)?;
    write(&folder.join("bins.csv"), &sweep::bins_csv(swept))
}

pub fn device_report(context: &Context, command: &str, swept: &[Swept]) -> Result<()> {
    let run = report::run_line(&context.root, command)?;
    let playback = report::devices::playback(&devices_folder(context), &context.build.join("verify").join("devices.csv"), swept)?;
    write(&context.build.join("reports").join("devices.md"), &report::devices::report(&run, swept, playback.as_ref())?)
}

pub struct DeviceRun {
    pub swept: Vec<Swept>,
    pub usage: Usage,
    pub wall_seconds: f64,
}

pub fn devices_alone(root: &Path, sample_name: &str, jobs: usize, cache: bool, command: &str) -> Result<DeviceRun> {
    let began = std::time::Instant::now();
    let context = Context::open(root)?;
    let pool = Pool::new(std::env::current_exe()?, &context.build, jobs, cache)?;
    let swept = device_tables(&pool, &context, sample_name)?;
    let wall_seconds = began.elapsed().as_secs_f64();
    write_device_tables(&context, &swept)?;
    device_report(&context, command, &swept)?;
    Ok(DeviceRun { swept, usage: pool.usage(), wall_seconds })
}

// the specification's comparison of leakage on plain netlists: the kit's own cell netlist and
// devices at the unbiased standard flavour, against the kit Liberty's value of the same vector
pub const PLAIN_CORNER: &str = "tt_svt_b00";

pub fn plain_setup(context: &Context, cell: &CellSpec) -> Result<Setup> {
    let spice = context.kit.cell_spice();
    let unit = context.header.time_unit_seconds()?;
    Ok(Setup {
        cell: cell.clone(),
        corner: format!("{PLAIN_CORNER} on the kit's plain netlist"),
        preamble: context.preamble.clone(),
        devices: None,
        netlist: spice.clone(),
        ports: read_subckt(&spice, cell.name)?.ports,
        vdd: context.conditions.vdd,
        temp: context.conditions.temp,
        thresholds: Thresholds::from_header(&context.header),
        max_transition: context.header.default_max_transition * unit,
        slews: Vec::new(),
    })
}

pub fn matched_states(cell: &CellSpec, ours: &[LeakageState], kit: &[(String, f64)]) -> Result<Vec<KitState>> {
    if ours.len() != kit.len() {
        fail!("{}: {} states were run where the kit gives {}", cell.name, ours.len(), kit.len());
    }
    let mut matched = Vec::new();
    for state in ours {
        let found: Vec<&(String, f64)> = kit.iter().filter(|(text, _)| parse_when(text, &cell.inputs).is_ok_and(|vector| vector == state.vector)).collect();
        let [(_, value)] = found[..] else {
            fail!("{}: the kit gives {} leakage states for {}", cell.name, found.len(), when(&state.vector));
        };
        matched.push(KitState { cell: cell.name.to_string(), when: when(&state.vector), kit: *value, ours: state.power });
    }
    Ok(matched)
}

pub fn kit_leakage_study(pool: &Pool, context: &Context, cells: &[CellSpec]) -> Result<Vec<KitState>> {
    let setups = cells.iter().map(|cell| plain_setup(context, cell)).collect::<Result<Vec<Setup>>>()?;
    let tasks: Vec<_> = setups.iter().map(|setup| (format!("kit leakage {}", setup.cell.name), move |session: &mut Session| characterise::leakage(session, setup))).collect();
    let mut states = Vec::new();
    for (cell, outcome) in cells.iter().zip(pool.run(tasks)) {
        let kit = kit_leakage(&context.kit.tt_liberty(), cell.name)?;
        states.extend(matched_states(cell, &outcome?, &kit)?);
    }
    Ok(states)
}

pub fn models(root: &Path) -> Result<()> {
    let context = Context::open(root)?;
    let section = read_section(&context.kit.combined_lib(), "tt")?;
    write_shifted_devices(&section, &SHIFTED_DEVICES, &context.devices)
}

pub struct Devices {
    pub fits: Vec<PairFit>,
    pub ladder: Ladder,
    pub bisections: Vec<(Flavour, Channel, usize)>,
}

// the device file, both fits and the ladder, which every later stage reads
pub fn device_stage(pool: &Pool, context: &Context) -> Result<Devices> {
    let section = read_section(&context.kit.combined_lib(), "tt")?;
    write_shifted_devices(&section, &SHIFTED_DEVICES, &context.devices)?;
    let geometry = bench_geometry(&context.drawn(BENCH_CELL)?)?;
    let found = devices(pool, context, &geometry)?;
    write(&context.build.join("fits.csv"), &fits_csv(&found.fits)?)?;
    write(&ladder_path(context), &found.ladder.csv())?;
    Ok(found)
}

pub fn fits_and_ladder(root: &Path, jobs: usize, cache: bool) -> Result<Devices> {
    let context = Context::open(root)?;
    context.extract(&[BENCH_CELL])?;
    let pool = Pool::new(std::env::current_exe()?, &context.build, jobs, cache)?;
    device_stage(&pool, &context)
}

pub struct Built {
    pub fits: Vec<PairFit>,
    pub ladder: Ladder,
    pub bench: Vec<(String, Delays)>,
    pub bias: Vec<BiasRow>,
    pub models: Vec<CellModel>,
    pub tables: Vec<Swept>,
    pub excluded: Vec<String>,
    pub usage: Usage,
    pub finished: Vec<(String, Usage)>,
    pub wall_seconds: f64,
}

pub fn build(root: &Path, sample_name: &str, jobs: usize, cache: bool) -> Result<Built> {
    let began = std::time::Instant::now();
    let context = Context::open(root)?;
    let sample = sample(sample_name)?;
    let names: Vec<&str> = sample.cells.iter().map(|cell| cell.name).collect();
    context.extract(&names)?;

    let pool = Pool::new(std::env::current_exe()?, &context.build, jobs, cache)?;
    let Devices { fits, ladder, bisections } = device_stage(&pool, &context)?;
    let widths = cell_widths(&context, &sample.cells)?;
    netlists(&context, &sample.cells, &ladder)?;

    // the survey, the bench and every cell and corner share the pool's queue
    let pairs: Vec<(Corner, CellSpec)> = sample.corners.iter().flat_map(|corner| sample.cells.iter().map(move |cell| (*corner, cell.clone()))).collect();
    let (survey, studies, outcomes, tables, plain, consistency) = std::thread::scope(|scope| {
        let survey = scope.spawn(|| survey(&pool, &context, &ladder, &widths));
        let plain = scope.spawn(|| kit_leakage_study(&pool, &context, &sample.cells));
        let consistency = scope.spawn(|| report::consistency::study(&pool, &context));
        let tables = scope.spawn(|| device_tables(&pool, &context, sample_name));
        let studies = scope.spawn(|| -> Result<(Vec<(String, Delays)>, Vec<BiasRow>)> {
            let bench = bench(&pool, &context, &ladder, &fits)?;
            let bias = bias_study(&pool, &context, &bench)?;
            Ok((bench, bias))
        });
        let cells: Vec<_> = pairs
            .iter()
            .map(|(corner, cell)| {
                let (context, pool) = (&context, &pool);
                scope.spawn(move || {
                    let model = setup(context, corner, cell).and_then(|setup| characterise::characterise(pool, &setup, 1.0));
                    pool.note_group(&format!("{}/{}", cell.name, corner.name()), model.is_err());
                    model
                })
            })
            .collect();
        let outcomes: Vec<Result<CellModel>> = cells.into_iter().map(|handle| handle.join().expect("characterisation thread")).collect();
        (
            survey.join().expect("survey thread"),
            studies.join().expect("bench thread"),
            outcomes,
            tables.join().expect("device thread"),
            plain.join().expect("kit leakage thread"),
            consistency.join().expect("kit consistency thread"),
        )
    });
    let plain = plain?;
    let consistency = consistency?;
    let tables = tables?;
    write_device_tables(&context, &tables)?;
    let survey = survey?;
    let (bench, bias) = studies?;
    write(&context.build.join("bench.csv"), &report::bench_csv(&bench))?;

    let run = report::run_line(&context.root, &format!("fatgate build --sample {sample_name}"))?;
    let reports = context.build.join("reports");
    write(&reports.join("fits.md"), &report::fits(&run, &fits, &bench)?)?;
    write(&reports.join("ladder.md"), &report::ladder(&run, &ladder, &bisections, &survey, &bench)?)?;
    write(&reports.join("bias.md"), &report::bias(&run, &bias)?)?;
    device_report(&context, &format!("fatgate build --sample {sample_name}"), &tables)?;

    let mut models: Vec<CellModel> = Vec::new();
    let mut excluded = Vec::new();
    let commit = writer::Commit::of(&context.root);
    let mut outcomes = pairs.iter().zip(outcomes);
    for corner in &sample.corners {
        let mut cells = Vec::new();
        for ((_, cell), outcome) in outcomes.by_ref().take(sample.cells.len()) {
            match outcome {
                Ok(model) => {
                    let (width, height) = macro_size(&context.kit.lef(), cell.name)?;
                    cells.push(assemble::cell(&model, width * height)?);
                    models.push(model);
                }
                Err(cause) => {
                    let first = cause.0.lines().next().unwrap_or("").to_string();
                    excluded.push(format!("{}:liberty:{}/{}/present  characterisation failed: {first}", sample.project, cell.name, corner.name()));
                    eprintln!("fatgate: {} at {} left out\n{cause}", cell.name, corner.name());
                }
            }
        }
        let library = writer::Library { name: writer::library_name(&corner.name())?, header: context.header.clone(), commit: commit.clone(), cells };
        write(&context.library(&corner.name()), &writer::write(&library)?)?;
    }
    write(&context.build.join("excluded.txt"), &excluded.iter().map(|row| format!("{row}\n")).collect::<String>())?;
    write(&reports.join("leakage.md"), &report::leakage::report(&run, &plain, &models, &consistency)?)?;
    Ok(Built { fits, ladder, bench, bias, models, tables, excluded, usage: pool.usage(), finished: pool.finished(), wall_seconds: began.elapsed().as_secs_f64() })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::netlist::parse_subckt;

    fn state(vector: &[(&'static str, bool)], power: f64) -> LeakageState {
        LeakageState { vector: vector.to_vec(), power }
    }

    #[test]
    fn kit_states_are_matched_by_vector() {
        let cell = catalogue::find("sky130_fd_sc_hd__nand2_1").unwrap();
        let ours = [state(&[("A", false), ("B", true)], 2e-13), state(&[("A", true), ("B", true)], 8e-12)];
        let kit = [("B&A".to_string(), 7.9e-12), ("!A&B".to_string(), 2.8e-13)];
        let matched = matched_states(&cell, &ours, &kit).unwrap();
        assert_eq!(matched[0], KitState { cell: cell.name.into(), when: "!A&B".into(), kit: 2.8e-13, ours: 2e-13 });
        assert_eq!(matched[1].kit, 7.9e-12);

        let repeated = [("A&B".to_string(), 7.9e-12), ("B&A".to_string(), 2.8e-13)];
        assert!(matched_states(&cell, &ours, &repeated).unwrap_err().0.contains("gives 0 leakage states for !A&B"));
        assert!(matched_states(&cell, &ours, &kit[..1]).unwrap_err().0.contains("2 states were run where the kit gives 1"));
        let garbled = [("A&B".to_string(), 7.9e-12), ("!A&C".to_string(), 2.8e-13)];
        assert!(matched_states(&cell, &ours, &garbled).is_err());
    }

    #[test]
    fn bench_geometry_needs_one_size_a_channel() {
        let inverter = ".subckt inv A VGND VNB VPB VPWR Y\n\
            X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
            X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
            X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
            .ends inv\n";
        let geometry = bench_geometry(&parse_subckt(inverter, "test", "inv").unwrap()).unwrap();
        assert_eq!(geometry, vec![(Channel::N, 0.65, 0.15), (Channel::P, 1.0, 0.15)]);
        let mixed = inverter.replacen("w=0.65", "w=0.42", 1);
        let error = bench_geometry(&parse_subckt(&mixed, "test", "inv").unwrap()).unwrap_err();
        assert!(error.0.contains("the n devices come in 2 sizes"), "{error}");
        let no_p = inverter.replace("X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n", "");
        let error = bench_geometry(&parse_subckt(&no_p, "test", "inv").unwrap()).unwrap_err();
        assert!(error.0.contains("the p devices come in 0 sizes"), "{error}");
    }
}
