//! furl: typed layout primitives for SKY130. Each primitive writes a SPICE subcircuit, GDS and LEF
//! from one description.

pub mod calibrate;
pub mod cell;
pub mod cells;
pub mod clock;
pub mod compose;
pub mod datasheet;
pub mod design;
pub mod error;
pub mod extracted;
pub mod geom;
pub mod measure;
pub mod place;
pub mod prim;
pub mod rules;
pub mod ratio;
pub mod size;
pub mod tech;
pub mod veriloga;
pub mod write;

pub use error::{Error, Result};
