pub mod bins;
pub mod header;
pub mod lef;
pub mod models;
pub mod netlist;

use std::path::{Path, PathBuf};

use crate::error::Result;
use crate::fail;

pub const KIT_NAME: &str = "sky130A";

#[derive(Debug, Clone, PartialEq)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    pub fn open(name: &str) -> Result<Kit> {
        let Some(pdk_root) = std::env::var_os("PDK_ROOT") else {
            fail!("PDK_ROOT is not set, so kit {name} cannot be found");
        };
        if pdk_root.is_empty() {
            fail!("PDK_ROOT is empty, so kit {name} cannot be found");
        }
        Kit::at(Path::new(&pdk_root), name)
    }

    pub fn at(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            fail!("unknown kit {name}: only {KIT_NAME} is supported");
        }
        let root = pdk_root.join(name);
        if !root.is_dir() {
            fail!("{}: kit folder not found", root.display());
        }
        Ok(Kit { root })
    }

    pub fn combined_lib(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    pub fn cell_spice(&self) -> PathBuf {
        self.root
            .join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }

    pub fn tt_liberty(&self) -> PathBuf {
        self.root
            .join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    pub fn lef(&self) -> PathBuf {
        self.root
            .join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_name_fails() {
        let error = Kit::at(Path::new("/opt/pdk"), "nokit").unwrap_err();
        assert!(error.0.contains("nokit"), "{error}");
        assert!(Kit::open("nokit").is_err());
    }

    #[test]
    fn missing_folder_fails() {
        let root = std::env::temp_dir().join("fatgate-kit-missing-root");
        let error = Kit::at(&root, KIT_NAME).unwrap_err();
        assert!(
            error.0.contains("fatgate-kit-missing-root/sky130A"),
            "{error}"
        );
    }

    #[test]
    fn kit_paths() {
        let kit = Kit::open(KIT_NAME).unwrap();
        for path in [
            kit.combined_lib(),
            kit.cell_spice(),
            kit.tt_liberty(),
            kit.lef(),
        ] {
            assert!(path.is_file(), "{}", path.display());
        }
    }
}
