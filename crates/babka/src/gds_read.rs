//! GDS reading for the layout checks

use std::collections::HashMap;
use std::fs;
use std::path::Path;

use gds21::{GdsElement, GdsError, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsUnits};

use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::Tech;

/// Drawn layers the check reads, in the order of Layout::layer_mut
const DRAWN: [&str; 6] = [
    "Activ.drawing",
    "pSD.drawing",
    "NWell.drawing",
    "GatPoly.drawing",
    "Metal1.drawing",
    "Cont.drawing",
];
const LABELS: &str = "Metal1.text";

/// A text label on Metal1, in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub x: i64,
    pub y: i64,
    /// Placed in the flattened cell itself rather than in a structure it places
    pub top: bool,
}

/// Flattened shapes of a cell on the layers the check reads, in nanometres
#[derive(Debug, Clone, Default)]
pub struct Layout {
    pub activ: Vec<Rect>,
    pub psd: Vec<Rect>,
    pub nwell: Vec<Rect>,
    pub gatpoly: Vec<Rect>,
    pub metal1: Vec<Rect>,
    pub cont: Vec<Rect>,
    pub labels: Vec<Label>,
}

impl Layout {
    fn layer_mut(&mut self, index: usize) -> &mut Vec<Rect> {
        match index {
            0 => &mut self.activ,
            1 => &mut self.psd,
            2 => &mut self.nwell,
            3 => &mut self.gatpoly,
            4 => &mut self.metal1,
            _ => &mut self.cont,
        }
    }
}

/// Read a GDS file and flatten one of its cells
pub fn read_gds(path: &Path, cell: &str, tech: &Tech) -> Result<Layout> {
    let bytes = fs::read(path)
        .map_err(|err| Error::Layout(format!("cannot read {}: {}", path.display(), err)))?;
    let library = GdsLibrary::from_bytes(&bytes).map_err(|err| {
        Error::Layout(format!(
            "{} is not a readable GDS: {}",
            path.display(),
            gds_message(&err)
        ))
    })?;
    flatten(&library, cell, tech)
        .map_err(|err| Error::Layout(format!("{}: {}", path.display(), message(err))))
}

fn gds_message(err: &GdsError) -> String {
    match err {
        GdsError::Parse { msg, bytepos, .. } => format!("{} at byte {}", msg, bytepos),
        GdsError::Boxed(inner) => inner.to_string(),
        other => format!("{:?}", other),
    }
}

fn message(err: Error) -> String {
    match err {
        Error::Layout(text) => text,
        other => other.to_string(),
    }
}

/// Nanometres per database unit, which must be whole
pub fn unit_nm(units: &GdsUnits) -> Result<i64> {
    let nm = units.db_unit() * 1e9;
    let whole = nm.round();
    if !(whole >= 1.0 && (nm - whole).abs() <= 1e-6 * whole) {
        return Err(Error::Layout(format!(
            "database unit of {:e} m is not a whole number of nanometres",
            units.db_unit()
        )));
    }
    Ok(whole as i64)
}

/// Flatten a cell of a library onto the layers the check reads
pub fn flatten(library: &GdsLibrary, cell: &str, tech: &Tech) -> Result<Layout> {
    let mut layers = HashMap::new();
    for (index, name) in DRAWN.iter().enumerate() {
        let layer = tech.layer(name)?;
        layers.insert((layer.layer, layer.datatype), index);
    }
    let label = tech.layer(LABELS)?;
    let mut reader = Reader {
        structs: library
            .structs
            .iter()
            .map(|structure| (structure.name.as_str(), structure))
            .collect(),
        layers,
        label: (label.layer, label.datatype),
        scale: unit_nm(&library.units)?,
        layout: Layout::default(),
        holds: HashMap::new(),
    };
    if !reader.structs.contains_key(cell) {
        return Err(Error::Layout(format!("no cell {} in the library", cell)));
    }
    reader.walk(cell, Transform::IDENTITY, &mut Vec::new())?;
    Ok(reader.layout)
}

