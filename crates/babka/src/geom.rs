//! Rectangles and drawn cells

/// Axis-aligned rectangle in nanometres
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Rectangle from two corners in any order
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Rectangle of a given size centred on a point
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Common part of two rectangles, if it has an area
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let common = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (common.x0 < common.x1 && common.y0 < common.y1).then_some(common)
    }
}

/// A drawn rectangle on a named kit layer such as "Metal1.drawing"
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
}

/// A port: its pin shape on a metal, labelled in the top cell
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    /// Metal name as the kit spells it, such as "Metal1" or "TopMetal1"
    pub metal: &'static str,
    pub rect: Rect,
}

/// One drawn primitive with its views' data
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub outline: Rect,
    /// Port order of the subcircuit
    pub ports: Vec<String>,
    /// ngspice subcircuit text
    pub netlist: String,
}

impl Cell {
    /// Bounding box of every shape
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|shape| shape.rect)
            .reduce(|acc, rect| acc.union(&rect))
    }

    /// Move every shape, pin and the outline
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
        self.outline = self.outline.translate(dx, dy);
    }

    /// Shapes on one layer
    pub fn on_layer<'a>(&'a self, layer: &'a str) -> impl Iterator<Item = &'a Rect> + 'a {
        self.shapes
            .iter()
            .filter(move |shape| shape.layer == layer)
            .map(|shape| &shape.rect)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_corners_in_any_order() {
        assert_eq!(Rect::new(10, 20, 0, 5), Rect::new(0, 5, 10, 20));
        let rect = Rect::centred(100, 100, 160, 160);
        assert_eq!(rect, Rect::new(20, 20, 180, 180));
        assert_eq!(rect.grow(70), Rect::new(-50, -50, 250, 250));
        assert_eq!(rect.width(), 160);
    }

    #[test]
    fn intersection_needs_an_area() {
        let rect = Rect::new(0, 0, 10, 10);
        assert_eq!(
            rect.intersection(&Rect::new(5, -5, 20, 5)),
            Some(Rect::new(5, 0, 10, 5))
        );
        assert_eq!(rect.intersection(&Rect::new(10, 0, 20, 10)), None);
    }
}
