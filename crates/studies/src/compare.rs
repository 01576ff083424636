// -----------------------------------------------------------------------------
// compare.rs : a project cell beside its nearest kit cell
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use characterize::corners::{self, Corner};

use crate::leakage::{self, Side, Summary};
use crate::liberty::{self, Group, Liberty};
use crate::netlist;
use crate::table::Point;
use crate::{largest, refuse, refusal, Error, Result};

pub const POINT: Point = Point { slew_ns: 0.1, load_pf: 0.005 };
pub const CORNER: &str = "tt";

// ---- pairs --------------------------------------------------------------------

// A cell's pins in the study and the timing types of its clock arc, setup
// and hold.
#[derive(Debug, Clone, PartialEq)]
pub struct Role {
    pub side: Side,
    pub arc: String,
    pub setup: String,
    pub hold: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub project: Role,
    pub kit: Role,
}

struct Shape<'a> {
    cell: &'a str,
    inputs: &'a [&'a str],
    clock: &'a str,
    clock_idle: bool,
    data: &'a str,
    output: &'a str,
    transparent: Option<bool>,
    arc: &'a str,
    setup: &'a str,
    hold: &'a str,
}

fn role(shape: Shape) -> Role {
    Role {
        side: Side {
            cell: shape.cell.into(),
            inputs: shape.inputs.iter().map(|p| p.to_string()).collect(),
            clock: shape.clock.into(),
            clock_idle: shape.clock_idle,
            data: shape.data.into(),
            output: shape.output.into(),
            transparent: shape.transparent,
        },
        arc: shape.arc.into(),
        setup: shape.setup.into(),
        hold: shape.hold.into(),
    }
}

pub const CELLS: &[&str] = &["RDFF_1", "ISOLAT_2"];

// The nearest kit cells of the library's storage cells. ISOLAT_2 closes on
// FENCE rising, and the kit's input isolation latch on SLEEP_B falling.
pub fn pair(cell: &str) -> Result<Pair> {
    let flop = |name, inputs| Shape {
        cell: name,
        inputs,
        clock: "CLK",
        clock_idle: false,
        data: "D",
        output: "Q",
        transparent: None,
        arc: "rising_edge",
        setup: "setup_rising",
        hold: "hold_rising",
    };
    match cell {
        "RDFF_1" => Ok(Pair { project: role(flop("RDFF_1", &["CLK", "D", "RET"])), kit: role(flop("sky130_fd_sc_hd__dfxtp_1", &["CLK", "D"])) }),
        "ISOLAT_2" => Ok(Pair {
            project: role(Shape {
                cell: "ISOLAT_2",
                inputs: &["A", "FENCE"],
                clock: "FENCE",
                clock_idle: false,
                data: "A",
                output: "X",
                transparent: Some(false),
                arc: "falling_edge",
                setup: "setup_rising",
                hold: "hold_rising",
            }),
            kit: role(Shape {
                cell: "sky130_fd_sc_hd__lpflow_inputisolatch_1",
                inputs: &["D", "SLEEP_B"],
                clock: "SLEEP_B",
                clock_idle: true,
                data: "D",
                output: "Q",
                transparent: Some(true),
                arc: "rising_edge",
                setup: "setup_falling",
                hold: "hold_falling",
            }),
        }),
        other => Err(Error(format!("rule pair: {other} has no kit cell in the study ({})", CELLS.join(", ")))),
    }
}

// ---- figures from Liberty -------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub area_um2: f64,
    pub delay_rise_ns: f64,
    pub delay_fall_ns: f64,
    pub slew_rise_ns: f64,
    pub slew_fall_ns: f64,
    pub setup_rise_ns: f64,
    pub setup_fall_ns: f64,
    pub hold_rise_ns: f64,
    pub hold_fall_ns: f64,
    pub clock_ff: f64,
    pub still_pj: f64,
    pub switching_pj: f64,
}

// The largest reading over the groups that match, each the sum of the
// tables named.
fn worst(library: &Liberty, groups: &[&Group], kinds: &[&str], point: Point, scale: f64) -> Result<f64> {
    let mut readings = Vec::new();
    for group in groups {
        let mut sum = 0.0;
        for kind in kinds {
            sum += library.table(group, kind)?.at(point)?;
        }
        readings.push(sum * scale);
    }
    largest(&readings).ok_or_else(|| refusal(&library.file, 0, "value", format!("no reading of {}", kinds.join(" + "))))
}

