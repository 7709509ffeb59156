// ----------------------------------------------------------------------------
// verify/hold.rs    Holding model playback
// ----------------------------------------------------------------------------

use std::path::Path;

use crate::cells::CellSpec;
use crate::Context;

pub fn run(_ctx: &Context, _cell: &CellSpec, _fragments: &Path) -> Result<(), String> {
    Err("verify hold is not built yet".into())
}