/// A turn by quarters or a reflection, then a shift, in nanometres
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Transform {
    matrix: [i64; 4],
    shift: (i64, i64),
}

impl Transform {
    const IDENTITY: Transform = Transform {
        matrix: [1, 0, 0, 1],
        shift: (0, 0),
    };

    fn apply(&self, (x, y): (i64, i64)) -> (i64, i64) {
        let [a, b, c, d] = self.matrix;
        (a * x + b * y + self.shift.0, c * x + d * y + self.shift.1)
    }

    fn rect(&self, rect: Rect) -> Rect {
        let (xa, ya) = self.apply((rect.x0, rect.y0));
        let (xb, yb) = self.apply((rect.x1, rect.y1));
        Rect::new(xa, ya, xb, yb)
    }

    /// This transform applied after an inner one
    fn after(&self, inner: &Transform) -> Transform {
        let [a, b, c, d] = self.matrix;
        let [e, f, g, h] = inner.matrix;
        Transform {
            matrix: [a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h],
            shift: self.apply(inner.shift),
        }
    }
}

/// Matrix of a reference's STRANS, or None for a transform the check cannot take
fn orientation(strans: Option<&GdsStrans>) -> Option<[i64; 4]> {
    let Some(strans) = strans else {
        return Some(Transform::IDENTITY.matrix);
    };
    if strans.abs_mag || strans.abs_angle {
        return None;
    }
    if strans.mag.is_some_and(|mag| (mag - 1.0).abs() > 1e-9) {
        return None;
    }
    let angle = strans.angle.unwrap_or(0.0);
    let quarters = (angle / 90.0).round();
    if (angle - 90.0 * quarters).abs() > 1e-9 {
        return None;
    }
    let (cos, sin) = match (quarters as i64).rem_euclid(4) {
        0 => (1, 0),
        1 => (0, 1),
        2 => (-1, 0),
        _ => (0, -1),
    };
    // GDS reflects about x before it turns
    let flip = if strans.reflected { -1 } else { 1 };
    Some([cos, -sin * flip, sin, cos * flip])
}

struct Reader<'a> {
    structs: HashMap<&'a str, &'a GdsStruct>,
    layers: HashMap<(i16, i16), usize>,
    label: (i16, i16),
    scale: i64,
    layout: Layout,
    /// Structures known to hold, or not to hold, anything the check reads
    holds: HashMap<String, bool>,
}

impl<'a> Reader<'a> {
    fn point(&self, point: &GdsPoint) -> (i64, i64) {
        (point.x as i64 * self.scale, point.y as i64 * self.scale)
    }