pub fn figures(library: &Liberty, role: &Role, point: Point) -> Result<Figures> {
    let side = &role.side;
    let cell = library.cell(&side.cell)?;
    let time = library.units.time_ns;
    let energy = library.units.energy_pj();

    let output = library.pin(cell, &side.output)?;
    let arcs = library.timings(output, &side.clock, &role.arc)?;
    let data = library.pin(cell, &side.data)?;
    let setups = library.timings(data, &side.clock, &role.setup)?;
    let holds = library.timings(data, &side.clock, &role.hold)?;
    let clock = library.pin(cell, &side.clock)?;
    let still = library.powers(clock, None)?;
    let switching = library.powers(output, Some(&side.clock))?;

    Ok(Figures {
        area_um2: library.area(cell)?,
        delay_rise_ns: worst(library, &arcs, &["cell_rise"], point, time)?,
        delay_fall_ns: worst(library, &arcs, &["cell_fall"], point, time)?,
        slew_rise_ns: worst(library, &arcs, &["rise_transition"], point, time)?,
        slew_fall_ns: worst(library, &arcs, &["fall_transition"], point, time)?,
        setup_rise_ns: worst(library, &setups, &["rise_constraint"], point, time)?,
        setup_fall_ns: worst(library, &setups, &["fall_constraint"], point, time)?,
        hold_rise_ns: worst(library, &holds, &["rise_constraint"], point, time)?,
        hold_fall_ns: worst(library, &holds, &["fall_constraint"], point, time)?,
        clock_ff: library.capacitance(clock)? * 1e3,
        still_pj: worst(library, &still, &["rise_power", "fall_power"], point, energy)?,
        switching_pj: worst(library, &switching, &["rise_power", "fall_power"], point, energy)?,
    })
}

pub fn check_conditions(library: &Liberty, corner: &Corner) -> Result<()> {
    let (voltage, temperature) = liberty::conditions(library)?;
    if (voltage - corner.vdd).abs() > 1e-6 || (temperature - corner.temp).abs() > 1e-6 {
        return refuse(
            &library.file,
            0,
            "conditions",
            format!("operating conditions {voltage} V, {temperature} C are not corner {} ({} V, {} C)", corner.name, corner.vdd, corner.temp),
        );
    }
    Ok(())
}

// ---- rows ---------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub figure: String,
    pub unit: String,
    pub project: f64,
    pub kit: f64,
}

impl Row {
    // project over kit, only where both have one sign and the kit's is not 0
    pub fn ratio(&self) -> Option<f64> {
        if self.kit != 0.0 && self.project.signum() == self.kit.signum() && self.project != 0.0 {
            Some(self.project / self.kit)
        } else {
            None
        }
    }
}

pub fn rows(pair: &Pair, project: &Figures, kit: &Figures) -> Vec<Row> {
    let side = &pair.project.side;
    let (clock, data, output) = (&side.clock, &side.data, &side.output);
    let row = |figure: String, unit: &str, pick: fn(&Figures) -> f64| Row { figure, unit: unit.into(), project: pick(project), kit: pick(kit) };
    vec![
        row("area".into(), "um2", |f| f.area_um2),
        row(format!("{clock} to {output} delay, {output} rising"), "ns", |f| f.delay_rise_ns),
        row(format!("{clock} to {output} delay, {output} falling"), "ns", |f| f.delay_fall_ns),
        row(format!("{output} transition, rising"), "ns", |f| f.slew_rise_ns),
        row(format!("{output} transition, falling"), "ns", |f| f.slew_fall_ns),
        row(format!("setup, {data} rising"), "ns", |f| f.setup_rise_ns),
        row(format!("setup, {data} falling"), "ns", |f| f.setup_fall_ns),
        row(format!("hold, {data} rising"), "ns", |f| f.hold_rise_ns),
        row(format!("hold, {data} falling"), "ns", |f| f.hold_fall_ns),
        row(format!("{clock} capacitance"), "fF", |f| f.clock_ff),
        row(format!("{clock} rise + fall energy, {output} still"), "pJ", |f| f.still_pj),
        row(format!("{clock} energy, {output} rise + fall"), "pJ", |f| f.switching_pj),
    ]
}

