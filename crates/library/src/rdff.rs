// -----------------------------------------------------------------------------
// rdff.rs : RDFF_1, the retention flip-flop
// -----------------------------------------------------------------------------

use devices::{mcon, poly_contact, Chain, ChainGate, ChainTerminals, Device};
use geometry::lef::{Direction, MacroClass, Use};
use geometry::{Cell, Layer, Rect};

use crate::template::*;
use crate::CellView;

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

pub const RDFF_SITES: i64 = 20;

const HALF_LI: i64 = 85;
const HALF_GATE: i64 = 75;
const LENGTH: i64 = 150;
const POLY_PAD: i64 = 135;

// ---- rows and contact levels (nm) -------------------------------------------
// Signal li1 and poly keep 0.255 um and 0.105 um from the lower edge, where the
// mirrored row below puts its own shapes.
const N_ROW_Y: i64 = 1200;
const P_ROW_Y: i64 = 3300;
const BELOW_LOW: i64 = 420;
const BELOW_HIGH: i64 = 900;
const MID_LOW: i64 = 2000;
const Z_Y: i64 = 2200;
const C_JOG_Y: i64 = 3685;
// RET's pad stays 0.17 um above the n columns and holds an mcon on track 5.
// The C line above the p-row lies on track 14 and the CB line 10 nm above
// track 12, which keeps its contacts 0.235 um from the p-diffusion
// (licon.9 + psdm.5a) and leaves track 13 between the two lines free.
const RET_Y: i64 = 1910;
const ABOVE_LOW: i64 = track_y(12) + 10;
const ABOVE_HIGH: i64 = track_y(14);

// ---- device widths (nm), as in spice/RDFF_1.spice ----------------------------
const WN: i64 = 420;
const WN_Q: i64 = 650;
const WP_NARROW: i64 = 420;
const WP_INV: i64 = 640;
const WP_NOR: i64 = 840;
const WP_Q: i64 = 1000;

// Centre of li1 column i on the site grid.
const fn col(i: i64) -> i64 {
    LI_GRID_OFFSET + i * SITE_WIDTH
}

// The CB inverter chain starts one and a half pitches after the last column
// of the slave, so its columns lie between the grid lines and its gates on
// them. S2 crosses the row halfway between the two chains.
const K0: i64 = col(15) + 3 * SITE_WIDTH / 2;
const S2_DOWN: i64 = col(15) + 3 * SITE_WIDTH / 4;

// Gates of the master and slave chain, centred between their columns except
// where two widths meet: a gate beside a step moves up to 15 nm away from it.
const MAIN_GATES: [(i64, i64, i64); 10] = [
    // (centre, n width, p width)
    (col(5) + 230, WN, WP_INV),             // g0  CLK
    (col(6) + 225, WN, WP_INV),             // g1  D
    (col(7) + 240, WN, WP_NARROW),          // g2  CB (n), C (p)
    (col(8) + 230, WN, WP_NARROW),          // g3  C (n), CB (p)
    (col(9) + 215, WN, WP_NARROW),          // g4  M2
    (col(10) + 230, WN, WP_INV),            // g5  M1
    (col(11) + 245, WN, WP_NARROW),         // g6  C (n), CB (p)
    (col(12) + 230, WN, WP_NARROW),         // g7  CB (n), C (p)
    (col(13) + 225, WN, WP_NARROW),         // g8  S2
    (col(14) + 240, WN, WP_INV),            // g9  S1
];

// Gates of the CB inverter and the Q driver, which meet at a step in width.
const CB_GATES: [(i64, i64, i64); 2] = [
    (K0 + 225, WN, WP_INV),                 // x0  C
    (K0 + SITE_WIDTH + 240, WN_Q, WP_Q),    // x1  S2
];

fn li(cell: &mut Cell, x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    let rect = Rect::new(x0, y0, x1, y1);
    cell.rect(Layer::Li1, rect);
    rect
}

// A vertical li1 wire one contact wide.
fn li_v(cell: &mut Cell, x: i64, y0: i64, y1: i64) -> Rect {
    li(cell, x - HALF_LI, y0, x + HALF_LI, y1)
}

