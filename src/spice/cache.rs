use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use sha2::{Digest, Sha256};

use crate::error::{Result, error};
use crate::files::write_whole;
use crate::spice::worker::Vectors;

pub const FORMAT: u32 = 2;
pub const MAXIMUM_DEPTH: usize = 8;

// a deck cannot hold a NUL byte, so the token never stands for text of a deck
const ROOT_TOKEN: &str = "\u{0}root";

pub struct Cache {
    folder: Option<PathBuf>,
    root: Option<String>,
    digests: Mutex<HashMap<PathBuf, String>>,
}

pub fn digest(bytes: &[u8]) -> String {
    let hash = Sha256::digest(bytes);
    hash.iter().map(|byte| format!("{byte:02x}")).collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Reference {
    pub keyword: String,
    pub path: PathBuf,
    pub section: String,
}

// `.lib name` alone opens a section inside a library file and names no file
pub fn reference(line: &str) -> Option<Reference> {
    let trimmed = line.trim();
    let (keyword, rest) = trimmed.split_once(char::is_whitespace)?;
    let lower = keyword.to_ascii_lowercase();
    let rest = rest.trim();
    let (path, section) = match lower.as_str() {
        ".include" | ".inc" => (rest.trim_matches(|c| c == '"' || c == '\''), ""),
        ".lib" => match rest.chars().next() {
            Some(quote @ ('"' | '\'')) => {
                let (path, section) = rest[1..].split_once(quote)?;
                (path, section.trim())
            }
            _ => {
                let (path, section) = rest.rsplit_once(char::is_whitespace)?;
                (path.trim(), section)
            }
        },
        _ => return None,
    };
    (!path.is_empty()).then(|| Reference { keyword: lower, path: PathBuf::from(path), section: section.to_string() })
}

pub fn included_files(deck: &str) -> Vec<PathBuf> {
    deck.lines().filter_map(reference).map(|reference| reference.path).collect()
}

pub fn relocate(text: &str, root: &str) -> String {
    text.replace(&format!("{root}/"), &format!("{ROOT_TOKEN}/"))
}

impl Cache {
    pub fn new(folder: Option<PathBuf>, root: Option<&Path>) -> Cache {
        let root = root.map(|root| root.display().to_string().trim_end_matches('/').to_string()).filter(|root| !root.is_empty());
        Cache { folder, root, digests: Mutex::new(HashMap::new()) }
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

    fn relocated(&self, text: &str) -> String {
        match &self.root {
            Some(root) => relocate(text, root),
            None => text.to_string(),
        }
    }

    // a file the deck reads enters the key by its digest and never by its path, and the
    // project's root becomes a token, so a tree copied elsewhere finds its own entries
    pub fn keyed_text(&self, version: &str, deck: &str, commands: &[String]) -> Result<String> {
        let mut text = format!("format {FORMAT}\nversion {version}\ndeck\n");
        for line in deck.lines() {
            match reference(line) {
                Some(reference) => {
                    let digest = self.file_digest(&reference.path)?;
                    text.push_str(&format!("{} sha256:{digest} {}\n", reference.keyword, reference.section));
                }
                None => {
                    text.push_str(&self.relocated(line));
                    text.push('\n');
                }
            }
        }
        text.push_str("commands\n");
        for command in commands {
            text.push_str(&self.relocated(command));
            text.push('\n');
        }
        Ok(text)
    }

    pub fn key(&self, version: &str, deck: &str, commands: &[String]) -> Result<String> {
        Ok(digest(self.keyed_text(version, deck, commands)?.as_bytes()))
    }

    pub fn get(&self, key: &str) -> Option<Vectors> {
        let folder = self.folder.as_ref()?;
        let text = std::fs::read_to_string(folder.join(format!("{key}.vec"))).ok()?;
        Vectors::decode(&text).ok()
    }

    pub fn put(&self, key: &str, vectors: &Vectors) -> Result<()> {
        let Some(folder) = &self.folder else { return Ok(()) };
        write_whole(&folder.join(format!("{key}.vec")), &vectors.encode())
    }

    pub fn get_text(&self, key: &str) -> Option<String> {
        let folder = self.folder.as_ref()?;
        std::fs::read_to_string(folder.join(format!("{key}.txt"))).ok()
    }

    pub fn put_text(&self, key: &str, text: &str) -> Result<()> {
        let Some(folder) = &self.folder else { return Ok(()) };
        write_whole(&folder.join(format!("{key}.txt")), text)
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
    fn library_references_name_a_file_and_headers_do_not() {
        let quoted = reference(".lib \"/k/sky130.lib.spice\" tt").unwrap();
        assert_eq!((quoted.path, quoted.section.as_str()), (PathBuf::from("/k/sky130.lib.spice"), "tt"));
        let bare = reference(".LIB /k/models.lib ff").unwrap();
        assert_eq!((bare.keyword.as_str(), bare.path, bare.section.as_str()), (".lib", PathBuf::from("/k/models.lib"), "ff"));
        assert_eq!(reference(".lib tt"), None);
        assert_eq!(reference(".endl tt"), None);
        assert_eq!(reference(".lib \"/k/unclosed tt"), None);
        assert_eq!(reference(".include \"\""), None);
    }

    fn tree(name: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("fatgate-cache-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("models")).unwrap();
        std::fs::write(root.join("models/load.spice"), ".subckt load a\nr1 a 0 2k\n.ends load\n").unwrap();
        root
    }

    fn tree_deck(root: &Path) -> (String, Vec<String>) {
        let deck = format!("* load\n.include \"{}/models/load.spice\"\nv1 in 0 1.8\nx1 in load\n", root.display());
        (deck, vec![format!("echo {}/build/marker", root.display()), "op".to_string()])
    }

    #[test]
    fn root_and_model_paths_leave_the_key() {
        let first = tree("first");
        let second = tree("second");
        let (deck, commands) = tree_deck(&first);
        let (moved_deck, moved_commands) = tree_deck(&second);
        let at_first = Cache::new(None, Some(&first));
        let at_second = Cache::new(None, Some(&second));

        let text = at_first.keyed_text("v", &deck, &commands).unwrap();
        assert!(!text.contains(&std::env::temp_dir().display().to_string()), "{text}");
        assert_eq!(at_first.key("v", &deck, &commands).unwrap(), at_second.key("v", &moved_deck, &moved_commands).unwrap());

        // the same tree under the first root with no root given keeps its paths
        assert_ne!(Cache::new(None, None).key("v", &deck, &commands).unwrap(), at_first.key("v", &deck, &commands).unwrap());

        std::fs::write(second.join("models/load.spice"), ".subckt load a\nr1 a 0 3k\n.ends load\n").unwrap();
        assert_ne!(at_first.key("v", &deck, &commands).unwrap(), Cache::new(None, Some(&second)).key("v", &moved_deck, &moved_commands).unwrap());
        std::fs::remove_dir_all(&first).unwrap();
        std::fs::remove_dir_all(&second).unwrap();
    }

    #[test]
    fn only_paths_under_the_root_are_relocated() {
        assert_eq!(relocate("echo /w/proj/build/x", "/w/proj"), "echo \u{0}root/build/x");
        assert_eq!(relocate("echo /w/project/build/x", "/w/proj"), "echo /w/project/build/x");
        assert_eq!(relocate("echo /w/proj", "/w/proj"), "echo /w/proj");
        assert_eq!(relocate("a /w/proj/x b /w/proj/y", "/w/proj"), "a \u{0}root/x b \u{0}root/y");
        assert!(Cache::new(None, Some(Path::new("/"))).root.is_none());
        assert_eq!(Cache::new(None, Some(Path::new("/w/proj/"))).root.as_deref(), Some("/w/proj"));
    }

    #[test]
    fn equal_models_at_other_paths_give_one_key() {
        let first = tree("equal-a");
        let second = tree("equal-b");
        let cache = Cache::new(None, None);
        let (deck, _) = tree_deck(&first);
        let (moved, _) = tree_deck(&second);
        assert_eq!(cache.key("v", &deck, &["op".into()]).unwrap(), cache.key("v", &moved, &["op".into()]).unwrap());
        std::fs::remove_dir_all(&first).unwrap();
        std::fs::remove_dir_all(&second).unwrap();
    }

    #[test]
    fn library_file_enters_the_key() {
        let root = tree("library");
        let library = root.join("models/kit.lib.spice");
        std::fs::write(&library, ".lib tt\n.include load.spice\n.endl tt\n").unwrap();
        let deck = format!("* t\n.lib \"{}\" tt\n", library.display());
        let before = Cache::new(None, None).key("v", &deck, &[]).unwrap();
        let other_section = deck.replace("\" tt", "\" ff");
        assert_ne!(before, Cache::new(None, None).key("v", &other_section, &[]).unwrap());
        std::fs::write(root.join("models/load.spice"), "* other\n").unwrap();
        assert_ne!(before, Cache::new(None, None).key("v", &deck, &[]).unwrap());
        std::fs::remove_file(&library).unwrap();
        assert!(Cache::new(None, None).key("v", &deck, &[]).is_err());
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn key_follows_every_part() {
        let folder = std::env::temp_dir().join(format!("fatgate-cache-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let model = folder.join("model.spice");
        std::fs::write(&model, "* one").unwrap();
        let cache = Cache::new(None, None);
        let deck = format!("* t\n.include \"{}\"\n", model.display());
        let base = cache.key("ngspice-45", &deck, &["op".into()]).unwrap();
        assert_ne!(base, cache.key("ngspice-44", &deck, &["op".into()]).unwrap());
        assert_ne!(base, cache.key("ngspice-45", &deck, &["tran 1p 1n".into()]).unwrap());
        assert_ne!(base, cache.key("ngspice-45", &format!("{deck}r1 a 0 1\n"), &["op".into()]).unwrap());

        let fresh = Cache::new(None, None);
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
        let first = Cache::new(None, None).key("v", &deck, &[]).unwrap();
        std::fs::write(folder.join("inner.spice"), "* two").unwrap();
        assert_ne!(first, Cache::new(None, None).key("v", &deck, &[]).unwrap());
        std::fs::remove_file(folder.join("inner.spice")).unwrap();
        assert!(Cache::new(None, None).key("v", &deck, &[]).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_model_fails() {
        let cache = Cache::new(None, None);
        assert!(cache.key("v", "* t\n.include \"/nonexistent/model.spice\"\n", &[]).is_err());
    }
}