pub fn leakage_rows(project: &Summary, kit: &Summary) -> Vec<Row> {
    vec![
        Row { figure: format!("leakage, mean of {} and {} states", project.states, kit.states), unit: "nW".into(), project: project.mean_nw, kit: kit.mean_nw },
        Row { figure: "leakage, largest state".into(), unit: "nW".into(), project: project.largest_nw, kit: kit.largest_nw },
    ]
}

// ---- report -------------------------------------------------------------------

pub struct Sources {
    pub project_liberty: PathBuf,
    pub kit_liberty: PathBuf,
    pub project_netlist: PathBuf,
    pub kit_netlist: PathBuf,
}

fn number(value: f64) -> String {
    if value == 0.0 {
        "0".into()
    } else if value.abs() >= 0.01 && value.abs() < 1e4 {
        format!("{value:.4}")
    } else {
        format!("{value:.3e}")
    }
}

pub fn report(pair: &Pair, corner: &Corner, sources: &Sources, rows: &[Row]) -> String {
    let (project, kit) = (&pair.project.side, &pair.kit.side);
    let mut text = String::new();
    writeln!(text, "Kit comparison of {} with {}\n", project.cell, kit.cell).ok();
    writeln!(text, "project Liberty   {}", sources.project_liberty.display()).ok();
    writeln!(text, "kit Liberty       {}", sources.kit_liberty.display()).ok();
    writeln!(text, "netlists          {}, {}", sources.project_netlist.display(), sources.kit_netlist.display()).ok();
    writeln!(text, "corner            {} ({} V, {} C), both Liberty files and the DC run", corner.name, corner.vdd, corner.temp).ok();
    writeln!(text, "table point       input slew {} ns, load {} fF, bilinear inside each index", POINT.slew_ns, POINT.load_pf * 1e3).ok();
    let pins: Vec<String> = [(&project.clock, &kit.clock), (&project.data, &kit.data), (&project.output, &kit.output)]
        .iter()
        .map(|(p, k)| format!("{p} = {k}"))
        .collect();
    writeln!(text, "pins              {}\n", pins.join(", ")).ok();

    let width = rows.iter().map(|r| r.figure.len()).max().unwrap_or(6).max(6);
    let cell_width = project.cell.len().max(4);
    writeln!(text, "{:<cell_width$}  {:<width$}  {:<4}  {:>10}  {:>10}  {:>7}", "cell", "figure", "unit", "project", "kit", "ratio").ok();
    for row in rows {
        let ratio = row.ratio().map(|r| format!("{r:.3}")).unwrap_or_else(|| "-".into());
        writeln!(
            text,
            "{:<cell_width$}  {:<width$}  {:<4}  {:>10}  {:>10}  {:>7}",
            project.cell,
            row.figure,
            row.unit,
            number(row.project),
            number(row.kit),
            ratio
        )
        .ok();
    }

    let (clock, output) = (&project.clock, &project.output);
    writeln!(text, "\nThe ratio is project over kit, and is left out where the two figures differ in sign.").ok();
    writeln!(
        text,
        "Each figure is the largest over the library's groups that match (timing by related pin and type, \
internal_power by related pin). The {clock} pin's own table is booked on every edge of {clock}, and its row adds \
rise_power and fall_power. An edge that moves {output} also books the table of {output} against {clock}, which \
holds only what that edge costs beyond the {clock} pin's own share. The project takes the load's whole C V^2 \
from the supply energy of a rising {output} edge and nothing from a falling one. The kit's output tables rise \
and fall with the load by about half of C V^2 each, so the kit takes half of C V^2 from each edge. Only the sum \
of rise_power and fall_power, the internal energy of one rising and one falling {output} edge, is alike in both \
libraries, and that sum is the row."
    )
    .ok();
    writeln!(
        text,
        "Leakage is not taken from either Liberty file, because the kit's leakage_power was made with other model \
versions. It is the power drawn from VPWR and VPB, with every ground at 0 V, in one ngspice DC run (op, gmin 1e-15 S) \
of both extracted netlists with the kit's combined models, over every input state and each stored value that the \
state can hold. Each state is first written in a transient run of the same copies, whose final node voltages seed \
the DC run (.nodeset), and every output of the DC run is checked against its stored value."
    )
    .ok();
    text
}

