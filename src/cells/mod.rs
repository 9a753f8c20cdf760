pub mod floorplan;
pub mod hpf;
pub mod relax;
