// -----------------------------------------------------------------------------
// block.rs : register-file description, netlist and cell roles
// -----------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

use serde::Deserialize;

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

// The netlist sections may be left out of a description that only a column
// check reads, and the netlist writer then refuses it.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub name: String,
    #[serde(default)]
    pub bits: u32,
    #[serde(default)]
    pub cells: Option<Cells>,
    #[serde(default, rename = "word")]
    pub words: Vec<Word>,
    #[serde(default)]
    pub floorplan: Option<Floorplan>,
    pub columns: Columns,
}

// Power-cell columns, in sites of escrow_latch_site.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Columns {
    pub footer_pitch_sites: u32,
    pub scp_pitch_sites: u32,
}

// Cell choice of each place outside the words.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cells {
    pub capture: String,
    pub buffer: String,
    pub read: String,
    pub footer: String,
    pub pump: String,
    pub tap: String,
    pub filler: String,
    pub tie: String,
    pub hold: String,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Word {
    pub storage: String,
    pub isolator: String,
}

// Rows of the core, and the first site of each kind of power-cell column.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Floorplan {
    pub rows: u32,
    pub row_sites: u32,
    pub footer_first_site: u32,
    pub scp_first_site: u32,
}

pub fn parse(text: &str, file: &str) -> Result<Description> {
    let description: Description = toml::from_str(text).map_err(|e| format!("{file}: {e}"))?;
    if description.columns.footer_pitch_sites == 0 || description.columns.scp_pitch_sites == 0 {
        return Err(format!("{file}: a column pitch must be at least one site").into());
    }
    if description.bits > 64 {
        return Err(format!("{file}: bits = {} is more than 64", description.bits).into());
    }
    Ok(description)
}

pub fn read(path: &Path) -> Result<Description> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

// ---- roles of cell pins -------------------------------------------------------

pub const FOOTER: (&str, &str) = ("FOOTER_8", "SLEEP_B");
pub const PUMP: (&str, &str) = ("SCP_4", "PULSE_B");
pub const HOLD_HELPER: (&str, &str) = ("HOLDP", "X");

// Isolator inputs, which a VSSV-domain inverter drives.
pub const ISOLATOR_INPUTS: [(&str, &str); 2] = [("ISOLAT_2", "A"), ("SRISO_2", "A")];

// Outputs driven from VPWR and VGND, which stay driven in standby.
pub const VGND_OUTPUTS: [(&str, &str); 4] = [("ISOLAT_2", "X"), ("RDFF_1", "Q"), ("SRISO_2", "X"), ("RLAT4", "Q")];


// ---- netlist ------------------------------------------------------------------

// A library cell as drawn today: its ports and its width in sites.
#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub name: String,
    pub ports: Vec<String>,
    pub sites: u32,
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Net {
    pub base: String,
    pub bit: Option<u32>,
}

impl Net {
    fn scalar(base: &str) -> Net {
        Net { base: base.into(), bit: None }
    }

    fn bit(base: &str, bit: u32) -> Net {
        Net { base: base.into(), bit: Some(bit) }
    }
}

