// -----------------------------------------------------------------------------
// netlist.rs : ports and inner nets of an extracted cell
// -----------------------------------------------------------------------------

use std::path::Path;

use crate::{refuse, refusal, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub file: String,
    pub ports: Vec<String>,
    pub nets: Vec<String>,
}

pub fn read(path: &Path, cell: &str) -> Result<Subckt> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| refusal(&file, 0, "file", e.to_string()))?;
    parse(&text, &file, cell)
}

// Joins '+' continuation lines, keeping the number of each first line.
pub fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest);
                continue;
            }
        }
        lines.push((number + 1, trimmed.to_string()));
    }
    lines
}

// One .subckt of a flat netlist: the index of its header among the logical
// lines, its ports, and the indexes of its element lines up to .ends.
pub struct Body {
    pub header: usize,
    pub ports: Vec<String>,
    pub elements: Vec<usize>,
}

pub fn subckt_body(lines: &[(usize, String)], file: &str, cell: &str) -> Result<Body> {
    let header = lines
        .iter()
        .position(|(_, l)| {
            let words: Vec<&str> = l.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(cell)
        })
        .ok_or_else(|| refusal(file, 0, "netlist", format!("no .subckt {cell}")))?;
    let ports = lines[header].1.split_whitespace().skip(2).take_while(|w| !w.contains('=')).map(String::from).collect();

    let mut elements = Vec::new();
    for (index, (_, line)) in lines.iter().enumerate().skip(header + 1) {
        let Some(first) = line.split_whitespace().next() else { continue };
        if first.starts_with('*') {
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            return Ok(Body { header, ports, elements });
        }
        elements.push(index);
    }
    refuse(file, lines[header].0, "netlist", format!(".subckt {cell} has no .ends"))
}

// A flat netlist as signoff extract writes it: MOS subcircuit calls and
// capacitors, and resistors with "rc".
pub fn parse(text: &str, file: &str, cell: &str) -> Result<Subckt> {
    let lines = logical_lines(text);
    let Body { header, ports, elements } = subckt_body(&lines, file, cell)?;
    if ports.is_empty() {
        return refuse(file, lines[header].0, "netlist", format!("{cell} has no ports"));
    }

    let mut nets: Vec<String> = Vec::new();
    for index in elements {
        let (number, line) = &lines[index];
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0];
        let nodes: Vec<&str> = match first.chars().next().map(|c| c.to_ascii_lowercase()) {
            Some('x') => {
                let before: Vec<&str> = words[1..].iter().copied().take_while(|w| !w.contains('=')).collect();
                match before.split_last() {
                    Some((_, nodes)) if !nodes.is_empty() => nodes.to_vec(),
                    _ => return refuse(file, *number, "netlist", format!("{first} has no nodes before its model")),
                }
            }
            Some('m') if words.len() >= 6 => words[1..5].to_vec(),
            Some('c') | Some('r') | Some('d') if words.len() >= 4 => words[1..3].to_vec(),
            _ => return refuse(file, *number, "netlist", format!("the line '{line}' is not a device that the study reads")),
        };
        for node in nodes {
            if !node.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return refuse(file, *number, "netlist", format!("net {node} has characters that an ngspice vector name cannot hold"));
            }
            if !ports.iter().any(|p| p == node) && !nets.iter().any(|n| n == node) && node != "0" {
                nets.push(node.to_string());
            }
        }
    }
    Ok(Subckt { name: cell.to_string(), file: file.to_string(), ports, nets })
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "* INV_X, extracted by Magic\n.subckt INV_X A Y VGND VNB\n+ VPB VPWR\n\
                        X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n\
                        X1 Y A a_1_2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                        X2 a_1_2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                        Cw0 A a_1_2 1e-17\n.ends INV_X\n";

    #[test]
    fn ports_with_continuation_and_inner_nets() {
        let cell = parse(CELL, "x.spice", "INV_X").unwrap();
        assert_eq!(cell.ports, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]);
        assert_eq!(cell.nets, ["a_1_2"]);
    }

    #[test]
    fn missing_or_garbled_netlists_fail() {
        assert_eq!(parse(CELL, "x.spice", "INV_Z").unwrap_err().0, "x.spice: rule netlist: no .subckt INV_Z");
        assert!(parse(&CELL.replace(".ends INV_X\n", ""), "x.spice", "INV_X").unwrap_err().0.contains("rule netlist: .subckt INV_X has no .ends"));
        assert!(parse(&CELL.replace("Cw0", "L0"), "x.spice", "INV_X").unwrap_err().0.starts_with("x.spice:7: rule netlist: the line 'L0"));
        assert!(parse(&CELL.replace("a_1_2 A VPWR", "a_1_2# A VPWR"), "x.spice", "INV_X").unwrap_err().0.contains("net a_1_2#"));
        assert!(parse(&CELL.replace("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8", "X0 sky130_fd_pr__nfet_01v8"), "x.spice", "INV_X").is_err());
        assert!(read(Path::new("no/such.spice"), "INV_X").unwrap_err().0.starts_with("no/such.spice: rule file: "));
    }
}
