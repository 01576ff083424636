// -----------------------------------------------------------------------------
// lib.rs : geometry core for the escrow-latch cells
// -----------------------------------------------------------------------------

pub mod antenna;
pub mod cell;
pub mod gds;
pub mod layers;
pub mod lef;
pub mod mag;
pub mod region;
pub mod shapes;

pub use cell::{Array, Cell, Instance, Library, Orientation};
pub use layers::{Layer, Purpose};
pub use region::Region;
pub use shapes::{Label, Path, Pin, Point, Rect};

use std::fmt;

// Every coordinate is an integer count of nanometres. The kit's grid is 5 nm.
pub const GRID: i64 = 5;

#[derive(Debug, Clone, PartialEq)]
pub enum GeometryError {
    UnknownLayer(String),
    NotManhattan { from: Point, to: Point },
    OffGrid(i64),
    EmptyShape(String),
    UnknownCell(String),
    Write(String),
}

impl fmt::Display for GeometryError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            GeometryError::UnknownLayer(name) => write!(f, "unknown sky130A layer '{name}'"),
            GeometryError::NotManhattan { from, to } => write!(
                f,
                "path segment ({}, {}) to ({}, {}) is not Manhattan",
                from.x, from.y, to.x, to.y
            ),
            GeometryError::OffGrid(value) => write!(f, "{value} nm is off the {GRID} nm grid"),
            GeometryError::EmptyShape(what) => write!(f, "empty shape: {what}"),
            GeometryError::UnknownCell(name) => write!(f, "unknown cell '{name}'"),
            GeometryError::Write(message) => write!(f, "write failed: {message}"),
        }
    }
}

impl std::error::Error for GeometryError {}

pub type Result<T> = std::result::Result<T, GeometryError>;

// Micrometres to nanometres, rounded to the nearest nanometre.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}
