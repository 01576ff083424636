// -----------------------------------------------------------------------------
// liberty.rs : one Liberty file per corner for the whole library
// -----------------------------------------------------------------------------

use std::fmt::Write;

use geometry::lef::{Direction, Port, Use};

use crate::corners::Corner;
use crate::measure::Edge;
use crate::result::{Arc, CellResult, Constraint, InputPin};
use crate::{error, Result};

// ---- cells ------------------------------------------------------------------------

pub const MAX_TRANSITION: f64 = 1.5;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Role {
    Logic { ground: &'static str, function: &'static str },
    // A flip-flop whose clock is gated by its retention pin. Its output and
    // retention pin are on ground, its other inputs on input_ground.
    Flop { ground: &'static str, input_ground: &'static str, clock: &'static str, data: &'static str, retention: &'static str },
    Footer,
    ChargePump,
    Physical,
}

// The retention style that RDFF_1 declares: the slave keeps the state on the
// true rails.
pub const RETENTION_STYLE: &str = "slave_retention";

// A cell as the library crate draws it, with its role in Liberty.
#[derive(Debug, Clone)]
pub struct CellFacts {
    pub name: String,
    pub sites: i64,
    pub ports: Vec<Port>,
    pub role: Role,
}

impl CellFacts {
    pub fn supplies(&self) -> Vec<&str> {
        self.ports.iter().filter(|p| p.usage != Use::Signal).map(|p| p.name.as_str()).collect()
    }

    pub fn inputs(&self) -> Vec<&str> {
        self.ports
            .iter()
            .filter(|p| p.usage == Use::Signal && p.direction == Direction::Input)
            .map(|p| p.name.as_str())
            .collect()
    }

    pub fn area(&self) -> f64 {
        library::area_um2(self.sites)
    }
}

// What Liberty says a cell is. A cell that the library adds needs a line here.
pub fn role(cell: &str) -> Result<Role> {
    match cell {
        "ISOLAT_2" => Ok(Role::Logic { ground: "VGND", function: "IQ" }),
        "RDFF_1" => Ok(Role::Flop { ground: "VGND", input_ground: "VSSV", clock: "CLK", data: "D", retention: "RET" }),
        "INV_4" => Ok(Role::Logic { ground: "VSSV", function: "!A" }),
        "FOOTER_8" => Ok(Role::Footer),
        "SCP_4" => Ok(Role::ChargePump),
        "TAP" | "FILL_1" => Ok(Role::Physical),
        _ => error(format!("{cell} has no role in the Liberty of {}", library::LIBRARY)),
    }
}

// Every cell of the library, central cells first as the library orders them.
pub fn cells() -> Result<Vec<CellFacts>> {
    let views = library::all_cells().map_err(|e| crate::Error(format!("the library: {e}")))?;
    let mut cells = Vec::new();
    for view in views {
        let name = view.cell.name.clone();
        let sites = view.sites().map_err(|e| crate::Error(e.to_string()))?;
        cells.push(CellFacts { role: role(&name)?, name, sites, ports: view.ports });
    }
    Ok(cells)
}

// ---- numbers ------------------------------------------------------------------------

// Fixed decimals, so that a rebuild from the same figures is the same file.
pub fn number(value: f64) -> String {
    let text = format!("{value:.7}");
    if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        "0.0000000".to_string()
    } else {
        text
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

// "tt_025C_1v80" from a corner
pub fn condition_name(corner: &Corner) -> String {
    let volts = format!("{:.2}", corner.vdd).replace('.', "v");
    format!("{}_{:03}C_{volts}", corner.process, corner.temp.round() as i64)
}

pub fn library_name(corner: &Corner) -> String {
    format!("{}__{}", library::LIBRARY, condition_name(corner))
}

// Largest of an index, whatever its order.
pub fn greatest(values: &[f64]) -> Result<f64> {
    match values.iter().copied().reduce(f64::max) {
        Some(value) if values.iter().all(|v| v.is_finite()) => Ok(value),
        _ => error(format!("no greatest value in {values:?}")),
    }
}

// ---- writer ---------------------------------------------------------------------------

struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, line: impl AsRef<str>) {
        match line.as_ref() {
            "" => self.text.push('\n'),
            text => {
                writeln!(self.text, "{}{text}", "    ".repeat(self.depth)).ok();
            }
        }
    }

    fn attribute(&mut self, name: &str, value: impl AsRef<str>) {
        self.line(format!("{name} : {};", value.as_ref()));
    }

    fn quoted(&mut self, name: &str, value: &str) {
        self.line(format!("{name} : \"{value}\";"));
    }

    fn open(&mut self, head: impl AsRef<str>) {
        self.line(format!("{} {{", head.as_ref()));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn table(&mut self, kind: &str, template: &str, first: &[f64], second: Option<&[f64]>, rows: &[Vec<f64>]) {
        self.open(format!("{kind} (\"{template}\")"));
        self.line(format!("index_1 (\"{}\");", list(first)));
        if let Some(second) = second {
            self.line(format!("index_2 (\"{}\");", list(second)));
        }
        let rows: Vec<String> = rows.iter().map(|r| format!("\"{}\"", list(r))).collect();
        self.line(format!("values ({});", rows.join(", \\\n        ")));
        self.close();
    }
}

fn header(out: &mut Out, corner: &Corner, file: &str) {
    let rule = "-".repeat(76);
    out.line(format!("/* {rule}"));
    out.line(format!("   {file} : generated by escrow liberty, do not edit"));
    out.line(format!("   {rule} */"));
    out.line("");
    out.open(format!("library (\"{}\")", library_name(corner)));
    out.line("technology (\"cmos\");");
    out.quoted("delay_model", "table_lookup");
    out.quoted("time_unit", "1ns");
    out.quoted("voltage_unit", "1V");
    out.quoted("current_unit", "1mA");
    out.quoted("leakage_power_unit", "1nW");
    out.quoted("pulling_resistance_unit", "1kohm");
    out.line("capacitive_load_unit (1, \"pf\");");
    out.line("");

    // thresholds
    for edge in ["rise", "fall"] {
        out.attribute(&format!("input_threshold_pct_{edge}"), "50.0");
        out.attribute(&format!("output_threshold_pct_{edge}"), "50.0");
        out.attribute(&format!("slew_lower_threshold_pct_{edge}"), "20.0");
        out.attribute(&format!("slew_upper_threshold_pct_{edge}"), "80.0");
    }
    out.attribute("slew_derate_from_library", "1.0");
    out.attribute("default_max_transition", number(MAX_TRANSITION));
    out.attribute("default_input_pin_cap", "0.0");
    out.attribute("default_output_pin_cap", "0.0");
    out.attribute("default_inout_pin_cap", "0.0");
    out.attribute("default_fanout_load", "1.0");
    out.attribute("default_cell_leakage_power", "0.0");
    out.attribute("default_leakage_power_density", "0.0");
    out.line("");

    // conditions
    let name = condition_name(corner);
    out.attribute("nom_process", "1.0");
    out.attribute("nom_voltage", number(corner.vdd));
    out.attribute("nom_temperature", number(corner.temp));
    out.open(format!("operating_conditions (\"{name}\")"));
    out.attribute("process", "1.0");
    out.attribute("voltage", number(corner.vdd));
    out.attribute("temperature", number(corner.temp));
    out.close();
    out.quoted("default_operating_conditions", &name);
    out.line("");

    // supplies
    for (rail, level) in [("VPWR", corner.vdd), ("VSSV", 0.0), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)] {
        out.line(format!("voltage_map (\"{rail}\", {});", number(level)));
    }
    out.line("");

    // templates
    let seven = "1, 2, 3, 4, 5, 6, 7";
    template(out, "lu_table_template (\"delay_7x7\")", &[("input_net_transition", seven), ("total_output_net_capacitance", seven)]);
    template(out, "power_lut_template (\"energy_7x7\")", &[("input_transition_time", seven), ("total_output_net_capacitance", seven)]);
    template(out, "power_lut_template (\"energy_7\")", &[("input_transition_time", seven)]);
    template(out, "lu_table_template (\"constraint_3x3\")", &[("related_pin_transition", "1, 2, 3"), ("constrained_pin_transition", "1, 2, 3")]);
    template(out, "lu_table_template (\"pulse_3\")", &[("related_pin_transition", "1, 2, 3")]);
}

