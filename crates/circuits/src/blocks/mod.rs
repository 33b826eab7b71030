//! Block builders: one typed description per block; sizes come from the parameter set, topology from here.
use crate::design::{Design, DesignError};
use crate::netlist::Library;
use ciliafront_kits::KitId;

/// Build every subcircuit of a design for one kit, or the first parameter error found.
pub fn build(d: &Design, kit: KitId) -> Result<Library, DesignError> {
    let ctx = d.ctx(kit);
    let lib = Library::default();
    ctx.fail("design", "no block builders yet".into());
    ctx.finish()?;
    Ok(lib)
}
