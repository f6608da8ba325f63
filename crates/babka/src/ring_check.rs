//! Guard-ring closure check

use std::collections::{BTreeSet, HashMap};
use std::path::Path;

use crate::error::{Error, Result};
use crate::gds_read::{read_gds, Label, Layout};
use crate::geom::Rect;
use crate::ring::{contact_pitch, RingKind};
use crate::tech::{Tech, KIT_IHP};

/// Room kept round each group of diffusion. Metal1 shapes reaching into it
/// are searched for the ring's labels.
const MARGIN: i64 = 1000;

/// Port each kind of ring must carry
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Ports {
    pub substrate: String,
    pub nwell: String,
}

impl Default for Ports {
    fn default() -> Ports {
        Ports {
            substrate: RingKind::Substrate.port().to_string(),
            nwell: RingKind::Nwell.port().to_string(),
        }
    }
}

impl Ports {
    pub fn of(&self, kind: RingKind) -> &str {
        match kind {
            RingKind::Substrate => &self.substrate,
            RingKind::Nwell => &self.nwell,
        }
    }

    /// Ports from KIND=NAME values of --port, each kind named at most once
    pub fn from_values<'a>(
        values: impl IntoIterator<Item = &'a str>,
    ) -> std::result::Result<Ports, String> {
        let mut ports = Ports::default();
        let mut named = Vec::new();
        for value in values {
            let Some((kind, name)) = value.split_once('=') else {
                return Err(format!("--port '{}' is not KIND=NAME", value));
            };
            let kind = match kind {
                "substrate" => RingKind::Substrate,
                "nwell" => RingKind::Nwell,
                other => {
                    return Err(format!(
                        "--port: ring kind '{}' is neither substrate nor nwell",
                        other
                    ))
                }
            };
            if name.is_empty() || name.contains(char::is_whitespace) || name.contains('=') {
                return Err(format!("--port: '{}' is not a port name", name));
            }
            if named.contains(&kind) {
                return Err(format!("--port: {} is named twice", kind.name()));
            }
            named.push(kind);
            match kind {
                RingKind::Substrate => ports.substrate = name.to_string(),
                RingKind::Nwell => ports.nwell = name.to_string(),
            }
        }
        Ok(ports)
    }
}

/// Contact spacing along a ring, or why it was not judged
#[derive(Debug, Clone, PartialEq)]
pub enum Spacing {
    /// Widest gap between neighbouring contacts and its limit, in nanometres
    Judged {
        widest: f64,
        limit: i64,
    },
    NotJudged(&'static str),
}

/// What the check found for one ring
#[derive(Debug, Clone, PartialEq)]
pub struct RingReport {
    pub kind: RingKind,
    /// Port the ring must carry
    pub port: String,
    /// Bounding box of the ring's diffusion
    pub diffusion: Rect,
    pub diffusion_closed: bool,
    /// What keeps diffusion joined to the ring from being its tap, such as
    /// "pSD missing from part of the band"
    pub untapped: Vec<&'static str>,
    pub metal_closed: bool,
    pub contacts: usize,
    pub spacing: Spacing,
    /// Distinct Metal1 labels of the checked cell on the ring's Metal1
    pub labels: Vec<String>,
}

impl RingReport {
    pub fn label_ok(&self) -> bool {
        self.labels.len() == 1 && self.labels[0] == self.port
    }

    pub fn spacing_ok(&self) -> bool {
        matches!(self.spacing, Spacing::Judged { widest, limit } if widest <= limit as f64)
    }

    pub fn closed(&self) -> bool {
        self.diffusion_closed
            && self.untapped.is_empty()
            && self.metal_closed
            && self.spacing_ok()
            && self.label_ok()
    }

