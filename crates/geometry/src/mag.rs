// -----------------------------------------------------------------------------
// mag.rs : Magic .mag writer for the sky130A technology
// -----------------------------------------------------------------------------

use std::fmt::Write as _;

use crate::lef::{Direction, Port, Use};
use crate::{GeometryError, Layer, Library, Rect, Region, Result, GRID};

// Magic's internal unit with magscale 1 2 is 5 nm.
const UNIT: i64 = 5;

// Contact tiles of via1 and via2 are larger than their cuts: Magic writes
// the cut back with squares-grid and these borders.
const VIA1_BORDER: i64 = 55;
const VIA2_BORDER: i64 = 40;

fn scaled(value: i64) -> Result<i64> {
    if value.rem_euclid(GRID) != 0 {
        return Err(GeometryError::OffGrid(value));
    }
    Ok(value / UNIT)
}

fn rect_text(rect: &Rect) -> Result<String> {
    Ok(format!("{} {} {} {}", scaled(rect.x0)?, scaled(rect.y0)?, scaled(rect.x1)?, scaled(rect.y1)?))
}

fn label_type(layer: Layer) -> Result<&'static str> {
    layer
        .info()
        .magic
        .ok_or_else(|| GeometryError::Write(format!("no Magic label type for {}", layer.name())))
}

// Magic types of the cell, each a region, in the order Magic paints them.
pub fn magic_types(flat: &[(Layer, Rect)]) -> Vec<(&'static str, Region)> {
    let layer = |wanted: Layer| {
        let rects: Vec<Rect> = flat.iter().filter(|(l, _)| *l == wanted).map(|(_, r)| *r).collect();
        Region::new(&rects)
    };
    let (nwell, nsdm, psdm, hvtp) = (layer(Layer::Nwell), layer(Layer::Nsdm), layer(Layer::Psdm), layer(Layer::Hvtp));
    let (diff, tap, poly, licon) = (layer(Layer::Diff), layer(Layer::Tap), layer(Layer::Poly), layer(Layer::Licon1));
    let (li, mcon, met1, met2, met3) = (layer(Layer::Li1), layer(Layer::Mcon), layer(Layer::Met1), layer(Layer::Met2), layer(Layer::Met3));
    let via1 = layer(Layer::Via).grow(VIA1_BORDER, VIA1_BORDER);
    let via2 = layer(Layer::Via2).grow(VIA2_BORDER, VIA2_BORDER);

    // ---- active plane -------------------------------------------------------
    let gate = diff.and(&poly);
    let ntype = diff.and(&nsdm).not(&psdm);
    let ptype = diff.and(&psdm).not(&nsdm);
    let diff_cut = licon.and(&diff);
    let tap_cut = licon.and(&tap);
    let poly_cut = licon.and(&poly).not(&diff).not(&tap);

    vec![
        ("nwell", nwell),
        ("ndiff", ntype.not(&poly).not(&licon)),
        ("pdiff", ptype.not(&poly).not(&licon)),
        ("nmos", gate.and(&nsdm)),
        ("pmos", gate.and(&psdm).not(&hvtp)),
        ("pmoshvt", gate.and(&psdm).and(&hvtp)),
        ("ndiffc", diff_cut.and(&nsdm)),
        ("pdiffc", diff_cut.and(&psdm)),
        ("psubdiff", tap.and(&psdm).not(&licon)),
        ("nsubdiff", tap.and(&nsdm).not(&licon)),
        ("psubdiffcont", tap_cut.and(&psdm)),
        ("nsubdiffcont", tap_cut.and(&nsdm)),
        ("poly", poly.not(&diff).not(&licon)),
        ("polycont", poly_cut),
        // ---- routing planes -------------------------------------------------
        ("locali", li.not(&licon).not(&mcon)),
        ("viali", mcon.clone()),
        ("metal1", met1.not(&mcon).not(&via1)),
        ("via1", via1.clone()),
        ("metal2", met2.not(&via1).not(&via2)),
        ("via2", via2.clone()),
        ("metal3", met3.not(&via2)),
    ]
}

fn port_text(port: &Port) -> &'static str {
    match (port.usage, port.direction) {
        (Use::Power, _) => "power bidirectional",
        (Use::Ground, _) => "ground bidirectional",
        (Use::Signal, Direction::Input) => "signal input",
        (Use::Signal, Direction::Output) => "signal output",
        (Use::Signal, Direction::Inout) => "signal bidirectional",
    }
}

pub fn write_text(library: &Library, name: &str, ports: &[Port]) -> Result<String> {
    let cell = library.get(name)?;
    let flat = library.flatten(name)?;
    let mut text = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");

    // ---- paint --------------------------------------------------------------
    for (magic, region) in magic_types(&flat) {
        if region.is_empty() {
            continue;
        }
        let _ = writeln!(text, "<< {magic} >>");
        for rect in region.rects() {
            let _ = writeln!(text, "rect {}", rect_text(rect)?);
        }
    }

    // ---- labels -------------------------------------------------------------
    if !cell.pins.is_empty() {
        text.push_str("<< labels >>\n");
    }
    for pin in &cell.pins {
        let index = ports
            .iter()
            .position(|p| p.name == pin.net)
            .ok_or_else(|| GeometryError::Write(format!("{name}: pin {} is not a port", pin.net)))?;
        let _ = writeln!(
            text,
            "flabel {} s {} 0 FreeSans 200 0 0 0 {}\nport {} nsew {}",
            label_type(pin.layer)?,
            rect_text(&pin.rect)?,
            pin.net,
            index + 1,
            port_text(&ports[index])
        );
    }

    // ---- properties ---------------------------------------------------------
    text.push_str("<< properties >>\n");
    if let Some(outline) = cell.outline {
        let _ = writeln!(text, "string FIXED_BBOX {}", rect_text(&outline)?);
    }
    for (layer, hint) in [(Layer::Hvtp, "HVTP"), (Layer::Npc, "NPC"), (Layer::Nsdm, "NSDM"), (Layer::Psdm, "PSDM")] {
        let rects: Vec<Rect> = flat.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect();
        let region = Region::new(&rects);
        if region.is_empty() {
            continue;
        }
        let values: Result<Vec<String>> = region.rects().iter().map(rect_text).collect();
        let _ = writeln!(text, "string MASKHINTS_{hint} {}", values?.join(" "));
    }
    text.push_str("<< end >>\n");
    Ok(text)
}

pub fn write(library: &Library, name: &str, ports: &[Port], path: impl AsRef<std::path::Path>) -> Result<()> {
    let text = write_text(library, name, ports)?;
    std::fs::write(path.as_ref(), text)
        .map_err(|error| GeometryError::Write(format!("{}: {error}", path.as_ref().display())))
}
