// -----------------------------------------------------------------------------
// cells.rs : FOOTER_8, SCP_4, TAP and FILL_1
// -----------------------------------------------------------------------------

use devices::rules::{CT_1_SIZE, CT_2_SPACE, M1_2_SPACE, M1_4_ENCLOSE_MCON, M1_5_ENCLOSE_MCON_ONE};
use devices::{mcon, poly_contact, substrate_tap, via1, well_tap, Device, Mos};
use geometry::lef::{Direction, MacroClass, Use};
use geometry::{Cell, Layer, Rect};

use crate::template::*;
use crate::CellView;

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

// Poly bar joining every gate below the diffusion, from y0 up to the gates.
fn gate_bar(cell: &mut Cell, gates: &[Rect], y0: i64) -> Rect {
    let first = gates.first().expect("a device has gates");
    let last = gates.last().unwrap();
    let bar = Rect::new(first.x0, y0, last.x1, first.y0);
    cell.rect(Layer::Poly, bar);
    bar
}

// mcons along a source or drain column, below a given top, and the met1
// strap over them.
fn strap(cell: &mut Cell, column: &Rect, top: i64) -> Rect {
    let pitch = CT_1_SIZE + CT_2_SPACE;
    let height = column.y1.min(top) - column.y0;
    let count = (height + CT_2_SPACE) / pitch;
    let span = count * pitch - CT_2_SPACE;
    let mut y = column.y0 + (height - span) / 2 + CT_1_SIZE / 2;
    y -= (y - CT_1_SIZE / 2).rem_euclid(geometry::GRID);
    let first = mcon(cell, column.centre().x, y);
    let last = mcon(cell, column.centre().x, y + (count - 1) * pitch);
    for index in 1..count - 1 {
        mcon(cell, column.centre().x, y + index * pitch);
    }
    first.union(&last).grow(M1_4_ENCLOSE_MCON, M1_5_ENCLOSE_MCON_ONE)
}

// -----------------------------------------------------------------------------
// FOOTER_8
// -----------------------------------------------------------------------------

pub const FOOTER_SITES: i64 = 11;
pub const FOOTER_DEVICE: Mos = Mos {
    device: Device::Nfet01v8,
    width: 1600,
    length: 150,
    fingers: 8,
    contacts: 4,
    dummy: false,
    pitch: Some(SITE_WIDTH),
    bare: 0,
};

// The longest single finger whose source and drain both land on the site
// grid within 11 sites, so the keeper is as weak as the cell allows. The
// pitch is the source-to-drain spacing of eight sites.
pub const KEEPER_DEVICE: Mos = Mos {
    device: Device::Pfet01v8Hvt,
    width: 420,
    length: 3400,
    fingers: 1,
    contacts: 1,
    dummy: false,
    pitch: Some(8 * SITE_WIDTH),
    bare: 0,
};
const FOOTER_DIFF_Y: i64 = 750;
const KEEPER_DIFF_Y: i64 = 3300;
const FOOTER_GATE_COLUMN: usize = 4;
const FOOTER_STRAP_COLUMN: usize = 4;
const GAP_HALF: i64 = 135;

pub fn footer_8() -> Result<CellView> {
    let width = FOOTER_SITES * SITE_WIDTH;
    let mut cell = frame("FOOTER_8", FOOTER_SITES, Implants::Bands, true);
    let device = FOOTER_DEVICE.draw(&mut cell, column_x(1), FOOTER_DIFF_Y)?;
    let keeper = KEEPER_DEVICE.draw(&mut cell, column_x(1), KEEPER_DIFF_Y)?;
    hvt_marker(&mut cell, width, &keeper);

    // Drains on VSSV, sources on VGND. A met1 strap on each column carries the
    // current to the rail, because a bare li1 column adds about 40 ohm.
    for (index, column) in device.columns.iter().enumerate() {
        let metal = strap(&mut cell, column, column.y1);
        if index % 2 == 0 {
            tie(&mut cell, column, VSSV_CENTRE);
            cell.rect(Layer::Met1, Rect::new(metal.x0, VSSV_CENTRE, metal.x1, metal.y1));
        } else {
            tie(&mut cell, column, VGND_CENTRE);
            cell.rect(Layer::Met1, Rect::new(metal.x0, metal.y0, metal.x1, VGND_CENTRE));
        }
    }

    // ---- keeper -------------------------------------------------------------
    // Source on VPWR. The drain drops on li1 under the VGND track into the
    // last footer drain column, which lies on the same x.
    let source = &keeper.columns[0];
    let drain = &keeper.columns[1];
    let landing = device.columns.last().unwrap();
    tie(&mut cell, source, VPWR_CENTRE);
    cell.rect(Layer::Li1, Rect::new(drain.x0, landing.y0, drain.x1, drain.y1));

    // ---- gate ---------------------------------------------------------------
    // Every gate joins one poly plate in the gap above the VGND track, where
    // a met1 wire can leave the SLEEP_B contact on either side.
    let first = device.gates.first().unwrap();
    let last = device.gates.last().unwrap();
    let gate = &keeper.gates[0];
    for finger in &device.gates {
        cell.rect(Layer::Poly, Rect::new(finger.x0, finger.y1, finger.x1, GAP_CONTACT_Y - GAP_HALF));
    }
    cell.rect(
        Layer::Poly,
        Rect::new(first.x0.min(gate.x0), GAP_CONTACT_Y - GAP_HALF, last.x1.max(gate.x1), gate.y0),
    );
    let pad_x = device.columns[FOOTER_GATE_COLUMN].centre().x;
    poly_contact(&mut cell, pad_x, GAP_CONTACT_Y);
    cell.pin("SLEEP_B", Layer::Li1, Rect::centred(pad_x, GAP_CONTACT_Y, 330, 330));
    cell.pin("SLEEP_B", Layer::Li1, gap_pin_reach(pad_x));

    // via1 landing on the VGND track for the block's met2 strap
    let strap_x = device.columns[FOOTER_STRAP_COLUMN].centre().x;
    let landing = via1(&mut cell, strap_x, VGND_CENTRE);
    cell.pin_only("VGND", Layer::Met2, landing);

    let mut ports = vec![port("SLEEP_B", Direction::Input, Use::Signal)];
    ports.extend(supply_ports(true));
    Ok(CellView { cell, ports, class: MacroClass::Core })
}