// A table template whose variables each take a placeholder index.
fn template(out: &mut Out, group: &str, variables: &[(&str, &str)]) {
    out.open(group);
    for (index, (variable, _)) in variables.iter().enumerate() {
        out.quoted(&format!("variable_{}", index + 1), variable);
    }
    for (index, (_, points)) in variables.iter().enumerate() {
        out.line(format!("index_{} (\"{points}\");", index + 1));
    }
    out.close();
}

fn pg_pins(out: &mut Out, facts: &CellFacts) {
    let supplies = facts.supplies();
    for rail in supplies.iter().copied() {
        out.open(format!("pg_pin (\"{rail}\")"));
        out.quoted("voltage_name", rail);
        match rail {
            "VPWR" => {
                out.quoted("pg_type", "primary_power");
                if supplies.contains(&"VPB") {
                    out.quoted("related_bias_pin", "VPB");
                }
            }
            // the switch function is the condition that cuts VSSV off
            "VSSV" if facts.role == Role::Footer => {
                out.quoted("pg_type", "internal_ground");
                out.quoted("direction", "output");
                out.quoted("switch_function", "!SLEEP_B");
                out.quoted("pg_function", "VGND");
            }
            "VSSV" => {
                out.quoted("pg_type", "primary_ground");
                if supplies.contains(&"VNB") {
                    out.quoted("related_bias_pin", "VNB");
                }
            }
            "VGND" if facts.role == Role::Footer => {
                out.quoted("pg_type", "primary_ground");
                out.quoted("related_bias_pin", "VNB");
            }
            "VGND" => out.quoted("pg_type", "backup_ground"),
            "VPB" => {
                out.quoted("pg_type", "nwell");
                out.quoted("physical_connection", "device_layer");
            }
            _ => {
                out.quoted("pg_type", "pwell");
                out.quoted("physical_connection", "device_layer");
            }
        }
        out.close();
    }
}

