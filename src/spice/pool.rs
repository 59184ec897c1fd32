use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};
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
        let mut worker = Worker { child, input, output, folder: folder.to_path_buf() };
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
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

pub struct Pool {
    executable: PathBuf,
    run: PathBuf,
    jobs: usize,
    idle: Mutex<Vec<Worker>>,
    spawned: AtomicUsize,
    simulations: AtomicUsize,
    busy_nanos: AtomicU64,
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
    pub simulated: usize,
}

const TAKE: &str = "\u{1}take ";
const CLEAR: &str = "\u{2}clear";

impl Pool {
    pub fn new(executable: PathBuf, build: &Path, jobs: usize, cache: bool) -> Result<Pool> {
        if jobs == 0 {
            fail!("--jobs must be at least 1");
        }
        let build = std::path::absolute(build)?;
        let run = build.join("run");
        let folder = if cache { Some(build.join("cache")) } else { None };
        let mut pool = Pool {
            executable,
            run,
            jobs,
            idle: Mutex::new(Vec::new()),
            spawned: AtomicUsize::new(0),
            simulations: AtomicUsize::new(0),
            busy_nanos: AtomicU64::new(0),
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

    pub fn usage(&self) -> (usize, Duration) {
        (self.simulations.load(Ordering::SeqCst), Duration::from_nanos(self.busy_nanos.load(Ordering::SeqCst)))
    }

    fn spawn(&self) -> Result<(Worker, String)> {
        let index = self.spawned.fetch_add(1, Ordering::SeqCst);
        Worker::spawn(&self.executable, &self.run.join(format!("worker-{index}")))
    }

    fn checkout(&self) -> Result<Worker> {
        if let Some(worker) = self.idle.lock().expect("idle workers").pop() {
            return Ok(worker);
        }
        let (worker, version) = self.spawn()?;
        if version != self.version {
            fail!("a new worker reports '{version}' where the pool runs '{}'", self.version);
        }
        Ok(worker)
    }

    pub fn session(&self, name: impl Into<String>) -> Session<'_> {
        Session { pool: self, name: name.into(), deck: None, commands: Vec::new(), worker: None, sent: None, simulated: 0 }
    }

    pub fn run<T, F>(&self, tasks: Vec<(String, F)>) -> Vec<Result<T>>
    where
        T: Send,
        F: FnOnce(&mut Session) -> Result<T> + Send,
    {
        let count = tasks.len();
        let queue: Mutex<Vec<(usize, String, F)>> =
            Mutex::new(tasks.into_iter().enumerate().map(|(index, (name, task))| (index, name, task)).rev().collect());
        let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..count).map(|_| None).collect());
        std::thread::scope(|scope| {
            for _ in 0..self.jobs.min(count) {
                scope.spawn(|| {
                    loop {
                        let Some((index, name, task)) = queue.lock().expect("queue").pop() else { break };
                        let mut session = self.session(name.clone());
                        let outcome = task(&mut session).map_err(|cause| error(format!("job {name}: {cause}")));
                        session.close();
                        results.lock().expect("results")[index] = Some(outcome);
                    }
                });
            }
        });
        results.into_inner().expect("results").into_iter().map(|result| result.expect("every task ran")).collect()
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

    pub fn take(&mut self, names: &[&str]) -> Result<Vectors> {
        let Some(deck) = self.deck.clone() else {
            fail!("job {} takes vectors before loading a circuit", self.name);
        };
        let marker = format!("{TAKE}{}", names.join(" "));
        let mut history = self.commands.clone();
        history.push(marker.clone());
        let key = self.pool.cache.key(&self.pool.version, &deck, &history)?;
        if let Some(vectors) = self.pool.cache.get(&key) {
            if names.iter().all(|name| vectors.0.contains_key(*name)) {
                self.commands.push(marker);
                return Ok(vectors);
            }
        }

        let began = Instant::now();
        let outcome = self.simulate(&deck, names);
        self.pool.busy_nanos.fetch_add(began.elapsed().as_nanos() as u64, Ordering::SeqCst);
        self.pool.simulations.fetch_add(1, Ordering::SeqCst);
        match outcome {
            Ok(vectors) => {
                self.pool.cache.put(&key, &vectors)?;
                self.commands.push(marker);
                self.sent = Some(self.commands.len());
                Ok(vectors)
            }
            Err(cause) => {
                self.worker = None;
                self.sent = None;
                Err(cause)
            }
        }
    }

    fn simulate(&mut self, deck: &str, names: &[&str]) -> Result<Vectors> {
        if self.worker.is_none() {
            self.worker = Some(self.pool.checkout()?);
            self.sent = None;
        }
        let worker = self.worker.as_mut().expect("worker");
        let start = match self.sent {
            Some(sent) => sent,
            None => {
                worker.call(&Request::Load(deck.to_string()))?;
                0
            }
        };
        self.sent = Some(start);
        for command in &self.commands[start..] {
            if command == CLEAR {
                worker.call(&Request::Clear)?;
                continue;
            }
            match command.strip_prefix(TAKE) {
                Some(replayed) => {
                    worker.call(&Request::Take(replayed.split(' ').map(str::to_string).collect()))?;
                }
                None => {
                    worker.call(&Request::Command(command.clone()))?;
                }
            }
        }
        let text = worker.call(&Request::Take(names.iter().map(|name| name.to_string()).collect()))?;
        self.simulated += 1;
        Vectors::decode(&text)
    }

    pub fn close(&mut self) {
        if let Some(worker) = self.worker.take() {
            self.pool.idle.lock().expect("idle workers").push(worker);
        }
    }
}

impl Drop for Session<'_> {
    fn drop(&mut self) {
        self.close();
    }
}
