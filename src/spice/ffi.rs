use std::ffi::{CStr, CString, OsString, c_char, c_int, c_short, c_void};
use std::path::Path;
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicI32, Ordering};

use libloading::Library;

use crate::error::{Result, error};
use crate::fail;

#[repr(C)]
struct VectorInfo {
    name: *mut c_char,
    kind: c_int,
    flags: c_short,
    real: *mut f64,
    complex: *mut c_void,
    length: c_int,
}

pub const LIBRARY_VARIABLE: &str = "FATGATE_NGSPICE";

type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type BackgroundRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;
type Init = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    *mut c_void,
    *mut c_void,
    Option<BackgroundRunning>,
    *mut c_void,
) -> c_int;
type Command = unsafe extern "C" fn(*const c_char) -> c_int;
type Circuit = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
type VectorLookup = unsafe extern "C" fn(*const c_char) -> *mut VectorInfo;

static OUTPUT: Mutex<Vec<String>> = Mutex::new(Vec::new());
static EXITED: AtomicBool = AtomicBool::new(false);
static EXIT_STATUS: AtomicI32 = AtomicI32::new(0);
static RUNNING: AtomicBool = AtomicBool::new(false);

extern "C" fn send_char(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
        OUTPUT.lock().unwrap_or_else(|poison| poison.into_inner()).push(line);
    }
    0
}

extern "C" fn send_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn controlled_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    EXIT_STATUS.store(status, Ordering::SeqCst);
    EXITED.store(true, Ordering::SeqCst);
    0
}

extern "C" fn background_running(running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    RUNNING.store(running, Ordering::SeqCst);
    0
}

pub struct Ngspice {
    _library: Library,
    command: Command,
    circuit: Circuit,
    vector: VectorLookup,
}

pub struct Reply {
    pub lines: Vec<String>,
}

impl Ngspice {
    pub fn open(path: Option<&Path>) -> Result<Ngspice> {
        let named = match path {
            Some(path) => Some(path.as_os_str().to_owned()),
            None => configured_library()?,
        };
        let library = match named {
            Some(name) => unsafe { Library::new(&name) }
                .map_err(|cause| error(format!("cannot load libngspice from {}: {cause}", name.to_string_lossy())))?,
            None => load_installed()?,
        };
        let (init, command, circuit, vector) = unsafe {
            let init: Init = *library.get::<Init>(b"ngSpice_Init\0").map_err(missing)?;
            let command: Command = *library.get::<Command>(b"ngSpice_Command\0").map_err(missing)?;
            let circuit: Circuit = *library.get::<Circuit>(b"ngSpice_Circ\0").map_err(missing)?;
            let vector: VectorLookup = *library.get::<VectorLookup>(b"ngGet_Vec_Info\0").map_err(missing)?;
            (init, command, circuit, vector)
        };

        let status = unsafe {
            init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                std::ptr::null_mut(),
                std::ptr::null_mut(),
                Some(background_running),
                std::ptr::null_mut(),
            )
        };
        if status != 0 {
            fail!("ngSpice_Init returned {status}");
        }
        let ngspice = Ngspice { _library: library, command, circuit, vector };
        ngspice.drain();
        Ok(ngspice)
    }

    pub fn background_thread(&self) -> bool {
        RUNNING.load(Ordering::SeqCst)
    }

    pub fn exited(&self) -> Option<i32> {
        EXITED.load(Ordering::SeqCst).then(|| EXIT_STATUS.load(Ordering::SeqCst))
    }

    fn drain(&self) -> Vec<String> {
        std::mem::take(&mut *OUTPUT.lock().unwrap_or_else(|poison| poison.into_inner()))
    }

    fn finish(&self, what: &str, status: c_int) -> Result<Reply> {
        let lines = self.drain();
        if let Some(code) = self.exited() {
            fail!("ngspice called ControlledExit ({code}) during {what}\n{}", lines.join("\n"));
        }
        let errors: Vec<&String> = lines.iter().filter(|line| is_error(line)).collect();
        if status != 0 || !errors.is_empty() {
            fail!("ngspice failed on {what} (status {status})\n{}", lines.join("\n"));
        }
        Ok(Reply { lines })
    }

    pub fn command(&self, text: &str) -> Result<Reply> {
        let text_c = CString::new(text).map_err(|_| error(format!("command holds a NUL byte: {text}")))?;
        self.drain();
        let status = unsafe { (self.command)(text_c.as_ptr()) };
        self.finish(text, status)
    }

    pub fn load(&self, deck: &str) -> Result<Reply> {
        let mut lines: Vec<CString> = Vec::new();
        for line in deck.lines() {
            lines.push(CString::new(line).map_err(|_| error("deck holds a NUL byte"))?);
        }
        if !deck.lines().any(|line| line.trim().eq_ignore_ascii_case(".end")) {
            lines.push(CString::new(".end").expect("literal"));
        }
        let mut pointers: Vec<*mut c_char> = lines.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        self.drain();
        let status = unsafe { (self.circuit)(pointers.as_mut_ptr()) };
        let title = deck.lines().next().unwrap_or("").to_string();
        self.finish(&format!("loading circuit '{title}'"), status)
    }

    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let name_c = CString::new(name).map_err(|_| error("vector name holds a NUL byte"))?;
        self.drain();
        let info = unsafe { (self.vector)(name_c.as_ptr()) };
        let lines = self.drain();
        if info.is_null() {
            fail!("ngspice has no vector {name}\n{}", lines.join("\n"));
        }
        let info = unsafe { &*info };
        let length = usize::try_from(info.length).map_err(|_| error(format!("vector {name} has length {}", info.length)))?;
        if !info.real.is_null() {
            Ok(unsafe { std::slice::from_raw_parts(info.real, length) }.to_vec())
        } else if !info.complex.is_null() {
            fail!("vector {name} is complex")
        } else {
            fail!("vector {name} holds no data")
        }
    }

    pub fn version(&self) -> Result<String> {
        let reply = self.command("version -f")?;
        reply
            .lines
            .iter()
            .map(|line| strip_stream(line).trim().trim_start_matches('*').trim().to_string())
            .find(|line| line.starts_with("ngspice-"))
            .ok_or_else(|| error(format!("no version line in\n{}", reply.lines.join("\n"))))
    }
}

