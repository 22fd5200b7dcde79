//! Layout primitives in integer nanometres, and a GDSII stream writer.

use std::collections::BTreeMap;
use std::fmt;
use std::io::{self, Write};

pub mod gds;

/// A GDS layer and datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Layer {
    pub number: u16,
    pub datatype: u16,
}

impl Layer {
    pub const fn new(number: u16, datatype: u16) -> Self {
        Layer { number, datatype }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}/{}", self.number, self.datatype)
    }
}

/// An axis-aligned rectangle, corners in nanometres, x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn transformed(&self, t: &Transform) -> Rect {
        let (ax, ay) = t.apply(self.x0, self.y0);
        let (bx, by) = t.apply(self.x1, self.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// Placement of an instance: optional mirror about the x axis, then a shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Transform {
    pub dx: i64,
    pub dy: i64,
    pub mirror_x: bool,
}

impl Transform {
    pub fn shift(dx: i64, dy: i64) -> Self {
        Transform { dx, dy, mirror_x: false }
    }

    pub fn mirrored(dx: i64, dy: i64) -> Self {
        Transform { dx, dy, mirror_x: true }
    }

    pub fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        let y = if self.mirror_x { -y } else { y };
        (x + self.dx, y + self.dy)
    }

    /// This transform applied after `inner`.
    pub fn compose(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Transform { dx, dy, mirror_x: self.mirror_x != inner.mirror_x }
    }
}

/// A text label; `pin` marks it as a port name.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
    pub text: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.width() > 0 && rect.height() > 0, "empty rectangle on {layer} in {}", self.name);
        self.shapes.push((layer, rect));
    }

    pub fn label(&mut self, layer: Layer, x: i64, y: i64, text: &str) {
        self.labels.push(Label { layer, x, y, text: text.to_string() });
    }

    pub fn place(&mut self, cell: &str, transform: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), transform });
    }

    /// Every shape of this cell and its subcells, in this cell's coordinates.
    pub fn flat_shapes(&self, library: &Library) -> Vec<(Layer, Rect)> {
        let mut out = Vec::new();
        self.collect(library, &Transform::default(), &mut out, &mut Vec::new());
        out
    }

    /// Every label of this cell and its subcells, in this cell's coordinates.
    pub fn flat_labels(&self, library: &Library) -> Vec<Label> {
        let mut shapes = Vec::new();
        let mut labels = Vec::new();
        self.collect(library, &Transform::default(), &mut shapes, &mut labels);
        labels
    }

    fn collect(&self, library: &Library, t: &Transform, shapes: &mut Vec<(Layer, Rect)>, labels: &mut Vec<Label>) {
        shapes.extend(self.shapes.iter().map(|(layer, rect)| (*layer, rect.transformed(t))));
        labels.extend(self.labels.iter().map(|label| {
            let (x, y) = t.apply(label.x, label.y);
            Label { x, y, ..label.clone() }
        }));
        for instance in &self.instances {
            let child = library.cell(&instance.cell).unwrap_or_else(|| panic!("{} places missing cell {}", self.name, instance.cell));
            child.collect(library, &t.compose(&instance.transform), shapes, labels);
        }
    }
}

#[derive(Clone, Debug, Default)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: &str) -> Self {
        Library { name: name.to_string(), cells: Vec::new() }
    }

    pub fn add(&mut self, cell: Cell) {
        if let Some(old) = self.cells.iter_mut().find(|c| c.name == cell.name) {
            *old = cell;
        } else {
            self.cells.push(cell);
        }
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// The library as a GDSII stream, database unit 1 nm, user unit 1 um.
    pub fn write_gds<W: Write>(&self, out: &mut W) -> io::Result<()> {
        gds::write_library(self, out)
    }
}

/// Polygon count and bounding box of each layer, for the manifest.
pub fn layer_summary(shapes: &[(Layer, Rect)]) -> BTreeMap<Layer, (usize, Rect)> {
    let mut summary: BTreeMap<Layer, (usize, Rect)> = BTreeMap::new();
    for (layer, rect) in shapes {
        summary
            .entry(*layer)
            .and_modify(|(count, bbox)| {
                *count += 1;
                *bbox = bbox.union(rect);
            })
            .or_insert((1, *rect));
    }
    summary
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_then_shift() {
        let t = Transform::mirrored(100, 7560);
        let r = Rect::new(0, 0, 50, 450).transformed(&t);
        assert_eq!(r, Rect::new(100, 7110, 150, 7560));
    }

    #[test]
    fn compose_two_mirrors_cancels() {
        let outer = Transform::mirrored(0, 1000);
        let inner = Transform::mirrored(10, 200);
        let both = outer.compose(&inner);
        assert!(!both.mirror_x);
        assert_eq!(both.apply(5, 30), outer.apply(inner.apply(5, 30).0, inner.apply(5, 30).1));
    }

    #[test]
    fn summary_counts_and_boxes() {
        let a = Layer::new(8, 0);
        let b = Layer::new(1, 0);
        let shapes = vec![(a, Rect::new(0, 0, 10, 10)), (b, Rect::new(5, 5, 6, 6)), (a, Rect::new(20, -5, 30, 0))];
        let summary = layer_summary(&shapes);
        assert_eq!(summary[&a], (2, Rect::new(0, -5, 30, 10)));
        assert_eq!(summary[&b], (1, Rect::new(5, 5, 6, 6)));
    }

    #[test]
    fn flattening_follows_instances() {
        let mut lib = Library::new("t");
        let mut leaf = Cell::new("leaf");
        leaf.rect(Layer::new(8, 0), Rect::new(0, 0, 10, 20));
        leaf.label(Layer::new(8, 25), 5, 5, "A");
        let mut top = Cell::new("top");
        top.place("leaf", Transform::mirrored(100, 0));
        lib.add(leaf);
        let shapes = top.flat_shapes(&lib);
        assert_eq!(shapes, vec![(Layer::new(8, 0), Rect::new(100, -20, 110, 0))]);
        let labels = top.flat_labels(&lib);
        assert_eq!((labels[0].x, labels[0].y), (105, -5));
    }
}
