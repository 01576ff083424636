// -----------------------------------------------------------------------------
// result.rs : figures of one cell at one corner, as the Liberty writer reads them
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::corners::Corner;
use crate::liberty::number;
use crate::{error, Result};

// Times in ns, capacitances in pF, energies in pJ, leakage in nW, as Liberty.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub netlist: String,
    pub netlist_hash: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub pins: Vec<InputPin>,
    pub arcs: Vec<Arc>,
    #[serde(default)]
    pub constraints: Vec<Constraint>,
    pub leakage: Vec<Leakage>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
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
#[serde(deny_unknown_fields)]
pub struct Arc {
    pub from: String,
    pub to: String,
    pub timing_type: String,
    pub timing_sense: String,
    #[serde(default)]
    pub when: String,
    // Tables over [slew][load] of the output's rising and falling edges.
    // The energies are those of the whole edge, of which the Liberty writer
    // books on the output only what the related pin's own table leaves out.
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constraint {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    // Tables over [related pin slew][constrained pin slew], of the
    // constrained pin's rising and falling edge, or a single row over the
    // related pin's slew where no constrained slews are given (a pulse
    // width). An edge that is not constrained has an empty table.
    pub related_slews: Vec<f64>,
    pub constrained_slews: Vec<f64>,
    #[serde(default)]
    pub rise: Vec<Vec<f64>>,
    #[serde(default)]
    pub fall: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Leakage {
    pub when: String,
    pub power: f64,
}

// ---- netlist identity ---------------------------------------------------------

// FNV-1a over the netlist's bytes. It guards against a stale result, not
// against a forged one.
pub fn netlist_hash(bytes: &[u8]) -> String {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        hash ^= *byte as u64;
        hash = hash.wrapping_mul(0x0000_0100_0000_01b3);
    }
    format!("fnv1a64:{hash:016x}")
}

pub fn hash_file(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
    Ok(netlist_hash(&bytes))
}

// A result stands for a corner within this much of its supply and temperature.
pub const CONDITION_TOLERANCE: f64 = 1e-9;

// An index of a Liberty table must rise strictly.
fn rising(values: &[f64]) -> bool {
    values.iter().all(|v| v.is_finite() && *v > 0.0) && values.windows(2).all(|w| w[0] < w[1])
}

impl CellResult {
    pub fn check(&self) -> Result<()> {
        let fail = |message: String| error(format!("{} {}: {message}", self.cell, self.corner));
        let square = |name: &str, table: &[Vec<f64>], rows: usize, columns: usize| -> Result<()> {
            if table.len() != rows || table.iter().any(|row| row.len() != columns) {
                return fail(format!("table {name} is not {rows} by {columns}"));
            }
            if table.iter().flatten().any(|v| !v.is_finite()) {
                return fail(format!("table {name} holds a value that is not finite"));
            }
            Ok(())
        };
        let (rows, columns) = (self.slews.len(), self.loads.len());
        if rows == 0 || columns == 0 {
            return fail("no slew or load index".into());
        }
        for (name, index) in [("slews", &self.slews), ("loads", &self.loads)] {
            if !rising(index) {
                return fail(format!("{name} must be positive and rise strictly"));
            }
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
                return fail(format!("{tag} has a transition that is not positive"));
            }
        }
        for constraint in &self.constraints {
            let tag = format!("{} {} {}", constraint.pin, constraint.timing_type, constraint.related);
            for (name, index) in [("related_slews", &constraint.related_slews), ("constrained_slews", &constraint.constrained_slews)] {
                if (index.is_empty() && name == "related_slews") || !(index.is_empty() || rising(index)) {
                    return fail(format!("{tag}: {name} must be positive and rise strictly"));
                }
            }
            if constraint.rise.is_empty() && constraint.fall.is_empty() {
                return fail(format!("{tag} has no table"));
            }
            let (r, c) = match constraint.constrained_slews.len() {
                0 => (1, constraint.related_slews.len()),
                c => (constraint.related_slews.len(), c),
            };
            for (edge, table) in [("rise", &constraint.rise), ("fall", &constraint.fall)] {
                if !table.is_empty() {
                    square(&format!("{tag} {edge}"), table, r, c)?;
                }
            }
        }
        for pin in &self.pins {
            for (edge, capacitance) in [("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)] {
                if !capacitance.is_finite() || capacitance <= 0.0 || number(capacitance) == number(0.0) {
                    return fail(format!(
                        "pin {} {edge}_capacitance = {capacitance:e} pF, which Liberty would print as {}",
                        pin.name,
                        number(capacitance)
                    ));
                }
            }
            for energy in [&pin.rise_energy, &pin.fall_energy] {
                if !energy.is_empty() && energy.len() != rows {
                    return fail(format!("pin {} energy is not over the slews", pin.name));
                }
                if energy.iter().any(|e| !e.is_finite()) {
                    return fail(format!("pin {} energy holds a value that is not finite", pin.name));
                }
            }
        }
        if self.pins.is_empty() {
            return fail("no input pin".into());
        }
        if !self.arcs.is_empty() && self.leakage.is_empty() {
            return fail("a cell with arcs has no leakage".into());
        }
        for leakage in &self.leakage {
            if !(leakage.power.is_finite() && leakage.power >= 0.0) {
                return fail(format!("leakage when {} is {} nW, and leakage must be 0 nW or more", leakage.when, leakage.power));
            }
        }
        Ok(())
    }

