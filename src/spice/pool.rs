use std::cell::Cell;
use std::collections::BTreeSet;
use std::io::{BufRead, BufReader, IsTerminal, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};
use std::time::{Duration, Instant};

use crate::error::{Error, Result, error};
use crate::fail;
use crate::spice::cache::Cache;
use crate::spice::worker::{Request, Vectors, unescape};

struct Worker {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    folder: PathBuf,
    circuit: Option<Circuit>,
    loads: usize,
}

impl Worker {
    fn spawn(executable: &Path, folder: &Path) -> Result<(Worker, String)> {
        std::fs::create_dir_all(folder)?;
        let log = std::fs::File::create(folder.join("worker.log"))?;

        // ngspice reads .spiceinit from the working folder and from HOME, and
        // ngSpice_nospiceinit crashes before ngSpice_Init, so both are the run folder

        let mut child = Command::new(executable)
            .arg("worker")
            .arg("--folder")
            .arg(folder)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(log))
            .env("HOME", folder)
            .spawn()
            .map_err(|cause| error(format!("cannot start worker {}: {cause}", executable.display())))?;
        let input = child.stdin.take().ok_or_else(|| error("worker has no stdin"))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| error("worker has no stdout"))?);
        let mut worker = Worker { child, input, output, folder: folder.to_path_buf(), circuit: None, loads: 0 };
        let line = worker.read_line()?;
        let Some(version) = line.strip_prefix("ready ") else {
            fail!("worker in {} did not start: {line}", folder.display());
        };
        let version = unescape(version)?;
        Ok((worker, version))
    }

    fn read_line(&mut self) -> Result<String> {
        let mut line = String::new();
        let count = self.output.read_line(&mut line)?;
        if count == 0 {
            let status = self.child.wait().map(|status| status.to_string()).unwrap_or_default();
            let log = std::fs::read_to_string(self.folder.join("worker.log")).unwrap_or_default();
            fail!("worker in {} exited ({status})\n{log}", self.folder.display());
        }
        Ok(line.trim_end_matches('\n').to_string())
    }

    fn call(&mut self, request: &Request) -> Result<String> {
        writeln!(self.input, "{}", request.line())?;
        self.input.flush()?;
        let line = self.read_line()?;
        if let Some(text) = line.strip_prefix("ok ") {
            unescape(text)
        } else if line == "ok" {
            Ok(String::new())
        } else if let Some(text) = line.strip_prefix("fail ") {
            Err(Error(unescape(text)?))
        } else {
            fail!("worker in {} sent a garbled reply: {line}", self.folder.display())
        }
    }

    fn serves(&self, deck: &str, commands: &[String]) -> bool {
        self.circuit.as_ref().is_some_and(|circuit| circuit.serves(deck, commands))
    }
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

// a kept circuit serves a job only where a fresh load would run the same. Its deck text must be
// identical, and every value that earlier jobs changed by alter or option must be set again
// before the job's first solve. Any other command (alterparam, reset, set) ends the keeping, and
// a deck with .save or .control lines is never kept, because the clear would delete its saves.
#[derive(Debug, Clone, PartialEq)]
struct Circuit {
    deck: String,
    changed: Option<BTreeSet<String>>,
}

#[derive(Debug, Clone, PartialEq)]
enum Effect {
    Sets(Vec<String>),
    Solves,
    Cleared,
    Reads,
    Unknown,
}

fn words(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ").to_ascii_lowercase()
}

fn options(rest: &str) -> Effect {
    let joined = rest.split('=').map(str::trim).collect::<Vec<_>>().join("=");
    let names: Vec<String> = joined
        .split_whitespace()
        .map(|token| format!("option {}", token.split('=').next().unwrap_or(token).to_ascii_lowercase()))
        .collect();
    if names.is_empty() { Effect::Reads } else { Effect::Sets(names) }
}

fn effect(command: &str) -> Effect {
    if command == CLEAR {
        return Effect::Cleared;
    }
    if command.starts_with(TAKE) || command.starts_with(PRINT) {
        return Effect::Reads;
    }
    let text = command.trim();
    let (verb, rest) = text.split_once(char::is_whitespace).unwrap_or((text, ""));
    match verb.to_ascii_lowercase().as_str() {
        "alter" => match rest.split_once('=') {
            Some((target, _)) if !target.trim().is_empty() => Effect::Sets(vec![format!("alter {}", words(target))]),
            _ => Effect::Unknown,
        },
        "option" | "options" => options(rest),
        "op" | "tran" | "dc" | "ac" | "noise" | "tf" | "sens" | "pz" | "disto" | "sp" | "pss" | "run" => Effect::Solves,
        "stop" | "save" | "trace" | "iplot" | "delete" => Effect::Cleared,
        "status" | "print" | "echo" | "meas" | "measure" | "let" | "setplot" | "destroy" | "display" | "show" | "showmod"
        | "listing" | "version" | "wrdata" | "write" => Effect::Reads,
        _ => Effect::Unknown,
    }
}