impl std::fmt::Display for Net {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self.bit {
            Some(bit) => write!(f, "{}[{bit}]", self.base),
            None => write!(f, "{}", self.base),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub master: String,
    pub name: String,
    pub pins: Vec<(String, Option<Net>)>,
}

// A power cell placed before the rest, by row and first site.
#[derive(Debug, Clone, PartialEq)]
pub struct Fixed {
    pub name: String,
    pub master: String,
    pub row: u32,
    pub site: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub name: String,
    pub bits: u32,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
    pub fixed: Vec<Fixed>,
    pub footer_columns: Vec<u32>,
    pub scp_columns: Vec<u32>,
    pub floorplan: Floorplan,
    pub columns: Columns,
    pub tap: String,
    // First sites of the taps that tapcell places in each row, from the bottom
    pub tap_sites: Vec<Vec<u32>>,
    pub filler: String,
    // Places whose cell is not drawn yet, as a sentence each.
    pub waiting: Vec<String>,
}

// How a role wires a cell: (pin, net or open, whether the cell must have it).
type Wiring = Vec<(&'static str, Option<Net>, bool)>;

struct Builder<'a> {
    file: &'a str,
    drawn: &'a [Drawn],
    instances: Vec<Instance>,
    used: BTreeSet<String>,
}

impl Builder<'_> {
    // Every port of the drawn cell gets exactly one connection, and every
    // required pin of the role must be a port.
    fn place(&mut self, master: &str, name: String, role: &str, wiring: Wiring) -> Result<()> {
        let file = self.file;
        let drawn = self.drawn;
        let cell = drawn.iter().find(|d| d.name == master).ok_or_else(|| format!("{file}: {master} ({role}) is not a drawn cell"))?;
        for (pin, _, required) in &wiring {
            if *required && !cell.ports.iter().any(|p| p == pin) {
                return Err(format!("{file}: {master} has no port {pin}, which the role {role} connects").into());
            }
        }
        let supplies = crate::facts::facts().supply_pins();
        let mut pins = Vec::new();
        for port in &cell.ports {
            let supply = supplies.iter().find(|(pin, _)| pin == port).map(|(_, net)| Some(Net::scalar(net)));
            let signal = wiring.iter().find(|(pin, _, _)| pin == port).map(|(_, net, _)| net.clone());
            let net = supply.or(signal).ok_or_else(|| {
                format!("{file}: {master} port {port} has no net in the role {role}")
            })?;
            if let Some(net) = &net {
                self.used.insert(net.base.clone());
            }
            pins.push((port.clone(), net));
        }
        self.instances.push(Instance { master: master.into(), name, pins });
        Ok(())
    }
}

// Column starts from the first site at the pitch, each whole in the row.
pub fn column_sites(first: u32, pitch: u32, width: u32, row_sites: u32) -> Vec<u32> {
    (0..).map(|k| first + k * pitch).take_while(|site| site + width <= row_sites).collect()
}

// Tap sites of each row as tapcell places them: the first and last rows take
// a tap every distance, and the rows between take one every two distances,
// starting one distance in on even rows and two on odd rows. Each x is
// floored to a site and the next one counted from there.
pub fn tap_sites(rows: u32, row_sites: u32, tap_width: u32, site_nm: i64, distance_nm: i64) -> Vec<Vec<u32>> {
    let row_end = i64::from(row_sites) * site_nm;
    (0..rows)
        .map(|row| {
            let edge = row == 0 || row + 1 == rows;
            let (offset, pitch) = match (edge, row % 2) {
                (true, _) => (distance_nm, distance_nm),
                (false, 0) => (distance_nm, 2 * distance_nm),
                (false, _) => (2 * distance_nm, 2 * distance_nm),
            };
            let mut sites = Vec::new();
            let mut x = offset;
            while x < row_end {
                let site = x.div_euclid(site_nm);
                if site + i64::from(tap_width) <= i64::from(row_sites) {
                    sites.push(site as u32);
                }
                x = site * site_nm + pitch;
            }
            sites
        })
        .collect()
}

