// -----------------------------------------------------------------------------
// gds.rs : GDS writer and reader through gds21
// -----------------------------------------------------------------------------

use std::path::Path as FilePath;

use chrono::NaiveDate;
use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans,
    GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::{Cell, GeometryError, Layer, Library, Orientation, Purpose, Rect, Result};

// Fixed stamps keep a rebuilt GDS byte-equal to the last one.
fn stamp() -> GdsDateTimes {
    let when = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: when, accessed: when }
}

fn coordinate(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| GeometryError::Write(format!("{value} nm overflows GDS")))
}

fn boundary(spec: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let (x0, y0, x1, y1) = (
        coordinate(rect.x0)?,
        coordinate(rect.y0)?,
        coordinate(rect.x1)?,
        coordinate(rect.y1)?,
    );
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: spec.0,
        datatype: spec.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

fn strans(orientation: Orientation) -> Option<GdsStrans> {
    let (reflected, angle) = match orientation {
        Orientation::R0 => return None,
        Orientation::MX => (true, None),
        Orientation::MY => (true, Some(180.0)),
        Orientation::R180 => (false, Some(180.0)),
    };
    Some(GdsStrans { reflected, angle, ..Default::default() })
}

fn structure(cell: &Cell) -> Result<GdsStruct> {
    let mut gds = GdsStruct::new(cell.name.clone());
    gds.dates = stamp();

    // ---- drawn shapes ---------------------------------------------------------
    for (layer, rect) in cell.own_rects() {
        rect.on_grid()?;
        gds.elems.push(boundary(layer.gds(Purpose::Drawing).unwrap(), &rect)?);
    }
    if let Some(outline) = cell.outline {
        gds.elems.push(boundary(Layer::PrBoundary.gds(Purpose::Drawing).unwrap(), &outline)?);
    }

    // ---- pins and labels ----------------------------------------------------
    for pin in &cell.pins {
        let spec = pin
            .layer
            .gds(Purpose::Pin)
            .ok_or_else(|| GeometryError::Write(format!("{} has no pin purpose", pin.layer.name())))?;
        gds.elems.push(boundary(spec, &pin.rect)?);
    }
    for label in &cell.labels {
        let spec = label
            .layer
            .gds(Purpose::Label)
            .ok_or_else(|| GeometryError::Write(format!("{} has no label purpose", label.layer.name())))?;
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: spec.0,
            texttype: spec.1,
            xy: GdsPoint::new(coordinate(label.at.x)?, coordinate(label.at.y)?),
            ..Default::default()
        }));
    }

    // ---- hierarchy ----------------------------------------------------------
    for instance in &cell.instances {
        gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(coordinate(instance.origin.x)?, coordinate(instance.origin.y)?),
            strans: strans(instance.orientation),
            ..Default::default()
        }));
    }
    for array in &cell.arrays {
        let (x, y) = (coordinate(array.origin.x)?, coordinate(array.origin.y)?);
        let right = coordinate(array.origin.x + array.columns as i64 * array.pitch_x)?;
        let top = coordinate(array.origin.y + array.rows as i64 * array.pitch_y)?;
        gds.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name: array.cell.clone(),
            xy: [GdsPoint::new(x, y), GdsPoint::new(right, y), GdsPoint::new(x, top)],
            cols: array.columns as i16,
            rows: array.rows as i16,
            ..Default::default()
        }));
    }
    Ok(gds)
}

// One GDS library holding the named cell and every cell below it.
pub fn library(library: &Library, top: &str) -> Result<GdsLibrary> {
    let mut gds = GdsLibrary::new(library.name.clone());
    gds.dates = stamp();
    gds.units = GdsUnits::new(1e-3, 1e-9);
    let needed = needed_cells(library, top)?;
    for cell in library.ordered()? {
        if needed.contains(&cell.name) {
            gds.structs.push(structure(cell)?);
        }
    }
    Ok(gds)
}

fn needed_cells(library: &Library, top: &str) -> Result<Vec<String>> {
    let cell = library.get(top)?;
    let mut names = vec![top.to_string()];
    for child in cell.instances.iter().map(|i| &i.cell).chain(cell.arrays.iter().map(|a| &a.cell)) {
        for name in needed_cells(library, child)? {
            if !names.contains(&name) {
                names.push(name);
            }
        }
    }
    Ok(names)
}

pub fn write(library_in: &Library, top: &str, path: impl AsRef<FilePath>) -> Result<()> {
    library(library_in, top)?
        .save(path.as_ref())
        .map_err(|error| GeometryError::Write(format!("{}: {error:?}", path.as_ref().display())))
}

// Rectangles of one structure read back, by GDS layer and datatype.
pub fn read_rects(path: impl AsRef<FilePath>, name: &str) -> Result<Vec<((i16, i16), Rect)>> {
    let gds = GdsLibrary::load(path.as_ref())
        .map_err(|error| GeometryError::Write(format!("{}: {error:?}", path.as_ref().display())))?;
    let structure = gds
        .structs
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| GeometryError::UnknownCell(name.to_string()))?;
    let mut rects = Vec::new();
    for element in &structure.elems {
        if let GdsElement::GdsBoundary(b) = element {
            let xs = b.xy.iter().map(|p| p.x as i64);
            let ys = b.xy.iter().map(|p| p.y as i64);
            let rect = Rect::new(
                xs.clone().min().unwrap(),
                ys.clone().min().unwrap(),
                xs.max().unwrap(),
                ys.max().unwrap(),
            );
            rects.push(((b.layer, b.datatype), rect));
        }
    }
    Ok(rects)
}
