//! ciliafront kits: per-kit data (models, corners, layers, rules), one module per kit.
pub mod rules;
