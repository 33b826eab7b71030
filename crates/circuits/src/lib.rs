//! ciliafront circuits
