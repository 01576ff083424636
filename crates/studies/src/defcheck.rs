// -----------------------------------------------------------------------------
// defcheck.rs : placement, reach and supply rules of a routed block
// -----------------------------------------------------------------------------

use std::collections::HashMap;
use std::fmt;
use std::path::{Path, PathBuf};

use library::block::{Columns, FOOTER, HOLD_HELPER, ISOLATOR_INPUTS, PUMP, VGND_OUTPUTS};

use crate::def::{self, Def, Net, Rect, Terminal, Via, Views};
use crate::{refusal, refuse, Result};

// Pieces of a split supply named in the report, beyond the first.
const PIECES_SHOWN: usize = 4;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pitches {
    pub footer_sites: u32,
    pub scp_sites: u32,
}

impl From<&Columns> for Pitches {
    fn from(columns: &Columns) -> Pitches {
        Pitches { footer_sites: columns.footer_pitch_sites, scp_sites: columns.scp_pitch_sites }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Rule {
    pub rule: &'static str,
    pub subject: String,
    pub pass: bool,
    pub figures: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub file: String,
    pub rules: Vec<Rule>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.rules.iter().all(|r| r.pass)
    }

    pub fn find(&self, rule: &str, subject: &str) -> Option<&Rule> {
        self.rules.iter().find(|r| r.rule == rule && r.subject == subject)
    }
}

impl fmt::Display for Report {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        writeln!(f, "defcheck {}", self.file)?;
        writeln!(f, "{:<8} {:<9} {:<6} figures", "rule", "subject", "result")?;
        for rule in &self.rules {
            let result = if rule.pass { "pass" } else { "FAIL" };
            writeln!(f, "{:<8} {:<9} {:<6} {}", rule.rule, rule.subject, result, rule.figures)?;
        }
        let failed = self.rules.iter().filter(|r| !r.pass).count();
        writeln!(f, "defcheck: {} rules, {failed} failed", self.rules.len())
    }
}

// The kit's technology LEF, for vias that the DEF names without defining.
pub fn kit_tech_lef() -> Option<PathBuf> {
    library::facts::facts().tech_lef()
}

pub fn run(path: &Path, pitches: &Pitches, views: &Views, tech: Option<&Path>) -> Result<Report> {
    let def = def::read(path)?;
    check(&def, pitches, views, tech)
}

pub fn check(def: &Def, pitches: &Pitches, views: &Views, tech: Option<&Path>) -> Result<Report> {
    let site = views.site_units(def.units)?;
    let block = Block::new(def, views)?;
    let mut rules = vec![
        columns(def, FOOTER.0, pitches.footer_sites, site),
        columns(def, PUMP.0, pitches.scp_sites, site),
        reach(&block, PUMP)?,
        reach(&block, FOOTER)?,
    ];
    let mut vias = Vias { def, tech, kit: None };
    for supply in library::facts::facts().supplies.iter().map(|s| s.as_str()) {
        rules.push(pieces(def, supply, &mut vias)?);
    }
    rules.push(hold_helpers(&block)?);
    Ok(Report { file: def.file.clone(), rules })
}

// ---- connectivity -------------------------------------------------------------

// Every net terminal of the DEF, checked against the components and the
// pins of their cells' LEF.
struct Block<'a> {
    def: &'a Def,
    views: &'a Views,
    cells: HashMap<&'a str, &'a str>,
    nets: HashMap<(&'a str, &'a str), &'a Net>,
}

impl<'a> Block<'a> {
    fn new(def: &'a Def, views: &'a Views) -> Result<Block<'a>> {
        let files = views.files.join(", ");
        let mut cells = HashMap::new();
        for component in &def.components {
            if !views.cells.contains_key(&component.cell) {
                return refuse(
                    &files,
                    0,
                    "lef",
                    format!("no LEF gives the pins of {}, cell of {}", component.cell, component.name),
                );
            }
            if cells.insert(component.name.as_str(), component.cell.as_str()).is_some() {
                return refuse(&def.file, component.line, "components", format!("{} is placed twice", component.name));
            }
        }

