// -----------------------------------------------------------------------------
// corners.rs : specification corners from the limits file
// -----------------------------------------------------------------------------

use std::path::Path;

use serde::Deserialize;

use crate::{error, Result};

#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default)]
    pub lib: Vec<String>,
}

#[derive(Deserialize)]
struct Limits {
    kit: String,
    corner: Vec<Corner>,
}

const PROCESSES: &[&str] = &["tt", "ss", "ff", "sf", "fs"];

pub fn parse(text: &str) -> Result<Vec<Corner>> {
    let limits: Limits = toml::from_str(text).map_err(|e| crate::Error(format!("limits: {e}")))?;
    if limits.kit != "sky130" {
        return error(format!("limits name the kit '{}', which is not on this machine", limits.kit));
    }
    for corner in &limits.corner {
        if !PROCESSES.contains(&corner.process.as_str()) {
            return error(format!("corner {} has no process '{}' in sky130A", corner.name, corner.process));
        }
    }
    Ok(limits.corner)
}

pub fn read(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
    parse(&text)
}

pub fn find<'a>(corners: &'a [Corner], name: &str) -> Result<&'a Corner> {
    corners
        .iter()
        .find(|c| c.name == name)
        .ok_or_else(|| crate::Error(format!("no corner named {name}")))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "kind = \"cells\"\nkit = \"sky130\"\n\
                          [[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n";

    #[test]
    fn reads_a_corner() {
        let corners = parse(LIMITS).unwrap();
        assert_eq!(find(&corners, "tt").unwrap().vdd, 1.8);
        assert!(find(&corners, "ss").is_err());
    }

    #[test]
    fn wrong_kit_or_process_fails() {
        assert!(parse(&LIMITS.replace("sky130", "nokit")).is_err());
        assert!(parse(&LIMITS.replace("process = \"tt\"", "process = \"xx\"")).is_err());
        assert!(parse("kit = ").is_err());
    }

    #[test]
    fn the_project_limits_hold_tt_and_ss() {
        let corners = read(Path::new("../../signoff/escrow_latch.limits.toml")).unwrap();
        assert_eq!(find(&corners, "ss").unwrap().temp, 100.0);
        assert_eq!(find(&corners, "tt").unwrap().vdd, 1.8);
    }
}
