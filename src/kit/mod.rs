pub mod header;
pub mod lef;
pub mod models;
pub mod netlist;