impl Circuit {
    fn fresh(deck: &str) -> Circuit {
        let keepable = !deck.lines().any(|line| {
            let lower = line.trim_start().to_ascii_lowercase();
            lower.starts_with(".save") || lower.starts_with(".control")
        });
        Circuit { deck: deck.to_string(), changed: keepable.then(BTreeSet::new) }
    }

    fn serves(&self, deck: &str, commands: &[String]) -> bool {
        let Some(changed) = &self.changed else { return false };
        if self.deck != deck {
            return false;
        }
        let mut set = BTreeSet::new();
        for command in commands {
            match effect(command) {
                Effect::Sets(targets) => set.extend(targets),
                Effect::Cleared | Effect::Reads => {}
                Effect::Solves | Effect::Unknown => break,
            }
        }
        changed.is_subset(&set)
    }

    fn record(&mut self, command: &str) {
        match effect(command) {
            Effect::Sets(targets) => {
                if let Some(changed) = &mut self.changed {
                    changed.extend(targets);
                }
            }
            Effect::Unknown => self.changed = None,
            Effect::Solves | Effect::Cleared | Effect::Reads => {}
        }
    }
}

#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Usage {
    // takes that ran in a worker, failed ones included
    pub simulations: usize,
    pub cached: usize,
    pub loads: usize,
    // loads skipped because the worker kept the circuit
    pub kept: usize,
    pub workers: usize,
    // load and reuse requests
    pub load_time: Duration,
    // commands and clears, the solves among them
    pub command_time: Duration,
    // takes, replayed ones included
    pub take_time: Duration,
    // time from a session's checkout of a worker to its return
    pub session_time: Duration,
}

impl Usage {
    pub fn add(&mut self, other: &Usage) {
        self.simulations += other.simulations;
        self.cached += other.cached;
        self.loads += other.loads;
        self.kept += other.kept;
        self.workers += other.workers;
        self.load_time += other.load_time;
        self.command_time += other.command_time;
        self.take_time += other.take_time;
        self.session_time += other.session_time;
    }

    pub fn calls(&self) -> Duration {
        self.load_time + self.command_time + self.take_time
    }
}

// slots are handed out in the order they were asked for, so the tasks of
// concurrent runs share the workers like one queue
struct Slots {
    turns: Mutex<Turns>,
    changed: Condvar,
}

struct Turns {
    free: usize,
    issued: u64,
    admitted: u64,
}

struct Slot<'a> {
    slots: &'a Slots,
}

impl Slots {
    fn new(count: usize) -> Slots {
        Slots { turns: Mutex::new(Turns { free: count, issued: 0, admitted: 0 }), changed: Condvar::new() }
    }

    fn take(&self) -> Slot<'_> {
        let mut turns = self.turns.lock().expect("slots");
        let ticket = turns.issued;
        turns.issued += 1;
        while turns.admitted != ticket || turns.free == 0 {
            turns = self.changed.wait(turns).expect("slots");
        }
        turns.free -= 1;
        turns.admitted += 1;
        self.changed.notify_all();
        Slot { slots: self }
    }
}

impl Drop for Slot<'_> {
    fn drop(&mut self) {
        self.slots.turns.lock().expect("slots").free += 1;
        self.slots.changed.notify_all();
    }
}

// plain progress lines come every this many finished jobs, so that a long run prints few of them
pub const PROGRESS_EVERY: usize = 25;

#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Tally {
    pub queued: usize,
    pub done: usize,
    shown: usize,
    open: bool,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Event<'a> {
    Queued(usize),
    Finished,
    Note(&'a str),
    End,
}

impl Tally {
    fn count(&self) -> String {
        format!("jobs: {} of {}", self.done, self.queued)
    }

