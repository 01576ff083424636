// -----------------------------------------------------------------------------
// sweeps.rs : Release 1 PCell sweeps from tests/cases
// -----------------------------------------------------------------------------

use serde::Deserialize;

use devices::{guard_ring, substrate_tap, via_stack, well_tap, Device, Mos, RingKind};
use geometry::{nm, Cell, Layer, Rect};

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub kind: String,
    #[serde(default)]
    pub mos: Vec<MosPoint>,
    #[serde(default)]
    pub ring: Vec<RingPoint>,
    #[serde(default)]
    pub tap: Vec<TapPoint>,
    #[serde(default)]
    pub via: Vec<ViaPoint>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosPoint {
    pub device: String,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    pub contacts: u32,
    pub dummy: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingPoint {
    pub kind: String,
    pub width: f64,
    pub height: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TapPoint {
    pub kind: String,
    pub contacts: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ViaPoint {
    pub top: String,
    pub columns: u32,
    pub rows: u32,
}

pub fn parse(text: &str) -> Result<Sweep> {
    let sweep: Sweep = toml::from_str(text)?;
    let points = sweep.mos.len() + sweep.ring.len() + sweep.tap.len() + sweep.via.len();
    if points == 0 {
        return Err(format!("sweep of kind '{}' holds no points", sweep.kind).into());
    }
    Ok(sweep)
}

fn device(name: &str) -> Result<Device> {
    match name {
        "nfet_01v8" => Ok(Device::Nfet01v8),
        "pfet_01v8" => Ok(Device::Pfet01v8),
        "pfet_01v8_hvt" => Ok(Device::Pfet01v8Hvt),
        other => Err(format!("no sky130A device '{other}' in the MOS PCell").into()),
    }
}

fn ring_kind(name: &str) -> Result<RingKind> {
    match name {
        "substrate" => Ok(RingKind::Substrate),
        "well" => Ok(RingKind::Well),
        other => Err(format!("no ring or tap kind '{other}'").into()),
    }
}

// One cell per point, named by its parameters.
pub fn cells(sweep: &Sweep) -> Result<Vec<Cell>> {
    let mut cells = Vec::new();

    for point in &sweep.mos {
        let mut mos = Mos::new(device(&point.device)?, nm(point.w), nm(point.l), point.fingers);
        mos.contacts = point.contacts;
        mos.dummy = point.dummy;
        let name = format!(
            "{}_w{}_l{}_f{}_c{}_d{}",
            point.device,
            mos.width,
            mos.length,
            point.fingers,
            point.contacts,
            u8::from(point.dummy)
        );
        let mut cell = Cell::new(name);
        mos.draw(&mut cell, 0, 0)?;
        cells.push(cell);
    }

    for point in &sweep.ring {
        let (width, height) = (nm(point.width), nm(point.height));
        let mut cell = Cell::new(format!("ring_{}_{}x{}", point.kind, width, height));
        guard_ring(&mut cell, Rect::new(0, 0, width, height), ring_kind(&point.kind)?)?;
        cells.push(cell);
    }

    for point in &sweep.tap {
        let mut cell = Cell::new(format!("tap_{}_c{}", point.kind, point.contacts));
        match ring_kind(&point.kind)? {
            RingKind::Substrate => substrate_tap(&mut cell, 0, 0, point.contacts)?,
            RingKind::Well => well_tap(&mut cell, 0, 0, point.contacts)?,
        };
        cells.push(cell);
    }

    for point in &sweep.via {
        let top = Layer::by_name(&point.top)?;
        let mut cell = Cell::new(format!("via_{}_{}x{}", point.top, point.columns, point.rows));
        via_stack(&mut cell, 0, 0, top, point.columns, point.rows)?;
        cells.push(cell);
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrong_device_kind_or_field_fails() {
        let bad = "kind = \"mos\"\nmos = [{ device = \"nokit_nfet\", w = 1.0, l = 0.15, fingers = 1, contacts = 1, dummy = false }]";
        assert!(cells(&parse(bad).unwrap()).is_err());
        assert!(parse("kind = \"mos\"\nmos = [{ device = \"nfet_01v8\", width = 1.0 }]").is_err());
        assert!(parse("kind = \"mos\"").is_err());
        let ring = "kind = \"rings\"\nring = [{ kind = \"deep\", width = 1.0, height = 1.0 }]";
        assert!(cells(&parse(ring).unwrap()).is_err());
    }

    #[test]
    fn a_point_past_a_rule_fails() {
        let narrow = "kind = \"mos\"\nmos = [{ device = \"nfet_01v8\", w = 0.415, l = 0.15, fingers = 1, contacts = 1, dummy = false }]";
        assert!(cells(&parse(narrow).unwrap()).is_err());
        let tight = "kind = \"rings\"\nring = [{ kind = \"substrate\", width = 0.265, height = 1.0 }]";
        assert!(cells(&parse(tight).unwrap()).is_err());
    }
}
