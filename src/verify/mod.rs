// ----------------------------------------------------------------------------
// verify/mod.rs    Playback of models against sign-off's netlists
// ----------------------------------------------------------------------------

pub mod glitch;
pub mod hold;
pub mod predict;
pub mod solve;