// -----------------------------------------------------------------------------
// SCP_4
// -----------------------------------------------------------------------------

pub const SCP_SITES: i64 = 7;
pub const SCP_DEVICE: Mos = Mos {
    device: Device::Pfet01v8,
    width: 1800,
    length: 150,
    fingers: 4,
    contacts: 5,
    dummy: false,
    pitch: Some(SITE_WIDTH),
    bare: 0,
};
const SCP_DIFF_Y: i64 = 3370;
const SCP_BAR_Y: i64 = 2850;
const SCP_CONTACT_X: i64 = 330;
const SCP_PLATE_TOP: i64 = 2670;

pub fn scp_4() -> Result<CellView> {
    let mut cell = frame("SCP_4", SCP_SITES, Implants::Bands, true);
    let device = SCP_DEVICE.draw(&mut cell, column_x(1), SCP_DIFF_Y)?;

    // sources on VPWR
    for column in device.columns.iter().skip(1).step_by(2) {
        tie(&mut cell, column, VPWR_CENTRE);
        let metal = strap(&mut cell, column, column.y1);
        cell.rect(Layer::Met1, Rect::new(metal.x0, metal.y0, metal.x1, VPWR_CENTRE));
    }

    // Drains reach VSSV across the VGND track on li1 only. A wide plate below
    // the gate contact keeps that li1 run near 20 ohm.
    let first = device.columns.first().unwrap();
    let last = device.columns.last().unwrap();
    for column in device.columns.iter().step_by(2) {
        cell.rect(Layer::Li1, Rect::new(column.x0, SCP_PLATE_TOP - 100, column.x1, column.y1));
        let metal = strap(&mut cell, column, VPWR_RAIL.0 - M1_2_SPACE - M1_5_ENCLOSE_MCON_ONE);
        cell.rect(Layer::Met1, metal);
    }
    let plate = Rect::new(first.x0, VSSV_CENTRE - 85, last.x1, SCP_PLATE_TOP);
    cell.rect(Layer::Li1, plate);

    // Rail mcons stay on the site grid, where a mirrored row puts its own.
    let mut x = first.centre().x;
    while x + CT_1_SIZE / 2 <= plate.x1 {
        mcon(&mut cell, x, VSSV_CENTRE);
        x += SITE_WIDTH;
    }

    // ---- gate ---------------------------------------------------------------
    // The drain columns box in the gap between the source columns, so the
    // bar is contacted on poly left of the device, and PULSE_B reaches track
    // 9 there. The contact sits 0.33 um from the cell edge, so that its npc
    // keeps npc.2 spacing to the same contact of a flipped neighbour.
    let bar = gate_bar(&mut cell, &device.gates, SCP_BAR_Y);
    let pad = poly_contact(&mut cell, SCP_CONTACT_X, bar.centre().y);
    cell.rect(Layer::Poly, Rect::new(SCP_CONTACT_X, bar.centre().y - 135, bar.x0, bar.centre().y + 135));
    let reach = gap_pin_reach(column_x(0));
    cell.pin("PULSE_B", Layer::Li1, Rect::new(reach.x0, pad.y0, reach.x1, reach.y1));

    let mut ports = vec![port("PULSE_B", Direction::Input, Use::Signal)];
    ports.extend(supply_ports(true));
    Ok(CellView { cell, ports, class: MacroClass::Core })
}

// -----------------------------------------------------------------------------
// TAP
// -----------------------------------------------------------------------------

const TAP_SUBSTRATE_Y: i64 = 1650;
const TAP_WELL_Y: i64 = 4300;

// The body nets are the rails here, so VPB and VNB are not ports of TAP.
pub fn tap() -> Result<CellView> {
    let mut cell = frame("TAP", 1, Implants::Swapped, false);
    let centre = column_x(0);

    let substrate = substrate_tap(&mut cell, centre, TAP_SUBSTRATE_Y, 2)?;
    tie(&mut cell, &substrate, VGND_CENTRE);

    let well = well_tap(&mut cell, centre, TAP_WELL_Y, 2)?;
    tie(&mut cell, &well, VPWR_CENTRE);

    Ok(CellView { cell, ports: supply_ports(false), class: MacroClass::WellTap })
}

// -----------------------------------------------------------------------------
// FILL_1
// -----------------------------------------------------------------------------

pub fn fill_1() -> Result<CellView> {
    let cell = frame("FILL_1", 1, Implants::Bands, true);
    Ok(CellView { cell, ports: supply_ports(true), class: MacroClass::Spacer })
}