// A horizontal li1 wire one contact high.
fn li_h(cell: &mut Cell, x0: i64, x1: i64, y: i64) -> Rect {
    li(cell, x0 - HALF_LI, y - HALF_LI, x1 + HALF_LI, y + HALF_LI)
}

fn poly(cell: &mut Cell, x0: i64, y0: i64, x1: i64, y1: i64) {
    cell.rect(Layer::Poly, Rect::new(x0, y0, x1, y1));
}

// A vertical poly wire at a gate's centre.
fn poly_v(cell: &mut Cell, x: i64, y0: i64, y1: i64) {
    poly(cell, x - HALF_GATE, y0, x + HALF_GATE, y1);
}

// A horizontal met1 wire through mcons at the given x on one level, each cut
// enclosed by 0.03 um above and below and 0.06 um at the ends.
fn met1_run(cell: &mut Cell, xs: &[i64], y: i64) -> Rect {
    let (first, last) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
    for &x in xs {
        mcon(cell, x, y);
    }
    let rect = Rect::new(first - HALF_LI - 60, y - HALF_LI - 30, last + HALF_LI + 60, y + HALF_LI + 30);
    cell.rect(Layer::Met1, rect);
    rect
}

fn chain(device: Device, columns: Vec<i64>, gates: Vec<ChainGate>, bare: u64) -> Chain {
    Chain { device, length: LENGTH, columns, gates, bare }
}

fn gates(list: &[(i64, i64)]) -> Vec<ChainGate> {
    list.iter().map(|&(x, width)| ChainGate { x, width }).collect()
}

// An mcon on a source column and a met1 strap from it to a supply centred at y.
fn strap(cell: &mut Cell, column: &Rect, y: i64) {
    let cut = mcon(cell, column.centre().x, column.centre().y);
    cell.rect(Layer::Met1, Rect::new(cut.x0 - 30, (cut.y0 - 60).min(y), cut.x1 + 30, (cut.y1 + 60).max(y)));
}

// Poly from the n gate's end cap to the p gate's, for a gate both rows share.
fn join(cell: &mut Cell, n: &ChainTerminals, p: &ChainTerminals, index: usize) {
    let x = n.gates[index].centre().x;
    poly_v(cell, x, n.gates[index].y1, p.gates[index].y0);
}

// A poly contact at (x, y) joined to a gate below it that ends at top.
fn contact_below(cell: &mut Cell, gate: &Rect, x: i64, y: i64) -> Rect {
    poly_v(cell, gate.centre().x, y - POLY_PAD, gate.y0);
    poly_contact(cell, x, y)
}

// A poly contact at (x, y) joined to a gate above it.
fn contact_above(cell: &mut Cell, gate: &Rect, x: i64, y: i64) -> Rect {
    poly_v(cell, gate.centre().x, gate.y1, y + POLY_PAD);
    poly_contact(cell, x, y)
}

// A poly jumper from an n gate up to the p gate one column to its side, through
// the middle of the cell at Z_Y, for the two gates of one clock phase.
fn jumper(cell: &mut Cell, n_gate: &Rect, p_gate: &Rect) {
    let (xn, xp) = (n_gate.centre().x, p_gate.centre().x);
    poly_v(cell, xn, n_gate.y1, Z_Y + HALF_GATE);
    poly(cell, xn.min(xp) - HALF_GATE, Z_Y - HALF_GATE, xn.max(xp) + HALF_GATE, Z_Y + HALF_GATE);
    poly_v(cell, xp, Z_Y - HALF_GATE, p_gate.y0);
}

