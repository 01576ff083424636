// -----------------------------------------------------------------------------
// ngspice.rs : one batch ngspice process in its own folder
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use crate::{error, Result};

pub fn models() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").map_err(|_| crate::Error("PDK_ROOT is not set".into()))?;
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return error(format!("no model library at {}", path.display()));
    }
    Ok(path)
}

// Runs deck.sp in folder and returns what ngspice printed. A non-zero exit
// or an error line fails the run.
pub fn run(folder: &Path, deck: &str) -> Result<String> {
    std::fs::create_dir_all(folder).map_err(|e| crate::Error(format!("{}: {e}", folder.display())))?;
    let path = folder.join("deck.sp");
    std::fs::write(&path, deck).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| crate::Error(format!("ngspice did not start: {e}")))?;
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    std::fs::write(folder.join("deck.out"), &text).ok();
    if !output.status.success() {
        return error(format!("ngspice failed in {} ({})", folder.display(), output.status));
    }
    if let Some(line) = text.lines().find(|l| l.trim_start().starts_with("Error") || l.contains("error:")) {
        return error(format!("ngspice in {}: {line}", folder.display()));
    }
    Ok(text)
}