    fn find(&self, name: &str) -> Result<&'a GdsStruct> {
        self.structs
            .get(name)
            .copied()
            .ok_or_else(|| Error::Layout(format!("structure {} is referenced but missing", name)))
    }

    fn layer_name(&self, key: (i16, i16)) -> Option<&'static str> {
        match self.layers.get(&key) {
            Some(index) => Some(DRAWN[*index]),
            None if key == self.label => Some(LABELS),
            None => None,
        }
    }

    /// Refuse an element the check cannot read on a layer it reads
    fn refuse(&self, structure: &str, what: &str, key: (i16, i16)) -> Result<()> {
        match self.layer_name(key) {
            Some(layer) => Err(Error::Layout(format!(
                "structure {} holds {} on {}, which the check cannot read",
                structure, what, layer
            ))),
            None => Ok(()),
        }
    }

    fn walk(&mut self, name: &str, transform: Transform, stack: &mut Vec<String>) -> Result<()> {
        if stack.iter().any(|outer| outer == name) {
            return Err(Error::Layout(format!("structure {} places itself", name)));
        }
        let structure = self.find(name)?;
        stack.push(name.to_string());
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(shape) => {
                    let Some(&index) = self.layers.get(&(shape.layer, shape.datatype)) else {
                        continue;
                    };
                    let points: Vec<(i64, i64)> =
                        shape.xy.iter().map(|point| self.point(point)).collect();
                    let Some(rects) = manhattan_rects(&points) else {
                        self.refuse(
                            name,
                            "a polygon that is not Manhattan",
                            (shape.layer, shape.datatype),
                        )?;
                        continue;
                    };
                    for rect in rects {
                        let placed = transform.rect(rect);
                        self.layout.layer_mut(index).push(placed);
                    }
                }
                GdsElement::GdsPath(path) => {
                    self.refuse(name, "a path", (path.layer, path.datatype))?
                }
                GdsElement::GdsBox(shape) => {
                    self.refuse(name, "a box", (shape.layer, shape.boxtype))?
                }
                GdsElement::GdsNode(node) => {
                    self.refuse(name, "a node", (node.layer, node.nodetype))?
                }
                GdsElement::GdsTextElem(text) => {
                    if (text.layer, text.texttype) == self.label {
                        let (x, y) = transform.apply(self.point(&text.xy));
                        self.layout.labels.push(Label {
                            text: text.string.clone(),
                            x,
                            y,
                            top: stack.len() == 1,
                        });
                    }
                }
                GdsElement::GdsStructRef(reference) => {
                    let Some(matrix) =
                        self.orient(name, &reference.name, reference.strans.as_ref())?
                    else {
                        continue;
                    };
                    let inner = Transform {
                        matrix,
                        shift: self.point(&reference.xy),
                    };
                    self.walk(&reference.name, transform.after(&inner), stack)?;
                }
                GdsElement::GdsArrayRef(array) => {
                    let Some(matrix) = self.orient(name, &array.name, array.strans.as_ref())?
                    else {
                        continue;
                    };
                    let (columns, rows) = (array.cols as i64, array.rows as i64);
                    let origin = self.point(&array.xy[0]);
                    let step = |end: (i64, i64), count: i64| {
                        let span = (end.0 - origin.0, end.1 - origin.1);
                        (count >= 1 && span.0 % count == 0 && span.1 % count == 0)
                            .then(|| (span.0 / count, span.1 / count))
                    };
                    let (Some(across), Some(up)) = (
                        step(self.point(&array.xy[1]), columns),
                        step(self.point(&array.xy[2]), rows),
                    ) else {
                        return Err(Error::Layout(format!(
                            "structure {} holds an array of {} whose pitch is not a whole number of units",
                            name, array.name
                        )));
                    };
                    for column in 0..columns {
                        for row in 0..rows {
                            let inner = Transform {
                                matrix,
                                shift: (
                                    origin.0 + column * across.0 + row * up.0,
                                    origin.1 + column * across.1 + row * up.1,
                                ),
                            };
                            self.walk(&array.name, transform.after(&inner), stack)?;
                        }
                    }
                }
            }
        }
        stack.pop();
        Ok(())
    }

    /// Matrix of a placement. A transform the check cannot take is refused when
    /// the placed structure holds anything the check reads, and skipped otherwise.
    fn orient(
        &mut self,
        parent: &str,
        child: &str,
        strans: Option<&GdsStrans>,
    ) -> Result<Option<[i64; 4]>> {
        if let Some(matrix) = orientation(strans) {
            return Ok(Some(matrix));
        }
        if !self.holds_layers(child, &mut Vec::new())? {
            return Ok(None);
        }
        let strans = strans.expect("a missing STRANS is the identity");
        Err(Error::Layout(format!(
            "structure {} places {} turned {} degrees at magnification {}{}, which the check cannot read",
            parent,
            child,
            strans.angle.unwrap_or(0.0),
            strans.mag.unwrap_or(1.0),
            if strans.abs_mag || strans.abs_angle { " (absolute)" } else { "" }
        )))
    }

    /// True when a structure or anything it places holds a layer the check reads
    fn holds_layers(&mut self, name: &str, visiting: &mut Vec<String>) -> Result<bool> {
        if let Some(known) = self.holds.get(name) {
            return Ok(*known);
        }
        if visiting.iter().any(|outer| outer == name) {
            return Ok(false);
        }
        let structure = self.find(name)?;
        visiting.push(name.to_string());
        let mut holds = false;
        for element in &structure.elems {
            let key = match element {
                GdsElement::GdsBoundary(shape) => Some((shape.layer, shape.datatype)),
                GdsElement::GdsPath(path) => Some((path.layer, path.datatype)),
                GdsElement::GdsBox(shape) => Some((shape.layer, shape.boxtype)),
                GdsElement::GdsNode(node) => Some((node.layer, node.nodetype)),
                GdsElement::GdsTextElem(text) => Some((text.layer, text.texttype)),
                GdsElement::GdsStructRef(reference) => {
                    holds |= self.holds_layers(&reference.name, visiting)?;
                    None
                }
                GdsElement::GdsArrayRef(array) => {
                    holds |= self.holds_layers(&array.name, visiting)?;
                    None
                }
            };
            holds |= key.is_some_and(|key| self.layer_name(key).is_some());
        }
        visiting.pop();
        self.holds.insert(name.to_string(), holds);
        Ok(holds)
    }
}