pub fn netlist(description: &Description, drawn: &[Drawn], file: &str) -> Result<Netlist> {
    let missing = |what: &str| -> Box<dyn std::error::Error> { format!("{file}: no {what}, which the netlist needs").into() };
    let cells = description.cells.as_ref().ok_or_else(|| missing("[cells]"))?;
    let floorplan = description.floorplan.as_ref().ok_or_else(|| missing("[floorplan]"))?;
    if description.bits == 0 {
        return Err(missing("bits"));
    }
    if description.words.is_empty() {
        return Err(missing("[[word]]"));
    }
    if floorplan.rows == 0 {
        return Err(format!("{file}: the floorplan needs at least one row").into());
    }
    let bits = description.bits;
    let mut builder = Builder { file, drawn, instances: Vec::new(), used: BTreeSet::new() };
    let is_drawn = |name: &str| drawn.iter().any(|d| d.name == name);
    let mut waiting = Vec::new();

    for (role, name) in [("capture", &cells.capture), ("read", &cells.read), ("footer", &cells.footer), ("pump", &cells.pump), ("tap", &cells.tap), ("filler", &cells.filler)] {
        if !is_drawn(name) {
            return Err(format!("{file}: {name} ({role}) is not a drawn cell, and the block needs it").into());
        }
    }

    // capture and buffer
    for bit in 0..bits {
        let wiring = vec![
            ("CLK", Some(Net::scalar("CLK")), true),
            ("D", Some(Net::bit("D", bit)), true),
            ("RET", Some(Net::scalar("RET")), true),
            ("Q", Some(Net::bit("data", bit)), true),
        ];
        builder.place(&cells.capture, format!("capture_{bit}"), "capture", wiring)?;
    }
    let mut source = "data";
    if is_drawn(&cells.buffer) {
        for bit in 0..bits {
            let wiring = vec![("A", Some(Net::bit("data", bit)), true), ("X", Some(Net::bit("buffered", bit)), true)];
            builder.place(&cells.buffer, format!("buffer_{bit}"), "buffer", wiring)?;
        }
        source = "buffered";
    } else {
        waiting.push(format!("{} buffers the captured data", cells.buffer));
    }

    // words, each read out through an inverter on VSSV and an isolator
    let mut kept: Vec<(String, &str, Vec<usize>)> = Vec::new();
    let mut keep = |cell: &str, verb: &'static str, index: usize| match kept.iter_mut().find(|(c, v, _)| c == cell && *v == verb) {
        Some((_, _, words)) => words.push(index),
        None => kept.push((cell.to_string(), verb, vec![index])),
    };
    for (index, word) in description.words.iter().enumerate() {
        if is_drawn(&word.storage) {
            return Err(format!(
                "{file}: {} is drawn, and the netlist writer does not wire a storage word yet",
                word.storage
            )
            .into());
        }
        keep(&word.storage, "stores", index);
        if !is_drawn(&word.isolator) {
            keep(&word.isolator, "isolates", index);
            continue;
        }
        let read = format!("read{index}");
        let output = format!("Q{index}");
        for bit in 0..bits {
            let wiring = vec![("A", Some(Net::bit(source, bit)), true), ("Y", Some(Net::bit(&read, bit)), true)];
            builder.place(&cells.read, format!("read_{index}_{bit}"), "read", wiring)?;
        }
        for bit in 0..bits {
            let wiring = vec![
                ("A", Some(Net::bit(&read, bit)), true),
                ("X", Some(Net::bit(&output, bit)), true),
                ("FENCE", Some(Net::scalar("FENCE")), false),
            ];
            builder.place(&word.isolator, format!("isolate_{index}_{bit}"), "isolator", wiring)?;
        }
    }
    for (cell, verb, words) in kept {
        let numbers: Vec<String> = words.iter().map(|w| w.to_string()).collect();
        let list = match numbers.split_last() {
            Some((last, [])) => format!("word {last}"),
            Some((last, rest)) => format!("words {} and {last}", rest.join(", ")),
            None => continue,
        };
        waiting.push(format!("{cell} {verb} {list}"));
    }

    // status bit under a hold helper
    if is_drawn(&cells.tie) && is_drawn(&cells.hold) {
        let wiring = vec![("LO", Some(Net::scalar("tied_low")), true), ("HI", None, false)];
        builder.place(&cells.tie, "status_tie".into(), "tie", wiring)?;
        let wiring = vec![("A", Some(Net::scalar("tied_low")), true), ("Y", Some(Net::scalar("STATUS")), true)];
        builder.place(&cells.read, "status_driver".into(), "read", wiring)?;
        let wiring = vec![("SLEEP_B", Some(Net::scalar("SLEEP_B")), true), ("X", Some(Net::scalar("STATUS")), true)];
        builder.place(&cells.hold, "status_hold".into(), "hold", wiring)?;
    } else {
        waiting.push(format!("{} and {} hold the status output", cells.tie, cells.hold));
    }

    // footer and pump columns
    let width = |name: &str| drawn.iter().find(|d| d.name == name).map(|d| d.sites).unwrap_or(0);
    let columns = &description.columns;
    let footer_columns = column_sites(floorplan.footer_first_site, columns.footer_pitch_sites, width(&cells.footer), floorplan.row_sites);
    let scp_columns = column_sites(floorplan.scp_first_site, columns.scp_pitch_sites, width(&cells.pump), floorplan.row_sites);
    if footer_columns.is_empty() || scp_columns.is_empty() {
        return Err(format!("{file}: the rows of {} sites hold no whole footer or SCP column", floorplan.row_sites).into());
    }
    for footer in &footer_columns {
        for scp in &scp_columns {
            if *footer < scp + width(&cells.pump) && *scp < footer + width(&cells.footer) {
                return Err(format!("{file}: the footer column at site {footer} overlaps the SCP column at site {scp}").into());
            }
        }
    }

    // tapcell drops a tap that would overlap a power cell and says nothing
    let distance_nm = (crate::facts::facts().taps.tap_distance_um * 1000.0).round() as i64;
    let taps = tap_sites(floorplan.rows, floorplan.row_sites, width(&cells.tap), crate::template::SITE_WIDTH, distance_nm);
    for (kind, master, sites) in [("footer", &cells.footer, &footer_columns), ("SCP", &cells.pump, &scp_columns)] {
        for column in sites.iter() {
            for (row, row_taps) in taps.iter().enumerate() {
                if let Some(tap) = row_taps.iter().find(|t| **t + width(&cells.tap) > *column && **t < column + width(master)) {
                    return Err(format!(
                        "{file}: rule taps: the {kind} column at site {column} covers the tap site {tap} of row {row}, which tapcell would drop"
                    )
                    .into());
                }
            }
        }
    }

    let mut fixed = Vec::new();
    let kinds = [
        ("footer", &cells.footer, &footer_columns, ("SLEEP_B", "SLEEP_B")),
        ("scp", &cells.pump, &scp_columns, ("PULSE_B", "PULSE_B")),
    ];
    for (kind, master, sites, (pin, net)) in kinds {
        for row in 0..floorplan.rows {
            for (column, site) in sites.iter().enumerate() {
                let name = format!("{kind}_{row}_{column}");
                builder.place(master, name.clone(), kind, vec![(pin, Some(Net::scalar(net)), true)])?;
                fixed.push(Fixed { name, master: master.clone(), row, site: *site });
            }
        }
    }

    // ports in a fixed order, only those that something uses
    let used = &builder.used;
    let mut inputs: Vec<String> = ["CLK", "RET", "FENCE", "SLEEP_B", "PULSE_B", "D"].iter().map(|s| s.to_string()).collect();
    inputs.retain(|name| used.contains(name));
    let mut outputs: Vec<String> = (0..description.words.len()).map(|index| format!("Q{index}")).collect();
    outputs.push("STATUS".into());
    outputs.retain(|name| used.contains(name));
    let mut wires: Vec<String> = ["data", "buffered"].iter().map(|s| s.to_string()).collect();
    wires.extend((0..description.words.len()).map(|index| format!("read{index}")));
    wires.push("tied_low".into());
    wires.retain(|name| used.contains(name));

    Ok(Netlist {
        name: description.name.clone(),
        bits,
        inputs,
        outputs,
        wires,
        instances: builder.instances,
        fixed,
        footer_columns,
        scp_columns,
        floorplan: floorplan.clone(),
        columns: columns.clone(),
        tap: cells.tap.clone(),
        tap_sites: taps,
        filler: cells.filler.clone(),
        waiting,
    })
}

