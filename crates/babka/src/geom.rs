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

    /// Smallest rectangle on a grid that holds this one
    pub fn snapped_out(&self, grid: i64) -> Rect {
        let down = |value: i64| value.div_euclid(grid) * grid;
        let up = |value: i64| -(-value).div_euclid(grid) * grid;
        Rect::new(down(self.x0), down(self.y0), up(self.x1), up(self.y1))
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

/// Orientation of a placed cell, named as in DEF
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orientation {
    R0,
    /// Mirrored about the x axis, so upside down
    MX,
    /// Mirrored about the y axis, so left to right
    MY,
    R180,
}

impl Orientation {
    /// Rectangle of a cell whose outline is 0..width, 0..height, moved into
    /// the same outline after the orientation
    pub fn apply(&self, rect: Rect, width: i64, height: i64) -> Rect {
        let flip_x = matches!(self, Orientation::MY | Orientation::R180);
        let flip_y = matches!(self, Orientation::MX | Orientation::R180);
        let (x0, x1) = if flip_x {
            (width - rect.x1, width - rect.x0)
        } else {
            (rect.x0, rect.x1)
        };
        let (y0, y1) = if flip_y {
            (height - rect.y1, height - rect.y0)
        } else {
            (rect.y0, rect.y1)
        };
        Rect::new(x0, y0, x1, y1)
    }
}

/// A cell placed in another with its outline's lower left corner at x, y
#[derive(Debug, Clone)]
pub struct Placed {
    pub cell: std::rc::Rc<Cell>,
    pub x: i64,
    pub y: i64,
    pub orientation: Orientation,
}

impl Placed {
    /// A rectangle of the placed cell in the coordinates of its parent
    pub fn place(&self, rect: Rect) -> Rect {
        let outline = self.cell.outline;
        self.orientation
            .apply(rect, outline.width(), outline.height())
            .translate(self.x, self.y)
    }

    /// Outline in the coordinates of the parent
    pub fn outline(&self) -> Rect {
        self.place(self.cell.outline)
    }
}

/// One drawn primitive or block with its views' data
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
    /// Cells placed in this one, drawn as their own GDS structures
    pub placed: Vec<Placed>,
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
        for placed in &mut self.placed {
            placed.x += dx;
            placed.y += dy;
        }
    }

    /// Every shape of the cell and of the cells placed in it, in its own coordinates
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for placed in &self.placed {
            for shape in placed.cell.flat_shapes() {
                shapes.push(Shape {
                    layer: shape.layer,
                    rect: placed.place(shape.rect),
                });
            }
        }
        shapes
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
    fn orientations_keep_the_outline() {
        let rect = Rect::new(1, 2, 3, 5);
        assert_eq!(Orientation::R0.apply(rect, 10, 20), rect);
        assert_eq!(Orientation::MX.apply(rect, 10, 20), Rect::new(1, 15, 3, 18));
        assert_eq!(Orientation::MY.apply(rect, 10, 20), Rect::new(7, 2, 9, 5));
        assert_eq!(
            Orientation::R180.apply(rect, 10, 20),
            Rect::new(7, 15, 9, 18)
        );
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
