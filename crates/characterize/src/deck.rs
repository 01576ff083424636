// -----------------------------------------------------------------------------
// deck.rs : copies of one cell with their own sources and loads
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use crate::corners::Corner;
use crate::measure::full_ramp;
use crate::{error, Result};

// ---- waveforms --------------------------------------------------------------

// A piecewise-linear level in volts over seconds, built edge by edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    points: Vec<(f64, f64)>,
}

impl Waveform {
    pub fn constant(level: f64) -> Waveform {
        Waveform { points: vec![(0.0, level)] }
    }

    pub fn level(&self) -> f64 {
        self.points.last().map(|p| p.1).unwrap_or(0.0)
    }

    // A straight ramp to level whose 50% point is at middle and whose 20% to
    // 80% time is slew. Edges must come in time order.
    pub fn edge_at(mut self, middle: f64, slew: f64, level: f64) -> Result<Waveform> {
        let start = middle - full_ramp(slew) / 2.0;
        let (last, from) = *self.points.last().unwrap_or(&(0.0, 0.0));
        if start <= last || start <= 0.0 {
            return error(format!("an edge at {middle:.4e} s starts before the waveform's previous point"));
        }
        self.points.push((start, from));
        self.points.push((start + full_ramp(slew), level));
        Ok(self)
    }

    // The same edge given by the time at which the ramp starts.
    pub fn edge_from(self, start: f64, slew: f64, level: f64) -> Result<Waveform> {
        self.edge_at(start + full_ramp(slew) / 2.0, slew, level)
    }

    pub fn pwl(&self) -> String {
        let mut text = String::new();
        for (time, level) in &self.points {
            write!(text, " {time:.6e} {level:.6e}").ok();
        }
        text.trim_start().to_string()
    }
}

// ---- copies of the cell -------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Supply {
    Power,
    Ground,
}

// Netlist ports of a cell and what drives each one in every copy.
pub struct Ports<'a> {
    pub order: &'a [&'a str],
    pub supplies: &'a [(&'a str, Supply)],
}

pub struct Copy {
    pub tag: String,
    pub drives: Vec<(String, Waveform)>,
    pub output: Option<String>,
    pub load: f64,
}

impl Copy {
    pub fn node(&self, port: &str) -> String {
        format!("{}_{}", port.to_lowercase(), self.tag)
    }

    pub fn supply_source(&self) -> String {
        format!("vs_{}", self.tag)
    }

    pub fn source(&self, pin: &str) -> String {
        format!("v{}_{}", pin.to_lowercase(), self.tag)
    }
}

// Every powered port of a copy (VPWR and VPB) is fed by the copy's own
// source, so its charge and leakage can be read apart from the others.
pub fn copy_lines(cell: &str, ports: &Ports, copy: &Copy) -> Result<String> {
    let mut text = String::new();
    let power = format!("vp_{}", copy.tag);
    writeln!(text, "{} {power} 0 {{vdd}}", copy.supply_source()).ok();
    let mut nodes = Vec::new();
    for port in ports.order {
        if let Some((_, supply)) = ports.supplies.iter().find(|(name, _)| name == port) {
            nodes.push(match supply {
                Supply::Power => power.clone(),
                Supply::Ground => "0".to_string(),
            });
        } else if copy.drives.iter().any(|(pin, _)| pin == port) || copy.output.as_deref() == Some(port) {
            nodes.push(copy.node(port));
        } else {
            return error(format!("copy {} of {cell} leaves port {port} unconnected", copy.tag));
        }
    }
    for (pin, waveform) in &copy.drives {
        writeln!(text, "{} {} 0 pwl({})", copy.source(pin), copy.node(pin), waveform.pwl()).ok();
    }
    writeln!(text, "x_{} {} {cell}", copy.tag, nodes.join(" ")).ok();
    if let Some(output) = &copy.output {
        writeln!(text, "c_{} {} 0 {:.6e}", copy.tag, copy.node(output), copy.load).ok();
    }
    Ok(text)
}

// Title, kit models of the corner, the netlist and the supply level. The
// tolerances are tighter than ngspice's defaults, because with those a 10 ps
// edge into 0.5 fF is sampled too coarsely to read its slew within 2 ps.
pub fn header(title: &str, corner: &Corner, models: &Path, netlist: &Path) -> String {
    format!(
        "* {title}\n\
         .lib {models} {process}\n\
         .include {netlist}\n\
         .temp {temp}\n\
         .param vdd={vdd}\n\
         .options method=gear reltol=1e-5 trtol=1\n",
        models = models.display(),
        process = corner.process,
        netlist = netlist.display(),
        temp = corner.temp,
        vdd = corner.vdd,
    )
}

pub fn alter_command(copy: &Copy, pin: &str, waveform: &Waveform) -> String {
    format!("alter @{}[pwl] = [ {} ]\n", copy.source(pin), waveform.pwl())
}

#[cfg(test)]
mod tests {
    use super::*;

    const PORTS: Ports = Ports {
        order: &["A", "Y", "VPWR", "VSSV", "VGND", "VPB", "VNB"],
        supplies: &[
            ("VPWR", Supply::Power),
            ("VSSV", Supply::Ground),
            ("VGND", Supply::Ground),
            ("VPB", Supply::Power),
            ("VNB", Supply::Ground),
        ],
    };

    #[test]
    fn an_edge_is_centred_on_its_middle() {
        let wave = Waveform::constant(0.0).edge_at(1e-9, 0.6e-9, 1.8).unwrap();
        assert_eq!(wave.pwl(), "0.000000e0 0.000000e0 5.000000e-10 0.000000e0 1.500000e-9 1.800000e0");
        assert_eq!(wave.level(), 1.8);
    }

    #[test]
    fn edges_out_of_order_fail() {
        let wave = Waveform::constant(0.0).edge_at(2e-9, 0.6e-9, 1.8).unwrap();
        assert!(wave.clone().edge_at(2.9e-9, 0.6e-9, 0.0).is_err());
        assert!(wave.edge_at(3.1e-9, 0.6e-9, 0.0).is_ok());
        assert!(Waveform::constant(0.0).edge_at(0.2e-9, 0.6e-9, 1.8).is_err());
    }

    #[test]
    fn a_copy_has_its_own_supply_drive_and_load() {
        let copy = Copy {
            tag: "g1_2".into(),
            drives: vec![("A".into(), Waveform::constant(0.0))],
            output: Some("Y".into()),
            load: 1e-14,
        };
        let text = copy_lines("INV_4", &PORTS, &copy).unwrap();
        assert!(text.contains("vs_g1_2 vp_g1_2 0 {vdd}"));
        assert!(text.contains("va_g1_2 a_g1_2 0 pwl(0.000000e0 0.000000e0)"));
        assert!(text.contains("x_g1_2 a_g1_2 y_g1_2 vp_g1_2 0 0 vp_g1_2 0 INV_4"));
        assert!(text.contains("c_g1_2 y_g1_2 0 1.000000e-14"));
    }

    #[test]
    fn an_unconnected_port_fails() {
        let copy = Copy { tag: "l0".into(), drives: vec![], output: Some("Y".into()), load: 0.0 };
        assert!(copy_lines("INV_4", &PORTS, &copy).is_err());
    }
}
