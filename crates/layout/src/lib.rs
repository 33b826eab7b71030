//! ciliafront layout: geometry in integer nm on the kit grid, device generators (MOS, poly resistor, MIM, PNP),
//! GDS writer (gds21, fixed dates, 1 nm units) and LEF writer (lef21 with the 0.2.0 MACRO-line fault mended).

pub mod cell;
pub mod gds;
pub mod lef;
pub mod lef_check;
pub mod lef_read;
pub mod gds_pins;
pub mod mos;
pub mod mospair;
pub mod res;

pub mod diode;
pub mod mim;
pub mod pnp;
pub mod netlist;
pub mod sweep;
pub mod util;
pub mod block;

pub use cell::{Cell, Instance, Port, Rect, Shape};
pub use ciliafront_kits::rules::{for_kit, KitRules, LayerKey, Role};
pub use ciliafront_kits::{Kit, KitId};
pub use gds::write_gds;
pub use lef::write_lef;


pub use mos::{mos, Fault, MosKind, MosParams};
pub use mospair::{mos_pair, PairParams, PairPattern};
pub use netlist::NetlistFragment;
pub use res::{res, ResKind, ResParams};
pub use mim::{mim, MimParams};
pub use pnp::{pnp, PnpParams};



use std::fmt;

/// Error of a generator or writer: the file, the field and the reason.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LayoutError {
    pub file: String,
    pub field: String,
    pub reason: String,
}

impl LayoutError {
    pub fn new(file: &str, field: &str, reason: impl Into<String>) -> LayoutError {
        LayoutError { file: file.into(), field: field.into(), reason: reason.into() }
    }
}

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}: {}", self.file, self.field, self.reason)
    }
}
impl std::error::Error for LayoutError {}

impl From<ciliafront_kits::rules::RuleError> for LayoutError {
    fn from(e: ciliafront_kits::rules::RuleError) -> Self {
        LayoutError { file: e.file, field: e.field, reason: e.reason }
    }
}