fn timing(out: &mut Out, arc: &Arc, result: &CellResult) {
    out.open("timing ()");
    out.quoted("related_pin", &arc.from);
    out.quoted("timing_sense", &arc.timing_sense);
    out.quoted("timing_type", &arc.timing_type);
    if !arc.when.is_empty() {
        out.quoted("when", &arc.when);
        out.quoted("sdf_cond", &arc.when);
    }
    let (slews, loads) = (&result.slews[..], Some(&result.loads[..]));
    out.table("cell_rise", "delay_7x7", slews, loads, &arc.cell_rise);
    out.table("rise_transition", "delay_7x7", slews, loads, &arc.rise_transition);
    out.table("cell_fall", "delay_7x7", slews, loads, &arc.cell_fall);
    out.table("fall_transition", "delay_7x7", slews, loads, &arc.fall_transition);
    out.close();
}

fn constraint(out: &mut Out, constraint: &Constraint) {
    out.open("timing ()");
    out.quoted("related_pin", &constraint.related);
    out.quoted("timing_type", &constraint.timing_type);
    let (template, second) = match constraint.constrained_slews.len() {
        0 => ("pulse_3", None),
        _ => ("constraint_3x3", Some(&constraint.constrained_slews[..])),
    };
    for (kind, table) in [("rise_constraint", &constraint.rise), ("fall_constraint", &constraint.fall)] {
        if !table.is_empty() {
            out.table(kind, template, &constraint.related_slews, second, table);
        }
    }
    out.close();
}

// ---- energy booking ---------------------------------------------------------------

// The related pin's edge that moves the output up and down, as OpenSTA picks
// the related pin's slew for an internal_power group of the output.
pub fn causing_edges(arc: &Arc) -> Result<(Edge, Edge)> {
    match (arc.timing_type.as_str(), arc.timing_sense.as_str()) {
        ("rising_edge", _) => Ok((Edge::Rise, Edge::Rise)),
        ("falling_edge", _) => Ok((Edge::Fall, Edge::Fall)),
        ("combinational", "positive_unate") => Ok((Edge::Rise, Edge::Fall)),
        ("combinational", "negative_unate") => Ok((Edge::Fall, Edge::Rise)),
        (kind, sense) => error(format!("{}->{}: no related edge is known for a {sense} {kind} arc", arc.from, arc.to)),
    }
}

// An input pin's own table carries no condition, so OpenSTA books it on
// every edge of the pin, and adds the output's table on the edges that move
// the output. The output's tables therefore hold the whole edge less the
// pin's own energy at the same slew, so that each joule is booked once.
pub fn booked(arc: &Arc, pins: &[InputPin]) -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>)> {
    let tag = format!("{}->{}", arc.from, arc.to);
    let Some(pin) = pins.iter().find(|p| p.name == arc.from) else {
        return error(format!("{tag}: no figures of the related pin {}", arc.from));
    };
    let own = |edge: Edge| match edge {
        Edge::Rise => &pin.rise_energy,
        Edge::Fall => &pin.fall_energy,
    };
    let less = |table: &[Vec<f64>], share: &[f64]| -> Result<Vec<Vec<f64>>> {
        if share.is_empty() {
            return Ok(table.to_vec());
        }
        if share.len() != table.len() {
            return error(format!("{tag}: pin {} has {} energies for {} slews", pin.name, share.len(), table.len()));
        }
        Ok(table.iter().zip(share).map(|(row, part)| row.iter().map(|value| value - part).collect()).collect())
    };
    let (rise, fall) = causing_edges(arc)?;
    Ok((less(&arc.rise_energy, own(rise))?, less(&arc.fall_energy, own(fall))?))
}

fn needs(result: &CellResult, pin: &str, related: &str, kind: &str, what: &str) -> Result<()> {
    if !result.constraints.iter().any(|c| c.timing_type == kind && c.pin == pin && c.related == related) {
        return error(format!("{} {}: the {what} has no {kind} of {pin} against {related}", result.cell, result.corner));
    }
    Ok(())
}

