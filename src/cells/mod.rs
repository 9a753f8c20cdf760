pub mod floorplan;
pub mod hpf;
