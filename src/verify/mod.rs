use std::path::Path;

use crate::error::Result;
use crate::fail;

pub fn run(root: &Path, what: &str) -> Result<()> {
    let _ = root;
    fail!("verify {what} is not written yet")
}
