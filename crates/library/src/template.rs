// -----------------------------------------------------------------------------
// template.rs : 5.44 um row template with VSSV, VPWR and VGND
// -----------------------------------------------------------------------------

use devices::{mcon, MosTerminals};
use geometry::lef::{Direction, Port, Site, Use};
use geometry::{Cell, Layer, Rect};

// ---- template numbers (nm) --------------------------------------------------
pub const SITE_NAME: &str = "escrow_latch_site";
pub const SITE_WIDTH: i64 = 460;
pub const TRACK_PITCH: i64 = 340;
pub const TRACKS: i64 = 16;
pub const CELL_HEIGHT: i64 = TRACK_PITCH * TRACKS;

pub const VSSV_RAIL: (i64, i64) = (-240, 240);
pub const VPWR_RAIL: (i64, i64) = (5200, 5680);
pub const VGND_TRACK: (i64, i64) = (2420, 2680);
pub const NWELL: (i64, i64) = (2910, 5630);
pub const NSDM: (i64, i64) = (-190, 2910);
pub const PSDM: (i64, i64) = (2910, 5630);
pub const WELL_OVERHANG: i64 = 190;
pub const LI_GRID_OFFSET: i64 = 230;
pub const HVT_MARGIN: i64 = 180;
const HALF_LI: i64 = 85;

// Implant strips at the shared rails, kept by every cell so that mirrored
// rows never put nsdm over psdm.
pub const NSDM_STRIP: (i64, i64) = (-190, 190);
pub const PSDM_STRIP: (i64, i64) = (5250, 5630);

// Swapped implants stop 0.38 um short of the well edge, so their corners keep
// nsdm.1 and psdm.1 spacing to the bands of the cells beside them.
pub const SWAP_SUBSTRATE: (i64, i64) = (190, 2530);
pub const SWAP_WELL: (i64, i64) = (3290, 5250);

// Poly contacts of a gate shared by the n-row below the VGND track and the
// p-row above it sit in the gap between track and well.
pub const GAP_CONTACT_Y: i64 = 2980;

// Horizontal met1 tracks lie at y = 0.17 + 0.34 k. A via pad on track 6 or 8
// comes within 0.095 um of the VGND track, so a pin in the gap above the track
// takes its mcon on track 9.
pub const TRACK_OFFSET: i64 = 170;
pub const GAP_TRACK_Y: i64 = track_y(9);

pub const VSSV_CENTRE: i64 = 0;
pub const VPWR_CENTRE: i64 = CELL_HEIGHT;
pub const VGND_CENTRE: i64 = (VGND_TRACK.0 + VGND_TRACK.1) / 2;

pub fn site() -> Site {
    Site { name: SITE_NAME.to_string(), width: SITE_WIDTH, height: CELL_HEIGHT }
}

pub fn column_x(index: i64) -> i64 {
    LI_GRID_OFFSET + index * SITE_WIDTH
}

pub const fn track_y(index: i64) -> i64 {
    TRACK_OFFSET + index * TRACK_PITCH
}