// ---- writers ------------------------------------------------------------------

fn is_bus(name: &str) -> bool {
    matches!(name, "D" | "data" | "buffered") || name.starts_with('Q') || name.starts_with("read")
}

fn declare(text: &mut String, kind: &str, name: &str, bits: u32) {
    let range = if is_bus(name) { format!("[{}:0]", bits - 1) } else { String::new() };
    writeln!(text, "    {kind:<6} {range:<6} {name};").ok();
}

pub fn verilog(netlist: &Netlist, generator: &str) -> String {
    let file = format!("{}.v", netlist.name);
    let rule = "-".repeat(77);
    let mut text = format!("// {rule}\n// {file} : generated by {generator}, do not edit\n// {rule}\n\n");
    if !netlist.waiting.is_empty() {
        writeln!(text, "// Places kept for cells not drawn yet:").ok();
        for line in &netlist.waiting {
            writeln!(text, "//   {line}").ok();
        }
        text.push('\n');
    }

    let ports: Vec<&str> = netlist
        .inputs
        .iter()
        .chain(&netlist.outputs)
        .map(|s| s.as_str())
        .chain(crate::facts::facts().supplies.iter().map(|s| s.as_str()))
        .collect();
    writeln!(text, "module {} ({});", netlist.name, ports.join(", ")).ok();
    for name in &netlist.inputs {
        declare(&mut text, "input", name, netlist.bits);
    }
    for name in &netlist.outputs {
        declare(&mut text, "output", name, netlist.bits);
    }
    for name in &crate::facts::facts().supplies {
        declare(&mut text, "inout", name, netlist.bits);
    }
    if !netlist.wires.is_empty() {
        text.push('\n');
        for name in &netlist.wires {
            declare(&mut text, "wire", name, netlist.bits);
        }
    }

    let mut group = String::new();
    for instance in &netlist.instances {
        let kind = match instance.name.split_once('_') {
            Some((head, _)) if matches!(head, "read" | "isolate") => instance.name.rsplit_once('_').map(|(h, _)| h).unwrap_or(head),
            Some((head, _)) => head,
            None => "",
        }
        .to_string();
        if kind != group {
            text.push('\n');
            group = kind;
        }
        let pins: Vec<String> = instance
            .pins
            .iter()
            .map(|(pin, net)| format!(".{pin}({})", net.as_ref().map(|n| n.to_string()).unwrap_or_default()))
            .collect();
        writeln!(text, "    {} {} ({});", instance.master, instance.name, pins.join(", ")).ok();
    }
    text.push_str("endmodule\n");
    text
}