        let mut nets = HashMap::new();
        for net in &def.nets {
            for terminal in &net.terminals {
                let Terminal::Cell(owner, pin) = terminal else { continue };
                let Some(cell) = cells.get(owner.as_str()) else {
                    return refuse(
                        &def.file,
                        net.line,
                        "nets",
                        format!("net {} names {owner}, which is not a component", net.name),
                    );
                };
                if !views.cells[*cell].contains_key(pin) {
                    return refuse(
                        &def.file,
                        net.line,
                        "nets",
                        format!("net {} names pin {pin} of {owner}, which {cell} lacks", net.name),
                    );
                }
                if let Some(other) = nets.insert((owner.as_str(), pin.as_str()), net) {
                    return refuse(
                        &def.file,
                        net.line,
                        "nets",
                        format!("{owner} {pin} is on nets {} and {}", other.name, net.name),
                    );
                }
            }
        }
        Ok(Block { def, views, cells, nets })
    }

    fn direction(&self, owner: &str, pin: &str) -> &'a str {
        self.views.cells[self.cells[owner]][pin].as_str()
    }

    // Cell pins on a net that are not inputs, as "inv0 Y".
    fn drivers(&self, net: &Net) -> Vec<String> {
        net.terminals
            .iter()
            .filter_map(|t| match t {
                Terminal::Cell(owner, pin) if self.direction(owner, pin) != "INPUT" => Some(format!("{owner} {pin}")),
                _ => None,
            })
            .collect()
    }
}

// ---- columns ------------------------------------------------------------------

// Each instance belongs to the column of the nearest whole pitch right of the
// least origin, so one column may hold instances a site to either side of its
// place. The columns that hold instances are numbered in order and column k
// belongs k pitches right of the least origin, so a missing column shows as
// an offset of a whole pitch.
pub fn column_offsets(origins: &[i64], pitch: i64) -> (Vec<i64>, usize) {
    let Some(&first) = origins.iter().min() else {
        return (Vec::new(), 0);
    };
    let nearest: Vec<i64> = origins.iter().map(|&x| (x - first + pitch / 2).div_euclid(pitch)).collect();
    let mut occupied = nearest.clone();
    occupied.sort_unstable();
    occupied.dedup();
    let offsets = origins
        .iter()
        .zip(&nearest)
        .map(|(&x, k)| {
            let rank = occupied.binary_search(k).unwrap_or_default() as i64;
            x - (first + rank * pitch)
        })
        .collect();
    (offsets, occupied.len())
}

// Index of the offset of greatest size, the earlier one on a tie.
pub fn worst(offsets: &[i64]) -> Option<usize> {
    let mut found: Option<usize> = None;
    for (i, offset) in offsets.iter().enumerate() {
        if found.is_none_or(|w| offset.abs() > offsets[w].abs()) {
            found = Some(i);
        }
    }
    found
}

fn columns(def: &Def, cell: &str, pitch_sites: u32, site: i64) -> Rule {
    let rule = |pass: bool, figures: String| Rule { rule: "columns", subject: cell.to_string(), pass, figures };
    let instances: Vec<_> = def.components.iter().filter(|c| c.cell == cell).collect();
    if instances.is_empty() {
        return rule(false, format!("no {cell} in the DEF"));
    }
    let unplaced: Vec<&str> = instances.iter().filter(|c| c.origin.is_none()).map(|c| c.name.as_str()).collect();
    if !unplaced.is_empty() {
        return rule(false, format!("{} not placed", unplaced.join(", ")));
    }

    let origins: Vec<i64> = instances.iter().filter_map(|c| c.origin.map(|o| o.0)).collect();
    let (offsets, count) = column_offsets(&origins, pitch_sites as i64 * site);
    let Some(index) = worst(&offsets) else {
        return rule(false, format!("no {cell} in the DEF"));
    };
    let offset = offsets[index];
    rule(
        offset.abs() <= site,
        format!(
            "{} in {count} columns at {pitch_sites} sites, worst offset {:+.2} sites at {}, limit 1 site",
            instances.len(),
            offset as f64 / site as f64,
            instances[index].name
        ),
    )
}

