// -----------------------------------------------------------------------------
// result.rs : figures of one cell at one corner, as the Liberty writer reads them
// -----------------------------------------------------------------------------

use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::{error, Result};

// Times in ns, capacitances in pF, energies in pJ, leakage in nW, as Liberty.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub netlist: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub pins: Vec<InputPin>,
    pub arcs: Vec<Arc>,
    #[serde(default)]
    pub constraints: Vec<Constraint>,
    pub leakage: Vec<Leakage>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    // Energy of an input edge that moves no output, over the slew index.
    #[serde(default)]
    pub rise_energy: Vec<f64>,
    #[serde(default)]
    pub fall_energy: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Arc {
    pub from: String,
    pub to: String,
    pub timing_type: String,
    pub timing_sense: String,
    #[serde(default)]
    pub when: String,
    // Tables over [slew][load] of the output's rising and falling edges.
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Constraint {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    // Tables over [related pin slew][constrained pin slew].
    pub related_slews: Vec<f64>,
    pub constrained_slews: Vec<f64>,
    pub rise: Vec<Vec<f64>>,
    pub fall: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Leakage {
    pub when: String,
    pub power: f64,
}

impl CellResult {
    pub fn check(&self) -> Result<()> {
        let square = |name: &str, table: &[Vec<f64>], rows: usize, columns: usize| -> Result<()> {
            if table.len() != rows || table.iter().any(|row| row.len() != columns) {
                return error(format!("{} {}: table {name} is not {rows} by {columns}", self.cell, self.corner));
            }
            if table.iter().flatten().any(|v| !v.is_finite()) {
                return error(format!("{} {}: table {name} holds a value that is not finite", self.cell, self.corner));
            }
            Ok(())
        };
        let (rows, columns) = (self.slews.len(), self.loads.len());
        if rows == 0 || columns == 0 {
            return error(format!("{} {}: no slew or load index", self.cell, self.corner));
        }
        for arc in &self.arcs {
            let tag = format!("{}->{}", arc.from, arc.to);
            square(&format!("{tag} cell_rise"), &arc.cell_rise, rows, columns)?;
            square(&format!("{tag} cell_fall"), &arc.cell_fall, rows, columns)?;
            square(&format!("{tag} rise_transition"), &arc.rise_transition, rows, columns)?;
            square(&format!("{tag} fall_transition"), &arc.fall_transition, rows, columns)?;
            square(&format!("{tag} rise_energy"), &arc.rise_energy, rows, columns)?;
            square(&format!("{tag} fall_energy"), &arc.fall_energy, rows, columns)?;
            let slews = arc.rise_transition.iter().chain(&arc.fall_transition).flatten();
            if slews.clone().any(|&s| s <= 0.0) {
                return error(format!("{} {}: {tag} has a transition that is not positive", self.cell, self.corner));
            }
        }
        for constraint in &self.constraints {
            let tag = format!("{} {} {}", constraint.pin, constraint.timing_type, constraint.related);
            let (r, c) = (constraint.related_slews.len(), constraint.constrained_slews.len());
            square(&format!("{tag} rise"), &constraint.rise, r, c)?;
            square(&format!("{tag} fall"), &constraint.fall, r, c)?;
        }
        for pin in &self.pins {
            let caps = [pin.rise_capacitance, pin.fall_capacitance];
            if caps.iter().any(|c| !c.is_finite() || *c <= 0.0) {
                return error(format!("{} {}: pin {} has no positive capacitance", self.cell, self.corner, pin.name));
            }
            for energy in [&pin.rise_energy, &pin.fall_energy] {
                if !energy.is_empty() && energy.len() != rows {
                    return error(format!("{} {}: pin {} energy is not over the slews", self.cell, self.corner, pin.name));
                }
            }
        }
        if self.pins.is_empty() {
            return error(format!("{} {}: no input pin", self.cell, self.corner));
        }
        let needs_leakage = !self.arcs.is_empty();
        if (needs_leakage && self.leakage.is_empty()) || self.leakage.iter().any(|l| !l.power.is_finite()) {
            return error(format!("{} {}: leakage is missing or not finite", self.cell, self.corner));
        }
        Ok(())
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        self.check()?;
        let body = toml::to_string(self).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
        let file = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
        let text = format!(
            "# {rule}\n# {file} : generated by escrow characterize, do not edit\n# {rule}\n\n{body}",
            rule = "-".repeat(78)
        );
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|e| crate::Error(format!("{}: {e}", folder.display())))?;
        }
        std::fs::write(path, text).map_err(|e| crate::Error(format!("{}: {e}", path.display())))
    }

    pub fn parse(text: &str, what: &str) -> Result<CellResult> {
        let result: CellResult = toml::from_str(text).map_err(|e| crate::Error(format!("{what}: {e}")))?;
        result.check()?;
        Ok(result)
    }

    pub fn read(path: &Path) -> Result<CellResult> {
        let text = std::fs::read_to_string(path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
        CellResult::parse(&text, &path.display().to_string())
    }
}

// build/characterize/CELL/CORNER/CELL.toml
pub fn path(base: &Path, cell: &str, corner: &str) -> std::path::PathBuf {
    base.join(cell).join(corner).join(format!("{cell}.toml"))
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub fn sample() -> CellResult {
        let table = |base: f64| vec![vec![base, base * 2.0], vec![base * 3.0, base * 4.0]];
        CellResult {
            cell: "INV_4".into(),
            corner: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            netlist: "spice/INV_4.spice".into(),
            slews: vec![0.01, 0.1],
            loads: vec![0.001, 0.01],
            pins: vec![InputPin {
                name: "A".into(),
                rise_capacitance: 0.009,
                fall_capacitance: 0.0086,
                rise_energy: vec![],
                fall_energy: vec![],
            }],
            arcs: vec![Arc {
                from: "A".into(),
                to: "Y".into(),
                timing_type: "combinational".into(),
                timing_sense: "negative_unate".into(),
                when: String::new(),
                cell_rise: table(0.02),
                cell_fall: table(0.01),
                rise_transition: table(0.03),
                fall_transition: table(0.015),
                rise_energy: table(0.005),
                fall_energy: table(-0.001),
            }],
            constraints: vec![],
            leakage: vec![Leakage { when: "A".into(), power: 7.4 }, Leakage { when: "!A".into(), power: 1.5 }],
        }
    }

    #[test]
    fn a_result_reads_back() {
        let result = sample();
        let text = toml::to_string(&result).unwrap();
        assert_eq!(CellResult::parse(&text, "sample").unwrap(), result);
    }

    #[test]
    fn ragged_or_empty_results_fail() {
        let mut ragged = sample();
        ragged.arcs[0].cell_rise[1].pop();
        assert!(ragged.check().is_err());

        let mut negative = sample();
        negative.arcs[0].fall_transition[0][0] = -0.001;
        assert!(negative.check().is_err());

        let mut no_cap = sample();
        no_cap.pins[0].fall_capacitance = 0.0;
        assert!(no_cap.check().is_err());

        let mut no_leakage = sample();
        no_leakage.leakage.clear();
        assert!(no_leakage.check().is_err());

        let text = toml::to_string(&sample()).unwrap();
        assert!(CellResult::parse(&text[..text.len() / 2], "half").is_err());
        assert!(CellResult::parse("", "empty").is_err());
        assert!(CellResult::read(Path::new("no/such/result.toml")).is_err());
    }
}