// -----------------------------------------------------------------------------
// RDFF_1
// -----------------------------------------------------------------------------
// Drawn from spice/RDFF_1.spice. The devices lie in one n-row below the
// VGND track and one p-row above it, in three chains of diffusion, left to
// right: the NOR2 that makes C, the CLK and D inverters with master and slave
// latch, and the CB inverter with the Q driver.
//
//   column  m0   m1   m2   sp   j1   j2   j3   j4   j5   j6   j7   j8   j9   j10  j11  s    k0   k1   k2
//   n-row   VGND C    VGND C    N1   VSSV DB   M1   MNA  VSSV M2   S1   SNA  VGND S2   S2   CB   VGND Q
//   p-row   VPWR CPA  C    C    N1   VPWR DB   M1   MPA  VPWR M2   S1   SPA  VPWR S2        CB   VPWR Q
//   gate       RET  N1             CLK  D    ^    ^    M2   M1   ^    ^    S2   S1             C    S2
//
// The gates marked ^ are clocked: from j3 to j5 the n gates read CB and C
// and the p gates C and CB, from j7 to j9 the n gates read C and CB and the
// p gates CB and C. Columns sp and s hold no device: sp is the li1 spine of
// C, and s takes S2 down to the Q driver's gate. The nfets of the VSSV domain
// tie down to the VSSV rail on met1 straps, those of the VGND domain up to the
// VGND track, and every pfet to VPWR. The slave latch's two pull-downs share
// column j10 and no other device does.