fn logic_cell(out: &mut Out, facts: &CellFacts, role: Role, result: &CellResult) -> Result<()> {
    if result.cell != facts.name {
        return error(format!("a result of {} stands where {} belongs", result.cell, facts.name));
    }
    let (ground, function) = match role {
        Role::Logic { ground, function } => (ground, function),
        Role::Flop { ground, .. } => (ground, "IQ"),
        _ => return error(format!("{} is not a logic cell", facts.name)),
    };
    let latch = matches!(role, Role::Logic { function: "IQ", .. });
    if latch {
        for kind in ["setup_rising", "hold_rising"] {
            needs(result, "A", "FENCE", kind, "latch")?;
        }
    }
    if let Role::Flop { clock, data, retention, .. } = role {
        for kind in ["setup_rising", "hold_rising"] {
            needs(result, data, clock, kind, "flip-flop")?;
        }
        needs(result, retention, clock, "hold_falling", "flip-flop")?;
        needs(result, clock, clock, "min_pulse_width", "flip-flop")?;
        for from in [clock, retention] {
            if !result.arcs.iter().any(|a| a.from == from) {
                return error(format!("{} {}: the flip-flop has no arc from {from}", result.cell, result.corner));
            }
        }
    }
    out.open(format!("cell (\"{}\")", facts.name));
    out.attribute("area", number(facts.area()));
    let mean = result.leakage.iter().map(|l| l.power).sum::<f64>() / result.leakage.len() as f64;
    out.attribute("cell_leakage_power", number(mean));
    for leakage in &result.leakage {
        out.open("leakage_power ()");
        out.quoted("when", &leakage.when);
        out.attribute("value", number(leakage.power));
        out.close();
    }
    if latch {
        out.quoted("is_isolation_cell", "true");
        out.open("latch (\"IQ\",\"IQ_N\")");
        out.quoted("data_in", "A");
        out.quoted("enable", "!FENCE");
        out.close();
    }
    if let Role::Flop { clock, data, retention, .. } = role {
        out.quoted("retention_cell", RETENTION_STYLE);
        out.open("ff (\"IQ\",\"IQ_N\")");
        out.quoted("clocked_on", &format!("{clock}&!{retention}"));
        out.quoted("next_state", data);
        out.close();
    }
    pg_pins(out, facts);

    // inputs, in the order of the ports
    for name in facts.inputs() {
        let Some(pin) = result.pins.iter().find(|p| p.name == name) else {
            return error(format!("{} {}: no figures of the input {name}", result.cell, result.corner));
        };
        out.open(format!("pin (\"{}\")", pin.name));
        out.quoted("direction", "input");
        out.attribute("capacitance", number((pin.rise_capacitance + pin.fall_capacitance) / 2.0));
        out.attribute("rise_capacitance", number(pin.rise_capacitance));
        out.attribute("fall_capacitance", number(pin.fall_capacitance));
        out.attribute("max_transition", number(MAX_TRANSITION));
        out.quoted("related_power_pin", "VPWR");
        let pin_ground = match role {
            Role::Flop { input_ground, retention, .. } if pin.name != retention => input_ground,
            _ => ground,
        };
        out.quoted("related_ground_pin", pin_ground);
        if latch && pin.name == "FENCE" {
            out.quoted("clock", "true");
            out.quoted("isolation_cell_enable_pin", "true");
        }
        if latch && pin.name == "A" {
            out.quoted("isolation_cell_data_pin", "true");
        }
        if let Role::Flop { clock, retention, .. } = role {
            if pin.name == clock {
                out.quoted("clock", "true");
            }
            // save and restore on one pin, which is low in normal operation
            if pin.name == retention {
                out.line("retention_pin (save_restore, 0);");
            }
        }
        if !pin.rise_energy.is_empty() {
            out.open("internal_power ()");
            out.table("rise_power", "energy_7", &result.slews, None, &[pin.rise_energy.clone()]);
            out.table("fall_power", "energy_7", &result.slews, None, &[pin.fall_energy.clone()]);
            out.close();
        }
        for item in result.constraints.iter().filter(|c| c.pin == pin.name) {
            constraint(out, item);
        }
        out.close();
    }
    if let Some(stray) = result.pins.iter().find(|p| !facts.inputs().contains(&p.name.as_str())) {
        return error(format!("{} {}: {} is no input of the cell", result.cell, result.corner, stray.name));
    }

    // output
    let Some(output) = result.arcs.first().map(|a| a.to.clone()) else {
        return error(format!("{} has no arc", result.cell));
    };
    out.open(format!("pin (\"{output}\")"));
    out.quoted("direction", "output");
    out.quoted("function", function);
    out.attribute("max_capacitance", number(greatest(&result.loads)?));
    out.attribute("max_transition", number(MAX_TRANSITION));
    out.quoted("power_down_function", &format!("!VPWR + {ground}"));
    out.quoted("related_power_pin", "VPWR");
    out.quoted("related_ground_pin", ground);
    for arc in &result.arcs {
        timing(out, arc, result);
    }
    for arc in &result.arcs {
        let (rise, fall) = booked(arc, &result.pins).map_err(|e| crate::Error(format!("{} {}: {}", result.cell, result.corner, e.0)))?;
        out.open("internal_power ()");
        out.quoted("related_pin", &arc.from);
        if !arc.when.is_empty() {
            out.quoted("when", &arc.when);
        }
        out.table("rise_power", "energy_7x7", &result.slews, Some(&result.loads), &rise);
        out.table("fall_power", "energy_7x7", &result.slews, Some(&result.loads), &fall);
        out.close();
    }
    out.close();
    out.close();
    Ok(())
}

