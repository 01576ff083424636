// -----------------------------------------------------------------------------
// logic.rs : INV_4 and ISOLAT_2
// -----------------------------------------------------------------------------

use devices::{mcon, poly_contact, Device, Mos, MosTerminals};
use geometry::lef::{Direction, MacroClass, Use};
use geometry::{Cell, Layer, Rect};

use crate::template::*;
use crate::CellView;

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

const HALF_LI: i64 = 85;
const HALF_GATE: i64 = 75;

fn row(device: Device, width: i64, fingers: u32, contacts: u32, bare: u64) -> Mos {
    Mos {
        device,
        width,
        length: 150,
        fingers,
        contacts,
        dummy: false,
        pitch: Some(SITE_WIDTH),
        bare,
    }
}

fn li(cell: &mut Cell, x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    let rect = Rect::new(x0, y0, x1, y1);
    cell.rect(Layer::Li1, rect);
    rect
}

fn poly(cell: &mut Cell, x0: i64, y0: i64, x1: i64, y1: i64) {
    cell.rect(Layer::Poly, Rect::new(x0, y0, x1, y1));
}

fn gate_x(device: &MosTerminals, index: usize) -> i64 {
    device.gates[index].centre().x
}

fn column_x_of(device: &MosTerminals, index: usize) -> i64 {
    device.columns[index].centre().x
}

// A gate that both rows share gets poly across the gap.
fn join_gate(cell: &mut Cell, n: &MosTerminals, p: &MosTerminals, index: usize) {
    let x = gate_x(n, index);
    poly(cell, x - HALF_GATE, n.gates[index].y1, x + HALF_GATE, p.gates[index].y0);
}

// -----------------------------------------------------------------------------
// INV_4
// -----------------------------------------------------------------------------

pub const INV_SITES: i64 = 5;

pub fn inv_4() -> Result<CellView> {
    let width = INV_SITES * SITE_WIDTH;
    let mut cell = frame("INV_4", INV_SITES, Implants::Bands, true);
    let first = column_x(1);
    let n = row(Device::Nfet01v8, 1300, 2, 3, 0).draw(&mut cell, first, 600)?;
    let p = row(Device::Pfet01v8Hvt, 1900, 2, 5, 0).draw(&mut cell, first, 3300)?;
    hvt_marker(&mut cell, width, &p);

    // sources on VSSV and VPWR, the shared drain through the gap
    for index in [0, 2] {
        tie(&mut cell, &n.columns[index], VSSV_CENTRE);
        tie(&mut cell, &p.columns[index], VPWR_CENTRE);
    }
    let drain = li(&mut cell, n.columns[1].x0, n.columns[1].y0, n.columns[1].x1, p.columns[1].y1);

    // Input contact left of the drain column, joined to both gates by poly.
    for index in 0..2 {
        join_gate(&mut cell, &n, &p, index);
    }
    let pad_x = column_x_of(&n, 0);
    poly_contact(&mut cell, pad_x, GAP_CONTACT_Y);
    poly(&mut cell, pad_x - 165, GAP_CONTACT_Y - 135, gate_x(&n, 1) + HALF_GATE, GAP_CONTACT_Y + 135);

    // A reaches track 9 on the free grid line left of the source column.
    cell.pin("A", Layer::Li1, Rect::centred(pad_x, GAP_CONTACT_Y, 330, 330));
    li(&mut cell, column_x(0) - HALF_LI, GAP_CONTACT_Y - 165, pad_x, GAP_CONTACT_Y + 165);
    cell.pin("A", Layer::Li1, gap_pin_reach(column_x(0)));
    cell.pin("Y", Layer::Li1, Rect::new(drain.x0, GAP_CONTACT_Y - 165, drain.x1, p.columns[1].y0));

    let mut ports = vec![port("A", Direction::Input, Use::Signal), port("Y", Direction::Output, Use::Signal)];
    ports.extend(supply_ports(true));
    Ok(CellView { cell, ports, class: MacroClass::Core })
}

// -----------------------------------------------------------------------------
// ISOLAT_2
// -----------------------------------------------------------------------------
// Gates left to right: fence inverter, G1 data, G1 clock, keeper clock, keeper
// data, two output fingers, keeper inverter. Columns 2 and 4 are stack nodes.
//
//   column   0    1     2    3    4    5     6    7     8
//   n-row    FB   VGND  .    N1   .    VGND  X    VGND  N2
//   p-row    FB   VPWR  .    N1   .    VPWR  X    VPWR  N2
//   gate        FENCE  A  FB/FENCE FENCE/FB N2  N1   N1   N1

pub const ISOLAT_SITES: i64 = 10;

// Contact levels below the n-row and above the p-row.
// Signal li1 and poly keep 0.255 um and 0.105 um from the cell's lower edge,
// where the mirrored row below puts its own shapes.
const BELOW_HIGH: i64 = 1425;
const BELOW_MID: i64 = 925;
const BELOW_LOW: i64 = 425;
const N_ROW_Y: i64 = 1770;
const ABOVE: i64 = 4620;
const POLY_PAD: i64 = 135;

