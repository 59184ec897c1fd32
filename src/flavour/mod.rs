pub mod devices;
pub mod ladder;
pub mod netlist;
