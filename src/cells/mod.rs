pub mod floorplan;
pub mod hpf;
pub mod relax;

use crate::cell::Direction;

/// The directions of a pin table's signal ports (input or output); the supplies are left inout.
pub fn directions(table: &[(&'static str, &str, &str)]) -> Vec<(&'static str, Direction)> {
    table
        .iter()
        .filter_map(|&(name, direction, _)| match direction {
            "input" => Some((name, Direction::Input)),
            "output" => Some((name, Direction::Output)),
            _ => None,
        })
        .collect()
}
