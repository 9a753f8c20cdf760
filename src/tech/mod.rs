pub mod sky130;

pub use sky130::{Kit, Layer};
