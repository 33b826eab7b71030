//! ciliafront circuits: one typed description per block, from which the netlist (and later the layout) come.
pub mod antenna;
pub mod blocks;
pub mod design;
pub mod netlist;

pub use design::{Design, DesignError};
pub use netlist::{Device, Group, Instance, Library, Match, Subckt};