/// Rectangles of a Manhattan polygon, slab by slab with the even-odd rule;
/// None when an edge is neither horizontal nor vertical
fn manhattan_rects(points: &[(i64, i64)]) -> Option<Vec<Rect>> {
    let mut points = points.to_vec();
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    if points.len() < 3 {
        return Some(Vec::new());
    }
    let mut edges = Vec::new();
    for index in 0..points.len() {
        let (xa, ya) = points[index];
        let (xb, yb) = points[(index + 1) % points.len()];
        if xa != xb && ya != yb {
            return None;
        }
        if xa == xb && ya != yb {
            edges.push((xa, ya.min(yb), ya.max(yb)));
        }
    }
    let mut ys: Vec<i64> = points.iter().map(|point| point.1).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut rects = Vec::new();
    for slab in ys.windows(2) {
        let mut xs: Vec<i64> = edges
            .iter()
            .filter(|(_, low, high)| *low <= slab[0] && slab[1] <= *high)
            .map(|(x, _, _)| *x)
            .collect();
        xs.sort_unstable();
        for pair in xs.chunks(2) {
            if let [left, right] = pair {
                if left < right {
                    rects.push(Rect::new(*left, slab[0], *right, slab[1]));
                }
            }
        }
    }
    Some(rects)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn manhattan_polygon_splits_into_slabs() {
        let ell = [(0, 0), (20, 0), (20, 5), (5, 5), (5, 20), (0, 20), (0, 0)];
        let rects = manhattan_rects(&ell).unwrap();
        assert_eq!(rects, vec![Rect::new(0, 0, 20, 5), Rect::new(0, 5, 5, 20)]);
        assert!(manhattan_rects(&[(0, 0), (10, 0), (0, 10)]).is_none());
    }

    #[test]
    fn quarter_turns_and_reflection() {
        let turned = GdsStrans {
            angle: Some(90.0),
            reflected: true,
            ..Default::default()
        };
        let matrix = orientation(Some(&turned)).unwrap();
        let transform = Transform {
            matrix,
            shift: (0, 0),
        };
        // Reflect (1, 2) to (1, -2), then turn to (2, 1)
        assert_eq!(transform.apply((1, 2)), (2, 1));
        let odd = GdsStrans {
            angle: Some(45.0),
            ..Default::default()
        };
        assert!(orientation(Some(&odd)).is_none());
        let scaled = GdsStrans {
            mag: Some(2.0),
            ..Default::default()
        };
        assert!(orientation(Some(&scaled)).is_none());
    }

    #[test]
    fn database_unit_must_be_whole_nanometres() {
        assert_eq!(unit_nm(&GdsUnits::new(1e-3, 1e-9)).unwrap(), 1);
        assert_eq!(unit_nm(&GdsUnits::new(1e-2, 1e-8)).unwrap(), 10);
        assert!(unit_nm(&GdsUnits::new(1e-4, 1e-10)).is_err());
        assert!(unit_nm(&GdsUnits::new(1e-3, 2.5e-9)).is_err());
    }
}