    // the text an event writes, empty where nothing is due. A terminal keeps one line that
    // carriage returns rewrite, and other output gets a line every PROGRESS_EVERY jobs and at the end.
    pub fn step(&mut self, terminal: bool, event: Event) -> String {
        match event {
            Event::Queued(count) => self.queued += count,
            Event::Finished => self.done += 1,
            Event::Note(_) | Event::End => {}
        }
        if terminal {
            let mut text = String::new();
            match event {
                Event::Queued(0) => {}
                Event::Queued(_) | Event::Finished => {
                    text = format!("\r{}", self.count());
                    self.open = true;
                }
                Event::Note(line) if self.open => text = format!("\r\x1b[K{line}\n{}", self.count()),
                Event::Note(line) => text = format!("{line}\n"),
                Event::End => {}
            }

            // the line ends when the queue drains, so that later output starts on a line of its own
            if self.open && (event == Event::End || self.done == self.queued) {
                text.push('\n');
                self.open = false;
            }
            return text;
        }
        match event {
            Event::Queued(_) => String::new(),
            Event::Finished if self.done % PROGRESS_EVERY == 0 => {
                self.shown = self.done;
                format!("{}\n", self.count())
            }
            Event::Finished => String::new(),
            Event::Note(line) => format!("{line}\n"),
            Event::End if self.done != self.shown => {
                self.shown = self.done;
                format!("{}\n", self.count())
            }
            Event::End => String::new(),
        }
    }
}

enum Sink {
    Stderr,
    Writer(Box<dyn Write + Send>),
}

pub struct Progress {
    terminal: bool,
    state: Mutex<(Tally, Sink)>,
}

impl Progress {
    pub fn stderr() -> Progress {
        Progress { terminal: std::io::stderr().is_terminal(), state: Mutex::new((Tally::default(), Sink::Stderr)) }
    }

    pub fn writer(sink: Box<dyn Write + Send>, terminal: bool) -> Progress {
        Progress { terminal, state: Mutex::new((Tally::default(), Sink::Writer(sink))) }
    }

    pub fn event(&self, event: Event) {
        let mut state = self.state.lock().unwrap_or_else(|poison| poison.into_inner());
        let text = state.0.step(self.terminal, event);
        if text.is_empty() {
            return;
        }

        // write errors are dropped rather than panicking as eprint does, because a closed
        // pipe on stderr must not stop a build. Test harnesses do not capture these lines.
        let _ = match &mut state.1 {
            Sink::Stderr => {
                let mut stderr = std::io::stderr().lock();
                stderr.write_all(text.as_bytes()).and_then(|_| stderr.flush())
            }
            Sink::Writer(sink) => sink.write_all(text.as_bytes()).and_then(|_| sink.flush()),
        };
    }

    pub fn tally(&self) -> Tally {
        self.state.lock().unwrap_or_else(|poison| poison.into_inner()).0
    }
}

pub fn group_line(group: &str, usage: &Usage, failed: bool, since_start: Duration) -> String {
    format!(
        "{group}: {}{} simulations and {} from the cache in {:.1} s of worker time, {:.0} s into the run",
        if failed { "failed after " } else { "" },
        usage.simulations,
        usage.cached,
        usage.session_time.as_secs_f64(),
        since_start.as_secs_f64()
    )
}

thread_local! {
    // the pool whose slot this thread holds for a task of run
    static TASK_OF: Cell<usize> = const { Cell::new(0) };
}

pub struct Pool {
    executable: PathBuf,
    run: PathBuf,
    jobs: usize,
    idle: Mutex<Vec<Worker>>,
    slots: Slots,
    spawned: AtomicUsize,
    usage: Mutex<Usage>,
    finished: Mutex<Vec<(String, Usage)>>,
    progress: Progress,
    began: Instant,
    pub version: String,
    pub cache: Cache,
}

pub struct Session<'a> {
    pool: &'a Pool,
    name: String,
    deck: Option<String>,
    commands: Vec<String>,
    worker: Option<Worker>,
    sent: Option<usize>,
    in_task: bool,
    slot: Option<Slot<'a>>,
    checked_out: Option<Instant>,
    keys: Vec<String>,
    usage: Usage,
}

// a libngspice process loads each circuit more slowly than the last, fourfold by the 48th load
// of the kit's models (tests/engine.rs), so a worker retires after this many loads
pub const LOADS_A_WORKER: usize = 16;

const TAKE: &str = "\u{1}take ";
const PRINT: &str = "\u{3}print ";
const CLEAR: &str = "\u{2}clear";

impl Pool {
    pub fn new(executable: PathBuf, build: &Path, jobs: usize, cache: bool) -> Result<Pool> {
        if jobs == 0 {
            fail!("--jobs must be at least 1");
        }
        crate::spice::ffi::configured_library()?;
        let build = std::path::absolute(build)?;
        let run = build.join("run");
        let folder = if cache { Some(build.join("cache")) } else { None };
        let mut pool = Pool {
            executable,
            run,
            jobs,
            idle: Mutex::new(Vec::new()),
            slots: Slots::new(jobs),
            spawned: AtomicUsize::new(0),
            usage: Mutex::new(Usage::default()),
            finished: Mutex::new(Vec::new()),
            progress: Progress::stderr(),
            began: Instant::now(),
            version: String::new(),
            cache: Cache::new(folder, build.parent()),
        };
        let (worker, version) = pool.spawn()?;
        pool.version = version;
        pool.idle.lock().expect("idle workers").push(worker);
        Ok(pool)
    }