// ---- reach of the power-cell inputs ---------------------------------------------

// The primary input must be INPUT, sit on a net that takes the named pin of
// every instance of the cell, and share that net with no cell output or other
// primary pin.
fn reach(block: &Block, (cell, pin): (&str, &str)) -> Result<Rule> {
    let def = block.def;
    let rule = |pass: bool, figures: String| Ok(Rule { rule: "reach", subject: pin.to_string(), pass, figures });
    let instances: Vec<_> = def.components.iter().filter(|c| c.cell == cell).collect();
    if instances.is_empty() {
        return rule(false, format!("no {cell} in the DEF"));
    }
    let Some(port) = def.pins.iter().find(|p| p.name == pin) else {
        return rule(false, format!("no primary pin {pin}"));
    };
    if port.direction != "INPUT" {
        return rule(
            false,
            format!(
                "primary pin {pin} is {}, not INPUT",
                if port.direction.is_empty() { "without a direction" } else { &port.direction }
            ),
        );
    }
    let Some(net) = def.nets.iter().find(|n| n.name == port.net) else {
        return rule(false, format!("net {} of primary pin {pin} is not in NETS", port.net));
    };
    if !net.terminals.contains(&Terminal::Pin(pin.to_string())) {
        return rule(false, format!("net {} does not list primary pin {pin}", net.name));
    }

    let mut faults: Vec<String> = Vec::new();
    for terminal in &net.terminals {
        if let Terminal::Pin(other) = terminal {
            if other != pin {
                faults.push(format!("primary pin {other} is on net {}", net.name));
            }
        }
    }
    for driver in block.drivers(net) {
        faults.push(format!("{driver} drives net {}", net.name));
    }
    let mut reached = 0;
    for instance in &instances {
        match block.nets.get(&(instance.name.as_str(), pin)) {
            Some(own) if own.name == net.name => reached += 1,
            Some(own) => {
                let drivers = block.drivers(own);
                let source = if drivers.is_empty() { String::new() } else { format!(" from {}", drivers.join(", ")) };
                faults.push(format!("{} {pin} is on net {}{source}", instance.name, own.name));
            }
            None => faults.push(format!("{} {pin} is on no net", instance.name)),
        }
    }

    let mut figures =
        format!("primary input {pin} reaches {reached} of {} {cell} on net {}", instances.len(), net.name);
    if faults.is_empty() {
        figures.push_str(", no cell output on it");
    } else {
        figures.push_str(&format!(", {}", faults.join(", ")));
    }
    rule(faults.is_empty(), figures)
}

// ---- one-piece supplies ---------------------------------------------------------

struct Vias<'a> {
    def: &'a Def,
    tech: Option<&'a Path>,
    kit: Option<HashMap<String, Via>>,
}

impl Vias<'_> {
    fn shapes(&mut self, name: &str, line: usize) -> Result<&Via> {
        if self.def.vias.contains_key(name) {
            return Ok(&self.def.vias[name]);
        }
        if self.kit.is_none() {
            let Some(tech) = self.tech else {
                return refuse(
                    &self.def.file,
                    line,
                    "vias",
                    format!("via {name} is not in VIAS and no technology LEF is given"),
                );
            };
            self.kit = Some(def::tech_vias(tech, self.def.units)?);
        }
        let tech = self.tech.map(|p| p.display().to_string()).unwrap_or_default();
        self.kit
            .as_ref()
            .and_then(|kit| kit.get(name))
            .ok_or_else(|| refusal(&self.def.file, line, "vias", format!("via {name} is in neither VIAS nor {tech}")))
    }
}

