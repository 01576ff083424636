// -----------------------------------------------------------------------------
// lib.rs : characterisation, views and hand checks
// -----------------------------------------------------------------------------

pub mod constraint;
pub mod corners;
pub mod deck;
pub mod figures;
pub mod flow;
pub mod handcheck;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod ngspice;
pub mod result;
pub mod session;
pub mod tables;
pub mod verilog;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub(crate) fn error<T>(message: impl Into<String>) -> Result<T> {
    Err(Error(message.into()))
}
