pub mod beside;
pub mod compare;
pub mod design;
pub mod fit;
pub mod model;
pub mod netlist;
pub mod params;
pub mod size;