    pub fn jobs(&self) -> usize {
        self.jobs
    }

    pub fn with_progress(mut self, progress: Progress) -> Pool {
        self.progress = progress;
        self
    }

    pub fn tally(&self) -> Tally {
        self.progress.tally()
    }

    // a line of its own between the progress lines
    pub fn note(&self, line: &str) {
        self.progress.event(Event::Note(line));
    }

    // the summed usage of every finished task whose name is the group's name and more words
    pub fn group_usage(&self, group: &str) -> Usage {
        let prefix = format!("{group} ");
        let mut sum = Usage::default();
        for (name, usage) in self.finished.lock().expect("finished tasks").iter() {
            if name.starts_with(&prefix) {
                sum.add(usage);
            }
        }
        sum
    }

    // one line for a group of tasks that has finished, such as every task of one cell and corner
    pub fn note_group(&self, group: &str, failed: bool) {
        self.note(&group_line(group, &self.group_usage(group), failed, self.began.elapsed()));
    }

    // the name and usage of every task that run has finished, for the benchmark's sums by cell and corner
    pub fn finished(&self) -> Vec<(String, Usage)> {
        self.finished.lock().expect("finished tasks").clone()
    }

    pub fn usage(&self) -> Usage {
        *self.usage.lock().expect("usage")
    }

    fn address(&self) -> usize {
        self as *const Pool as usize
    }

    fn spawn(&self) -> Result<(Worker, String)> {
        let index = self.spawned.fetch_add(1, Ordering::SeqCst);
        self.usage.lock().expect("usage").workers += 1;
        Worker::spawn(&self.executable, &self.run.join(format!("worker-{index}")))
    }

    // an idle worker that keeps the deck comes first, then the one idle longest
    fn checkout(&self, deck: &str, commands: &[String]) -> Result<(Worker, bool)> {
        {
            let mut idle = self.idle.lock().expect("idle workers");
            if let Some(position) = idle.iter().position(|worker| worker.serves(deck, commands)) {
                return Ok((idle.remove(position), false));
            }
            if !idle.is_empty() {
                return Ok((idle.remove(0), false));
            }
        }
        let (worker, version) = self.spawn()?;
        if version != self.version {
            fail!("a new worker reports '{version}' where the pool runs '{}'", self.version);
        }
        Ok((worker, true))
    }

    pub fn session(&self, name: impl Into<String>) -> Session<'_> {
        Session {
            pool: self,
            name: name.into(),
            deck: None,
            commands: Vec::new(),
            worker: None,
            sent: None,
            in_task: false,
            slot: None,
            checked_out: None,
            keys: Vec::new(),
            usage: Usage::default(),
        }
    }

    // every task holds one of the pool's slots while it runs, so concurrent runs never
    // hold more than `jobs` sessions, and so never more than `jobs` workers, at once
    pub fn run<T, F>(&self, tasks: Vec<(String, F)>) -> Vec<Result<T>>
    where
        T: Send,
        F: FnOnce(&mut Session) -> Result<T> + Send,
    {
        if TASK_OF.with(Cell::get) == self.address() {
            return tasks
                .into_iter()
                .map(|(name, _)| Err(error(format!("job {name}: run was called from a task of the same pool, which would wait for its own slot"))))
                .collect();
        }
        let count = tasks.len();
        self.progress.event(Event::Queued(count));
        let queue: Mutex<Vec<(usize, String, F)>> =
            Mutex::new(tasks.into_iter().enumerate().map(|(index, (name, task))| (index, name, task)).rev().collect());
        let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..count).map(|_| None).collect());
        std::thread::scope(|scope| {
            for _ in 0..self.jobs.min(count) {
                scope.spawn(|| {
                    loop {
                        let slot = self.slots.take();
                        let Some((index, name, task)) = queue.lock().expect("queue").pop() else { break };
                        TASK_OF.with(|task_of| task_of.set(self.address()));
                        let mut session = self.session(name.clone());
                        session.in_task = true;
                        let outcome = task(&mut session).map_err(|cause| error(format!("job {name}: {cause}")));
                        session.close();
                        self.finished.lock().expect("finished tasks").push((name, session.usage()));
                        self.progress.event(Event::Finished);
                        drop(session);
                        TASK_OF.with(|task_of| task_of.set(0));
                        drop(slot);
                        results.lock().expect("results")[index] = Some(outcome);
                    }
                });
            }
        });
        results.into_inner().expect("results").into_iter().map(|result| result.expect("every task ran")).collect()
    }
}