pub fn rdff_1() -> Result<CellView> {
    let width = RDFF_SITES * SITE_WIDTH;
    let mut cell = frame("RDFF_1", RDFF_SITES, Implants::Bands, true);

    // ---- devices --------------------------------------------------------------
    let nor_columns = vec![col(1), col(2), col(3)];
    let nor_gates = [col(1) + 230, col(2) + 230];
    let nor_n = chain(Device::Nfet01v8, nor_columns.clone(), gates(&[(nor_gates[0], WN), (nor_gates[1], WN)]), 0)
        .draw(&mut cell, N_ROW_Y)?;
    let nor_p = chain(Device::Pfet01v8Hvt, nor_columns, gates(&[(nor_gates[0], WP_NOR), (nor_gates[1], WP_NOR)]), 1 << 1)
        .draw(&mut cell, P_ROW_Y)?;

    let main_columns: Vec<i64> = (5..=15).map(col).collect();
    let stack_nodes = 1 << 4 | 1 << 8;
    let n_gates: Vec<(i64, i64)> = MAIN_GATES.iter().map(|&(x, n, _)| (x, n)).collect();
    let p_gates: Vec<(i64, i64)> = MAIN_GATES.iter().map(|&(x, _, p)| (x, p)).collect();
    let n = chain(Device::Nfet01v8, main_columns.clone(), gates(&n_gates), stack_nodes).draw(&mut cell, N_ROW_Y)?;
    let p = chain(Device::Pfet01v8Hvt, main_columns, gates(&p_gates), stack_nodes).draw(&mut cell, P_ROW_Y)?;

    let cb_columns = vec![K0, K0 + SITE_WIDTH, K0 + 2 * SITE_WIDTH];
    let cb_gates = [CB_GATES[0].0, CB_GATES[1].0];
    let cb_n_gates: Vec<(i64, i64)> = CB_GATES.iter().map(|&(x, n, _)| (x, n)).collect();
    let cb_p_gates: Vec<(i64, i64)> = CB_GATES.iter().map(|&(x, _, p)| (x, p)).collect();
    let cb_n = chain(Device::Nfet01v8, cb_columns.clone(), gates(&cb_n_gates), 0).draw(&mut cell, N_ROW_Y)?;
    let cb_p = chain(Device::Pfet01v8Hvt, cb_columns, gates(&cb_p_gates), 0).draw(&mut cell, P_ROW_Y)?;

    let tallest = p.diffs.iter().chain(&nor_p.diffs).chain(&cb_p.diffs).map(|d| d.y1).max().unwrap();
    let marker = devices::MosTerminals { diff: Rect::new(0, P_ROW_Y, width, tallest), gates: vec![], columns: vec![], dummies: vec![] };
    hvt_marker(&mut cell, width, &marker);

    let (g, c) = (|i: usize| MAIN_GATES[i].0, |i: usize| col(5 + i as i64));
    let spine = col(4);

    // ---- supplies ---------------------------------------------------------------
    // VSSV: the sources at j2 and j6, on met1 straps down to the rail, so that
    // li1 below the n-row stays free for the gate contacts beside them.
    for column in [&n.columns[1], &n.columns[5]] {
        strap(&mut cell, column, VSSV_CENTRE);
    }
    // VGND: m0 on a met1 strap up to the track, which leaves li1 beside RET
    // free; m2, the slave latch's j10 and k1 on li1.
    strap(&mut cell, &nor_n.columns[0], VGND_CENTRE);
    for column in [&nor_n.columns[2], &n.columns[9], &cb_n.columns[1]] {
        tie(&mut cell, column, VGND_CENTRE);
    }
    for column in [&nor_p.columns[0], &p.columns[1], &p.columns[5], &p.columns[9]] {
        tie(&mut cell, column, VPWR_CENTRE);
    }
    tie_on_grid(&mut cell, &cb_p.columns[1], VPWR_CENTRE);

    // ---- through columns --------------------------------------------------------
    // N1, DB, M1, M2, S1, S2, CB and Q join their n and p drains under the track.
    for index in [0, 2, 3, 6, 7, 10] {
        li_v(&mut cell, c(index), n.columns[index].y0, p.columns[index].y1);
    }
    for index in [0, 2] {
        li_v(&mut cell, cb_n.columns[index].centre().x, cb_n.columns[index].y0, cb_p.columns[index].y1);
    }

    // ---- shared gates -------------------------------------------------------------
    for index in [0, 1] {
        join(&mut cell, &nor_n, &nor_p, index);
        join(&mut cell, &cb_n, &cb_p, index);
    }
    for index in [0, 1, 4, 5, 8, 9] {
        join(&mut cell, &n, &p, index);
    }

    // ---- clock phases -------------------------------------------------------------
    // C is driven by the NOR2 on m1 (n) and m2 (p). The spine joins the two:
    // it runs from the C line below the n-row, which feeds the n gates of
    // phase C, up to the C line on met1 above the p-row, which feeds the p
    // gates of phase C. CB leaves k0 upwards to its met1 line above the
    // p-row. Each n gate of phase CB is joined by a poly jumper to the p gate
    // of phase CB beside it, so CB needs no line below the n-row.
    let nor_c_n = nor_n.columns[1].centre().x;
    li_v(&mut cell, nor_c_n, BELOW_LOW - HALF_LI, nor_n.columns[1].y0);
    li_h(&mut cell, nor_c_n, cb_gates[0], BELOW_LOW);
    li_v(&mut cell, spine, BELOW_LOW - HALF_LI, ABOVE_HIGH + HALF_LI);
    li_h(&mut cell, nor_p.columns[2].centre().x, spine, C_JOG_Y);
    for (index, x) in [(3, g(3)), (6, g(6))] {
        contact_below(&mut cell, &n.gates[index], x, BELOW_LOW);
    }
    // x0's contact sits 10 nm left of its gate, for poly spacing to the Q
    // driver's contact.
    contact_below(&mut cell, &cb_n.gates[0], cb_gates[0] - 10, BELOW_LOW);

    contact_above(&mut cell, &p.gates[2], g(2), ABOVE_HIGH);
    contact_above(&mut cell, &p.gates[7], g(7), ABOVE_HIGH);
    met1_run(&mut cell, &[spine, g(2), g(7)], ABOVE_HIGH);

    contact_above(&mut cell, &p.gates[3], g(3), ABOVE_LOW);
    contact_above(&mut cell, &p.gates[6], col(11) + 230, ABOVE_LOW);
    let cb = cb_p.columns[0].centre().x;
    li_v(&mut cell, cb, cb_p.columns[0].y1 - HALF_LI, ABOVE_LOW + HALF_LI);
    met1_run(&mut cell, &[g(3), col(11) + 230, cb], ABOVE_LOW);

    jumper(&mut cell, &n.gates[2], &p.gates[3]);
    jumper(&mut cell, &n.gates[7], &p.gates[6]);

    // ---- NOR2 inputs --------------------------------------------------------------
    // RET below the track, reached on met1 at m1; N1 in the gap above the
    // track, from j1 on met1.
    poly_contact(&mut cell, nor_gates[0], RET_Y);
    cell.pin("RET", Layer::Li1, Rect::centred(col(2), RET_Y, 330, 330));
    poly_contact(&mut cell, nor_gates[1], GAP_CONTACT_Y);
    met1_run(&mut cell, &[nor_gates[1], c(0)], GAP_CONTACT_Y);

    // ---- CLK and D ----------------------------------------------------------------
    // Contacted below the n-row, CLK's contact 70 nm left of its gate and D's
    // 15 nm right of its own, so that the two keep poly spacing to each other
    // and D's to g2. The pins lie on the grid lines of j1 and j3, clear of
    // the VSSV strap at j2.
    contact_below(&mut cell, &n.gates[0], g(0) - 70, BELOW_HIGH);
    cell.pin("CLK", Layer::Li1, Rect::centred(c(0), BELOW_HIGH, 330, 330));
    contact_below(&mut cell, &n.gates[1], g(1) + 15, BELOW_HIGH);
    cell.pin("D", Layer::Li1, Rect::centred(c(2), BELOW_HIGH, 330, 330));

    // ---- master latch ---------------------------------------------------------------
    // M1 reaches the inverter gate g5 below the n-row; M2 reaches the feedback
    // gate g4 in the gap above the track.
    li_v(&mut cell, c(3), BELOW_HIGH - HALF_LI, n.columns[3].y0);
    li_h(&mut cell, c(3), g(5), BELOW_HIGH);
    contact_below(&mut cell, &n.gates[5], g(5), BELOW_HIGH);
    poly_contact(&mut cell, g(4) + 10, GAP_CONTACT_Y);
    li_h(&mut cell, g(4) + 10, c(6), GAP_CONTACT_Y);

    // ---- slave latch and Q -----------------------------------------------------------
    // S1 reaches the slave inverter gate g9 below the n-row. S2 reaches the
    // feedback gate g8 in the gap above the track, and crosses down between
    // the chains to the Q driver's gate below the n-row.
    li_v(&mut cell, c(7), BELOW_HIGH - HALF_LI, n.columns[7].y0);
    li_h(&mut cell, c(7), g(9), BELOW_HIGH);
    contact_below(&mut cell, &n.gates[9], g(9), BELOW_HIGH);
    poly_contact(&mut cell, g(8), GAP_CONTACT_Y);
    li_h(&mut cell, g(8), S2_DOWN, GAP_CONTACT_Y);
    li_v(&mut cell, S2_DOWN, BELOW_HIGH - HALF_LI, GAP_CONTACT_Y + HALF_LI);
    // The Q driver's contact sits 25 nm left of its gate and 40 nm low, to keep
    // li1 spacing to the two contacts of the Q column and poly spacing to x0.
    li_h(&mut cell, S2_DOWN, cb_gates[1] - 25, BELOW_HIGH);
    contact_below(&mut cell, &cb_n.gates[1], cb_gates[1] - 25, BELOW_HIGH - 40);

    // The Q column lies between grid lines, so its pin is a stub out to the
    // next grid line on the right, below the track.
    let q = cb_n.columns[2].centre().x;
    let q_pin = q + LI_GRID_OFFSET;
    li(&mut cell, q - HALF_LI, MID_LOW - 165, q_pin + HALF_LI, MID_LOW + 165);
    cell.pin("Q", Layer::Li1, Rect::centred(q_pin, MID_LOW, 2 * HALF_LI, 330));

    // ---- npc ------------------------------------------------------------------------
    // One npc shape over the contacts below the n-row and one over those
    // above the p-row, to avoid npc.2 notches between staggered pads.
    cell.rect(Layer::Npc, Rect::new(g(0) - 70 - 185, BELOW_LOW - 185, cb_gates[1] + 185, BELOW_HIGH + 185));
    cell.rect(Layer::Npc, Rect::new(g(2) - 185, ABOVE_LOW - 185, g(7) + 185, ABOVE_HIGH + 185));

    let mut ports = vec![
        port("CLK", Direction::Input, Use::Signal),
        port("D", Direction::Input, Use::Signal),
        port("RET", Direction::Input, Use::Signal),
        port("Q", Direction::Output, Use::Signal),
    ];
    ports.extend(supply_ports(true));
    Ok(CellView { cell, ports, class: MacroClass::Core })
}