    /// Report line of the ring with its number
    pub fn line(&self, number: usize) -> String {
        let state = |closed: bool| if closed { "closed" } else { "open" };
        let box_um = [
            self.diffusion.x0,
            self.diffusion.y0,
            self.diffusion.x1,
            self.diffusion.y1,
        ]
        .map(|nm| um(nm as f64))
        .join(" ");
        let spacing = match &self.spacing {
            Spacing::Judged { widest, limit } => {
                format!("widest gap {} um of {} um", um(*widest), um(*limit as f64))
            }
            Spacing::NotJudged(reason) => format!("contacts not judged: {}", reason),
        };
        let port = self.port.as_str();
        let label = match self.labels.as_slice() {
            [] => format!("no label (expected {})", port),
            [only] if only == port => format!("label {}", only),
            [only] => format!("label {} (expected {})", only, port),
            many => format!("labels {} (expected {})", many.join(" "), port),
        };
        let untapped: String = self
            .untapped
            .iter()
            .map(|reason| format!(", {}", reason))
            .collect();
        format!(
            "ring {} {} {} at {} um: diffusion {}{}, Metal1 {}, {} contact{}, {}, {}: {}",
            number,
            self.kind.name(),
            port,
            box_um,
            state(self.diffusion_closed),
            untapped,
            state(self.metal_closed),
            self.contacts,
            if self.contacts == 1 { "" } else { "s" },
            spacing,
            label,
            state(self.closed())
        )
    }
}

fn um(nm: f64) -> String {
    format!("{:.3}", nm / 1000.0)
}

/// Last line of the report
pub fn summary(cell: &str, reports: &[RingReport]) -> String {
    let open = reports.iter().filter(|report| !report.closed()).count();
    if open == 0 {
        let plural = if reports.len() == 1 { "" } else { "s" };
        format!(
            "check-rings: {}: {} ring{}, all closed",
            cell,
            reports.len(),
            plural
        )
    } else {
        format!(
            "check-rings: {}: {} of {} rings open",
            cell,
            open,
            reports.len()
        )
    }
}

/// Check every ring of one cell of a GDS file on the default kit. Returns the
/// report lines and whether every ring is closed.
pub fn check_rings(gds: &Path, cell: &str, ports: &Ports) -> Result<(Vec<String>, bool)> {
    let tech = Tech::load(KIT_IHP)?;
    let layout = read_gds(gds, cell, &tech)?;
    let reports = check_layout(&layout, cell, &tech, ports)?;
    let mut lines: Vec<String> = reports
        .iter()
        .enumerate()
        .map(|(index, report)| report.line(index + 1))
        .collect();
    lines.push(summary(cell, &reports));
    Ok((lines, reports.iter().all(RingReport::closed)))
}

/// Find and judge every guard ring of a flattened cell
pub fn check_layout(
    layout: &Layout,
    cell: &str,
    tech: &Tech,
    ports: &Ports,
) -> Result<Vec<RingReport>> {
    let mut reports = Vec::new();
    for group in groups(&layout.activ) {
        let bounds = group
            .iter()
            .copied()
            .reduce(|acc, rect| acc.union(&rect))
            .expect("a group holds a rectangle");
        let window = bounds.grow(MARGIN);
        let near = |rects: &[Rect]| -> Vec<Rect> {
            rects
                .iter()
                .filter(|rect| rect.intersection(&window).is_some())
                .copied()
                .collect()
        };

        // Keep the other layers only where they cover this diffusion, so that
        // the raster stays small whatever the ring surrounds
        let on_activ = |rects: &[Rect]| -> Vec<Rect> {
            near(rects)
                .iter()
                .flat_map(|rect| group.iter().filter_map(|activ| rect.intersection(activ)))
                .collect()
        };
        let (psd, nwell, gatpoly, metal) = (
            on_activ(&layout.psd),
            on_activ(&layout.nwell),
            on_activ(&layout.gatpoly),
            on_activ(&layout.metal1),
        );
        let edges: Vec<Rect> = [&group, &psd, &nwell, &gatpoly, &metal]
            .into_iter()
            .flatten()
            .copied()
            .collect();
        let grid = Grid::new(window, &edges);
        let activ = grid.paint(&group);
        let (psd, nwell, gatpoly) = (grid.paint(&psd), grid.paint(&nwell), grid.paint(&gatpoly));
        let metal_rects = near(&layout.metal1);
        let view = View {
            activ,
            psd,
            nwell,
            gatpoly,
            metal: grid.paint(&metal),
            metal_sets: joined_sets(&metal_rects),
            metal_rects,
            contacts: near(&layout.cont),
            labels: &layout.labels,
            grid,
        };

        // Split the tap diffusion of each kind into pieces
        for kind in [RingKind::Substrate, RingKind::Nwell] {
            let tap: Vec<bool> = (0..view.grid.len())
                .map(|cell| view.tap(kind, cell))
                .collect();
            for piece in pieces(&view.grid, &tap) {
                let area = view.grid.area(&piece);
                let bounds = view.grid.bounds(&piece).expect("a piece holds a cell");
                if area != bounds.width() * bounds.height() {
                    reports.push(judge(&view, &piece, kind, ports.of(kind), tech)?);
                }
            }
        }
    }
    if reports.is_empty() {
        return Err(Error::Layout(format!("no guard ring found in {}", cell)));
    }
    reports.sort_by_key(|report| (report.diffusion.y0, report.diffusion.x0));
    Ok(reports)
}

/// The raster round one group of diffusion, with what the rings in it are judged by
struct View<'a> {
    grid: Grid,
    activ: Vec<bool>,
    /// Implant, well and poly on the diffusion
    psd: Vec<bool>,
    nwell: Vec<bool>,
    gatpoly: Vec<bool>,
    /// Metal1 on the diffusion
    metal: Vec<bool>,
    /// Metal1 shapes reaching into the window and the set each is joined to
    metal_rects: Vec<Rect>,
    metal_sets: Vec<usize>,
    contacts: Vec<Rect>,
    labels: &'a [Label],
}