impl Drop for Pool {
    fn drop(&mut self) {
        self.progress.event(Event::End);
    }
}

impl Session<'_> {
    pub fn name(&self) -> &str {
        &self.name
    }

    pub fn load(&mut self, deck: impl Into<String>) {
        self.deck = Some(deck.into());
        self.commands.clear();
        self.sent = None;
    }

    pub fn command(&mut self, text: impl Into<String>) {
        self.commands.push(text.into());
    }

    // deletes every stop condition and fails the next take if status still lists one
    pub fn clear_stops(&mut self) {
        self.commands.push(CLEAR.to_string());
    }

    // the time a worker is held so far counts before the session closes
    pub fn usage(&self) -> Usage {
        let mut usage = self.usage;
        if let Some(began) = self.checked_out {
            usage.session_time += began.elapsed();
        }
        usage
    }

    // the cache key of every take, in order, whether it ran or came from the cache
    pub fn keys(&self) -> &[String] {
        &self.keys
    }

    fn count(&mut self, change: impl Fn(&mut Usage)) {
        change(&mut self.usage);
        change(&mut self.pool.usage.lock().expect("usage"));
    }

    pub fn take(&mut self, names: &[&str]) -> Result<Vectors> {
        let Some(deck) = self.deck.clone() else {
            fail!("job {} takes vectors before loading a circuit", self.name);
        };
        let marker = format!("{TAKE}{}", names.join(" "));
        let key = self.key_after(&deck, &marker)?;
        if let Some(vectors) = self.pool.cache.get(&key)
            && names.iter().all(|name| vectors.0.contains_key(*name))
        {
            self.commands.push(marker);
            self.count(|usage| usage.cached += 1);
            return Ok(vectors);
        }

        let request = Request::Take(names.iter().map(|name| name.to_string()).collect());
        let outcome = self.simulate(&deck, &request).and_then(|text| Vectors::decode(&text));
        self.count(|usage| usage.simulations += 1);
        match outcome {
            Ok(vectors) => {
                self.pool.cache.put(&key, &vectors)?;
                self.commands.push(marker);
                self.sent = Some(self.commands.len());
                Ok(vectors)
            }
            Err(cause) => {
                self.discard();
                Err(cause)
            }
        }
    }

    // the text that a command prints, such as a showmod, kept in the cache like vectors
    pub fn print(&mut self, command: &str) -> Result<String> {
        let Some(deck) = self.deck.clone() else {
            fail!("job {} prints before loading a circuit", self.name);
        };
        let marker = format!("{PRINT}{command}");
        let key = self.key_after(&deck, &marker)?;
        if let Some(text) = self.pool.cache.get_text(&key) {
            self.commands.push(marker);
            return Ok(text);
        }

        match self.simulate(&deck, &Request::Command(command.to_string())) {
            Ok(text) => {
                self.pool.cache.put_text(&key, &text)?;
                self.commands.push(marker);
                self.sent = Some(self.commands.len());
                Ok(text)
            }
            Err(cause) => {
                self.discard();
                Err(cause)
            }
        }
    }

    fn key_after(&mut self, deck: &str, marker: &str) -> Result<String> {
        let mut history = self.commands.clone();
        history.push(marker.to_string());
        let key = self.pool.cache.key(&self.pool.version, deck, &history)?;
        self.keys.push(key.clone());
        Ok(key)
    }

    fn checkout(&mut self, deck: &str) -> Result<()> {
        if !self.in_task && self.slot.is_none() {
            if TASK_OF.with(Cell::get) == self.pool.address() {
                fail!("job {} was opened inside a task of the same pool and would wait for its own slot", self.name);
            }
            self.slot = Some(self.pool.slots.take());
        }
        let began = Instant::now();
        let (worker, spawned) = self.pool.checkout(deck, &self.commands)?;
        if spawned {
            self.usage.workers += 1;
        }
        self.worker = Some(worker);
        self.checked_out = Some(began);
        self.sent = None;
        Ok(())
    }

    fn call(&mut self, request: &Request) -> Result<String> {
        let began = Instant::now();
        let reply = self.worker.as_mut().expect("a checked out worker").call(request);
        let spent = began.elapsed();
        match request {
            Request::Load(_) | Request::Reuse(_) => self.count(|usage| usage.load_time += spent),
            Request::Command(_) | Request::Clear => self.count(|usage| usage.command_time += spent),
            Request::Take(_) => self.count(|usage| usage.take_time += spent),
        }
        reply
    }

    fn place(&mut self, deck: &str) -> Result<()> {
        let worker = self.worker.as_mut().expect("a checked out worker");
        if worker.serves(deck, &self.commands) {
            self.call(&Request::Reuse(deck.to_string()))?;
            self.count(|usage| usage.kept += 1);
        } else {
            worker.circuit = None;
            self.call(&Request::Load(deck.to_string()))?;
            self.worker.as_mut().expect("a checked out worker").circuit = Some(Circuit::fresh(deck));
            self.count(|usage| usage.loads += 1);
            self.worker.as_mut().expect("a checked out worker").loads += 1;
        }
        Ok(())
    }

    fn simulate(&mut self, deck: &str, last: &Request) -> Result<String> {
        if self.worker.is_none() {
            self.checkout(deck)?;
        }
        let start = match self.sent {
            Some(sent) => sent,
            None => {
                self.place(deck)?;
                0
            }
        };
        self.sent = Some(start);
        for index in start..self.commands.len() {
            let command = self.commands[index].clone();
            let request = if command == CLEAR {
                Request::Clear
            } else if let Some(replayed) = command.strip_prefix(TAKE) {
                Request::Take(replayed.split(' ').map(str::to_string).collect())
            } else if let Some(printed) = command.strip_prefix(PRINT) {
                Request::Command(printed.to_string())
            } else {
                Request::Command(command.clone())
            };
            self.call(&request)?;
            if let Some(circuit) = self.worker.as_mut().and_then(|worker| worker.circuit.as_mut()) {
                circuit.record(&command);
            }
        }
        self.call(last)
    }

    // a failed job takes its worker and circuit with it, so the next job loads afresh
    fn discard(&mut self) {
        self.worker = None;
        self.sent = None;
        self.release();
    }

    fn release(&mut self) {
        if let Some(began) = self.checked_out.take() {
            let spent = began.elapsed();
            self.count(|usage| usage.session_time += spent);
        }
        self.slot = None;
    }

    pub fn close(&mut self) {
        if let Some(worker) = self.worker.take()
            && worker.loads < LOADS_A_WORKER
        {
            self.pool.idle.lock().expect("idle workers").push(worker);
        }
        self.sent = None;
        self.release();
    }
}

