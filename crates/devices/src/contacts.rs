// -----------------------------------------------------------------------------
// contacts.rs : poly contacts, mcon and via1 landings
// -----------------------------------------------------------------------------

use geometry::{Cell, Layer, Rect};

use crate::rules::*;

// Poly pad, licon, npc and li1 pad around a point; returns the li1 pad.
// The pad is long in x, so the 0.08 um enclosures of licon.8a and li.5 lie in x.
pub fn poly_contact(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    let licon = Rect::centred(cx, cy, LICON_1_SIZE, LICON_1_SIZE);
    cell.rect(Layer::Licon1, licon);
    cell.rect(Layer::Poly, licon.grow(LICON_8A_POLY_ENCLOSE_ONE, LICON_8_POLY_ENCLOSE));
    cell.rect(Layer::Npc, licon.grow(LICON_15_NPC_ENCLOSE, LICON_15_NPC_ENCLOSE));
    let pad = licon.grow(0, LI_5_ENCLOSE_LICON_ONE);
    cell.rect(Layer::Li1, pad);
    pad
}

// One mcon cut; the li1 and met1 around it are the caller's.
pub fn mcon(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    let cut = Rect::centred(cx, cy, CT_1_SIZE, CT_1_SIZE);
    cell.rect(Layer::Mcon, cut);
    cut
}

// One via1 cut with a met2 landing long in x; returns the met2 pad.
pub fn via1(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    let cut = Rect::centred(cx, cy, VIA_1A_SIZE, VIA_1A_SIZE);
    cell.rect(Layer::Via, cut);
    let pad = cut.grow(M2_5_ENCLOSE_VIA_ONE, M2_4_ENCLOSE_VIA);
    cell.rect(Layer::Met2, pad);
    pad
}
