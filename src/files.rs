use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

use crate::error::{Error, Result};
use crate::fail;

static WRITES: AtomicU64 = AtomicU64::new(0);

// the process and a count name the temporary file, so that threads and processes that write
// the same path at once never share one
fn partial_path(path: &Path) -> Result<PathBuf> {
    let Some(name) = path.file_name() else {
        fail!("{}: not a file name", path.display());
    };
    let number = WRITES.fetch_add(1, Ordering::Relaxed);
    let mut partial = name.to_os_string();
    partial.push(format!(".{}-{number}.partial", std::process::id()));
    Ok(path.with_file_name(partial))
}

pub fn write_whole(path: &Path, text: &str) -> Result<()> {
    let failed =
        |error: std::io::Error| Error(format!("{}: cannot write: {error}", path.display()));
    if let Some(folder) = path
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    {
        std::fs::create_dir_all(folder).map_err(failed)?;
    }
    write_aside(path, &partial_path(path)?, text)
}

// a temporary file that a dead process of the same id left under this name is written over,
// because ids repeat from one container to the next
fn write_aside(path: &Path, partial: &Path, text: &str) -> Result<()> {
    let failed =
        |error: std::io::Error| Error(format!("{}: cannot write: {error}", path.display()));
    let mut file = std::fs::File::create(partial).map_err(failed)?;
    let written = file.write_all(text.as_bytes()).and_then(|()| file.flush());
    drop(file);
    if let Err(error) = written.and_then(|()| std::fs::rename(partial, path)) {
        let _ = std::fs::remove_file(partial);
        return Err(failed(error));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("fatgate-files-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        names.sort();
        names
    }

    #[test]
    fn good_write_replaces_the_file_whole() {
        let folder = folder("replace");
        let path = folder.join("deep/lib/tt.lib");
        write_whole(&path, "old text, longer than the new one\n").unwrap();
        write_whole(&path, "new\n").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "new\n");
        assert_eq!(names(&folder.join("deep/lib")), ["tt.lib"]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn taken_temporary_name_leaves_the_old_file() {
        let folder = folder("taken");
        let path = folder.join("fits.csv");
        write_whole(&path, "old\n").unwrap();
        let partial = folder.join("fits.csv.taken.partial");
        std::fs::create_dir(&partial).unwrap();
        let error = write_aside(&path, &partial, "new\n").unwrap_err();
        assert!(
            error
                .0
                .starts_with(&format!("{}: cannot write: ", path.display())),
            "{error}"
        );
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "old\n");
        assert!(partial.is_dir());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn stale_temporary_file_is_written_over() {
        let folder = folder("stale");
        let path = folder.join("bench.csv");
        write_whole(&path, "old\n").unwrap();
        let partial = folder.join("bench.csv.stale.partial");
        std::fs::write(
            &partial,
            "half of a file that a dead process left, longer than the new one",
        )
        .unwrap();
        write_aside(&path, &partial, "new\n").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "new\n");
        assert_eq!(names(&folder), ["bench.csv"]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn failed_rename_removes_its_temporary_file() {
        let folder = folder("rename");
        let path = folder.join("ladder.csv");
        std::fs::create_dir_all(path.join("held")).unwrap();
        std::fs::write(path.join("held/old.txt"), "old\n").unwrap();
        let error = write_whole(&path, "new\n").unwrap_err();
        assert!(
            error
                .0
                .starts_with(&format!("{}: cannot write: ", path.display())),
            "{error}"
        );
        assert_eq!(names(&folder), ["ladder.csv"]);
        assert_eq!(
            std::fs::read_to_string(path.join("held/old.txt")).unwrap(),
            "old\n"
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn folder_that_is_a_file_fails() {
        let folder = folder("blocked");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("reports"), "a file\n").unwrap();
        let error = write_whole(&folder.join("reports/fits.md"), "text\n").unwrap_err();
        assert!(
            error.0.contains("reports/fits.md: cannot write: "),
            "{error}"
        );
        assert_eq!(
            std::fs::read_to_string(folder.join("reports")).unwrap(),
            "a file\n"
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn writes_side_by_side_get_their_own_temporary_names() {
        let path = Path::new("/build/cache/key.vec");
        let first = partial_path(path).unwrap();
        let second = partial_path(path).unwrap();
        assert_ne!(first, second);
        assert_eq!(first.parent(), Some(Path::new("/build/cache")));
        assert!(
            first.to_string_lossy().ends_with(".partial"),
            "{}",
            first.display()
        );
        assert!(partial_path(Path::new("/")).is_err());
    }

    #[test]
    fn threads_writing_one_path_leave_one_whole_file() {
        let folder = folder("threads");
        let path = folder.join("cache/key.vec");
        let texts: Vec<String> = (0..8)
            .map(|number| format!("{number}\n").repeat(1000 + number))
            .collect();
        std::thread::scope(|scope| {
            for text in &texts {
                let path = &path;
                scope.spawn(move || write_whole(path, text).unwrap());
            }
        });
        let written = std::fs::read_to_string(&path).unwrap();
        assert!(texts.contains(&written));
        assert_eq!(names(&folder.join("cache")), ["key.vec"]);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
