pub mod design;
pub mod netlist;
pub mod params;
