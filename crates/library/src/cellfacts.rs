// -----------------------------------------------------------------------------
// cellfacts.rs : diffusion, tap contacts and pin roles for the block check
// -----------------------------------------------------------------------------

use std::fmt::Write;

use geometry::lef::MacroClass;
use geometry::{Layer, Library, Rect};

use crate::block::{FOOTER, HOLD_HELPER, ISOLATOR_INPUTS, PUMP, VGND_OUTPUTS};
use crate::CellView;

type Result<T> = std::result::Result<T, Box<dyn std::error::Error>>;

// One line of the table: cell, kind and values.
#[derive(Debug, Clone, PartialEq)]
pub struct Fact {
    pub cell: String,
    pub kind: &'static str,
    pub values: Vec<String>,
}

fn inside(point: (i64, i64), rect: &Rect) -> bool {
    point.0 > rect.x0 && point.0 < rect.x1 && point.1 > rect.y0 && point.1 < rect.y1
}

fn centre(rect: &Rect) -> (i64, i64) {
    // doubled, so that odd sizes keep their half nanometre
    (rect.x0 + rect.x1, rect.y0 + rect.y1)
}

fn doubled(rect: &Rect) -> Rect {
    Rect::new(2 * rect.x0, 2 * rect.y0, 2 * rect.x1, 2 * rect.y1)
}

// Implant of a shape from its centre: "n" under nsdm, "p" under psdm.
fn implant(name: &str, what: &str, rect: &Rect, shapes: &[(Layer, Rect)]) -> Result<&'static str> {
    let point = centre(rect);
    let under = |layer: Layer| shapes.iter().any(|(l, r)| *l == layer && inside(point, &doubled(r)));
    match (under(Layer::Nsdm), under(Layer::Psdm)) {
        (true, false) => Ok("n"),
        (false, true) => Ok("p"),
        _ => Err(format!("{name}: {what} at ({}, {}) nm is not under exactly one of nsdm and psdm", rect.x0, rect.y0).into()),
    }
}

fn box_values(rect: &Rect) -> Vec<String> {
    [rect.x0, rect.y0, rect.x1, rect.y1].iter().map(|v| v.to_string()).collect()
}

// Diffusion of every drawn cell by type, and the licons of the tap cell.
// A p-diffusion must lie in the n-well and an n-diffusion outside it, so a
// wrong implant is refused rather than measured from the wrong tap.
pub fn facts(views: &[CellView]) -> Result<Vec<Fact>> {
    let taps: Vec<&str> = views.iter().filter(|v| v.class == MacroClass::WellTap).map(|v| v.cell.name.as_str()).collect();
    let [tap] = taps[..] else {
        return Err(format!("the library has {} well-tap cells, not one", taps.len()).into());
    };
    let mut library = Library::new(crate::LIBRARY);
    for view in views {
        library.add(view.cell.clone());
    }
    let mut lines = Vec::new();
    for view in views {
        let name = view.cell.name.as_str();
        let outline = view.cell.outline.ok_or_else(|| format!("{name} has no outline"))?;
        lines.push(Fact { cell: name.into(), kind: "size", values: vec![outline.width().to_string(), outline.height().to_string()] });
        let shapes = library.flatten(name)?;
        let in_well = |rect: &Rect| {
            let point = centre(rect);
            shapes.iter().any(|(l, r)| *l == Layer::Nwell && inside(point, &doubled(r)))
        };

        // diffusion
        for (_, rect) in shapes.iter().filter(|(l, _)| *l == Layer::Diff) {
            let kind = match (implant(name, "diff", rect, &shapes)?, in_well(rect)) {
                ("p", true) => "pdiff",
                ("n", false) => "ndiff",
                (implant, _) => {
                    return Err(format!("{name}: {implant}-diff at ({}, {}) nm is on the wrong side of the n-well", rect.x0, rect.y0).into())
                }
            };
            lines.push(Fact { cell: name.into(), kind, values: box_values(rect) });
        }

        // tap contacts
        if name != tap {
            continue;
        }
        let taps: Vec<&Rect> = shapes.iter().filter(|(l, _)| *l == Layer::Tap).map(|(_, r)| r).collect();
        let mut found = [0; 2];
        for (_, licon) in shapes.iter().filter(|(l, _)| *l == Layer::Licon1) {
            let Some(strip) = taps.iter().find(|t| inside(centre(licon), &doubled(t))) else { continue };
            let kind = match (implant(name, "tap", strip, &shapes)?, in_well(strip)) {
                ("n", true) => "well_licon",
                ("p", false) => "substrate_licon",
                (implant, _) => {
                    return Err(format!("{name}: {implant}-tap at ({}, {}) nm is on the wrong side of the n-well", strip.x0, strip.y0).into())
                }
            };
            found[usize::from(kind == "well_licon")] += 1;
            lines.push(Fact { cell: name.into(), kind, values: box_values(licon) });
        }
        if found.contains(&0) {
            return Err(format!("{name}: the tap cell needs a licon in a substrate tap and in a well tap").into());
        }
    }

    // pin roles
    let role = |cell: &str, kind: &'static str, pin: &str| Fact { cell: cell.into(), kind, values: vec![pin.into()] };
    lines.push(role(FOOTER.0, "footer", FOOTER.1));
    lines.push(role(PUMP.0, "pump", PUMP.1));
    lines.push(role(HOLD_HELPER.0, "hold", HOLD_HELPER.1));
    lines.push(role(tap, "tap", "-"));
    for (cell, pin) in ISOLATOR_INPUTS {
        lines.push(role(cell, "isolator_input", pin));
    }
    for (cell, pin) in VGND_OUTPUTS {
        lines.push(role(cell, "vgnd_output", pin));
    }
    Ok(lines)
}