impl Drop for Session<'_> {
    fn drop(&mut self) {
        self.close();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn commands(texts: &[&str]) -> Vec<String> {
        texts.iter().map(|text| text.to_string()).collect()
    }

    const DECK: &str = "* rc\nv1 in 0 pwl(0 0 1 0)\nr1 in out 1k\nc1 out 0 1p\n";

    #[test]
    fn commands_are_sorted_by_effect() {
        assert_eq!(effect("alter @V1[pwl] = [ 0 0 1n 1.8 ]"), Effect::Sets(vec!["alter @v1[pwl]".into()]));
        assert_eq!(effect("alter  cload0   capacitance = 1f"), Effect::Sets(vec!["alter cload0 capacitance".into()]));
        assert_eq!(effect("option gmin = 1e-16 reltol=1e-4 klu"), Effect::Sets(vec!["option gmin".into(), "option reltol".into(), "option klu".into()]));
        assert_eq!(effect("option"), Effect::Reads);
        assert_eq!(effect("tran 1p 1n 0 1p"), Effect::Solves);
        assert_eq!(effect("stop when v(out) > 1.44"), Effect::Cleared);
        assert_eq!(effect(CLEAR), Effect::Cleared);
        assert_eq!(effect(&format!("{TAKE}v(out)")), Effect::Reads);
        assert_eq!(effect(&format!("{PRINT}showmod m.x1.mn : lmin")), Effect::Reads);
        assert_eq!(effect("alter r1"), Effect::Unknown);
        assert_eq!(effect("alterparam rtop=2k"), Effect::Unknown);
        assert_eq!(effect("reset"), Effect::Unknown);
        assert_eq!(effect("set temp=100"), Effect::Unknown);
        assert_eq!(effect(""), Effect::Unknown);
    }

    #[test]
    fn fresh_circuit_serves_the_same_deck_only() {
        let circuit = Circuit::fresh(DECK);
        assert!(circuit.serves(DECK, &commands(&["tran 1p 1n"])));
        assert!(!circuit.serves(&DECK.replace("1k", "2k"), &commands(&["tran 1p 1n"])));
        assert!(!Circuit::fresh(&format!("{DECK}.save v(out)\n")).serves(&format!("{DECK}.save v(out)\n"), &[]));
        assert!(!Circuit::fresh(&format!("{DECK}.control\nop\n.endc\n")).serves(&format!("{DECK}.control\nop\n.endc\n"), &[]));
    }

    #[test]
    fn a_change_must_be_set_again_before_the_first_solve() {
        let mut circuit = Circuit::fresh(DECK);
        for command in ["alter @v1[pwl] = [ 0 0 1n 1.8 ]", "stop when v(out) > 1.44", "tran 1p 1n", "alter r1 = 2k", "op"] {
            circuit.record(command);
        }
        assert!(circuit.serves(DECK, &commands(&["alter r1 = 1k", "alter @v1[pwl] = [ 0 1.8 1n 0 ]", "stop when v(out) < 0.36", "tran 1p 1n"])));
        assert!(!circuit.serves(DECK, &commands(&["alter @v1[pwl] = [ 0 1.8 1n 0 ]", "tran 1p 1n"])));
        assert!(!circuit.serves(DECK, &commands(&["alter @v1[pwl] = [ 0 1.8 1n 0 ]", "tran 1p 1n", "alter r1 = 1k"])));
        assert!(!circuit.serves(DECK, &commands(&["alter r1 = 1k", "reset", "alter @v1[pwl] = [ 0 1.8 1n 0 ]", "tran 1p 1n"])));
        assert!(!circuit.serves(DECK, &[]));
    }

    #[test]
    fn an_option_left_behind_is_not_kept() {
        let mut circuit = Circuit::fresh(DECK);
        for command in ["op", "option gmin=1e-16", "op"] {
            circuit.record(command);
        }
        assert!(!circuit.serves(DECK, &commands(&["op"])));
        assert!(circuit.serves(DECK, &commands(&["option gmin=1e-15", "op"])));
    }

    #[test]
    fn an_unknown_command_ends_the_keeping() {
        let mut circuit = Circuit::fresh(DECK);
        circuit.record("alterparam rtop=2k");
        circuit.record("alter r1 = 1k");
        assert_eq!(circuit.changed, None);
        assert!(!circuit.serves(DECK, &commands(&["alter r1 = 1k", "op"])));
    }

    #[test]
    fn usage_adds_every_field() {
        let second = Duration::from_secs(1);
        let one = Usage {
            simulations: 1,
            cached: 2,
            loads: 3,
            kept: 4,
            workers: 5,
            load_time: second,
            command_time: 2 * second,
            take_time: 3 * second,
            session_time: 7 * second,
        };
        let mut sum = one;
        sum.add(&one);
        assert_eq!(
            sum,
            Usage {
                simulations: 2,
                cached: 4,
                loads: 6,
                kept: 8,
                workers: 10,
                load_time: 2 * second,
                command_time: 4 * second,
                take_time: 6 * second,
                session_time: 14 * second,
            }
        );
        assert_eq!(one.calls(), 6 * second);
    }

    fn steps(tally: &mut Tally, terminal: bool, events: &[Event]) -> Vec<String> {
        events.iter().map(|event| tally.step(terminal, *event)).collect()
    }

    #[test]
    fn plain_progress_comes_every_25_jobs_and_at_the_end() {
        let mut tally = Tally::default();
        assert_eq!(tally.step(false, Event::Queued(60)), "");
        let texts = steps(&mut tally, false, &[Event::Finished; 60]);
        for (index, text) in texts.iter().enumerate() {
            let done = index + 1;
            match done {
                25 => assert_eq!(text, "jobs: 25 of 60\n"),
                50 => assert_eq!(text, "jobs: 50 of 60\n"),
                _ => assert_eq!(text, "", "after {done} jobs"),
            }
        }
        assert_eq!(tally.step(false, Event::End), "jobs: 60 of 60\n");
        assert_eq!(tally.step(false, Event::End), "");
    }

    #[test]
    fn plain_progress_counts_every_queue() {
        let mut tally = Tally::default();
        let mut texts = steps(&mut tally, false, &[Event::Queued(20), Event::Queued(30)]);
        texts.extend(steps(&mut tally, false, &[Event::Finished; 24]));
        assert!(texts.iter().all(String::is_empty), "{texts:?}");
        assert_eq!(tally.step(false, Event::Finished), "jobs: 25 of 50\n");
        assert_eq!(tally.step(false, Event::Finished), "");
        assert_eq!(tally.step(false, Event::Note("inv/tt: 3 simulations")), "inv/tt: 3 simulations\n");
        assert_eq!(tally.step(false, Event::End), "jobs: 26 of 50\n");
    }

    #[test]
    fn plain_progress_ending_on_a_shown_count_adds_nothing() {
        let mut tally = Tally::default();
        tally.step(false, Event::Queued(50));
        let texts = steps(&mut tally, false, &[Event::Finished; 50]);
        assert_eq!(texts.iter().filter(|text| !text.is_empty()).count(), 2);
        assert_eq!(tally.step(false, Event::End), "");
        assert_eq!(Tally::default().step(false, Event::End), "");
    }

    #[test]
    fn terminal_progress_rewrites_one_line() {
        let mut tally = Tally::default();
        assert_eq!(tally.step(true, Event::Queued(3)), "\rjobs: 0 of 3");
        assert_eq!(tally.step(true, Event::Finished), "\rjobs: 1 of 3");
        assert_eq!(tally.step(true, Event::Note("inv/tt: done")), "\r\x1b[Kinv/tt: done\njobs: 1 of 3");
        assert_eq!(tally.step(true, Event::Finished), "\rjobs: 2 of 3");
        assert_eq!(tally.step(true, Event::Finished), "\rjobs: 3 of 3\n");
        assert_eq!(tally.step(true, Event::Note("left out")), "left out\n");
        assert_eq!(tally.step(true, Event::End), "");
        assert_eq!(tally.step(true, Event::Queued(2)), "\rjobs: 3 of 5");
        assert_eq!(tally.step(true, Event::Finished), "\rjobs: 4 of 5");
        assert_eq!(tally.step(true, Event::End), "\n");
        assert_eq!(tally.step(true, Event::Queued(0)), "");
    }

    #[test]
    fn progress_writes_to_its_sink() {
        struct Shared(std::sync::Arc<Mutex<Vec<u8>>>);
        impl Write for Shared {
            fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
                self.0.lock().unwrap().extend_from_slice(bytes);
                Ok(bytes.len())
            }
            fn flush(&mut self) -> std::io::Result<()> {
                Ok(())
            }
        }
        let buffer = std::sync::Arc::new(Mutex::new(Vec::new()));
        let progress = Progress::writer(Box::new(Shared(buffer.clone())), false);
        progress.event(Event::Queued(30));
        for _ in 0..30 {
            progress.event(Event::Finished);
        }
        progress.event(Event::End);
        assert_eq!(String::from_utf8(buffer.lock().unwrap().clone()).unwrap(), "jobs: 25 of 30\njobs: 30 of 30\n");
        assert_eq!(progress.tally().done, 30);
    }

    #[test]
    fn a_broken_sink_does_not_stop_the_count() {
        struct Broken;
        impl Write for Broken {
            fn write(&mut self, _: &[u8]) -> std::io::Result<usize> {
                Err(std::io::Error::from(std::io::ErrorKind::BrokenPipe))
            }
            fn flush(&mut self) -> std::io::Result<()> {
                Err(std::io::Error::from(std::io::ErrorKind::BrokenPipe))
            }
        }
        let progress = Progress::writer(Box::new(Broken), false);
        progress.event(Event::Queued(26));
        for _ in 0..26 {
            progress.event(Event::Finished);
        }
        progress.event(Event::End);
        assert_eq!((progress.tally().done, progress.tally().queued), (26, 26));
    }

    #[test]
    fn group_lines() {
        let usage = Usage { simulations: 412, cached: 3, session_time: Duration::from_millis(38_240), ..Usage::default() };
        assert_eq!(
            group_line("inv/tt_svt_b00", &usage, false, Duration::from_secs(95)),
            "inv/tt_svt_b00: 412 simulations and 3 from the cache in 38.2 s of worker time, 95 s into the run"
        );
        assert_eq!(
            group_line("inv/tt_svt_b00", &usage, true, Duration::from_secs(95)),
            "inv/tt_svt_b00: failed after 412 simulations and 3 from the cache in 38.2 s of worker time, 95 s into the run"
        );
    }

    #[test]
    fn slots_never_run_past_their_count() {
        use std::sync::atomic::{AtomicUsize, Ordering};
        let slots = Slots::new(2);
        let active = AtomicUsize::new(0);
        let most = AtomicUsize::new(0);
        std::thread::scope(|scope| {
            for _ in 0..8 {
                scope.spawn(|| {
                    for _ in 0..50 {
                        let slot = slots.take();
                        let now = active.fetch_add(1, Ordering::SeqCst) + 1;
                        most.fetch_max(now, Ordering::SeqCst);
                        for _ in 0..20 {
                            std::thread::yield_now();
                        }
                        active.fetch_sub(1, Ordering::SeqCst);
                        drop(slot);
                    }
                });
            }
        });
        assert_eq!(most.load(Ordering::SeqCst), 2);
        assert_eq!(slots.turns.lock().unwrap().free, 2);
    }
}
