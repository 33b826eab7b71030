//! ciliafront layout