pub fn isolat_2() -> Result<CellView> {
    let width = ISOLAT_SITES * SITE_WIDTH;
    let mut cell = frame("ISOLAT_2", ISOLAT_SITES, Implants::Bands, true);
    let first = column_x(0) + LI_GRID_OFFSET;
    let bare = 1 << 2 | 1 << 4;
    let n = row(Device::Nfet01v8, 650, 8, 2, bare).draw(&mut cell, first, N_ROW_Y)?;
    let p = row(Device::Pfet01v8Hvt, 1000, 8, 2, bare).draw(&mut cell, first, 3300)?;
    hvt_marker(&mut cell, width, &p);
    let (g, c) = (|i: usize| gate_x(&n, i), |i: usize| column_x_of(&n, i));

    // ---- supplies and through columns ---------------------------------------
    for index in [1, 5, 7] {
        tie(&mut cell, &n.columns[index], VGND_CENTRE);
        tie_on_grid(&mut cell, &p.columns[index], VPWR_CENTRE);
    }
    for index in [0, 3, 6, 8] {
        li(&mut cell, c(index) - HALF_LI, n.columns[index].y0, c(index) + HALF_LI, p.columns[index].y1);
    }
    for index in [0, 1, 4, 5, 6, 7] {
        join_gate(&mut cell, &n, &p, index);
    }

    // ---- A: shared gate contacted in the gap --------------------------------
    // A reaches track 9 over the bare stack column, clear of the VPWR tie at
    // column 1.
    poly_contact(&mut cell, g(1), GAP_CONTACT_Y);
    cell.pin("A", Layer::Li1, Rect::centred(g(1), GAP_CONTACT_Y, 330, 330));
    cell.rect(Layer::Li1, gap_pin_reach(c(2)));

    // ---- X: stub from the drain column out to the pin grid ------------------
    cell.pin("X", Layer::Li1, Rect::centred(g(6), GAP_CONTACT_Y, 630, 330));

    // ---- below the n-row ----------------------------------------------------
    // FB reaches the G1 clock through column 0, FENCE the fence inverter and
    // keeper clock, N2 the keeper data gate through column 8, and N1 the three
    // gates it drives.
    let below = |cell: &mut Cell, index: usize, y: i64| {
        poly_contact(cell, g(index), y);
        poly(cell, g(index) - HALF_GATE, y - POLY_PAD, g(index) + HALF_GATE, n.gates[index].y0);
    };
    below(&mut cell, 2, BELOW_HIGH);
    below(&mut cell, 6, BELOW_HIGH);
    below(&mut cell, 0, BELOW_MID);
    below(&mut cell, 3, BELOW_MID);
    below(&mut cell, 4, BELOW_LOW);
    for index in [5, 7] {
        poly(&mut cell, g(index) - HALF_GATE, BELOW_HIGH - POLY_PAD, g(index) + HALF_GATE, n.gates[index].y0);
    }
    poly(&mut cell, g(5) - HALF_GATE, BELOW_HIGH - POLY_PAD, g(7) + HALF_GATE, BELOW_HIGH + POLY_PAD);

    li(&mut cell, c(0) - HALF_LI, BELOW_HIGH - HALF_LI, g(2) + HALF_LI, BELOW_HIGH + HALF_LI);
    li(&mut cell, c(0) - HALF_LI, BELOW_HIGH - HALF_LI, c(0) + HALF_LI, n.columns[0].y0);
    li(&mut cell, g(0) - HALF_LI, BELOW_MID - HALF_LI, g(3) + HALF_LI, BELOW_MID + HALF_LI);
    li(&mut cell, g(4) - HALF_LI, BELOW_LOW - HALF_LI, c(8) + HALF_LI, BELOW_LOW + HALF_LI);
    li(&mut cell, c(8) - HALF_LI, BELOW_LOW - HALF_LI, c(8) + HALF_LI, n.columns[8].y0);
    cell.pin("FENCE", Layer::Li1, Rect::centred(g(0), BELOW_MID, 330, 330));

    // One npc shape over every contact below the row, to avoid npc.2 notches.
    cell.rect(Layer::Npc, Rect::new(g(0) - 185, BELOW_LOW - 185, g(6) + 185, BELOW_HIGH + 185));

    // N1 from its drain column to the output gates on met1
    let from = mcon(&mut cell, c(3), n.columns[3].centre().y);
    let to = mcon(&mut cell, g(6), BELOW_HIGH);
    cell.rect(Layer::Met1, Rect::new(from.x0 - 60, from.y0 - 30, to.x1 + 30, from.y1 + 30));
    cell.rect(Layer::Met1, Rect::new(to.x0 - 30, to.y0 - 60, to.x1 + 30, from.y1 + 30));

    // ---- above the p-row ----------------------------------------------------
    // The keeper clock takes FB on met1 over the VPWR column, and FENCE
    // reaches the G1 clock as a poly bar over the data gate.
    poly_contact(&mut cell, g(3), ABOVE);
    poly(&mut cell, g(3) - HALF_GATE, p.gates[3].y1, g(3) + HALF_GATE, ABOVE);
    let bar = p.gates[1].y1 + 210;
    for index in [0, 2] {
        poly(&mut cell, g(index) - HALF_GATE, p.gates[index].y1, g(index) + HALF_GATE, bar + 150);
    }
    poly(&mut cell, g(0) - HALF_GATE, bar, g(2) + HALF_GATE, bar + 150);

    let left = mcon(&mut cell, c(0), ABOVE);
    let right = mcon(&mut cell, g(3), ABOVE);
    li(&mut cell, c(0) - HALF_LI, p.columns[0].y1, c(0) + HALF_LI, left.y1);
    cell.rect(Layer::Met1, Rect::new(left.x0 - 60, left.y0 - 30, right.x1 + 60, left.y1 + 30));

    let mut ports = vec![
        port("A", Direction::Input, Use::Signal),
        port("FENCE", Direction::Input, Use::Signal),
        port("X", Direction::Output, Use::Signal),
    ];
    ports.extend(supply_ports(true));
    Ok(CellView { cell, ports, class: MacroClass::Core })
}
