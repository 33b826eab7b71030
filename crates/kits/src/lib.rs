//! ciliafront kits
