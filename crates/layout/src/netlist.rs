//! Netlist fragments the generators return next to the geometry, in the X-card form netgen accepts.

/// Device cards of one generated cell plus its pin order.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct NetlistFragment {
    /// Pins of the cell, in order.
    pub pins: Vec<String>,
    /// Device cards (one per line, without a trailing newline).
    pub cards: Vec<String>,
}

impl NetlistFragment {
    /// `.subckt name pins` ... `.ends` around the cards.
    pub fn subckt(&self, name: &str) -> String {
        let mut s = format!(".subckt {} {}\n", name, self.pins.join(" "));
        for c in &self.cards {
            s.push_str(c);
            s.push('\n');
        }
        s.push_str(".ends\n");
        s
    }
}