impl View<'_> {
    /// Tap diffusion of a kind of ring
    fn tap(&self, kind: RingKind, cell: usize) -> bool {
        let implant = match kind {
            RingKind::Substrate => self.psd[cell] && !self.nwell[cell],
            RingKind::Nwell => self.nwell[cell] && !self.psd[cell],
        };
        self.activ[cell] && implant && !self.gatpoly[cell]
    }

    /// Why diffusion cells are not tap of a kind, in a fixed order
    fn untapped(&self, kind: RingKind, cells: &[usize]) -> Vec<&'static str> {
        let any = |layer: &[bool], wanted: bool| cells.iter().any(|cell| layer[*cell] == wanted);
        let found = match kind {
            RingKind::Substrate => [
                (any(&self.psd, false), "pSD missing from part of the band"),
                (any(&self.nwell, true), "NWell over part of the band"),
                (any(&self.gatpoly, true), "GatPoly over part of the band"),
            ],
            RingKind::Nwell => [
                (
                    any(&self.nwell, false),
                    "NWell missing from part of the band",
                ),
                (any(&self.psd, true), "pSD over part of the band"),
                (any(&self.gatpoly, true), "GatPoly over part of the band"),
            ],
        };
        found
            .into_iter()
            .filter(|(present, _)| *present)
            .map(|(_, reason)| reason)
            .collect()
    }
}

