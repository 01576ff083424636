// -----------------------------------------------------------------------------
// facts.rs : supplies, kit paths and tap spacing from facts.toml
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use serde::Deserialize;

const SOURCE: &str = "scripts/facts.toml";
const TEXT: &str = include_str!("../../../scripts/facts.toml");

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Facts {
    pub supplies: Vec<String>,
    pub bodies: Bodies,
    pub kit: Kit,
    pub taps: Taps,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields, rename_all = "UPPERCASE")]
pub struct Bodies {
    pub vpb: String,
    pub vnb: String,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub tech_lef: String,
    pub layer_map: String,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Taps {
    pub tap_distance_um: f64,
    pub latchup_um: f64,
}

impl Facts {
    // Supply pins of a cell and the block net of each, rails first.
    pub fn supply_pins(&self) -> Vec<(String, String)> {
        let mut pins: Vec<(String, String)> = self.supplies.iter().map(|net| (net.clone(), net.clone())).collect();
        pins.push(("VPB".to_string(), self.bodies.vpb.clone()));
        pins.push(("VNB".to_string(), self.bodies.vnb.clone()));
        pins
    }

    pub fn tech_lef(&self) -> Option<PathBuf> {
        let root = std::env::var("PDK_ROOT").ok().filter(|root| !root.is_empty())?;
        Some(Path::new(&root).join(&self.kit.tech_lef))
    }
}

pub fn parse(source: &str, text: &str) -> Result<Facts, String> {
    let facts: Facts = toml::from_str(text).map_err(|error| format!("{source}: facts: {error}"))?;
    if facts.supplies.is_empty() || facts.supplies.iter().any(|net| net.is_empty()) {
        return Err(format!("{source}: facts: supplies must name at least one net"));
    }
    for body in [&facts.bodies.vpb, &facts.bodies.vnb] {
        if !facts.supplies.contains(body) {
            return Err(format!("{source}: facts: body net {body} is not a supply"));
        }
    }
    let taps = &facts.taps;
    if !(taps.tap_distance_um > 0.0 && taps.tap_distance_um < taps.latchup_um && taps.latchup_um.is_finite()) {
        return Err(format!("{source}: facts: tap_distance_um must lie between 0 and latchup_um"));
    }
    Ok(facts)
}

// The committed file is part of the build, so a bad one stops every command.
pub fn facts() -> &'static Facts {
    static FACTS: OnceLock<Facts> = OnceLock::new();
    FACTS.get_or_init(|| parse(SOURCE, TEXT).unwrap_or_else(|message| panic!("{message}")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn committed_facts_read() {
        let facts = facts();
        assert_eq!(facts.supplies, ["VPWR", "VSSV", "VGND"]);
        assert_eq!(facts.supply_pins()[3], ("VPB".to_string(), "VPWR".to_string()));
        assert_eq!(facts.supply_pins()[4], ("VNB".to_string(), "VGND".to_string()));
        assert!(facts.kit.tech_lef.ends_with(".tlef"));
        assert_eq!((facts.taps.tap_distance_um, facts.taps.latchup_um), (14.0, 15.0));
    }

    #[test]
    fn unknown_key_is_refused() {
        let text = TEXT.replace("latchup_um      = 15", "latchup_um = 15\nspacing_um = 3");
        let message = parse("case.toml", &text).unwrap_err();
        assert!(message.contains("case.toml") && message.contains("spacing_um"), "{message}");
    }

    #[test]
    fn garbled_and_missing_are_refused() {
        assert!(parse("case.toml", "supplies = [\"VPWR\"").unwrap_err().contains("case.toml"));
        let without = TEXT.replace("[taps]", "[other]");
        assert!(parse("case.toml", &without).is_err());
    }

    #[test]
    fn body_on_no_supply_is_refused() {
        let text = TEXT.replace("VNB = \"VGND\"", "VNB = \"VSS\"");
        assert!(parse("case.toml", &text).unwrap_err().contains("VSS"));
    }

    #[test]
    fn tap_distance_past_the_latchup_limit_is_refused() {
        let text = TEXT.replace("tap_distance_um = 14", "tap_distance_um = 15.01");
        assert!(parse("case.toml", &text).unwrap_err().contains("tap_distance_um"));
        let inside = TEXT.replace("tap_distance_um = 14", "tap_distance_um = 14.99");
        assert!(parse("case.toml", &inside).is_ok());
    }
}
