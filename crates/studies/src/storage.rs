// -----------------------------------------------------------------------------
// storage.rs : cross-coupled pair of a cell, opened at its gates
// -----------------------------------------------------------------------------

use std::path::Path;

use crate::{refuse, refusal, Result};

// Suffix of the net that a storage node's loop gates are moved to.
pub const GATE_SUFFIX: &str = "__gate";

#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    line: usize,
}

// A flat cell as signoff extract writes it, one logical line a device.
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub file: String,
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
    lines: Vec<String>,
    header: usize,
}

pub fn parse(text: &str, file: &str, cell: &str) -> Result<Cell> {
    let numbered = crate::netlist::logical_lines(text);
    let body = crate::netlist::subckt_body(&numbered, file, cell)?;
    let lines: Vec<String> = numbered.iter().map(|(_, l)| l.clone()).collect();

    let mut devices = Vec::new();
    for index in body.elements {
        let words: Vec<&str> = lines[index].split_whitespace().collect();
        let first = words[0];
        if !first.to_ascii_lowercase().starts_with('x') {
            continue;
        }
        let nodes: Vec<&str> = words[1..].iter().copied().take_while(|w| !w.contains('=')).collect();
        let Some((model, terminals)) = nodes.split_last() else {
            return refuse(file, numbered[index].0, "netlist", format!("{first} has no model"));
        };
        if !model.contains("fet") {
            continue;
        }
        if terminals.len() != 4 {
            return refuse(file, numbered[index].0, "netlist", format!("{first} has {} terminals, not 4", terminals.len()));
        }
        devices.push(Mos {
            name: first.to_string(),
            drain: terminals[0].to_string(),
            gate: terminals[1].to_string(),
            source: terminals[2].to_string(),
            line: index,
        });
    }
    if devices.is_empty() {
        return refuse(file, numbered[body.header].0, "netlist", format!("{cell} has no MOS device"));
    }
    Ok(Cell { name: cell.to_string(), file: file.to_string(), ports: body.ports, devices, lines, header: body.header })
}

pub fn read(path: &Path, cell: &str) -> Result<Cell> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| refusal(&file, 0, "file", e.to_string()))?;
    parse(&text, &file, cell)
}