struct Parts {
    parent: Vec<usize>,
}

impl Parts {
    fn new(count: usize) -> Parts {
        Parts { parent: (0..count).collect() }
    }

    fn root(&mut self, mut i: usize) -> usize {
        while self.parent[i] != i {
            self.parent[i] = self.parent[self.parent[i]];
            i = self.parent[i];
        }
        i
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        if a != b {
            self.parent[b.max(a)] = a.min(b);
        }
    }
}

// Only the special wiring of the net counts. The rails and pins of the cells
// are left out, so a supply held together by cell metal alone fails.
fn pieces(def: &Def, supply: &str, vias: &mut Vias) -> Result<Rule> {
    let rule = |pass: bool, figures: String| Ok(Rule { rule: "supply", subject: supply.to_string(), pass, figures });
    let Some(net) = def.special.iter().find(|n| n.name == supply) else {
        return rule(false, format!("{supply} is not in SPECIALNETS"));
    };

    // shapes with their line, and the via each belongs to
    let mut shapes: Vec<(String, Rect, usize)> = Vec::new();
    let mut owners: Vec<Option<usize>> = Vec::new();
    for wire in &net.wires {
        shapes.push((wire.shape.layer.clone(), wire.shape.rect, wire.line));
        owners.push(None);
    }
    for (index, placed) in net.vias.iter().enumerate() {
        for shape in &vias.shapes(&placed.via, placed.line)?.shapes {
            let rect = Rect {
                x0: shape.rect.x0 + 2 * placed.x,
                y0: shape.rect.y0 + 2 * placed.y,
                x1: shape.rect.x1 + 2 * placed.x,
                y1: shape.rect.y1 + 2 * placed.y,
            };
            shapes.push((shape.layer.clone(), rect, placed.line));
            owners.push(Some(index));
        }
    }
    if shapes.is_empty() {
        return rule(false, format!("{supply} has no special wiring"));
    }

    let mut parts = Parts::new(shapes.len());
    let mut first_of_via: HashMap<usize, usize> = HashMap::new();
    for (i, owner) in owners.iter().enumerate() {
        if let Some(via) = owner {
            let first = *first_of_via.entry(*via).or_insert(i);
            parts.join(first, i);
        }
    }
    let mut order: Vec<usize> = (0..shapes.len()).collect();
    order.sort_by(|&a, &b| (&shapes[a].0, shapes[a].1.x0).cmp(&(&shapes[b].0, shapes[b].1.x0)));
    for (position, &a) in order.iter().enumerate() {
        for &b in &order[position + 1..] {
            if shapes[b].0 != shapes[a].0 || shapes[b].1.x0 > shapes[a].1.x1 {
                break;
            }
            if shapes[a].1.joins(&shapes[b].1) {
                parts.join(a, b);
            }
        }
    }

    let mut firsts: Vec<usize> = Vec::new();
    for i in 0..shapes.len() {
        if parts.root(i) == i {
            firsts.push(i);
        }
    }
    let mut figures = format!(
        "{} piece{} of {} wires and {} vias",
        firsts.len(),
        if firsts.len() == 1 { "" } else { "s" },
        net.wires.len(),
        net.vias.len()
    );
    for &first in firsts.iter().skip(1).take(PIECES_SHOWN) {
        let (layer, rect, line) = &shapes[first];
        let micron = |half: i64| half as f64 / (2 * def.units) as f64;
        figures.push_str(&format!(
            ", a piece from {layer} at ({:.3} {:.3}) um on line {line}",
            micron(rect.x0),
            micron(rect.y0)
        ));
    }
    rule(firsts.len() == 1, figures)
}

// ---- hold helpers -----------------------------------------------------------------