fn other_cell(out: &mut Out, facts: &CellFacts, result: Option<&CellResult>) -> Result<()> {
    out.open(format!("cell (\"{}\")", facts.name));
    out.attribute("area", number(facts.area()));
    out.attribute("dont_use", "true");
    match facts.role {
        Role::Footer => out.quoted("switch_cell_type", "coarse_grain"),
        Role::Physical => out.attribute("is_physical_only", "true"),
        _ => {}
    }
    pg_pins(out, facts);
    for input in facts.inputs() {
        let Some(pin) = result.and_then(|r| r.pins.iter().find(|p| p.name == input)) else {
            return error(format!("{} needs the capacitance of {input}", facts.name));
        };
        out.open(format!("pin (\"{input}\")"));
        out.quoted("direction", "input");
        out.attribute("capacitance", number((pin.rise_capacitance + pin.fall_capacitance) / 2.0));
        out.attribute("rise_capacitance", number(pin.rise_capacitance));
        out.attribute("fall_capacitance", number(pin.fall_capacitance));
        out.quoted("related_power_pin", "VPWR");
        out.quoted("related_ground_pin", "VGND");
        if facts.role == Role::Footer {
            out.quoted("switch_pin", "true");
        }
        out.close();
    }
    out.close();
    Ok(())
}

fn result_for<'a>(results: &'a [CellResult], cell: &str, corner: &Corner) -> Result<&'a CellResult> {
    let found: Vec<&CellResult> = results.iter().filter(|r| r.cell == cell).collect();
    let [result] = found.as_slice() else {
        return error(format!("{} results of {cell} for {}", found.len(), corner.name));
    };
    result.check_corner(corner)?;
    result.check()?;
    Ok(result)
}

