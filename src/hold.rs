// ----------------------------------------------------------------------------
// hold.rs    Holding resistance and DC current curves
// ----------------------------------------------------------------------------

use crate::cells::CellSpec;
use crate::Context;

pub fn run(_ctx: &Context, _cells: &[CellSpec]) -> Result<(), String> {
    Err("hold is not built yet".into())
}
