// -----------------------------------------------------------------------------
// lib.rs : device PCells for sky130A
// -----------------------------------------------------------------------------

pub mod contacts;
pub mod mos;
pub mod rings;
pub mod rules;
pub mod taps;

pub use contacts::{mcon, poly_contact, via1};
pub use mos::{Device, Mos, MosTerminals};
pub use rings::{guard_ring, via_stack, RingKind};
pub use taps::{substrate_tap, well_tap};

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct RuleError {
    pub rule: &'static str,
    pub message: String,
}

impl fmt::Display for RuleError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.rule, self.message)
    }
}

impl std::error::Error for RuleError {}

pub type Result<T> = std::result::Result<T, RuleError>;

pub(crate) fn fail<T>(rule: &'static str, message: String) -> Result<T> {
    Err(RuleError { rule, message })
}
