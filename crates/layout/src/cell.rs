//! Cells of rectangles, ports and instances, in integer nm.

use ciliafront_kits::rules::LayerKey;

/// Axis-aligned rectangle, corners in nm (x0 < x1, y0 < y1).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Rectangle from any two corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// Rectangle centred at (cx, cy).
    pub fn centered(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn area(&self) -> i64 {
        self.w() * self.h()
    }
    /// The smallest distance from this rectangle's edges inward to `o`'s edges (negative where `o` sticks out).
    pub fn min_inset(&self, o: &Rect) -> i64 {
        (o.x0 - self.x0).min(o.y0 - self.y0).min(self.x1 - o.x1).min(self.y1 - o.y1)
    }
}

/// A rectangle on a drawn layer.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: LayerKey,
    pub rect: Rect,
}

/// A port: a pin shape on a layer's pin purpose plus its text.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub layer: LayerKey,
    pub rect: Rect,
}

/// Orientation of a placed cell, applied about the cell's origin before the offset (GDS: reflection about the
/// x-axis first, then rotation).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default, Hash)]
pub enum Orient {
    #[default]
    R0,
    /// Mirrored about the x-axis (y -> -y).
    MX,
    /// Mirrored about the y-axis (x -> -x): the mirror image of a differential half.
    MY,
    R180,
}

impl Orient {
    /// Map a point of the child into the parent's frame (without the offset).
    pub fn apply(self, x: i64, y: i64) -> (i64, i64) {
        match self {
            Orient::R0 => (x, y),
            Orient::MX => (x, -y),
            Orient::MY => (-x, y),
            Orient::R180 => (-x, -y),
        }
    }
    /// GDS reflection flag and angle (degrees) of this orientation.
    pub fn gds(self) -> (bool, f64) {
        match self {
            Orient::R0 => (false, 0.0),
            Orient::MX => (true, 0.0),
            Orient::MY => (true, 180.0),
            Orient::R180 => (false, 180.0),
        }
    }
}

/// A placed cell: orientation about its origin, then offset in nm.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub orient: Orient,
}

impl Instance {
    /// A rectangle of the child in the parent's frame.
    pub fn map(&self, r: &Rect) -> Rect {
        let (ax, ay) = self.orient.apply(r.x0, r.y0);
        let (bx, by) = self.orient.apply(r.x1, r.y1);
        Rect::new(ax + self.x, ay + self.y, bx + self.x, by + self.y)
    }
}

/// A layout cell.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Default::default() }
    }
    pub fn add(&mut self, layer: LayerKey, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }
    pub fn port(&mut self, name: &str, layer: LayerKey, rect: Rect) {
        self.ports.push(Port { name: name.into(), layer, rect });
    }
    /// Bounding box of the cell's own shapes (instances not included), or None if empty.
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
    /// Bounding box of shapes on the given layers.
    pub fn bbox_of(&self, layers: &[LayerKey]) -> Option<Rect> {
        self.shapes.iter().filter(|s| layers.contains(&s.layer)).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
    /// Move every shape and port.
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for s in &mut self.shapes {
            s.rect = s.rect.shift(dx, dy);
        }
        for p in &mut self.ports {
            p.rect = p.rect.shift(dx, dy);
        }
        for i in &mut self.instances {
            i.x += dx;
            i.y += dy;
        }
    }
    /// Copy of another cell's shapes and ports, moved by (dx, dy), into this one (flattening).
    pub fn merge(&mut self, o: &Cell, dx: i64, dy: i64, keep_ports: bool) {
        for s in &o.shapes {
            self.shapes.push(Shape { layer: s.layer, rect: s.rect.shift(dx, dy) });
        }
        if keep_ports {
            for p in &o.ports {
                self.ports.push(Port { name: p.name.clone(), layer: p.layer, rect: p.rect.shift(dx, dy) });
            }
        }
    }
}
