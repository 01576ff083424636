// -----------------------------------------------------------------------------
// lib.rs : escrow-latch template and cell generators
// -----------------------------------------------------------------------------

pub mod block;
pub mod cellfacts;
pub mod facts;
pub mod cells;
pub mod logic;
pub mod rdff;
pub mod sweeps;
pub mod template;

use geometry::lef::{MacroClass, Port};
use geometry::Cell;

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

pub const LIBRARY: &str = "escrow_latch";

// A generated cell with what its abstract needs.
pub struct CellView {
    pub cell: Cell,
    pub ports: Vec<Port>,
    pub class: MacroClass,
}

impl CellView {
    // Whole sites across the outline.
    pub fn sites(&self) -> Result<i64> {
        let name = &self.cell.name;
        let outline = self.cell.outline.ok_or_else(|| format!("{name} has no outline"))?;
        if outline.width() <= 0 || outline.width() % template::SITE_WIDTH != 0 || outline.height() != template::CELL_HEIGHT {
            return Err(format!("{name} is {} by {} nm, not whole sites of one row", outline.width(), outline.height()).into());
        }
        Ok(outline.width() / template::SITE_WIDTH)
    }

    // Ports in the order of the schematic's subcircuit line.
    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|p| p.name.as_str()).collect()
    }
}

// Area of a cell in um², as Liberty and the datasheet give it.
pub fn area_um2(sites: i64) -> f64 {
    (sites * template::SITE_WIDTH) as f64 / 1000.0 * (template::CELL_HEIGHT as f64 / 1000.0)
}

pub fn view(name: &str) -> Result<CellView> {
    all_cells()?
        .into_iter()
        .find(|v| v.cell.name == name)
        .ok_or_else(|| format!("{name} is not a cell of {LIBRARY}").into())
}

pub fn all_cells() -> Result<Vec<CellView>> {
    Ok(vec![
        logic::isolat_2()?,
        rdff::rdff_1()?,
        logic::inv_4()?,
        cells::footer_8()?,
        cells::scp_4()?,
        cells::tap()?,
        cells::fill_1()?,
    ])
}

// The two nodes of each cell's cross-coupled storage pair, as its schematic
// names them. The margin study puts its offsets on the gates they drive.
pub const STORAGE_NODES: [(&str, [&str; 2]); 2] = [("ISOLAT_2", ["N1", "N2"]), ("RDFF_1", ["S1", "S2"])];

pub fn storage_nodes(cell: &str) -> Result<[&'static str; 2]> {
    STORAGE_NODES
        .iter()
        .find(|(name, _)| *name == cell)
        .map(|(_, nodes)| *nodes)
        .ok_or_else(|| format!("{cell} has no storage pair in {LIBRARY}").into())
}

#[cfg(test)]
mod tests {
    use super::*;
    use geometry::Rect;

    #[test]
    fn storage_nodes_are_named_for_the_storage_cells_only() {
        assert_eq!(storage_nodes("RDFF_1").unwrap(), ["S1", "S2"]);
        assert_eq!(storage_nodes("ISOLAT_2").unwrap(), ["N1", "N2"]);
        assert!(storage_nodes("INV_4").is_err());
        for (cell, nodes) in STORAGE_NODES {
            let schematic = std::fs::read_to_string(format!("../../spice/{cell}.spice")).unwrap();
            for node in nodes {
                assert!(schematic.split_whitespace().any(|w| w == node), "{cell} has no {node}");
            }
        }
    }

    #[test]
    fn sites_and_ports_come_from_the_drawn_cells() {
        let isolator = view("ISOLAT_2").unwrap();
        assert_eq!(isolator.sites().unwrap(), 10);
        assert_eq!(isolator.port_names(), ["A", "FENCE", "X", "VPWR", "VSSV", "VGND", "VPB", "VNB"]);
        let flop = view("RDFF_1").unwrap();
        assert_eq!(flop.sites().unwrap(), 20);
        assert_eq!(flop.port_names(), ["CLK", "D", "RET", "Q", "VPWR", "VSSV", "VGND", "VPB", "VNB"]);
        assert_eq!(view("TAP").unwrap().port_names(), ["VPWR", "VSSV", "VGND"]);
        assert!(view("NAND_9").is_err());
        assert!((area_um2(10) - 25.024).abs() < 1e-12);
    }

    #[test]
    fn an_outline_of_part_of_a_site_or_row_fails() {
        let mut view = view("FILL_1").unwrap();
        view.cell.outline = Some(Rect::new(0, 0, template::SITE_WIDTH + 5, template::CELL_HEIGHT));
        assert!(view.sites().is_err());
        view.cell.outline = Some(Rect::new(0, 0, template::SITE_WIDTH, template::CELL_HEIGHT - 5));
        assert!(view.sites().is_err());
        view.cell.outline = None;
        assert!(view.sites().is_err());
    }
}
