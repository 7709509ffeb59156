// ----------------------------------------------------------------------------
// nldm/mod.rs    NLDM characterisation and Liberty
// ----------------------------------------------------------------------------

use std::path::Path;

use crate::cells::CellSpec;
use crate::Context;

pub fn run(_ctx: &Context, _cells: &[CellSpec]) -> Result<(), String> {
    Err("char is not built yet".into())
}

pub fn merge(_ctx: &Context, _fragments: &Path) -> Result<(), String> {
    Err("lib is not built yet".into())
}
