// -----------------------------------------------------------------------------
// lef.rs : LEF abstracts through lef21
// -----------------------------------------------------------------------------

use std::path::Path as FilePath;

use lef21::{
    LefCoreClassType, LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries,
    LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort,
    LefShape, LefSite, LefSiteClass, LefSymmetry, LefUnits,
};

use crate::{GeometryError, Layer, Library, Rect, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MacroClass {
    Core,
    WellTap,
    Spacer,
}

pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect_shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect_shape).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn units() -> LefUnits {
    LefUnits { database_microns: Some(LefDbuPerMicron::try_new(1000.into()).unwrap()), ..Default::default() }
}

fn site_of(site: &Site) -> LefSite {
    LefSite {
        name: site.name.clone(),
        class: LefSiteClass::Core,
        size: (decimal(site.width), decimal(site.height)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Default::default(),
    }
}

pub fn site_library(site: &Site) -> LefLibrary {
    LefLibrary {
        version: Some(LefDecimal::new(58, 1)),
        units: Some(units()),
        sites: vec![site_of(site)],
        ..Default::default()
    }
}

// Pins come from the cell's pin shapes. Every other shape on a routing layer
// goes under OBS, so the abstract covers all metal.
pub fn abstract_of(
    library: &Library,
    name: &str,
    ports: &[Port],
    class: MacroClass,
    site: &Site,
) -> Result<LefMacro> {
    let cell = library.get(name)?;
    let outline = cell
        .outline
        .ok_or_else(|| GeometryError::Write(format!("{name} has no outline")))?;
    let mut lef = LefMacro::new(name);
    lef.class = Some(LefMacroClass::Core {
        tp: match class {
            MacroClass::Core => None,
            MacroClass::WellTap => Some(LefCoreClassType::WellTap),
            MacroClass::Spacer => Some(LefCoreClassType::Spacer),
        },
    });
    lef.foreign = Some(LefForeign { cell_name: name.to_string(), pt: Some(LefPoint::new(decimal(0), decimal(0))), orient: Default::default() });
    lef.origin = Some(LefPoint::new(decimal(-outline.x0), decimal(-outline.y0)));
    lef.size = Some((decimal(outline.width()), decimal(outline.height())));
    lef.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef.site = Some(site.name.clone());

    // ---- pins ---------------------------------------------------------------
    for port in ports {
        let shapes: Vec<_> = cell.pins.iter().filter(|pin| pin.net == port.name).collect();
        if shapes.is_empty() {
            return Err(GeometryError::Write(format!("{name}: port {} has no pin shape", port.name)));
        }
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in shapes {
            let layer_name = pin
                .layer
                .lef_name()
                .ok_or_else(|| GeometryError::Write(format!("{} has no LEF name", pin.layer.name())))?;
            match layers.iter_mut().find(|g| g.layer_name == layer_name) {
                Some(group) => group.geometries.push(rect_shape(&pin.rect)),
                None => layers.push(geometries(layer_name, &[pin.rect])),
            }
        }
        lef.pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match port.usage {
                Use::Signal => LefPinUse::Signal,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            shape: None,
            antenna_model: None,
            antenna_attrs: Vec::new(),
            ..Default::default()
        });
    }

    // ---- obstructions -------------------------------------------------------
    let flat = library.flatten(name)?;
    for layer in [Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3] {
        let covered: Vec<Rect> = cell.pins.iter().filter(|p| p.layer == layer).map(|p| p.rect).collect();
        let mut loose: Vec<Rect> = flat
            .iter()
            .filter(|(l, rect)| *l == layer && !covered.iter().any(|pin| pin.contains(rect)))
            .map(|(_, rect)| *rect)
            .collect();
        loose.sort();
        loose.dedup();
        let inner: Vec<Rect> = loose.clone();
        loose.retain(|rect| !inner.iter().any(|other| other != rect && other.contains(rect)));
        if !loose.is_empty() {
            lef.obs.push(geometries(layer.lef_name().unwrap(), &loose));
        }
    }
    Ok(lef)
}

pub fn macro_library(macros: Vec<LefMacro>) -> LefLibrary {
    LefLibrary {
        version: Some(LefDecimal::new(58, 1)),
        units: Some(units()),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        macros,
        ..Default::default()
    }
}

pub fn write(lef: &LefLibrary, path: impl AsRef<FilePath>, banner: &str) -> Result<()> {
    let mut text = lef.to_string().map_err(|error| GeometryError::Write(format!("{error:?}")))?;

    // lef21 0.2.0 writes "MACRO name ;", "SITE name ;" and "END name ;" at
    // the top level, which LEF readers reject. The statements inside a MACRO
    // keep their semicolons.
    for site in &lef.sites {
        text = text.replace(&format!("\nSITE {} ;", site.name), &format!("\nSITE {}", site.name));
        text = text.replace(&format!("END {} ;", site.name), &format!("END {}", site.name));
    }
    for cell in &lef.macros {
        text = text.replace(&format!("\nMACRO {} ;", cell.name), &format!("\nMACRO {}", cell.name));
    }
    std::fs::write(path.as_ref(), format!("{banner}{text}"))
        .map_err(|error| GeometryError::Write(format!("{}: {error}", path.as_ref().display())))
}

pub fn read(path: impl AsRef<FilePath>) -> Result<LefLibrary> {
    LefLibrary::open(path.as_ref())
        .map_err(|error| GeometryError::Write(format!("{}: {error:?}", path.as_ref().display())))
}