fn judge(
    view: &View,
    piece: &[usize],
    kind: RingKind,
    port: &str,
    tech: &Tech,
) -> Result<RingReport> {
    let grid = &view.grid;
    let mut diffusion = vec![false; grid.len()];
    for cell in piece {
        diffusion[*cell] = true;
    }

    // Find diffusion joined to the tap that is not tap
    let mut reached = vec![false; grid.len()];
    let whole = flood(grid, piece, |cell| view.activ[cell], false, &mut reached);
    let untapped: Vec<usize> = whole
        .iter()
        .filter(|cell| !diffusion[**cell])
        .copied()
        .collect();

    // Close the diffusion and the Metal1 on it
    let hole = enclosed(grid, &diffusion);
    let diffusion_closed = hole.contains(&true);
    let metal: Vec<bool> = (0..grid.len())
        .map(|cell| diffusion[cell] && view.metal[cell])
        .collect();
    let metal_hole = enclosed(grid, &metal);
    let metal_closed = if diffusion_closed {
        (0..grid.len()).all(|cell| !hole[cell] || metal_hole[cell])
    } else {
        metal_hole.contains(&true)
    };

    // Count the contacts centred on the ring's Metal1 over its diffusion
    let centres: Vec<(i64, i64)> = view
        .contacts
        .iter()
        .map(|contact| (contact.x0 + contact.x1, contact.y0 + contact.y1))
        .filter(|(x, y)| grid.cell_at(*x, *y).is_some_and(|cell| metal[cell]))
        .collect();

    // Measure the widest gap round a rectangular band, which may be that of
    // the whole diffusion when part of it is not tap
    let whole_band = || {
        if untapped.is_empty() {
            return None;
        }
        let mut mask = vec![false; grid.len()];
        for cell in &whole {
            mask[*cell] = true;
        }
        band(grid, &whole, &enclosed(grid, &mask))
    };
    let spacing = if !diffusion_closed {
        Spacing::NotJudged("diffusion open")
    } else if let Some((outer, inner)) = band(grid, piece, &hole).or_else(whole_band) {
        if centres.is_empty() {
            Spacing::NotJudged("no contact")
        } else {
            let width = (inner.x0 - outer.x0)
                .min(outer.x1 - inner.x1)
                .min(inner.y0 - outer.y0)
                .min(outer.y1 - inner.y1);
            Spacing::Judged {
                widest: widest_gap(outer, inner, &centres) as f64 / 2.0,
                limit: 2 * contact_pitch(tech, width)?,
            }
        }
    } else {
        Spacing::NotJudged("ring not rectangular")
    };

    // Collect the checked cell's labels on Metal1 joined to the ring's Metal1.
    // Labels of placed structures name their own nets (the body tie's b of a
    // MOS array strapped to the ring), not the port of this cell.
    let shapes = || view.metal_rects.iter().zip(&view.metal_sets);
    let ring_sets: BTreeSet<usize> = shapes()
        .filter(|(rect, _)| {
            piece
                .iter()
                .any(|cell| rect.intersection(&grid.cell(*cell)).is_some())
        })
        .map(|(_, set)| *set)
        .collect();
    let labels: BTreeSet<String> = view
        .labels
        .iter()
        .filter(|label| label.top)
        .filter(|label| {
            shapes().any(|(rect, set)| {
                ring_sets.contains(set)
                    && (rect.x0..=rect.x1).contains(&label.x)
                    && (rect.y0..=rect.y1).contains(&label.y)
            })
        })
        .map(|label| label.text.clone())
        .collect();

    Ok(RingReport {
        kind,
        port: port.to_string(),
        diffusion: grid.bounds(piece).expect("a piece holds a cell"),
        diffusion_closed,
        untapped: view.untapped(kind, &untapped),
        metal_closed,
        contacts: centres.len(),
        spacing,
        labels: labels.into_iter().collect(),
    })
}

/// Outer edge and hole of a ring that is a rectangle with one rectangular hole
fn band(grid: &Grid, piece: &[usize], hole: &[bool]) -> Option<(Rect, Rect)> {
    let outer = grid.bounds(piece)?;
    let hole: Vec<usize> = (0..grid.len()).filter(|cell| hole[*cell]).collect();
    let inner = grid.bounds(&hole)?;
    let area = |rect: Rect| rect.width() * rect.height();
    let hole_area = grid.area(&hole);
    (hole_area == area(inner) && grid.area(piece) + hole_area == area(outer))
        .then_some((outer, inner))
}

/// Widest gap between neighbouring contacts, wrap-around included, measured
/// along the band's centre line in half nanometres. Centres are in half nanometres.
fn widest_gap(outer: Rect, inner: Rect, centres: &[(i64, i64)]) -> i64 {
    let line = Rect::new(
        outer.x0 + inner.x0,
        outer.y0 + inner.y0,
        outer.x1 + inner.x1,
        outer.y1 + inner.y1,
    );
    let perimeter = 2 * (line.width() + line.height());
    let mut positions: Vec<i64> = centres
        .iter()
        .map(|centre| arc_position(line, *centre) % perimeter)
        .collect();
    positions.sort_unstable();
    let wrap = perimeter - positions[positions.len() - 1] + positions[0];
    positions
        .windows(2)
        .map(|pair| pair[1] - pair[0])
        .chain([wrap])
        .max()
        .expect("at least one gap")
}

