//! fdota: its design inputs, sizing, predictions, report, schematic and core cells.

pub mod block;
pub mod cells;
pub mod design;
pub mod floorplan;
pub mod predict;
pub mod report;
pub mod schematic;
pub mod sizing;
