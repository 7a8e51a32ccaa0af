// Cell geometry

/// Rectangle in database units (1 nm), lower left to upper right.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn area(&self) -> i64 {
        (self.x1 - self.x0) * (self.y1 - self.y0)
    }

    /// Area shared with another rectangle.
    pub fn overlap(&self, other: &Rect) -> i64 {
        let dx = (self.x1.min(other.x1) - self.x0.max(other.x0)).max(0);
        let dy = (self.y1.min(other.y1) - self.y0.max(other.y0)).max(0);
        dx * dy
    }

    /// Overlapping or sharing an edge or a corner.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// The parts of the rectangle that another leaves uncovered, each of positive area.
    pub fn minus(&self, other: &Rect) -> Vec<Rect> {
        if self.overlap(other) == 0 {
            return if self.area() > 0 { vec![*self] } else { Vec::new() };
        }
        let (y0, y1) = (self.y0.max(other.y0), self.y1.min(other.y1));
        [
            Rect::new(self.x0, self.y0, self.x1, y0),
            Rect::new(self.x0, y1, self.x1, self.y1),
            Rect::new(self.x0, y0, self.x0.max(other.x0).min(self.x1), y1),
            Rect::new(self.x1.min(other.x1).max(self.x0), y0, self.x1, y1),
        ]
        .into_iter()
        .filter(|piece| piece.area() > 0)
        .collect()
    }
}

/// The parts of `area` that no rectangle of `cover` covers.
pub fn uncovered(area: &Rect, cover: &[Rect]) -> Vec<Rect> {
    let mut left = if area.area() > 0 { vec![*area] } else { Vec::new() };
    for rect in cover {
        left = left.iter().flat_map(|piece| piece.minus(rect)).collect();
    }
    left
}

/// Groups of joined members, by union and find.
pub struct Groups {
    parent: Vec<usize>,
}

impl Groups {
    pub fn new(count: usize) -> Groups {
        Groups { parent: (0..count).collect() }
    }

    pub fn root(&mut self, mut index: usize) -> usize {
        while self.parent[index] != index {
            self.parent[index] = self.parent[self.parent[index]];
            index = self.parent[index];
        }
        index
    }

    pub fn join(&mut self, a: usize, b: usize) {
        let (x, y) = (self.root(a), self.root(b));
        self.parent[x] = y;
    }
}

/// One drawn rectangle on a kit layer name (Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD, prBoundary).
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinDef {
    pub name: String,
    /// INPUT, OUTPUT or INOUT
    pub direction: String,
    /// SIGNAL, POWER or GROUND
    pub usage: String,
}

/// A finished cell: shapes with their nets, ports in CDL order.
#[derive(Clone, Debug, PartialEq)]
pub struct CellLayout {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<PinDef>,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn uncovered_parts_of_a_rectangle() {
        eprintln!("geometry: a rectangle less a covering one, a partial one in the middle, one beside it and two that cover it together");
        let area = Rect::new(0, 0, 100, 60);
        assert!(uncovered(&area, &[Rect::new(-10, -10, 110, 70)]).is_empty());
        let middle = uncovered(&area, &[Rect::new(40, 20, 60, 40)]);
        assert_eq!(middle.iter().map(Rect::area).sum::<i64>(), 6000 - 400);
        assert_eq!(uncovered(&area, &[Rect::new(100, 0, 200, 60)]), vec![area]);
        assert_eq!(uncovered(&area, &[Rect::new(0, 0, 30, 60)]), vec![Rect::new(30, 0, 100, 60)]);
        assert!(uncovered(&area, &[Rect::new(0, 0, 50, 60), Rect::new(50, 0, 100, 60)]).is_empty());
    }
}