    // The corner's name, process, supply and temperature, the last two
    // within CONDITION_TOLERANCE.
    pub fn check_corner(&self, corner: &Corner) -> Result<()> {
        let close = |a: f64, b: f64| (a - b).abs() <= CONDITION_TOLERANCE;
        if self.corner != corner.name
            || self.process != corner.process
            || !close(self.vdd, corner.vdd)
            || !close(self.temp, corner.temp)
        {
            return error(format!(
                "the result of {} is for {} ({}, {} V, {} C), not for {} ({}, {} V, {} C)",
                self.cell, self.corner, self.process, self.vdd, self.temp, corner.name, corner.process, corner.vdd, corner.temp
            ));
        }
        Ok(())
    }

    // The netlist the result names must still hash as it did when measured.
    pub fn check_netlist(&self) -> Result<()> {
        let found = hash_file(Path::new(&self.netlist))?;
        if found != self.netlist_hash {
            return error(format!(
                "{} {}: {} hashes to {found}, but the result was measured on {}",
                self.cell, self.corner, self.netlist, self.netlist_hash
            ));
        }
        Ok(())
    }

    // Written to a temporary file and renamed, so a result file is whole or absent.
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
        let partial = path.with_extension("toml.partial");
        std::fs::write(&partial, text).map_err(|e| crate::Error(format!("{}: {e}", partial.display())))?;
        std::fs::rename(&partial, path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))
    }

    pub fn parse(text: &str, what: &str) -> Result<CellResult> {
        let result: CellResult = toml::from_str(text).map_err(|e| crate::Error(format!("{what}: {}", e.to_string().trim_end())))?;
        result.check().map_err(|e| crate::Error(format!("{what}: {e}")))?;
        Ok(result)
    }

    pub fn read(path: &Path) -> Result<CellResult> {
        let text = std::fs::read_to_string(path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
        CellResult::parse(&text, &path.display().to_string())
    }
}

// The result of a cell at a corner, refused unless it was measured at that
// corner on the netlist as it now stands.
pub fn read_for(base: &Path, cell: &str, corner: &Corner) -> Result<CellResult> {
    let path = path(base, cell, &corner.name);
    let result = CellResult::read(&path)?;
    let named = |e: crate::Error| crate::Error(format!("{}: {e}", path.display()));
    if result.cell != cell {
        return error(format!("{}: holds a result of {}, not of {cell}", path.display(), result.cell));
    }
    result.check_corner(corner).map_err(named)?;
    result.check_netlist().map_err(named)?;
    Ok(result)
}

