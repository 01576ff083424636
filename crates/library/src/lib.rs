// -----------------------------------------------------------------------------
// lib.rs : escrow-latch template and cell generators
// -----------------------------------------------------------------------------

pub mod cells;
pub mod logic;
pub mod sweeps;
pub mod template;

use geometry::lef::{MacroClass, Port};
use geometry::Cell;

pub const LIBRARY: &str = "escrow_latch";

// A generated cell with what its abstract needs.
pub struct CellView {
    pub cell: Cell,
    pub ports: Vec<Port>,
    pub class: MacroClass,
}

pub fn all_cells() -> Result<Vec<CellView>, Box<dyn std::error::Error>> {
    Ok(vec![
        logic::isolat_2()?,
        logic::inv_4()?,
        cells::footer_8()?,
        cells::scp_4()?,
        cells::tap()?,
        cells::fill_1()?,
    ])
}