// ---- the whole study --------------------------------------------------------------

pub struct Study {
    pub cell: String,
    pub project_liberty: PathBuf,
    pub kit_liberty: PathBuf,
    pub netlists: PathBuf,
    pub limits: PathBuf,
    pub out: PathBuf,
}

pub fn kit_liberty() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").map_err(|_| Error("rule kit: PDK_ROOT is not set".into()))?;
    Ok(Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
}

// Writes out/CELL.txt whole, or leaves it as it was, and returns its text.
pub fn run(study: &Study) -> Result<String> {
    let pair = pair(&study.cell)?;
    let corners = corners::read(&study.limits)?;
    let corner = corners::find(&corners, CORNER)?;

    let project_liberty = liberty::read(&study.project_liberty)?;
    let kit_liberty = liberty::read(&study.kit_liberty)?;
    check_conditions(&project_liberty, corner)?;
    check_conditions(&kit_liberty, corner)?;
    let project = figures(&project_liberty, &pair.project, POINT)?;
    let kit = figures(&kit_liberty, &pair.kit, POINT)?;
    let mut table = rows(&pair, &project, &kit);

    let project_netlist = study.netlists.join(format!("{}.spice", pair.project.side.cell));
    let kit_netlist = study.netlists.join(format!("{}.spice", pair.kit.side.cell));
    let project_subckt = netlist::read(&project_netlist, &pair.project.side.cell)?;
    let kit_subckt = netlist::read(&kit_netlist, &pair.kit.side.cell)?;
    // ngspice runs in its own folder, so the deck names the netlists whole.
    let absolute = |path: &Path| std::fs::canonicalize(path).map_err(|e| refusal(&path.display().to_string(), 0, "file", e.to_string()));
    let includes = [absolute(&project_netlist)?, absolute(&kit_netlist)?];
    let readings = leakage::run(
        &[(&pair.project.side, &project_subckt), (&pair.kit.side, &kit_subckt)],
        &[&includes[0], &includes[1]],
        corner,
        &study.out.join("runs").join(&study.cell),
    )?;
    let project_leakage = leakage::summary(&readings, &pair.project.side.cell)?;
    let kit_leakage = leakage::summary(&readings, &pair.kit.side.cell)?;
    table.extend(leakage_rows(&project_leakage, &kit_leakage));

    let sources = Sources { project_liberty: study.project_liberty.clone(), kit_liberty: study.kit_liberty.clone(), project_netlist, kit_netlist };
    let mut text = report(&pair, corner, &sources, &table);
    text.push_str("\nLeakage of each state (nW):\n");
    for reading in &readings {
        writeln!(text, "  {:<40}  {:<32}  {}", reading.cell, reading.state, number(reading.power_nw)).ok();
    }
    crate::write_whole(&study.out, &format!("{}.txt", study.cell), &text)?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pairs_of_the_study() {
        let rdff = pair("RDFF_1").unwrap();
        assert_eq!(rdff.kit.side.cell, "sky130_fd_sc_hd__dfxtp_1");
        assert_eq!(rdff.project.side.inputs, ["CLK", "D", "RET"]);
        let isolat = pair("ISOLAT_2").unwrap();
        assert_eq!((isolat.kit.side.clock.as_str(), isolat.kit.setup.as_str()), ("SLEEP_B", "setup_falling"));
        assert_eq!(pair("INV_9").unwrap_err().0, "rule pair: INV_9 has no kit cell in the study (RDFF_1, ISOLAT_2)");
    }

    #[test]
    fn ratios_only_for_one_sign() {
        let row = |project, kit| Row { figure: String::new(), unit: String::new(), project, kit };
        assert_eq!(row(2.0, 4.0).ratio(), Some(0.5));
        assert_eq!(row(-2.0, -4.0).ratio(), Some(0.5));
        assert_eq!(row(2.0, -4.0).ratio(), None);
        assert_eq!(row(2.0, 0.0).ratio(), None);
        assert_eq!(row(0.0, 1.0).ratio(), None);
    }
}
