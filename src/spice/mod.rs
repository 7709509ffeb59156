// ----------------------------------------------------------------------------
// spice/mod.rs    ngspice decks, runs and results
// ----------------------------------------------------------------------------

pub mod deck;
pub mod output;
pub mod peak;
pub mod runner;

pub use deck::{render, spice_num};
pub use output::{Records, Table};
pub use runner::{Models, Runner};