pub fn write(corner: &Corner, results: &[CellResult]) -> Result<String> {
    let file = format!("{}.lib", library_name(corner));
    let mut out = Out { text: String::new(), depth: 0 };
    header(&mut out, corner, &file);
    let cells = cells()?;
    for facts in &cells {
        out.line("");
        match facts.role {
            Role::Logic { .. } | Role::Flop { .. } => {
                logic_cell(&mut out, facts, facts.role, result_for(results, &facts.name, corner)?)?;
            }
            Role::Footer | Role::ChargePump => other_cell(&mut out, facts, Some(result_for(results, &facts.name, corner)?))?,
            Role::Physical => other_cell(&mut out, facts, None)?,
        }
    }
    if let Some(stray) = results.iter().find(|r| !cells.iter().any(|c| c.name == r.cell)) {
        return error(format!("a result of {} is for no cell of {}", stray.cell, library::LIBRARY));
    }
    out.close();
    Ok(out.text)
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::result::tests::sample;
    use crate::result::{Arc, CellResult, Constraint, InputPin, Leakage};

    pub fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temp: 25.0, lib: vec![] }
    }

    pub fn results() -> Vec<CellResult> {
        let mut isolator = sample();
        isolator.cell = "ISOLAT_2".into();
        isolator.arcs[0].to = "X".into();
        isolator.arcs[0].timing_sense = "positive_unate".into();
        isolator.arcs[0].when = "!FENCE".into();
        let mut fence = isolator.arcs[0].clone();
        fence.from = "FENCE".into();
        fence.timing_type = "falling_edge".into();
        fence.timing_sense = "non_unate".into();
        fence.when = String::new();
        isolator.arcs.push(fence);
        isolator.pins.push(InputPin { name: "FENCE".into(), ..isolator.pins[0].clone() });
        let table = vec![vec![0.08, 0.18], vec![0.12, 0.22]];
        for kind in ["setup_rising", "hold_rising"] {
            isolator.constraints.push(Constraint {
                pin: "A".into(),
                related: "FENCE".into(),
                timing_type: kind.into(),
                related_slews: vec![0.01, 0.5],
                constrained_slews: vec![0.01, 0.5],
                rise: table.clone(),
                fall: table.clone(),
            });
        }
        let gate = |cell: &str, pin: &str| {
            let mut result = sample();
            result.cell = cell.into();
            result.arcs.clear();
            result.leakage.clear();
            result.pins[0].name = pin.into();
            result
        };
        vec![isolator, flop(), sample(), gate("FOOTER_8", "SLEEP_B"), gate("SCP_4", "PULSE_B")]
    }

    pub fn flop() -> CellResult {
        let mut flop = sample();
        flop.cell = "RDFF_1".into();
        let clocked = Arc {
            from: "CLK".into(),
            to: "Q".into(),
            timing_type: "rising_edge".into(),
            timing_sense: "non_unate".into(),
            ..flop.arcs[0].clone()
        };
        let released = Arc { from: "RET".into(), timing_type: "falling_edge".into(), ..clocked.clone() };
        flop.arcs = vec![clocked, released];
        flop.pins = ["CLK", "RET", "D"].iter().map(|name| InputPin { name: name.to_string(), ..flop.pins[0].clone() }).collect();
        let table = vec![vec![0.05, 0.15], vec![0.1, 0.2]];
        let constraint = |pin: &str, kind: &str, rise: &[Vec<f64>]| Constraint {
            pin: pin.into(),
            related: "CLK".into(),
            timing_type: kind.into(),
            related_slews: vec![0.01, 0.5],
            constrained_slews: vec![0.01, 0.5],
            rise: rise.to_vec(),
            fall: table.clone(),
        };
        let pulse = Constraint {
            pin: "CLK".into(),
            related: "CLK".into(),
            timing_type: "min_pulse_width".into(),
            related_slews: vec![0.01, 0.5],
            constrained_slews: vec![],
            rise: vec![vec![0.12, 0.84]],
            fall: vec![vec![0.09, 0.84]],
        };
        flop.constraints = vec![
            constraint("D", "setup_rising", &table),
            constraint("D", "hold_rising", &table),
            constraint("RET", "hold_falling", &[]),
            pulse,
        ];
        flop.leakage = vec![Leakage { when: "!CLK&!D&!RET&!Q".into(), power: 0.06 }, Leakage { when: "CLK&D&!RET&Q".into(), power: 0.07 }];
        flop
    }

    #[test]
    fn numbers_have_fixed_decimals() {
        assert_eq!(number(0.0123456789), "0.0123457");
        assert_eq!(number(-0.00000001), "0.0000000");
        assert_eq!(number(-0.00000006), "-0.0000001");
        assert_eq!(number(1.5), "1.5000000");
    }

    #[test]
    fn conditions_are_named_as_the_kit_names_them() {
        assert_eq!(library_name(&corner()), "escrow_latch__tt_025C_1v80");
        let slow = Corner { name: "ss".into(), process: "ss".into(), vdd: 1.6, temp: 100.0, lib: vec![] };
        assert_eq!(library_name(&slow), "escrow_latch__ss_100C_1v60");
    }

    #[test]
    fn the_library_holds_every_cell_and_is_stable() {
        let text = write(&corner(), &results()).unwrap();
        assert_eq!(text, write(&corner(), &results()).unwrap());
        assert!(text.starts_with("/* ---"));
        assert!(text.contains("escrow_latch__tt_025C_1v80.lib : generated by escrow liberty, do not edit"));
        for cell in ["ISOLAT_2", "RDFF_1", "INV_4", "FOOTER_8", "SCP_4", "TAP", "FILL_1"] {
            assert!(text.contains(&format!("cell (\"{cell}\")")), "{cell}");
        }
        for needed in [
            "capacitive_load_unit (1, \"pf\");",
            "leakage_power_unit : \"1nW\";",
            "voltage_map (\"VSSV\", 0.0000000);",
            "is_isolation_cell : \"true\";",
            "enable : \"!FENCE\";",
            "isolation_cell_enable_pin : \"true\";",
            "switch_cell_type : \"coarse_grain\";",
            "switch_pin : \"true\";",
            "timing_type : \"setup_rising\";",
            "area : 12.5120000;",
            "area : 25.0240000;",
        ] {
            assert!(text.contains(needed), "{needed}");
        }
        assert_eq!(text.matches('{').count(), text.matches('}').count());
        assert!(!text.lines().any(|line| line.ends_with(' ')));
    }

    #[test]
    fn missing_doubled_or_foreign_results_fail() {
        let mut missing = results();
        missing.remove(2);
        assert!(write(&corner(), &missing).is_err());

        let mut doubled = results();
        doubled.push(sample());
        assert!(write(&corner(), &doubled).is_err());

        let mut foreign = results();
        foreign[2].corner = "ss".into();
        assert!(write(&corner(), &foreign).is_err());

        let mut no_gate = results();
        no_gate[3].pins[0].name = "A".into();
        assert!(write(&corner(), &no_gate).is_err());

        let mut stray = results();
        stray.push(CellResult { cell: "NAND_9".into(), ..sample() });
        assert!(write(&corner(), &stray).unwrap_err().0.contains("a result of NAND_9 is for no cell"));
    }

    #[test]
    fn a_result_just_past_the_corner_tolerance_fails() {
        for (shift_vdd, shift_temp, pass) in [
            (0.9e-9, 0.0, true),
            (-0.9e-9, 0.0, true),
            (1.1e-9, 0.0, false),
            (-1.1e-9, 0.0, false),
            (0.0, 0.9e-9, true),
            (0.0, -0.9e-9, true),
            (0.0, 1.1e-9, false),
            (0.0, -1.1e-9, false),
        ] {
            let mut shifted = results();
            shifted[2].vdd += shift_vdd;
            shifted[2].temp += shift_temp;
            assert_eq!(write(&corner(), &shifted).is_ok(), pass, "{shift_vdd} V {shift_temp} C");
        }
    }

    #[test]
    fn a_latch_without_setup_or_hold_fails() {
        for kind in ["setup_rising", "hold_rising"] {
            let mut missing = results();
            missing[0].constraints.retain(|c| c.timing_type != kind);
            let message = write(&corner(), &missing).unwrap_err().0;
            assert!(message.contains(&format!("the latch has no {kind} of A against FENCE")), "{message}");
        }
    }

    // One cell of the library, from its opening line to its closing brace.
    fn cell_text<'a>(text: &'a str, cell: &str) -> &'a str {
        let start = text.find(&format!("    cell (\"{cell}\")")).unwrap();
        let end = text[start..].find("\n    }\n").unwrap();
        &text[start..start + end]
    }

    // The part of a cell's text from a pin's opening line to the next pin.
    fn pin_text<'a>(cell: &'a str, pin: &str) -> &'a str {
        let start = cell.find(&format!("pin (\"{pin}\")")).unwrap();
        let end = cell[start + 1..].find("        pin (").map_or(cell.len(), |e| start + 1 + e);
        &cell[start..end]
    }

    #[test]
    fn the_flop_is_clocked_by_clk_and_not_ret_and_retains_on_ret() {
        let text = write(&corner(), &results()).unwrap();
        let cell = cell_text(&text, "RDFF_1");
        for needed in [
            "retention_cell : \"slave_retention\";",
            "ff (\"IQ\",\"IQ_N\") {",
            "clocked_on : \"CLK&!RET\";",
            "next_state : \"D\";",
            "function : \"IQ\";",
            "power_down_function : \"!VPWR + VGND\";",
            "when : \"CLK&D&!RET&Q\";",
        ] {
            assert!(cell.contains(needed), "{needed}");
        }
        let order: Vec<usize> = ["pin (\"CLK\")", "pin (\"D\")", "pin (\"RET\")", "pin (\"Q\")"].iter().map(|p| cell.find(p).unwrap()).collect();
        assert!(order.windows(2).all(|w| w[0] < w[1]), "{order:?}");

        // D and CLK drive gates on VSSV, RET the clock gate on VGND
        for (pin, ground) in [("CLK", "VSSV"), ("D", "VSSV"), ("RET", "VGND"), ("Q", "VGND")] {
            assert!(pin_text(cell, pin).contains(&format!("related_ground_pin : \"{ground}\";")), "{pin}");
        }
        let clock = pin_text(cell, "CLK");
        assert!(clock.contains("clock : \"true\";"));
        assert!(clock.contains("timing_type : \"min_pulse_width\";") && clock.contains("rise_constraint (\"pulse_3\")"));
        assert!(clock.contains("index_1 (\"0.0100000, 0.5000000\");\n                    values (\"0.1200000, 0.8400000\");"), "{clock}");
        assert!(!clock.contains("index_2"));
        assert!(text.contains("lu_table_template (\"pulse_3\") {"));
        assert!(!pin_text(cell, "RET").contains("clock : "));
        let ret = pin_text(cell, "RET");
        assert!(ret.contains("retention_pin (save_restore, 0);"));
        assert!(ret.contains("timing_type : \"hold_falling\";") && ret.contains("fall_constraint") && !ret.contains("rise_constraint"));
        let d = pin_text(cell, "D");
        assert!(d.contains("timing_type : \"setup_rising\";") && d.contains("timing_type : \"hold_rising\";"));
        let q = pin_text(cell, "Q");
        assert!(q.contains("timing_type : \"rising_edge\";") && q.contains("timing_type : \"falling_edge\";"));
    }

    #[test]
    fn a_flop_without_an_arc_or_a_constraint_fails() {
        for (pin, kind) in [("D", "setup_rising"), ("D", "hold_rising"), ("RET", "hold_falling"), ("CLK", "min_pulse_width")] {
            let mut missing = results();
            missing[1].constraints.retain(|c| c.timing_type != kind);
            let message = write(&corner(), &missing).unwrap_err().0;
            assert!(message.contains(&format!("the flip-flop has no {kind} of {pin} against CLK")), "{message}");
        }
        let mut no_gate_arc = results();
        no_gate_arc[1].arcs.retain(|a| a.from != "RET");
        assert!(write(&corner(), &no_gate_arc).unwrap_err().0.contains("the flip-flop has no arc from RET"));
        let mut stray = results();
        let extra = InputPin { name: "SE".into(), ..stray[1].pins[0].clone() };
        stray[1].pins.push(extra);
        assert!(write(&corner(), &stray).unwrap_err().0.contains("SE is no input of the cell"));
        let mut short = results();
        short[1].pins.retain(|p| p.name != "D");
        assert!(write(&corner(), &short).unwrap_err().0.contains("no figures of the input D"));
    }

    // The misspelt table is refused when the result is read, where it would
    // otherwise leave the latch without constraints.
    #[test]
    fn a_misspelt_constraints_table_fails() {
        let text = toml::to_string(&results()[0]).unwrap();
        assert!(text.contains("[[constraints]]"));
        assert!(CellResult::parse(&text, "ISOLAT_2.toml").is_ok());
        let message = CellResult::parse(&text.replace("[[constraints]]", "[[constraint]]"), "ISOLAT_2.toml").unwrap_err().0;
        assert!(message.starts_with("ISOLAT_2.toml: ") && message.contains("unknown field `constraint`"), "{message}");
    }

    fn near(table: &[Vec<f64>], expected: &[[f64; 2]; 2]) -> bool {
        table.len() == 2 && table.iter().zip(expected).all(|(row, want)| row.len() == 2 && row.iter().zip(want).all(|(a, b)| (a - b).abs() < 1e-12))
    }

    fn energies(pin: &mut InputPin, rise: [f64; 2], fall: [f64; 2]) {
        pin.rise_energy = rise.to_vec();
        pin.fall_energy = fall.to_vec();
    }

    // The sample's output tables are 5, 10, 15, 20 fJ rising and -1, -2, -3,
    // -4 fJ falling. Rise and fall energies of each pin differ, so a swapped
    // edge shows.
    #[test]
    fn an_output_books_its_edge_less_the_related_pins_own_energy() {
        let mut flop = flop();
        energies(&mut flop.pins[0], [0.002, 0.004], [0.007, 0.009]);
        energies(&mut flop.pins[1], [-0.003, -0.005], [0.001, 0.002]);
        let (rise, fall) = booked(&flop.arcs[0], &flop.pins).unwrap();
        assert!(near(&rise, &[[0.003, 0.008], [0.011, 0.016]]), "{rise:?}");
        assert!(near(&fall, &[[-0.003, -0.004], [-0.007, -0.008]]), "{fall:?}");
        let (rise, fall) = booked(&flop.arcs[1], &flop.pins).unwrap();
        assert!(near(&rise, &[[0.004, 0.009], [0.013, 0.018]]), "{rise:?}");
        assert!(near(&fall, &[[-0.002, -0.003], [-0.005, -0.006]]), "{fall:?}");

        let mut isolator = results().remove(0);
        energies(&mut isolator.pins[0], [-0.003, -0.004], [0.002, 0.001]);
        let (rise, fall) = booked(&isolator.arcs[0], &isolator.pins).unwrap();
        assert!(near(&rise, &[[0.008, 0.013], [0.019, 0.024]]), "{rise:?}");
        assert!(near(&fall, &[[-0.003, -0.004], [-0.004, -0.005]]), "{fall:?}");

        let mut inverter = sample();
        let whole = booked(&inverter.arcs[0], &inverter.pins).unwrap();
        assert_eq!(whole, (inverter.arcs[0].rise_energy.clone(), inverter.arcs[0].fall_energy.clone()));
        energies(&mut inverter.pins[0], [0.001, 0.002], [0.003, 0.004]);
        let (rise, fall) = booked(&inverter.arcs[0], &inverter.pins).unwrap();
        assert!(near(&rise, &[[0.002, 0.007], [0.011, 0.016]]), "{rise:?}");
        assert!(near(&fall, &[[-0.002, -0.003], [-0.005, -0.006]]), "{fall:?}");
    }

    #[test]
    fn an_arc_without_a_known_related_edge_or_pin_fails() {
        let mut flop = flop();
        let mut unknown = flop.arcs[0].clone();
        unknown.timing_type = "combinational".into();
        assert!(booked(&unknown, &flop.pins).unwrap_err().0.contains("no related edge is known for a non_unate combinational arc"));
        let mut stray = flop.arcs[0].clone();
        stray.from = "SE".into();
        assert!(booked(&stray, &flop.pins).unwrap_err().0.contains("no figures of the related pin SE"));
        flop.pins[0].rise_energy = vec![0.001, 0.002, 0.003];
        assert!(booked(&flop.arcs[0], &flop.pins).unwrap_err().0.contains("pin CLK has 3 energies for 2 slews"));
    }

    #[test]
    fn the_clock_share_is_left_on_the_clock_pin() {
        let mut results = results();
        energies(&mut results[1].pins[0], [0.002, 0.004], [0.007, 0.009]);
        let text = write(&corner(), &results).unwrap();
        let cell = cell_text(&text, "RDFF_1");
        assert!(pin_text(cell, "CLK").contains("values (\"0.0020000, 0.0040000\");"));
        assert!(pin_text(cell, "CLK").contains("values (\"0.0070000, 0.0090000\");"));
        let output = pin_text(cell, "Q");
        let clocked = &output[output.find("related_pin : \"CLK\";\n                rise_power").unwrap()..];
        assert!(clocked.contains("values (\"0.0030000, 0.0080000\", \\\n        \"0.0110000, 0.0160000\");"), "{clocked}");
    }

    #[test]
    fn max_capacitance_is_the_greatest_load_in_any_order() {
        assert_eq!(greatest(&[0.0005, 0.112, 0.0128]).unwrap(), 0.112);
        assert_eq!(greatest(&[0.112, 0.0128, 0.0005]).unwrap(), 0.112);
        assert_eq!(greatest(&[0.0128, 0.0005, 0.112]).unwrap(), 0.112);
        assert!(greatest(&[]).is_err());
        assert!(greatest(&[0.1, f64::NAN]).is_err());
        assert!(greatest(&[f64::NAN, 0.1]).is_err());

        let text = write(&corner(), &results()).unwrap();
        assert!(text.contains("max_capacitance : 0.0100000;"));
        let mut unsorted = results();
        unsorted[2].loads = vec![0.01, 0.001];
        assert!(write(&corner(), &unsorted).unwrap_err().0.contains("loads must be positive and rise strictly"));
    }

    #[test]
    fn facts_come_from_the_library() {
        let cells = cells().unwrap();
        let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["ISOLAT_2", "RDFF_1", "INV_4", "FOOTER_8", "SCP_4", "TAP", "FILL_1"]);
        let isolator = &cells[0];
        assert_eq!((isolator.sites, isolator.inputs()), (10, vec!["A", "FENCE"]));
        assert!((isolator.area() - 25.024).abs() < 1e-12);
        assert_eq!(cells[1].inputs(), ["CLK", "D", "RET"]);
        assert_eq!(cells[5].supplies(), ["VPWR", "VSSV", "VGND"]);
        assert_eq!(cells[3].inputs(), ["SLEEP_B"]);
        assert!(role("NAND_9").is_err());
    }
}