pub fn table(facts: &[Fact], generator: &str) -> String {
    let rule = "-".repeat(78);
    let mut text = format!("# {rule}\n# cellfacts.tsv : generated by {generator}, do not edit\n# {rule}\n\n");
    text.push_str("# Boxes are x0 y0 x1 y1 in nm in the cell's own frame (R0).\n");
    for fact in facts {
        writeln!(text, "{}\t{}\t{}", fact.cell, fact.kind, fact.values.join("\t")).ok();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn all() -> Vec<Fact> {
        facts(&crate::all_cells().unwrap()).unwrap()
    }

    #[test]
    fn every_drawn_cell_has_a_size_and_the_tap_both_licons() {
        let facts = all();
        for view in crate::all_cells().unwrap() {
            assert!(facts.iter().any(|f| f.cell == view.cell.name && f.kind == "size"), "{}", view.cell.name);
        }
        let count = |cell: &str, kind: &str| facts.iter().filter(|f| f.cell == cell && f.kind == kind).count();
        assert!(count("TAP", "well_licon") > 0 && count("TAP", "substrate_licon") > 0);
        assert_eq!(count("TAP", "ndiff") + count("TAP", "pdiff"), 0);
        assert_eq!(count("FILL_1", "ndiff") + count("FILL_1", "pdiff"), 0);
        assert!(count("INV_4", "ndiff") > 0 && count("INV_4", "pdiff") > 0);
    }

    // The template puts the n-well in the upper part of every cell, so the
    // well tap and every p-diffusion sit above every n-diffusion.
    #[test]
    fn p_diffusion_and_the_well_tap_lie_above_n_diffusion() {
        let facts = all();
        let y = |f: &Fact| (f.values[1].parse::<i64>().unwrap(), f.values[3].parse::<i64>().unwrap());
        let lowest_p = facts.iter().filter(|f| f.kind == "pdiff" || f.kind == "well_licon").map(|f| y(f).0).min().unwrap();
        let highest_n = facts.iter().filter(|f| f.kind == "ndiff" || f.kind == "substrate_licon").map(|f| y(f).1).max().unwrap();
        assert!(lowest_p > highest_n, "{lowest_p} {highest_n}");
    }

    #[test]
    fn a_missing_tap_or_implant_fails() {
        let mut views = crate::all_cells().unwrap();
        views.retain(|v| v.class != MacroClass::WellTap);
        assert!(facts(&views).unwrap_err().to_string().contains("0 well-tap cells"));
        let mut views = crate::all_cells().unwrap();
        let inv = views.iter_mut().find(|v| v.cell.name == "INV_4").unwrap();
        inv.cell.rects.retain(|(layer, _)| *layer != Layer::Psdm);
        let error = facts(&views).unwrap_err().to_string();
        assert!(error.contains("INV_4") && error.contains("nsdm and psdm"), "{error}");
    }

    #[test]
    fn the_table_has_a_banner_and_one_line_a_fact() {
        let facts = all();
        let text = table(&facts, "escrow cellfacts");
        assert!(text.contains("# cellfacts.tsv : generated by escrow cellfacts, do not edit"));
        assert_eq!(text.lines().filter(|l| !l.starts_with('#') && !l.is_empty()).count(), facts.len());
        assert!(text.contains("FOOTER_8\tfooter\tSLEEP_B"));
        assert!(text.contains("ISOLAT_2\tvgnd_output\tX"));
    }
}