fn same(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

impl Cell {
    // The net as the netlist spells it; extraction may change its case.
    fn net(&self, name: &str) -> Result<String> {
        let channels = self.devices.iter().flat_map(|d| [&d.drain, &d.gate, &d.source]);
        match channels.chain(self.ports.iter()).find(|n| same(n, name)) {
            Some(net) => Ok(net.clone()),
            None => refuse(&self.file, 0, "storage", format!("{} has no net {name}", self.name)),
        }
    }

    fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|p| same(p, net))
    }

    // Devices gated by one storage node that drive the other, directly or
    // through one series device, as the inverters and clocked inverters of a
    // latch do. An output stage gated by the same node drives a port instead
    // and takes no part in the loop.
    pub fn loop_devices(&self, from: &str, to: &str) -> Vec<&Mos> {
        let reaches = |net: &str| {
            same(net, to)
                || (!self.is_port(net)
                    && self.devices.iter().any(|other| {
                        (same(&other.drain, net) && same(&other.source, to)) || (same(&other.source, net) && same(&other.drain, to))
                    }))
        };
        self.devices.iter().filter(|d| same(&d.gate, from) && (reaches(&d.drain) || reaches(&d.source))).collect()
    }

    // A copy of the cell whose loop gates hang on NODE__gate nets, with both
    // storage nodes and both gate nets appended to the ports. A source from
    // NODE to NODE__gate then sits in series with every gate of the loop,
    // and a source on NODE__gate alone opens the loop there.
    pub fn open_loop(&self, nodes: [&str; 2]) -> Result<(String, [String; 2])> {
        if same(nodes[0], nodes[1]) {
            return refuse(&self.file, 0, "storage", format!("{}: the two storage nodes are both {}", self.name, nodes[0]));
        }
        let names = [self.net(nodes[0])?, self.net(nodes[1])?];
        for name in &names {
            if self.is_port(name) {
                return refuse(&self.file, 0, "storage", format!("{}: storage node {name} is a port", self.name));
            }
        }

        let mut lines = self.lines.clone();
        for (from, to) in [(0, 1), (1, 0)] {
            let devices = self.loop_devices(&names[from], &names[to]);
            if devices.is_empty() {
                return refuse(
                    &self.file,
                    0,
                    "storage",
                    format!("{}: no device gated by {} drives {}", self.name, names[from], names[to]),
                );
            }
            for device in devices {
                let words: Vec<&str> = lines[device.line].split_whitespace().collect();
                let mut edited: Vec<String> = words.iter().map(|w| w.to_string()).collect();
                edited[2] = format!("{}{GATE_SUFFIX}", names[from]);
                lines[device.line] = edited.join(" ");
            }
        }
        lines[self.header] = format!(
            "{} {a} {a}{GATE_SUFFIX} {b} {b}{GATE_SUFFIX}",
            lines[self.header],
            a = names[0],
            b = names[1]
        );
        Ok((lines.join("\n") + "\n", names))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn latch() -> Cell {
        read(Path::new("../../tests/cases/storage_latch.spice"), "LATCH_X").unwrap()
    }

    fn gates_of(text: &str, device: &str) -> String {
        let line = text.lines().find(|l| l.split_whitespace().next() == Some(device)).unwrap();
        line.split_whitespace().nth(2).unwrap().to_string()
    }

    #[test]
    fn only_the_loop_gates_move() {
        let (text, names) = latch().open_loop(["S1", "S2"]).unwrap();
        assert_eq!(names, ["s1".to_string(), "s2".to_string()]);

        // forward inverter s1 to s2, and the clocked feedback from s2 to s1
        for device in ["X1", "X2"] {
            assert_eq!(gates_of(&text, device), "s1__gate");
        }
        for device in ["X4", "X6"] {
            assert_eq!(gates_of(&text, device), "s2__gate");
        }

        // clock gates and the output stage keep their nets
        assert_eq!(gates_of(&text, "X3"), "CB");
        assert_eq!(gates_of(&text, "X5"), "C");
        assert_eq!(gates_of(&text, "X7"), "s2");
        assert_eq!(gates_of(&text, "X8"), "s2");
        assert!(text.contains(".subckt LATCH_X C CB Q VPWR VGND VPB VNB s1 s1__gate s2 s2__gate\n"));
    }

    #[test]
    fn the_node_order_is_kept_either_way() {
        let (text, names) = latch().open_loop(["S2", "S1"]).unwrap();
        assert_eq!(names, ["s2".to_string(), "s1".to_string()]);
        assert!(text.contains("VNB s2 s2__gate s1 s1__gate\n"));
        assert_eq!(gates_of(&text, "X1"), "s1__gate");
    }

    #[test]
    fn unknown_or_idle_nodes_fail() {
        let cell = latch();
        let unknown = cell.open_loop(["S1", "S9"]).unwrap_err().0;
        assert!(unknown.contains("rule storage: LATCH_X has no net S9"), "{unknown}");
        let idle = cell.open_loop(["S1", "sna"]).unwrap_err().0;
        assert!(idle.contains("no device gated by s1 drives sna"), "{idle}");
        let port = cell.open_loop(["S1", "Q"]).unwrap_err().0;
        assert!(port.contains("storage node Q is a port"), "{port}");
        assert!(cell.open_loop(["S1", "s1"]).is_err());
    }

    #[test]
    fn missing_or_garbled_netlists_fail() {
        let text = std::fs::read_to_string("../../tests/cases/storage_latch.spice").unwrap();
        assert!(parse(&text, "x.spice", "LATCH_Y").unwrap_err().0.contains("no .subckt LATCH_Y"));
        assert!(parse(&text.replace(".ends", "* .ends"), "x.spice", "LATCH_X").unwrap_err().0.contains("has no .ends"));
        let cut = text.replace("X1 s2 s1 VGND VNB", "X1 s2 s1 VGND");
        assert!(parse(&cut, "x.spice", "LATCH_X").unwrap_err().0.contains("X1 has 3 terminals"));
        assert!(read(Path::new("no/such.spice"), "LATCH_X").unwrap_err().0.starts_with("no/such.spice: rule file: "));
    }
}