/// Distance along a rectangle's edge, anticlockwise from its lower left
/// corner, of the edge point nearest to a point
fn arc_position(line: Rect, (x, y): (i64, i64)) -> i64 {
    let (width, height) = (line.width(), line.height());
    let across = x.clamp(line.x0, line.x1);
    let up = y.clamp(line.y0, line.y1);
    let square = |dx: i64, dy: i64| dx * dx + dy * dy;
    let sides = [
        (square(x - across, y - line.y0), across - line.x0),
        (square(x - line.x1, y - up), width + up - line.y0),
        (
            square(x - across, y - line.y1),
            width + height + line.x1 - across,
        ),
        (
            square(x - line.x0, y - up),
            2 * width + height + line.y1 - up,
        ),
    ];
    sides
        .iter()
        .min_by_key(|side| side.0)
        .expect("four sides")
        .1
}

/// Set of each rectangle, where rectangles that overlap or share an edge
/// are in one set
fn joined_sets(rects: &[Rect]) -> Vec<usize> {
    fn root(parent: &mut [usize], mut index: usize) -> usize {
        while parent[index] != index {
            parent[index] = parent[parent[index]];
            index = parent[index];
        }
        index
    }
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|index| rects[*index].x0);
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    for (position, first) in order.iter().enumerate() {
        let a = rects[*first];
        for second in &order[position + 1..] {
            let b = rects[*second];
            if b.x0 > a.x1 {
                break;
            }
            let overlap_x = a.x1.min(b.x1) - a.x0.max(b.x0);
            let overlap_y = a.y1.min(b.y1) - a.y0.max(b.y0);
            if overlap_x >= 0 && overlap_y >= 0 && (overlap_x > 0 || overlap_y > 0) {
                let (ra, rb) = (root(&mut parent, *first), root(&mut parent, *second));
                parent[ra] = rb;
            }
        }
    }
    (0..rects.len())
        .map(|index| root(&mut parent, index))
        .collect()
}

/// Groups of rectangles that overlap or share an edge
fn groups(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut grouped: HashMap<usize, Vec<Rect>> = HashMap::new();
    for (rect, set) in rects.iter().zip(joined_sets(rects)) {
        grouped.entry(set).or_default().push(*rect);
    }
    let mut groups: Vec<Vec<Rect>> = grouped.into_values().collect();
    groups.sort_by_key(|group| (group[0].y0, group[0].x0));
    groups
}

