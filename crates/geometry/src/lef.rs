// -----------------------------------------------------------------------------
// lef.rs : LEF abstracts through lef21
// -----------------------------------------------------------------------------

use std::path::Path as FilePath;

use lef21::{
    LefCoreClassType, LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries,
    LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinAntennaAttr, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape, LefSite, LefSiteClass, LefSymmetry, LefUnits,
};
use serde::de::value::{Error as ValueError, MapDeserializer};
use serde::Deserialize;

use crate::antenna::{joins, Areas, Nets};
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

const ROUTING: [Layer; 4] = [Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3];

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

// Shapes of one routing layer split into pieces that join, each piece given
// to the pin it touches. A piece with no pin is obstruction.
struct Pieces {
    pins: Vec<(String, Vec<Rect>)>,
    loose: Vec<Rect>,
}

fn pieces(name: &str, layer: Layer, pins: &[(&str, Rect)], drawn: &[Rect]) -> Result<Pieces> {
    let mut shapes: Vec<Rect> = pins.iter().map(|(_, rect)| *rect).chain(drawn.iter().copied()).collect();
    shapes.sort();
    shapes.dedup();

    let mut owner: Vec<usize> = (0..shapes.len()).collect();
    fn root(owner: &mut [usize], mut index: usize) -> usize {
        while owner[index] != index {
            owner[index] = owner[owner[index]];
            index = owner[index];
        }
        index
    }
    for a in 0..shapes.len() {
        for b in a + 1..shapes.len() {
            if joins(&shapes[a], &shapes[b]) {
                let (ra, rb) = (root(&mut owner, a), root(&mut owner, b));
                owner[ra.max(rb)] = ra.min(rb);
            }
        }
    }

    let mut net_of_piece: Vec<Option<&str>> = vec![None; shapes.len()];
    for (net, rect) in pins {
        let index = shapes.binary_search(rect).expect("pin shapes are in the list");
        let piece = root(&mut owner, index);
        match net_of_piece[piece] {
            Some(other) if other != *net => {
                return Err(GeometryError::Write(format!(
                    "{name}: {} shapes join the pins {other} and {net}",
                    layer.name()
                )))
            }
            _ => net_of_piece[piece] = Some(net),
        }
    }

    let mut result = Pieces { pins: Vec::new(), loose: Vec::new() };
    for (index, rect) in shapes.iter().enumerate() {
        let piece = root(&mut owner, index);
        match net_of_piece[piece] {
            Some(net) => match result.pins.iter_mut().find(|(n, _)| n == net) {
                Some((_, rects)) => rects.push(*rect),
                None => result.pins.push((net.to_string(), vec![*rect])),
            },
            None => result.loose.push(*rect),
        }
    }
    for rects in result.pins.iter_mut().map(|(_, rects)| rects).chain([&mut result.loose]) {
        let all = rects.clone();
        rects.retain(|rect| !all.iter().any(|other| other != rect && other.contains(rect)));
    }
    Ok(result)
}

// lef21 0.2.0 keeps the fields of an antenna attribute private and gives
// no constructor, so each one is built through its serde form.
fn antenna_attr(key: &str, nm2: i64) -> Result<LefPinAntennaAttr> {
    let value = LefDecimal::new(nm2, 6).normalize().to_string();
    let fields = [("key", key), ("val", value.as_str())];
    LefPinAntennaAttr::deserialize(MapDeserializer::<_, ValueError>::new(fields.into_iter()))
        .map_err(|error| GeometryError::Write(format!("{key} {value}: {error}")))
}

// An input must gate a device and an output must reach a source or drain.
// Each area found is written, in um².
fn antenna_attrs(name: &str, port: &Port, areas: Areas) -> Result<Vec<LefPinAntennaAttr>> {
    let missing = match port.direction {
        Direction::Input if areas.gate == 0 => Some("gates no device"),
        Direction::Output if areas.diffusion == 0 => Some("reaches no source or drain"),
        Direction::Inout if areas.gate == 0 && areas.diffusion == 0 => Some("reaches no device"),
        _ => None,
    };
    if let Some(what) = missing {
        return Err(GeometryError::Write(format!("{name}: signal pin {} {what}", port.name)));
    }
    let mut attrs = Vec::new();
    if areas.gate > 0 {
        attrs.push(antenna_attr("ANTENNAGATEAREA", areas.gate)?);
    }
    if areas.diffusion > 0 {
        attrs.push(antenna_attr("ANTENNADIFFAREA", areas.diffusion)?);
    }
    Ok(attrs)
}

// Pins come from the cell's pin shapes. Drawn metal that joins a pin shape
// on its own layer is part of that pin, and every other shape on a routing
// layer goes under OBS, so the abstract covers all metal.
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

    // ---- metal by piece -----------------------------------------------------
    let flat = library.flatten(name)?;
    let mut routing = Vec::new();
    for layer in ROUTING {
        let pins: Vec<(&str, Rect)> =
            cell.pins.iter().filter(|p| p.layer == layer).map(|p| (p.net.as_str(), p.rect)).collect();
        let drawn: Vec<Rect> = flat.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect();
        routing.push((layer, pieces(name, layer, &pins, &drawn)?));
    }

    // ---- pins ---------------------------------------------------------------
    let mut nets = Nets::of(library, name)?;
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
            if layers.iter().any(|g| g.layer_name == layer_name) {
                continue;
            }
            let rects = match routing.iter().find(|(layer, _)| *layer == pin.layer) {
                Some((_, found)) => found.pins.iter().find(|(net, _)| *net == port.name).unwrap().1.clone(),
                None => cell.pins.iter().filter(|p| p.net == port.name && p.layer == pin.layer).map(|p| p.rect).collect(),
            };
            layers.push(geometries(layer_name, &rects));
        }
        let antenna_attrs = match port.usage {
            Use::Signal => {
                let drawn: Vec<(Layer, Rect)> =
                    cell.pins.iter().filter(|pin| pin.net == port.name).map(|pin| (pin.layer, pin.rect)).collect();
                antenna_attrs(name, port, nets.areas(&port.name, &drawn)?)?
            }
            Use::Power | Use::Ground => Vec::new(),
        };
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
            antenna_attrs,
            ..Default::default()
        });
    }

    // ---- obstructions -------------------------------------------------------
    for (layer, found) in &routing {
        if !found.loose.is_empty() {
            lef.obs.push(geometries(layer.lef_name().unwrap(), &found.loose));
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
    let text = spaced_semicolons(&text);
    std::fs::write(path.as_ref(), format!("{banner}{text}"))
        .map_err(|error| GeometryError::Write(format!("{}: {error}", path.as_ref().display())))
}

// lef21 0.2.0 also writes the site's "CLASS CORE;", and LEF readers take a
// semicolon only as a token of its own, so one is parted from the word before.
pub fn spaced_semicolons(text: &str) -> String {
    let mut out = String::with_capacity(text.len() + 16);
    for line in text.split_inclusive('\n') {
        let body = line.trim_end();
        match body.strip_suffix(';') {
            Some(head) if !head.is_empty() && !head.ends_with(char::is_whitespace) => {
                out.push_str(head);
                out.push_str(" ;");
                out.push_str(&line[body.len()..]);
            }
            _ => out.push_str(line),
        }
    }
    out
}

pub fn read(path: impl AsRef<FilePath>) -> Result<LefLibrary> {
    LefLibrary::open(path.as_ref())
        .map_err(|error| GeometryError::Write(format!("{}: {error:?}", path.as_ref().display())))
}