// Placement facts for the OpenROAD scripts, so that the pitch is stated once.
pub fn placement_tcl(netlist: &Netlist, generator: &str) -> String {
    let file = format!("{}_placement.tcl", netlist.name);
    let rule = "-".repeat(78);
    let mut text = format!("# {rule}\n# {file} : generated by {generator}, do not edit\n# {rule}\n\n");
    let floorplan = &netlist.floorplan;
    let list = |sites: &[u32]| sites.iter().map(|s| s.to_string()).collect::<Vec<_>>().join(" ");
    let values = [
        ("block_name", netlist.name.clone()),
        ("block_rows", floorplan.rows.to_string()),
        ("block_row_sites", floorplan.row_sites.to_string()),
        ("footer_pitch_sites", netlist.columns.footer_pitch_sites.to_string()),
        ("scp_pitch_sites", netlist.columns.scp_pitch_sites.to_string()),
        ("footer_columns", format!("{{{}}}", list(&netlist.footer_columns))),
        ("scp_columns", format!("{{{}}}", list(&netlist.scp_columns))),
        ("tap_master", netlist.tap.clone()),
        ("tap_sites", format!("{{{}}}", netlist.tap_sites.iter().map(|row| format!("{{{}}}", list(row))).collect::<Vec<_>>().join(" "))),
        ("filler_master", netlist.filler.clone()),
    ];
    for (name, value) in values {
        writeln!(text, "set {name:<19} {value}").ok();
    }
    text.push_str("\n# instance, master, row and first site\nset fixed_cells {\n");
    for cell in &netlist.fixed {
        writeln!(text, "    {{{:<12} {:<9} {} {:>3}}}", cell.name, cell.master, cell.row, cell.site).ok();
    }
    text.push_str("}\n");
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "name = \"regfile4\"\n[columns]\nfooter_pitch_sites = 40\nscp_pitch_sites = 40\n";

    const FULL: &str = "name = \"regfile4\"\nbits = 4\n\
        [cells]\ncapture = \"RDFF_1\"\nbuffer = \"BUF_8\"\nread = \"INV_4\"\nfooter = \"FOOTER_8\"\npump = \"SCP_4\"\n\
        tap = \"TAP\"\nfiller = \"FILL_1\"\ntie = \"CONB\"\nhold = \"HOLDP\"\n\
        [[word]]\nstorage = \"RLAT4\"\nisolator = \"ISOLAT_2\"\n\
        [[word]]\nstorage = \"RLAT4\"\nisolator = \"ISOLAT_2\"\n\
        [[word]]\nstorage = \"RLAT4\"\nisolator = \"SRISO_2\"\n\
        [[word]]\nstorage = \"RLAT4\"\nisolator = \"SRISO_2\"\n\
        [floorplan]\nrows = 4\nrow_sites = 120\nfooter_first_site = 8\nscp_first_site = 38\n\
        [columns]\nfooter_pitch_sites = 60\nscp_pitch_sites = 60\n";

    fn cell(name: &str, ports: &str, sites: u32) -> Drawn {
        let supplies = if name == "TAP" { "VPWR VSSV VGND" } else { "VPWR VSSV VGND VPB VNB" };
        let ports = format!("{ports} {supplies}");
        Drawn { name: name.into(), ports: ports.split_whitespace().map(String::from).collect(), sites }
    }

    fn drawn() -> Vec<Drawn> {
        vec![
            cell("ISOLAT_2", "A FENCE X", 10),
            cell("RDFF_1", "CLK D RET Q", 20),
            cell("INV_4", "A Y", 5),
            cell("FOOTER_8", "SLEEP_B", 11),
            cell("SCP_4", "PULSE_B", 7),
            cell("TAP", "", 1),
            cell("FILL_1", "", 1),
        ]
    }

    fn count(netlist: &Netlist, master: &str) -> usize {
        netlist.instances.iter().filter(|i| i.master == master).count()
    }

    #[test]
    fn reads_a_description() {
        let description = parse(TEXT, "x.toml").unwrap();
        assert_eq!(description.columns.footer_pitch_sites, 40);
        let full = parse(FULL, "x.toml").unwrap();
        assert_eq!(full.words.len(), 4);
        assert_eq!(full.cells.unwrap().capture, "RDFF_1");
    }

    #[test]
    fn unknown_keys_and_zero_pitches_fail() {
        assert!(parse(&TEXT.replace("scp_pitch_sites", "scp_pitch"), "x.toml").unwrap_err().to_string().contains("x.toml"));
        assert!(parse(&TEXT.replace("= 40\nscp", "= 0\nscp"), "x.toml").is_err());
        assert!(parse("name = \"regfile4\"\n", "x.toml").is_err());
        assert!(read(Path::new("no/such.toml")).is_err());
        assert!(parse(&FULL.replace("isolator = \"SRISO_2\"", "isolator = \"SRISO_2\"\nwidth = 2"), "x.toml").is_err());
        assert!(parse(&FULL.replace("hold = \"HOLDP\"", "hold = \"HOLDP\"\nclamp = \"X\""), "x.toml").is_err());
        assert!(parse(&FULL.replace("bits = 4", "bits = \"four\""), "x.toml").is_err());
        assert!(parse(&FULL.replace("bits = 4", "bits = 65"), "x.toml").is_err());
        assert!(parse(&FULL.replace("bits = 4", "bits = 64"), "x.toml").is_ok());
        assert!(parse("name = \"regfile4\"\n[columns\n", "x.toml").is_err());
    }

    #[test]
    fn the_drawn_cells_give_words_0_and_1() {
        let description = parse(FULL, "x.toml").unwrap();
        let netlist = netlist(&description, &drawn(), "x.toml").unwrap();
        assert_eq!(count(&netlist, "RDFF_1"), 4);
        assert_eq!(count(&netlist, "INV_4"), 8);
        assert_eq!(count(&netlist, "ISOLAT_2"), 8);
        assert_eq!(count(&netlist, "FOOTER_8"), 8);
        assert_eq!(count(&netlist, "SCP_4"), 8);
        assert_eq!(netlist.footer_columns, [8, 68]);
        assert_eq!(netlist.scp_columns, [38, 98]);
        assert_eq!(netlist.inputs, ["CLK", "RET", "FENCE", "SLEEP_B", "PULSE_B", "D"]);
        assert_eq!(netlist.outputs, ["Q0", "Q1"]);
        assert_eq!(netlist.wires, ["data", "read0", "read1"]);
        let waiting = netlist.waiting.join("\n");
        for name in ["BUF_8", "RLAT4", "SRISO_2", "CONB", "HOLDP"] {
            assert!(waiting.contains(name), "{name}");
        }
    }

    #[test]
    fn every_port_is_connected_once_with_the_bodies_on_their_rails() {
        let description = parse(FULL, "x.toml").unwrap();
        let drawn = drawn();
        let netlist = netlist(&description, &drawn, "x.toml").unwrap();
        for instance in &netlist.instances {
            let cell = drawn.iter().find(|d| d.name == instance.master).unwrap();
            let pins: Vec<&str> = instance.pins.iter().map(|(p, _)| p.as_str()).collect();
            assert_eq!(pins, cell.ports.iter().map(|s| s.as_str()).collect::<Vec<_>>());
            let net = |pin: &str| instance.pins.iter().find(|(p, _)| p == pin).unwrap().1.clone().unwrap().to_string();
            assert_eq!(net("VPB"), "VPWR");
            assert_eq!(net("VNB"), "VGND");
            assert_eq!(net("VSSV"), "VSSV");
        }
        let isolator = netlist.instances.iter().find(|i| i.name == "isolate_1_3").unwrap();
        let nets: Vec<String> = isolator.pins.iter().map(|(_, n)| n.clone().unwrap().to_string()).collect();
        assert_eq!(nets[..3], ["read1[3]", "FENCE", "Q1[3]"]);
        let read = netlist.instances.iter().find(|i| i.name == "read_1_3").unwrap();
        assert_eq!(read.pins[0].1.clone().unwrap().to_string(), "data[3]");
    }

    #[test]
    fn later_cells_join_when_drawn() {
        let description = parse(FULL, "x.toml").unwrap();
        let mut cells = drawn();
        cells.push(cell("BUF_8", "A X", 8));
        cells.push(cell("SRISO_2", "A X", 12));
        cells.push(cell("CONB", "HI LO", 3));
        cells.push(cell("HOLDP", "SLEEP_B X", 3));
        let netlist = netlist(&description, &cells, "x.toml").unwrap();
        assert_eq!(count(&netlist, "BUF_8"), 4);
        assert_eq!(count(&netlist, "SRISO_2"), 8);
        assert_eq!(count(&netlist, "INV_4"), 17);
        assert_eq!(netlist.outputs, ["Q0", "Q1", "Q2", "Q3", "STATUS"]);
        let read = netlist.instances.iter().find(|i| i.name == "read_2_0").unwrap();
        assert_eq!(read.pins[0].1.clone().unwrap().to_string(), "buffered[0]");
        let tie = netlist.instances.iter().find(|i| i.name == "status_tie").unwrap();
        assert_eq!(tie.pins[0], ("HI".to_string(), None));
        let text = verilog(&netlist, "test");
        assert!(text.contains(".HI()"));
        assert!(!text.contains("SRISO_2 and"));

        cells.push(cell("RLAT4", "D WE RET Q", 30));
        assert!(super::netlist(&description, &cells, "x.toml").unwrap_err().to_string().contains("RLAT4"));
    }

    #[test]
    fn ports_that_the_role_does_not_know_fail() {
        let description = parse(FULL, "x.toml").unwrap();
        let mut cells = drawn();
        cells[2] = cell("INV_4", "A Y B", 5);
        let error = netlist(&description, &cells, "x.toml").unwrap_err().to_string();
        assert!(error.contains("x.toml") && error.contains("port B"), "{error}");
        cells[2] = cell("INV_4", "A", 5);
        assert!(netlist(&description, &cells, "x.toml").unwrap_err().to_string().contains("no port Y"));
        let mut cells = drawn();
        cells.retain(|c| c.name != "TAP");
        assert!(netlist(&description, &cells, "x.toml").unwrap_err().to_string().contains("TAP"));
        let mut cells = drawn();
        cells.retain(|c| c.name != "RDFF_1");
        assert!(netlist(&description, &cells, "x.toml").is_err());
    }

    #[test]
    fn missing_netlist_sections_fail() {
        let description = parse(TEXT, "x.toml").unwrap();
        assert!(netlist(&description, &drawn(), "x.toml").unwrap_err().to_string().contains("x.toml"));
        let mut description = parse(FULL, "x.toml").unwrap();
        description.words.clear();
        assert!(netlist(&description, &drawn(), "x.toml").is_err());
        let mut description = parse(FULL, "x.toml").unwrap();
        description.bits = 0;
        assert!(netlist(&description, &drawn(), "x.toml").is_err());
        let mut description = parse(FULL, "x.toml").unwrap();
        description.floorplan.as_mut().unwrap().rows = 0;
        assert!(netlist(&description, &drawn(), "x.toml").is_err());
    }

    #[test]
    fn a_column_is_kept_only_when_whole_in_the_row() {
        // second footer column at 68 ends at 79, the second SCP column at 98 at 105
        assert_eq!(column_sites(8, 60, 11, 79), [8, 68]);
        assert_eq!(column_sites(8, 60, 11, 78), [8]);
        assert_eq!(column_sites(8, 60, 11, 18), Vec::<u32>::new());
        let mut description = parse(FULL, "x.toml").unwrap();
        description.floorplan.as_mut().unwrap().row_sites = 18;
        assert!(netlist(&description, &drawn(), "x.toml").is_err());
    }

    #[test]
    fn overlapping_columns_fail_either_way_round() {
        // footer 8 to 19 and SCP 19 to 26 touch without overlap
        let mut description = parse(FULL, "x.toml").unwrap();
        description.floorplan.as_mut().unwrap().scp_first_site = 19;
        assert!(netlist(&description, &drawn(), "x.toml").is_ok());
        description.floorplan.as_mut().unwrap().scp_first_site = 18;
        assert!(netlist(&description, &drawn(), "x.toml").unwrap_err().to_string().contains("overlaps"));
        // SCP 1 to 8 and footer 8 to 19, then one site into the SCP
        description.floorplan.as_mut().unwrap().scp_first_site = 1;
        assert!(netlist(&description, &drawn(), "x.toml").is_ok());
        description.floorplan.as_mut().unwrap().scp_first_site = 2;
        assert!(netlist(&description, &drawn(), "x.toml").is_err());
    }

    // regfile4's floorplan, probed with tapcell -distance 14: nine taps
    #[test]
    fn tap_sites_follow_tapcell() {
        assert_eq!(tap_sites(4, 120, 1, 460, 14000), vec![vec![30, 60, 90], vec![60], vec![30, 90], vec![30, 60, 90]]);
        assert_eq!(
            tap_sites(5, 150, 1, 460, 14000),
            vec![vec![30, 60, 90, 120], vec![60, 120], vec![30, 90], vec![60, 120], vec![30, 60, 90, 120]]
        );
        assert_eq!(tap_sites(1, 40, 1, 460, 14000), vec![vec![30]]);
    }

    #[test]
    fn a_column_on_a_tap_site_fails_and_one_site_clear_passes() {
        // footer 18 to 28 leaves site 29 free before the tap at 30; footer 20 covers it
        let mut description = parse(FULL, "x.toml").unwrap();
        let floorplan = description.floorplan.as_mut().unwrap();
        floorplan.footer_first_site = 18;
        floorplan.scp_first_site = 31;
        let placed = netlist(&description, &drawn(), "x.toml").unwrap();
        assert_eq!(placed.tap_sites.iter().map(|r| r.len()).sum::<usize>(), 9);
        description.floorplan.as_mut().unwrap().footer_first_site = 20;
        let error = netlist(&description, &drawn(), "x.toml").unwrap_err().to_string();
        assert!(error.contains("x.toml: rule taps: the footer column at site 20 covers the tap site 30 of row 0"), "{error}");
        // SCP 24 to 30 touches the tap at 30 on its last site
        let mut description = parse(FULL, "x.toml").unwrap();
        description.floorplan.as_mut().unwrap().scp_first_site = 24;
        assert!(netlist(&description, &drawn(), "x.toml").unwrap_err().to_string().contains("SCP column at site 24"));
        description.floorplan.as_mut().unwrap().scp_first_site = 23;
        assert!(netlist(&description, &drawn(), "x.toml").is_ok());
    }

    #[test]
    fn writers_give_a_banner_the_buses_and_the_fixed_cells() {
        let description = parse(FULL, "x.toml").unwrap();
        let netlist = netlist(&description, &drawn(), "x.toml").unwrap();
        let text = verilog(&netlist, "escrow block");
        assert!(text.starts_with("// ---"));
        assert!(text.contains("// regfile4.v : generated by escrow block, do not edit"));
        assert!(text.contains("module regfile4 (CLK, RET, FENCE, SLEEP_B, PULSE_B, D, Q0, Q1, VPWR, VSSV, VGND);"));
        assert!(text.contains("input  [3:0]  D;"));
        assert!(text.contains("    RDFF_1 capture_0 (.CLK(CLK), .D(D[0]), .RET(RET), .Q(data[0]), .VPWR(VPWR), .VSSV(VSSV), .VGND(VGND), .VPB(VPWR), .VNB(VGND));"));
        assert!(text.trim_end().ends_with("endmodule"));
        let tcl = placement_tcl(&netlist, "escrow block");
        assert!(tcl.contains("set footer_pitch_sites  60"));
        assert!(tcl.contains("set footer_columns      {8 68}"));
        assert!(tcl.contains("{footer_3_1   FOOTER_8  3  68}"));
        assert_eq!(tcl.matches("SCP_4 ").count(), 8);
        assert!(tcl.contains("set tap_sites           {{30 60 90} {60} {30 90} {30 60 90}}"), "{tcl}");
    }
}
