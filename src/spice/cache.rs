use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use sha2::{Digest, Sha256};

use crate::error::{Result, error};
use crate::spice::worker::Vectors;

pub const FORMAT: u32 = 1;
pub const MAXIMUM_DEPTH: usize = 8;

pub struct Cache {
    folder: Option<PathBuf>,
    digests: Mutex<HashMap<PathBuf, String>>,
}

pub fn digest(bytes: &[u8]) -> String {
    let hash = Sha256::digest(bytes);
    hash.iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn included_files(deck: &str) -> Vec<PathBuf> {
    deck.lines()
        .filter_map(|line| {
            let trimmed = line.trim();
            let lower = trimmed.to_ascii_lowercase();
            let rest = if lower.starts_with(".include") {
                &trimmed[".include".len()..]
            } else if lower.starts_with(".inc ") {
                &trimmed[".inc".len()..]
            } else {
                return None;
            };
            let path = rest.trim().trim_matches(|c| c == '"' || c == '\'');
            (!path.is_empty()).then(|| PathBuf::from(path))
        })
        .collect()
}

impl Cache {
    pub fn new(folder: Option<PathBuf>) -> Cache {
        Cache { folder, digests: Mutex::new(HashMap::new()) }
    }

    pub fn file_digest(&self, path: &Path) -> Result<String> {
        self.nested_digest(path, 0)
    }

    // the kit's files include others up to three deep, and each of those is a model file the deck reads
    fn nested_digest(&self, path: &Path, depth: usize) -> Result<String> {
        if let Some(known) = self.digests.lock().expect("digest table").get(path) {
            return Ok(known.clone());
        }
        if depth > MAXIMUM_DEPTH {
            return Err(error(format!("includes nest deeper than {MAXIMUM_DEPTH} at {}", path.display())));
        }
        let bytes = std::fs::read(path).map_err(|cause| error(format!("cannot read model file {}: {cause}", path.display())))?;
        let mut text = digest(&bytes);
        let folder = path.parent().unwrap_or(Path::new("."));
        for nested in included_files(&String::from_utf8_lossy(&bytes)) {
            let nested = if nested.is_absolute() { nested } else { folder.join(nested) };
            text.push_str(&self.nested_digest(&nested, depth + 1)?);
        }
        let value = digest(text.as_bytes());
        self.digests.lock().expect("digest table").insert(path.to_path_buf(), value.clone());
        Ok(value)
    }

    pub fn key(&self, version: &str, deck: &str, commands: &[String]) -> Result<String> {
        let mut text = format!("format {FORMAT}\nversion {version}\n");
        for path in included_files(deck) {
            text.push_str(&format!("model {} {}\n", path.display(), self.file_digest(&path)?));
        }
        text.push_str("deck\n");
        text.push_str(deck);
        text.push_str("\ncommands\n");
        for command in commands {
            text.push_str(command);
            text.push('\n');
        }
        Ok(digest(text.as_bytes()))
    }

    pub fn get(&self, key: &str) -> Option<Vectors> {
        let folder = self.folder.as_ref()?;
        let text = std::fs::read_to_string(folder.join(format!("{key}.vec"))).ok()?;
        Vectors::decode(&text).ok()
    }

    pub fn put(&self, key: &str, vectors: &Vectors) -> Result<()> {
        let Some(folder) = &self.folder else { return Ok(()) };
        std::fs::create_dir_all(folder)?;
        let temporary = folder.join(format!("{key}.{}.tmp", std::process::id()));
        std::fs::write(&temporary, vectors.encode())?;
        std::fs::rename(&temporary, folder.join(format!("{key}.vec")))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn includes_are_found() {
        let deck = "* t\n.include \"/a/b.spice\"\n.INCLUDE /c.spice\n.inc '/d'\nx1 a b c\n";
        assert_eq!(included_files(deck), [PathBuf::from("/a/b.spice"), PathBuf::from("/c.spice"), PathBuf::from("/d")]);
    }

    #[test]
    fn key_follows_every_part() {
        let folder = std::env::temp_dir().join(format!("fatgate-cache-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let model = folder.join("model.spice");
        std::fs::write(&model, "* one").unwrap();
        let cache = Cache::new(None);
        let deck = format!("* t\n.include \"{}\"\n", model.display());
        let base = cache.key("ngspice-45", &deck, &["op".into()]).unwrap();
        assert_ne!(base, cache.key("ngspice-44", &deck, &["op".into()]).unwrap());
        assert_ne!(base, cache.key("ngspice-45", &deck, &["tran 1p 1n".into()]).unwrap());
        assert_ne!(base, cache.key("ngspice-45", &format!("{deck}r1 a 0 1\n"), &["op".into()]).unwrap());

        let fresh = Cache::new(None);
        std::fs::write(&model, "* two").unwrap();
        assert_ne!(base, fresh.key("ngspice-45", &deck, &["op".into()]).unwrap());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn nested_include_changes_the_key() {
        let folder = std::env::temp_dir().join(format!("fatgate-cache-nested-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let outer = folder.join("outer.spice");
        std::fs::write(&outer, ".include inner.spice\n").unwrap();
        std::fs::write(folder.join("inner.spice"), "* one").unwrap();
        let deck = format!("* t\n.include \"{}\"\n", outer.display());
        let first = Cache::new(None).key("v", &deck, &[]).unwrap();
        std::fs::write(folder.join("inner.spice"), "* two").unwrap();
        assert_ne!(first, Cache::new(None).key("v", &deck, &[]).unwrap());
        std::fs::remove_file(folder.join("inner.spice")).unwrap();
        assert!(Cache::new(None).key("v", &deck, &[]).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_model_fails() {
        let cache = Cache::new(None);
        assert!(cache.key("v", "* t\n.include \"/nonexistent/model.spice\"\n", &[]).is_err());
    }
}
