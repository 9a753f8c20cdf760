pub mod hpf;