// li1 one contact wide at x from the bottom of a gap pin's pad up to the top
// of an mcon on track 9.
pub fn gap_pin_reach(x: i64) -> Rect {
    Rect::new(x - HALF_LI, GAP_CONTACT_Y - 165, x + HALF_LI, GAP_TRACK_Y + HALF_LI)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Implants {
    // nsdm below the well edge, psdm above
    Bands,
    // substrate tap below and well tap above: the bands swap between the strips
    Swapped,
}

pub fn supply_ports(bodies: bool) -> Vec<Port> {
    let mut ports = vec![
        port("VPWR", Direction::Inout, Use::Power),
        port("VSSV", Direction::Inout, Use::Ground),
        port("VGND", Direction::Inout, Use::Ground),
    ];
    if bodies {
        ports.push(port("VPB", Direction::Inout, Use::Power));
        ports.push(port("VNB", Direction::Inout, Use::Ground));
    }
    ports
}

pub fn port(name: &str, direction: Direction, usage: Use) -> Port {
    Port { name: name.to_string(), direction, usage }
}

// Rails, VGND track, well, implants, outline and supply pins of a row cell.
// Body pins are left out where the body is tied inside the cell.
pub fn frame(name: &str, sites: i64, implants: Implants, bodies: bool) -> Cell {
    let width = sites * SITE_WIDTH;
    let mut cell = Cell::new(name);
    cell.outline = Some(Rect::new(0, 0, width, CELL_HEIGHT));

    // ---- supplies -----------------------------------------------------------
    cell.pin("VSSV", Layer::Met1, Rect::new(0, VSSV_RAIL.0, width, VSSV_RAIL.1));
    cell.pin("VPWR", Layer::Met1, Rect::new(0, VPWR_RAIL.0, width, VPWR_RAIL.1));
    cell.pin("VGND", Layer::Met1, Rect::new(0, VGND_TRACK.0, width, VGND_TRACK.1));

    // ---- well and implants --------------------------------------------------
    let well = Rect::new(-WELL_OVERHANG, NWELL.0, width + WELL_OVERHANG, NWELL.1);
    cell.rect(Layer::Nwell, well);
    match implants {
        Implants::Bands => {
            cell.rect(Layer::Nsdm, Rect::new(0, NSDM.0, width, NSDM.1));
            cell.rect(Layer::Psdm, Rect::new(0, PSDM.0, width, PSDM.1));
        }
        Implants::Swapped => {
            cell.rect(Layer::Nsdm, Rect::new(0, NSDM_STRIP.0, width, NSDM_STRIP.1));
            cell.rect(Layer::Psdm, Rect::new(0, SWAP_SUBSTRATE.0, width, SWAP_SUBSTRATE.1));
            cell.rect(Layer::Nsdm, Rect::new(0, SWAP_SUBSTRATE.1, width, NSDM.1));
            cell.rect(Layer::Psdm, Rect::new(0, PSDM.0, width, SWAP_WELL.0));
            cell.rect(Layer::Nsdm, Rect::new(0, SWAP_WELL.0, width, SWAP_WELL.1));
            cell.rect(Layer::Psdm, Rect::new(0, PSDM_STRIP.0, width, PSDM_STRIP.1));
        }
    }

    // ---- body pins ----------------------------------------------------------
    if bodies {
        cell.pin_only("VPB", Layer::Nwell, well);
        cell.pin_only("VNB", Layer::Pwell, Rect::centred(LI_GRID_OFFSET, VSSV_CENTRE, 170, 170));
    }
    cell
}

// li1 from a source or drain column to a supply centred at y, with its mcon.
pub fn tie(cell: &mut Cell, column: &Rect, y: i64) {
    let cut = mcon(cell, column.centre().x, y);
    cell.rect(Layer::Li1, Rect::new(column.x0, column.y0.min(cut.y0), column.x1, column.y1.max(cut.y1)));
}

// As tie, for a column off the site grid. The rail mcon and its li1 sit on
// the grid (0.23 um to the right), where a mirrored row puts its own, and the
// jog to it stays 0.255 um below the rail centre.
pub fn tie_on_grid(cell: &mut Cell, column: &Rect, y: i64) {
    let x = column.centre().x + LI_GRID_OFFSET;
    let cut = mcon(cell, x, y);
    let jog = y - 2 * HALF_LI - 270;
    cell.rect(Layer::Li1, Rect::new(column.x0, column.y0, column.x1, jog + 2 * HALF_LI));
    cell.rect(Layer::Li1, Rect::new(column.x0, jog, cut.x1, jog + 2 * HALF_LI));
    cell.rect(Layer::Li1, Rect::new(cut.x0, jog, cut.x1, cut.y1));
}

// The hvtp marker spans the full cell width, so abutting cells merge theirs.
// Near the VPWR rail it runs to the cell edge and merges with the mirrored row.
pub fn hvt_marker(cell: &mut Cell, width: i64, p: &MosTerminals) {
    let mut top = p.diff.y1 + HVT_MARGIN;
    if CELL_HEIGHT - top < 2 * HVT_MARGIN + 20 {
        top = CELL_HEIGHT;
    }
    cell.rect(Layer::Hvtp, Rect::new(0, p.diff.y0 - HVT_MARGIN, width, top));
}