/// Raster of a window, cut at every shape edge inside it
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    fn new(window: Rect, rects: &[Rect]) -> Grid {
        let mut xs = vec![window.x0, window.x1];
        let mut ys = vec![window.y0, window.y1];
        for rect in rects.iter().filter_map(|rect| rect.intersection(&window)) {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        for cuts in [&mut xs, &mut ys] {
            cuts.sort_unstable();
            cuts.dedup();
        }
        Grid { xs, ys }
    }

    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    fn len(&self) -> usize {
        self.columns() * self.rows()
    }

    fn cell(&self, cell: usize) -> Rect {
        let (column, row) = (cell % self.columns(), cell / self.columns());
        Rect::new(
            self.xs[column],
            self.ys[row],
            self.xs[column + 1],
            self.ys[row + 1],
        )
    }

    fn area(&self, cells: &[usize]) -> i64 {
        cells
            .iter()
            .map(|cell| {
                let rect = self.cell(*cell);
                rect.width() * rect.height()
            })
            .sum()
    }

    fn bounds(&self, cells: &[usize]) -> Option<Rect> {
        cells
            .iter()
            .map(|cell| self.cell(*cell))
            .reduce(|acc, rect| acc.union(&rect))
    }

    /// Cells covered by any of the rectangles
    fn paint(&self, rects: &[Rect]) -> Vec<bool> {
        let mut mask = vec![false; self.len()];
        let window = Rect::new(
            self.xs[0],
            self.ys[0],
            self.xs[self.columns()],
            self.ys[self.rows()],
        );
        for rect in rects.iter().filter_map(|rect| rect.intersection(&window)) {
            let columns = self.xs.partition_point(|x| *x < rect.x0)
                ..self.xs.partition_point(|x| *x < rect.x1);
            for row in
                self.ys.partition_point(|y| *y < rect.y0)..self.ys.partition_point(|y| *y < rect.y1)
            {
                for column in columns.clone() {
                    mask[row * self.columns() + column] = true;
                }
            }
        }
        mask
    }

    /// Cell holding a point given in half nanometres, lower and left edges included
    fn cell_at(&self, x: i64, y: i64) -> Option<usize> {
        let column = self
            .xs
            .partition_point(|edge| 2 * edge <= x)
            .checked_sub(1)?;
        let row = self
            .ys
            .partition_point(|edge| 2 * edge <= y)
            .checked_sub(1)?;
        (column < self.columns() && row < self.rows()).then(|| row * self.columns() + column)
    }

    /// Neighbours of a cell across an edge, and across a corner when asked
    fn neighbours(&self, cell: usize, corners: bool, out: &mut Vec<usize>) {
        out.clear();
        let (column, row) = (
            (cell % self.columns()) as i64,
            (cell / self.columns()) as i64,
        );
        for dy in -1..=1i64 {
            for dx in -1..=1i64 {
                if (dx == 0 && dy == 0) || (!corners && dx != 0 && dy != 0) {
                    continue;
                }
                let (x, y) = (column + dx, row + dy);
                if x >= 0 && y >= 0 && x < self.columns() as i64 && y < self.rows() as i64 {
                    out.push(y as usize * self.columns() + x as usize);
                }
            }
        }
    }

    fn on_border(&self, cell: usize) -> bool {
        let (column, row) = (cell % self.columns(), cell / self.columns());
        column == 0 || row == 0 || column + 1 == self.columns() || row + 1 == self.rows()
    }
}

/// Flood from the seeds through passable cells not yet reached, marking
/// them in reached. Returns the cells reached by this flood.
fn flood(
    grid: &Grid,
    seeds: &[usize],
    passable: impl Fn(usize) -> bool,
    corners: bool,
    reached: &mut [bool],
) -> Vec<usize> {
    let mut found: Vec<usize> = Vec::new();
    for seed in seeds {
        if passable(*seed) && !reached[*seed] {
            reached[*seed] = true;
            found.push(*seed);
        }
    }
    let mut next = 0;
    let mut around = Vec::with_capacity(8);
    while next < found.len() {
        grid.neighbours(found[next], corners, &mut around);
        next += 1;
        for cell in &around {
            if !reached[*cell] && passable(*cell) {
                reached[*cell] = true;
                found.push(*cell);
            }
        }
    }
    found
}

/// Pieces of a mask joined edge to edge
fn pieces(grid: &Grid, mask: &[bool]) -> Vec<Vec<usize>> {
    let mut seen = vec![false; grid.len()];
    (0..grid.len())
        .filter_map(|start| {
            let piece = flood(grid, &[start], |cell| mask[cell], false, &mut seen);
            (!piece.is_empty()).then_some(piece)
        })
        .collect()
}