fn hold_helpers(block: &Block) -> Result<Rule> {
    let (cell, pin) = HOLD_HELPER;
    let helpers: Vec<_> = block.def.components.iter().filter(|c| c.cell == cell).collect();
    let mut connected = 0;
    let mut faults = Vec::new();
    for helper in &helpers {
        let Some(net) = block.nets.get(&(helper.name.as_str(), pin)) else {
            continue;
        };
        connected += 1;
        for terminal in &net.terminals {
            let Terminal::Cell(owner, other) = terminal else {
                continue;
            };
            let role = (block.cells[owner.as_str()], other.as_str());
            if ISOLATOR_INPUTS.contains(&role) {
                faults
                    .push(format!("{} {pin} shares net {} with isolator input {owner} {other}", helper.name, net.name));
            } else if VGND_OUTPUTS.contains(&role) {
                faults.push(format!(
                    "{} {pin} shares net {} with VGND-domain output {owner} {other}",
                    helper.name, net.name
                ));
            }
        }
    }
    let mut figures = format!("{} {cell}, {connected} with {pin} on a net", helpers.len());
    if faults.is_empty() {
        figures.push_str(", none beside an isolator input or a VGND-domain output");
    } else {
        figures.push_str(&format!(", {}", faults.join(", ")));
    }
    Ok(Rule { rule: "holdp", subject: format!("{cell} {pin}"), pass: faults.is_empty(), figures })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SITE: i64 = 460;
    const PITCH: i64 = 20 * SITE;

    #[test]
    fn columns_take_the_nearest_pitch() {
        let (offsets, count) = column_offsets(&[920, 920 + SITE, 920 + PITCH, 920 + PITCH - SITE], PITCH);
        assert_eq!(count, 2);
        assert_eq!(offsets, vec![0, SITE, 0, -SITE]);
        let (offsets, count) = column_offsets(&[920, 920 + 2 * SITE], PITCH);
        assert_eq!(count, 1);
        assert_eq!(offsets[1], 2 * SITE);
        assert_eq!(column_offsets(&[], PITCH), (vec![], 0));
    }

    #[test]
    fn a_column_may_straddle_its_place() {
        let (offsets, count) = column_offsets(&[0, PITCH - SITE, PITCH + SITE], PITCH);
        assert_eq!(count, 2);
        assert_eq!(offsets, vec![0, -SITE, SITE]);
        let (offsets, count) = column_offsets(&[0, PITCH + SITE, PITCH - SITE], PITCH);
        assert_eq!(count, 2);
        assert_eq!(offsets, vec![0, SITE, -SITE]);
    }

    #[test]
    fn a_missing_column_costs_a_pitch() {
        let (offsets, count) = column_offsets(&[0, PITCH, 3 * PITCH], PITCH);
        assert_eq!(count, 3);
        assert_eq!(offsets, vec![0, 0, PITCH]);
    }

    #[test]
    fn worst_offset_in_either_order() {
        assert_eq!(worst(&[0, SITE, 2 * SITE]), Some(2));
        assert_eq!(worst(&[0, 2 * SITE, SITE]), Some(1));
        assert_eq!(worst(&[-2 * SITE, SITE]), Some(0));
        assert_eq!(worst(&[SITE, -2 * SITE]), Some(1));
        assert_eq!(worst(&[SITE, -SITE]), Some(0));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn worst_column_in_either_order() {
        let first = column_offsets(&[0, PITCH + 2 * SITE, 2 * PITCH + SITE], PITCH).0;
        let last = column_offsets(&[0, PITCH + SITE, 2 * PITCH + 2 * SITE], PITCH).0;
        assert_eq!(worst(&first), Some(1));
        assert_eq!(worst(&last), Some(2));
        assert_eq!(first[1], 2 * SITE);
        assert_eq!(last[2], 2 * SITE);
    }

    #[test]
    fn parts_join_to_the_least_index() {
        let mut parts = Parts::new(4);
        parts.join(3, 1);
        parts.join(2, 3);
        assert_eq!(parts.root(2), 1);
        assert_eq!(parts.root(0), 0);
    }
}