// a value without a slash is a library name for the loader's own search
pub fn library_setting(value: Option<OsString>) -> Result<Option<OsString>> {
    let Some(value) = value else { return Ok(None) };
    if value.is_empty() {
        fail!("{LIBRARY_VARIABLE} is set but empty; unset it or name libngspice.so.0");
    }
    let path = Path::new(&value);
    if value.to_string_lossy().contains('/') && !path.exists() {
        fail!("{LIBRARY_VARIABLE} names {}, which does not exist; unset it or name libngspice.so.0", path.display());
    }
    Ok(Some(value))
}

pub fn configured_library() -> Result<Option<OsString>> {
    library_setting(std::env::var_os(LIBRARY_VARIABLE))
}

// the loader cache may not list /usr/local/lib, so the folder beside the ngspice binary is tried next
fn load_installed() -> Result<Library> {
    let mut tried = vec![];
    let mut names = vec![std::ffi::OsString::from("libngspice.so.0")];
    if let Some(binary) = std::env::var_os("PATH").and_then(|paths| {
        std::env::split_paths(&paths).map(|folder| folder.join("ngspice")).find(|binary| binary.is_file())
    }) {
        if let Some(prefix) = binary.parent().and_then(Path::parent) {
            names.push(prefix.join("lib").join("libngspice.so.0").into_os_string());
        }
    }
    for name in names {
        match unsafe { Library::new(&name) } {
            Ok(library) => return Ok(library),
            Err(cause) => tried.push(format!("{}: {cause}", name.to_string_lossy())),
        }
    }
    fail!("cannot load libngspice ({})", tried.join("; "))
}

fn missing(cause: libloading::Error) -> crate::error::Error {
    error(format!("libngspice lacks a symbol: {cause}"))
}

pub fn strip_stream(line: &str) -> &str {
    line.strip_prefix("stdout ").or_else(|| line.strip_prefix("stderr ")).unwrap_or(line)
}

pub fn is_error(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    let stderr = lower.starts_with("stderr");
    lower.contains("timestep too small")
        || lower.contains("error")
        || lower.contains("aborted")
        || (stderr && (lower.contains("could not find") || lower.contains("no such") || lower.contains("fatal")))
        || (stderr && lower.contains("unknown"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines() {
        assert!(is_error("stderr Error: no such vector y"));
        assert!(is_error("stdout doAnalyses: TRAN:  Timestep too small; time = 1e-9"));
        assert!(is_error("stderr tran simulation(s) aborted"));
        assert!(is_error("stderr Error on line 12 : could not find a valid modelname"));
        assert!(!is_error("stderr Warning: Pd = 0 is less than W."));
        assert!(!is_error("stdout Note: No compatibility mode selected!"));
        assert!(!is_error("stdout Doing analysis at TEMP = 25.000000"));
    }

    #[test]
    fn empty_library_setting_fails() {
        let cause = library_setting(Some(OsString::new())).unwrap_err();
        assert_eq!(cause.0, "FATGATE_NGSPICE is set but empty; unset it or name libngspice.so.0");
    }

    #[test]
    fn missing_library_path_fails() {
        let missing = std::env::temp_dir().join("fatgate-no-such-folder").join("libngspice.so.0");
        let cause = library_setting(Some(missing.clone().into_os_string())).unwrap_err();
        assert!(cause.0.starts_with(&format!("FATGATE_NGSPICE names {}, which does not exist", missing.display())), "{cause}");
    }

    #[test]
    fn library_settings_that_pass() {
        assert_eq!(library_setting(None).unwrap(), None);
        assert_eq!(library_setting(Some("libngspice.so.0".into())).unwrap(), Some(OsString::from("libngspice.so.0")));
        let present = std::env::temp_dir();
        assert_eq!(library_setting(Some(present.clone().into_os_string())).unwrap(), Some(present.into_os_string()));
    }

    #[test]
    fn streams() {
        assert_eq!(strip_stream("stdout ** ngspice-45"), "** ngspice-45");
        assert_eq!(strip_stream("stderr x"), "x");
        assert_eq!(strip_stream("x"), "x");
    }
}