/// Cells off a mask that cannot reach the window's border, moving edge to
/// edge or corner to corner, so that two pieces touching at a corner leave a way out
fn enclosed(grid: &Grid, mask: &[bool]) -> Vec<bool> {
    let border: Vec<usize> = (0..grid.len())
        .filter(|cell| grid.on_border(*cell))
        .collect();
    let mut outside = vec![false; grid.len()];
    flood(grid, &border, |cell| !mask[cell], true, &mut outside);
    (0..grid.len())
        .map(|cell| !mask[cell] && !outside[cell])
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn window() -> Rect {
        Rect::new(-1000, -1000, 11000, 11000)
    }

    /// Enclosed cells of a piece drawn from rectangles
    fn hole_of(rects: &[Rect]) -> (Grid, Vec<bool>) {
        let grid = Grid::new(window(), rects);
        let mask = grid.paint(rects);
        let hole = enclosed(&grid, &mask);
        (grid, hole)
    }

    fn square_ring() -> Vec<Rect> {
        vec![
            Rect::new(0, 0, 10000, 1000),
            Rect::new(0, 9000, 10000, 10000),
            Rect::new(0, 1000, 1000, 9000),
            Rect::new(9000, 1000, 10000, 9000),
        ]
    }

    #[test]
    fn square_ring_encloses_its_hole() {
        let (grid, hole) = hole_of(&square_ring());
        let cells: Vec<usize> = (0..grid.len()).filter(|cell| hole[*cell]).collect();
        assert_eq!(grid.bounds(&cells), Some(Rect::new(1000, 1000, 9000, 9000)));
    }

    #[test]
    fn one_grid_step_opens_the_ring() {
        let mut rects = square_ring();
        rects[0] = Rect::new(0, 0, 5000, 1000);
        rects.push(Rect::new(5005, 0, 10000, 1000));
        let (grid, hole) = hole_of(&rects);
        assert!(!hole.contains(&true));
        assert_eq!(grid.xs.iter().filter(|x| **x == 5005).count(), 1);
    }

    #[test]
    fn corner_touch_opens_the_ring() {
        // The bottom band meets the right side only at a corner
        let rects = [
            Rect::new(0, 0, 5000, 1000),
            Rect::new(0, 1000, 1000, 10000),
            Rect::new(5000, 1000, 10000, 2000),
            Rect::new(9000, 2000, 10000, 10000),
            Rect::new(1000, 9000, 9000, 10000),
        ];
        let grid = Grid::new(window(), &rects);
        let mask = grid.paint(&rects);
        assert_eq!(pieces(&grid, &mask).len(), 1);
        assert!(!enclosed(&grid, &mask).contains(&true));
    }

    #[test]
    fn rectangle_has_no_hole_and_is_one_piece() {
        let rects = [Rect::new(0, 0, 4000, 300), Rect::new(4000, 0, 8000, 300)];
        let (grid, hole) = hole_of(&rects);
        assert!(!hole.contains(&true));
        let mask = grid.paint(&rects);
        let found = pieces(&grid, &mask);
        assert_eq!(found.len(), 1);
        assert_eq!(grid.area(&found[0]), 8000 * 300);
    }

    #[test]
    fn centre_line_positions_run_anticlockwise() {
        let line = Rect::new(0, 0, 100, 50);
        assert_eq!(arc_position(line, (0, 0)), 0);
        assert_eq!(arc_position(line, (40, 3)), 40);
        assert_eq!(arc_position(line, (98, 20)), 120);
        assert_eq!(arc_position(line, (60, 52)), 190);
        assert_eq!(arc_position(line, (1, 10)), 290);
    }

    #[test]
    fn ports_take_one_name_per_kind() {
        let ports = Ports::from_values([]).unwrap();
        assert_eq!(
            (ports.substrate.as_str(), ports.nwell.as_str()),
            ("vss", "vdd")
        );
        let ports = Ports::from_values(["nwell=avdd", "substrate=sub"]).unwrap();
        assert_eq!(ports.of(RingKind::Substrate), "sub");
        assert_eq!(ports.of(RingKind::Nwell), "avdd");
        let refused: [(&[&str], &str); 5] = [
            (&["sub"], "is not KIND=NAME"),
            (&["pwell=sub"], "neither substrate nor nwell"),
            (&["substrate="], "is not a port name"),
            (&["nwell=a=b"], "is not a port name"),
            (
                &["substrate=sub", "substrate=vss"],
                "substrate is named twice",
            ),
        ];
        for (values, message) in refused {
            let err = Ports::from_values(values.iter().copied()).unwrap_err();
            assert!(err.contains(message), "{:?}: {}", values, err);
        }
    }

    #[test]
    fn widest_gap_takes_the_wrap_around() {
        let outer = Rect::new(0, 0, 100, 60);
        let inner = Rect::new(10, 10, 90, 50);
        // Centre line 5..95 by 5..55, perimeter 280 nm
        let centres = [(10, 10), (100, 10), (190, 10)];
        assert_eq!(widest_gap(outer, inner, &centres), 2 * 280 - 180);
    }
}