// build/characterize/CELL/CORNER/CELL.toml
pub fn path(base: &Path, cell: &str, corner: &str) -> PathBuf {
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
            netlist_hash: netlist_hash(b"* INV_4\n"),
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

    fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temp: 25.0, lib: vec![] }
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("escrow_result_{name}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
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
        assert!(ragged.check().unwrap_err().0.contains("A->Y cell_rise is not 2 by 2"));

        let mut short = sample();
        short.arcs[0].rise_energy.pop();
        assert!(short.check().unwrap_err().0.contains("A->Y rise_energy is not 2 by 2"));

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

    #[test]
    fn a_transition_just_above_zero_passes_and_zero_or_nan_fails() {
        let mut least = sample();
        least.arcs[0].fall_transition[0][0] = 1e-9;
        assert!(least.check().is_ok());

        let mut zero = sample();
        zero.arcs[0].fall_transition[0][0] = 0.0;
        assert!(zero.check().unwrap_err().0.contains("A->Y has a transition that is not positive"));

        let mut negative = sample();
        negative.arcs[0].rise_transition[1][1] = -0.001;
        assert!(negative.check().is_err());

        let mut nan = sample();
        nan.arcs[0].cell_fall[1][0] = f64::NAN;
        assert!(nan.check().unwrap_err().0.contains("cell_fall holds a value that is not finite"));
        let mut infinite = sample();
        infinite.arcs[0].rise_energy[0][1] = f64::INFINITY;
        assert!(infinite.check().is_err());
    }

    #[test]
    fn a_table_of_the_wrong_shape_fails() {
        let mut extra_row = sample();
        extra_row.arcs[0].fall_transition.push(vec![0.1, 0.2]);
        assert!(extra_row.check().is_err());
        let mut extra_column = sample();
        extra_column.arcs[0].cell_rise[0].push(0.1);
        assert!(extra_column.check().is_err());
        let mut energy = sample();
        energy.pins[0].rise_energy = vec![0.1];
        assert!(energy.check().unwrap_err().0.contains("pin A energy is not over the slews"));
        energy.pins[0].rise_energy = vec![0.1, 0.2];
        assert!(energy.check().is_ok());
    }

    #[test]
    fn unsorted_or_repeated_indexes_fail() {
        let mut unsorted = sample();
        unsorted.loads = vec![0.01, 0.001];
        assert!(unsorted.check().unwrap_err().0.contains("loads must be positive and rise strictly"));
        let mut repeated = sample();
        repeated.slews = vec![0.1, 0.1];
        assert!(repeated.check().is_err());
    }

    #[test]
    fn a_negative_leakage_fails() {
        let mut zero = sample();
        zero.leakage[1].power = 0.0;
        assert!(zero.check().is_ok());
        let mut negative = sample();
        negative.leakage[1].power = -0.001;
        let message = negative.check().unwrap_err().0;
        assert!(message.contains("INV_4 tt: leakage when !A is -0.001 nW"), "{message}");
        let mut nan = sample();
        nan.leakage[0].power = f64::NAN;
        assert!(nan.check().is_err());
    }

    #[test]
    fn a_capacitance_printed_as_zero_fails() {
        let mut shown = sample();
        shown.pins[0].rise_capacitance = 0.6e-7;
        assert!(shown.check().is_ok());
        let mut hidden = sample();
        hidden.pins[0].rise_capacitance = 0.4e-7;
        let message = hidden.check().unwrap_err().0;
        assert!(message.contains("pin A rise_capacitance = 4e-8 pF, which Liberty would print as 0.0000000"), "{message}");
    }

    #[test]
    fn unknown_keys_in_a_result_fail() {
        let text = toml::to_string(&sample()).unwrap();
        let message = CellResult::parse(&text.replace("leakage", "leakages"), "INV_4.toml").unwrap_err().0;
        assert!(message.starts_with("INV_4.toml: ") && message.contains("unknown field `leakages`"), "{message}");
        let message = CellResult::parse(&format!("cornr = \"tt\"\n{text}"), "INV_4.toml").unwrap_err().0;
        assert!(message.contains("unknown field `cornr`"), "{message}");
        let old = text.lines().filter(|l| !l.starts_with("netlist_hash")).collect::<Vec<_>>().join("\n");
        assert!(CellResult::parse(&old, "old.toml").unwrap_err().0.contains("missing field `netlist_hash`"));
    }

    #[test]
    fn the_corner_conditions_hold_within_the_tolerance_on_both_sides() {
        for (vdd, temp, pass) in [
            (1.8 + 0.9e-9, 25.0, true),
            (1.8 - 0.9e-9, 25.0, true),
            (1.8 + 1.1e-9, 25.0, false),
            (1.8 - 1.1e-9, 25.0, false),
            (1.8, 25.0 + 0.9e-9, true),
            (1.8, 25.0 - 0.9e-9, true),
            (1.8, 25.0 + 1.1e-9, false),
            (1.8, 25.0 - 1.1e-9, false),
        ] {
            let result = CellResult { vdd, temp, ..sample() };
            assert_eq!(result.check_corner(&corner()).is_ok(), pass, "{vdd} V {temp} C");
        }
        let other = CellResult { corner: "ss".into(), ..sample() };
        assert!(other.check_corner(&corner()).is_err());
        let process = CellResult { process: "ss".into(), ..sample() };
        assert!(process.check_corner(&corner()).is_err());
    }

    #[test]
    fn the_hash_tells_netlists_apart() {
        assert_eq!(netlist_hash(b""), "fnv1a64:cbf29ce484222325");
        assert_eq!(netlist_hash(b"a"), "fnv1a64:af63dc4c8601ec8c");
        assert_ne!(netlist_hash(b".subckt INV_4 A Y"), netlist_hash(b".subckt INV_4 Y A"));
    }

    #[test]
    fn a_result_of_another_netlist_or_corner_is_refused() {
        let base = folder("source");
        let netlist = base.join("INV_4.spice");
        std::fs::write(&netlist, ".subckt INV_4 A Y VPWR VSSV VGND VPB VNB\n.ends\n").unwrap();
        let result = CellResult {
            netlist: netlist.display().to_string(),
            netlist_hash: hash_file(&netlist).unwrap(),
            ..sample()
        };
        let file = path(&base, "INV_4", "tt");
        result.write(&file).unwrap();
        assert_eq!(read_for(&base, "INV_4", &corner()).unwrap(), result);
        assert!(!file.with_extension("toml.partial").exists());

        let slow = Corner { name: "ss".into(), process: "ss".into(), vdd: 1.6, temp: 100.0, lib: vec![] };
        std::fs::create_dir_all(file.parent().unwrap().parent().unwrap().join("ss")).unwrap();
        std::fs::copy(&file, path(&base, "INV_4", "ss")).unwrap();
        let message = read_for(&base, "INV_4", &slow).unwrap_err().0;
        assert!(message.contains("INV_4/ss/INV_4.toml: the result of INV_4 is for tt"), "{message}");

        std::fs::write(&netlist, ".subckt INV_4 A Y VPWR VSSV VGND VPB VNB\nX0 Y A VSSV VNB n\n.ends\n").unwrap();
        let message = read_for(&base, "INV_4", &corner()).unwrap_err().0;
        assert!(message.contains("INV_4/tt/INV_4.toml: INV_4 tt:") && message.contains("but the result was measured on"), "{message}");

        std::fs::remove_file(&netlist).unwrap();
        assert!(read_for(&base, "INV_4", &corner()).is_err());
        assert!(read_for(&base, "ISOLAT_2", &corner()).is_err());
    }

    #[test]
    fn a_constraint_may_leave_out_an_edge_and_a_pulse_width_is_one_row() {
        let hold = Constraint {
            pin: "RET".into(),
            related: "CLK".into(),
            timing_type: "hold_falling".into(),
            related_slews: vec![0.01, 0.5],
            constrained_slews: vec![0.01, 0.5],
            rise: vec![],
            fall: vec![vec![-0.11, -0.28], vec![-0.03, -0.18]],
        };
        let with = |constraint: Constraint| CellResult { constraints: vec![constraint], ..sample() };
        assert!(with(hold.clone()).check().is_ok());
        let text = toml::to_string(&with(hold.clone())).unwrap();
        assert_eq!(CellResult::parse(&text, "RDFF_1.toml").unwrap(), with(hold.clone()));
        let message = with(Constraint { fall: vec![], ..hold.clone() }).check().unwrap_err().0;
        assert!(message.contains("RET hold_falling CLK has no table"), "{message}");

        let pulse = Constraint {
            pin: "CLK".into(),
            timing_type: "min_pulse_width".into(),
            constrained_slews: vec![],
            rise: vec![vec![0.14, 0.83]],
            fall: vec![vec![0.11, 0.83]],
            ..hold.clone()
        };
        assert!(with(pulse.clone()).check().is_ok());
        assert!(with(Constraint { rise: vec![vec![0.14], vec![0.83]], ..pulse.clone() }).check().is_err());
        assert!(with(Constraint { related_slews: vec![], ..pulse.clone() }).check().is_err());
        assert!(with(Constraint { constrained_slews: vec![0.5, 0.01], ..hold }).check().is_err());
    }
}
