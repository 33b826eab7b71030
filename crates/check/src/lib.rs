//! ciliafront check
