//! Tiler grid and tracks

use std::collections::BTreeMap;

use crate::block::{Align, Block, Gap, Net};
use crate::draw::{metal_layer, metal_rule_prefix, stack_pad, MetalRules, METALS};
use crate::error::{Error, Result};
use crate::geom::{Cell, Orientation, Rect};
use crate::input::check_grid;
use crate::tech::{ceil_to, floor_to, Tech};

use super::{layer_metal, metal_index, slot_of, trunk_width, Members};

/// Distance from each side of an outline or a slot to the nearest shape of a layer
#[derive(Debug, Clone, Copy)]
struct Margins {
    left: i64,
    right: i64,
    bottom: i64,
    top: i64,
}

/// Column widths and row heights, and how each instance stands in its slot
pub(super) struct Grid {
    widths: Vec<i64>,
    heights: Vec<i64>,
    /// Row and column of each instance in a slot
    pub(super) slots: Vec<(usize, usize)>,
    /// Offset of each instance from the left side of its column
    pub(super) insets: Vec<i64>,
    /// Margins of each instance's layers to the sides of its slot
    margins: Vec<BTreeMap<&'static str, Margins>>,
}

impl Grid {
    pub(super) fn measure(members: &Members, metals: &[MetalRules], step: i64) -> Grid {
        let slots: Vec<(usize, usize)> = members
            .slots
            .iter()
            .map(|instance| slot_of(instance))
            .collect();
        let rows = slots.iter().map(|slot| slot.0).max().unwrap_or(0) + 1;
        let columns = slots.iter().map(|slot| slot.1).max().unwrap_or(0) + 1;

        // Take the widest instance of each column and the tallest of each row
        let mut widths = vec![0; columns];
        let mut heights = vec![0; rows];
        for ((row, column), cell) in slots.iter().zip(&members.cells) {
            widths[*column] = widths[*column].max(cell.outline.width());
            heights[*row] = heights[*row].max(cell.outline.height());
        }

        // Align each instance across its column
        let insets: Vec<i64> = members
            .slots
            .iter()
            .zip(&members.cells)
            .zip(&slots)
            .map(|((instance, cell), (_, column))| {
                let room = widths[*column] - cell.outline.width();
                match instance.align {
                    Align::Left => 0,
                    Align::Centre => floor_to(room / 2, step),
                    Align::Right => room,
                }
            })
            .collect();

        // Add the room left in the slot to each layer margin
        let margins = members
            .slots
            .iter()
            .zip(&members.cells)
            .enumerate()
            .map(|(index, (instance, cell))| {
                let (row, column) = slots[index];
                let right = widths[column] - cell.outline.width() - insets[index];
                let top = heights[row] - cell.outline.height();
                layer_margins(cell, instance.orientation, metals)
                    .into_iter()
                    .map(|(layer, margin)| {
                        let margin = Margins {
                            left: margin.left + insets[index],
                            right: margin.right + right,
                            bottom: margin.bottom,
                            top: margin.top + top,
                        };
                        (layer, margin)
                    })
                    .collect()
            })
            .collect();

        Grid {
            widths,
            heights,
            slots,
            insets,
            margins,
        }
    }

    pub(super) fn rows(&self) -> usize {
        self.heights.len()
    }

    pub(super) fn columns(&self) -> usize {
        self.widths.len()
    }
}

/// A metal shape wider than the wide-metal width stands nearer by the extra
/// spacing that its width asks, so that every clearance from it grows by that
fn layer_margins(
    cell: &Cell,
    orientation: Orientation,
    metals: &[MetalRules],
) -> BTreeMap<&'static str, Margins> {
    let outline = cell.outline;
    let mut margins: BTreeMap<&'static str, Margins> = BTreeMap::new();
    for shape in cell.flat_shapes() {
        if shape.layer == "prBoundary.boundary" {
            continue;
        }
        let rect = orientation.apply(shape.rect, outline.width(), outline.height());
        let extra = layer_metal(shape.layer)
            .map(|metal| {
                let rules = &metals[metal];
                let narrow = rect.width().min(rect.height());
                (rules.space_beside(narrow) - rules.wide_space).max(0)
            })
            .unwrap_or(0);
        let entry = margins.entry(shape.layer).or_insert(Margins {
            left: i64::MAX,
            right: i64::MAX,
            bottom: i64::MAX,
            top: i64::MAX,
        });
        entry.left = entry.left.min(rect.x0 - extra);
        entry.right = entry.right.min(outline.width() - rect.x1 - extra);
        entry.bottom = entry.bottom.min(rect.y0 - extra);
        entry.top = entry.top.min(outline.height() - rect.y1 - extra);
    }
    margins
}

/// What a net needs of each of its tracks: the width of its widest trunk or
/// via pad, and the metals they draw on
pub(super) struct Band {
    pub(super) width: i64,
    layers: Vec<&'static str>,
}

/// The band of every net, from its trunks and the via stacks to its pins
pub(super) fn net_bands(block: &Block, tech: &Tech, members: &Members) -> Result<Vec<Band>> {
    let mut bands = Vec::new();
    for net in &block.nets {
        let mut width = 0;
        let mut layers = Vec::new();
        for trunk in &net.trunks {
            let trunk_metal = metal_index(trunk.metal).expect("trunk metals are known");
            let trunk_rules = MetalRules::read(tech, trunk_metal)?;
            check_net_width(block, tech, net, trunk_metal, &trunk_rules)?;
            width = width.max(trunk_width(net, &trunk_rules));
            add_layer(&mut layers, metal_layer(trunk_metal));
            for pin in &net.pins {
                let cell = members.cell_of(&pin.instance).expect("pins were checked");
                for port_metal in pin_metals(cell, &pin.pin) {
                    let (lower, upper) = (port_metal.min(trunk_metal), port_metal.max(trunk_metal));
                    width = width.max(stack_pad(tech, lower, upper)?);
                    for metal in lower..=upper {
                        add_layer(&mut layers, metal_layer(metal));
                    }
                }
            }
        }
        bands.push(Band {
            width: ceil_to(width, tech.mfg_grid),
            layers,
        });
    }
    Ok(bands)
}

/// Refuse a net width off the grid or narrower than its trunk metal allows
fn check_net_width(
    block: &Block,
    tech: &Tech,
    net: &Net,
    metal: usize,
    rules: &MetalRules,
) -> Result<()> {
    let Some(given) = net.width else {
        return Ok(());
    };
    check_grid(tech, &block.file, &format!("{}.width", net.name), given)?;
    if given < rules.width {
        return Err(Error::Rule {
            file: block.file.clone(),
            key: format!("{}.width", net.name),
            rule: format!("{}.a", metal_rule_prefix(metal)),
            message: format!(
                "{} nm is narrower than the {} nm that {} needs",
                given, rules.width, METALS[metal]
            ),
        });
    }
    Ok(())
}

/// Metals of the shapes of an instance pin
fn pin_metals(cell: &Cell, pin: &str) -> Vec<usize> {
    let mut metals = Vec::new();
    for shape in cell.pins.iter().filter(|shape| shape.name == pin) {
        let metal = metal_index(shape.metal).expect("pins lie on metals");
        if !metals.contains(&metal) {
            metals.push(metal);
        }
    }
    metals
}

fn add_layer(layers: &mut Vec<&'static str>, layer: &'static str) {
    if !layers.contains(&layer) {
        layers.push(layer);
    }
}

/// A track of a gap: its position across the gap and what runs on it
#[derive(Debug, Clone, Default)]
pub(super) struct Track {
    pub(super) width: i64,
    layers: Vec<&'static str>,
    pub(super) start: i64,
}

/// The tracks of a gap, and the room it keeps to the instances on either side
pub(super) struct GapTracks {
    pub(super) tracks: Vec<Track>,
    /// Room on the low side, before the first track
    pub(super) low: i64,
    /// Width the tracks take
    used: i64,
    /// Room on the high side, after the last track
    high: i64,
}

/// Lay out the tracks of every gap that a trunk runs in
pub(super) fn gap_tracks(
    block: &Block,
    tech: &Tech,
    grid: &Grid,
    bands: &[Band],
) -> Result<BTreeMap<Gap, GapTracks>> {
    let mut gaps = BTreeMap::new();
    for (gap, mut tracks) in assign_tracks(block, bands) {
        let used = stack_tracks(tech, &mut tracks)?;
        let (low, high) = gap_margins(tech, grid, gap, &tracks)?;
        gaps.insert(
            gap,
            GapTracks {
                tracks,
                low,
                used,
                high,
            },
        );
    }
    Ok(gaps)
}

/// Tracks of every gap, each as wide as the widest band of its nets and
/// with the layers of all of them
fn assign_tracks(block: &Block, bands: &[Band]) -> BTreeMap<Gap, Vec<Track>> {
    let mut tracks: BTreeMap<Gap, Vec<Track>> = BTreeMap::new();
    for (index, trunk) in block
        .nets
        .iter()
        .enumerate()
        .flat_map(|(index, net)| net.trunks.iter().map(move |trunk| (index, trunk)))
    {
        let list = tracks.entry(trunk.gap).or_default();
        if list.len() <= trunk.track {
            list.resize(trunk.track + 1, Track::default());
        }
        let track = &mut list[trunk.track];
        track.width = track.width.max(bands[index].width);
        for layer in &bands[index].layers {
            add_layer(&mut track.layers, layer);
        }
    }
    tracks
}

/// Lay a gap's tracks side by side from its low side, with the wide-metal
/// spacing of the layers they share between them, and return the width they
/// take. An empty track keeps its place.
fn stack_tracks(tech: &Tech, tracks: &mut [Track]) -> Result<i64> {
    let mut position = 0;
    let mut previous: Option<usize> = None;
    for index in 0..tracks.len() {
        if tracks[index].width == 0 {
            tracks[index].start = position;
            continue;
        }
        if let Some(before) = previous {
            let mut space = 0;
            for layer in &tracks[index].layers {
                if tracks[before].layers.contains(layer) {
                    space = space.max(wide_space(tech, layer)?);
                }
            }
            position += space;
        }
        tracks[index].start = position;
        position += tracks[index].width;
        previous = Some(index);
    }
    Ok(position)
}

/// Room a gap keeps on its low and high sides: the kit spacing of its
/// tracks' layers to the instances there, or half of it at the block's edge
fn gap_margins(tech: &Tech, grid: &Grid, gap: Gap, tracks: &[Track]) -> Result<(i64, i64)> {
    let layers: Vec<&str> = tracks
        .iter()
        .flat_map(|track| track.layers.clone())
        .collect();
    let (low_side, high_side, count) = match gap {
        Gap::Column(gap) => (gap.checked_sub(1), gap, grid.columns()),
        Gap::Row(gap) => (gap.checked_sub(1), gap, grid.rows()),
    };
    let mut low_margin = 0;
    let mut high_margin = 0;
    for layer in &layers {
        let space = wide_space(tech, layer)?;
        for (index, (row, column)) in grid.slots.iter().enumerate() {
            let Some(margin) = grid.margins[index].get(layer) else {
                continue;
            };
            let (line, low_edge, high_edge) = match gap {
                Gap::Column(_) => (*column, margin.left, margin.right),
                Gap::Row(_) => (*row, margin.bottom, margin.top),
            };
            if Some(line) == low_side {
                low_margin = low_margin.max(space - high_edge);
            }
            if line == high_side && high_side < count {
                high_margin = high_margin.max(space - low_edge);
            }
        }
        if low_side.is_none() {
            low_margin = low_margin.max(ceil_to(space / 2, tech.mfg_grid));
        }
        if high_side == count {
            high_margin = high_margin.max(ceil_to(space / 2, tech.mfg_grid));
        }
    }
    Ok((low_margin, high_margin))
}

fn wide_space(tech: &Tech, layer: &str) -> Result<i64> {
    let metal = layer_metal(layer).expect("route layers are metals");
    Ok(MetalRules::read(tech, metal)?.wide_space)
}

/// Widths of the column gaps and row gaps: the room of their tracks or the
/// kit spacing of the instances on either side, whichever is more, on the
/// placement grid
pub(super) fn gap_widths(
    tech: &Tech,
    grid: &Grid,
    gaps: &BTreeMap<Gap, GapTracks>,
) -> Result<(Vec<i64>, Vec<i64>)> {
    let rules = clearance_rules(tech)?;
    let mut column_gaps = vec![0; grid.columns() + 1];
    let mut row_gaps = vec![0; grid.rows() + 1];
    for (gap, tracks) in gaps {
        let room = tracks.low + tracks.used + tracks.high;
        match gap {
            Gap::Column(gap) => column_gaps[*gap] = column_gaps[*gap].max(room),
            Gap::Row(gap) => row_gaps[*gap] = row_gaps[*gap].max(room),
        }
    }
    keep_clearance(&rules, grid, &mut column_gaps, &mut row_gaps);
    for gap in column_gaps.iter_mut().chain(row_gaps.iter_mut()) {
        *gap = ceil_to(*gap, tech.place_grid);
    }
    Ok((column_gaps, row_gaps))
}

/// Widen the gaps so that neighbours keep the kit spacing. Neighbours across
/// empty rows or columns keep it too, so the shortfall goes into the gap next
/// to the farther one.
fn keep_clearance(
    rules: &[(&'static str, &'static str, i64)],
    grid: &Grid,
    column_gaps: &mut [i64],
    row_gaps: &mut [i64],
) {
    let next = |used: &[i64], from: usize| (from + 1..used.len()).find(|line| used[*line] > 0);
    for (first, (row_a, column_a)) in grid.slots.iter().enumerate() {
        for (second, (row_b, column_b)) in grid.slots.iter().enumerate() {
            let (one, other) = (&grid.margins[first], &grid.margins[second]);
            if next(&grid.widths, *column_a) == Some(*column_b) {
                let need = clearance(rules, one, other, |a, b| (a.right, b.left));
                let have: i64 = column_gaps[column_a + 1..=*column_b].iter().sum();
                column_gaps[*column_b] += (need - have).max(0);
            }
            if next(&grid.heights, *row_a) == Some(*row_b) {
                let need = clearance(rules, one, other, |a, b| (a.top, b.bottom));
                let have: i64 = row_gaps[row_a + 1..=*row_b].iter().sum();
                row_gaps[*row_b] += (need - have).max(0);
            }
        }
    }
}

/// Kit spacing between shapes of two layers that neighbouring instances may draw
fn clearance_rules(tech: &Tech) -> Result<Vec<(&'static str, &'static str, i64)>> {
    let mut rules = vec![
        ("Activ.drawing", "Activ.drawing", tech.nm("Act_b")?),
        ("GatPoly.drawing", "GatPoly.drawing", tech.nm("Gat_b")?),
        ("GatPoly.drawing", "Activ.drawing", tech.nm("Gat_d")?),
        ("pSD.drawing", "pSD.drawing", tech.nm("pSD_b")?),
        ("pSD.drawing", "Activ.drawing", tech.nm("pSD_d")?),
        ("NWell.drawing", "NWell.drawing", tech.nm("NW_b1")?),
        ("NWell.drawing", "Activ.drawing", tech.nm("NW_d")?),
        ("SalBlock.drawing", "SalBlock.drawing", tech.nm("Sal_b")?),
        ("EXTBlock.drawing", "EXTBlock.drawing", tech.nm("EXTB_b")?),
        ("Cont.drawing", "Cont.drawing", tech.nm("Cnt_b")?),
        ("MIM.drawing", "MIM.drawing", tech.nm("Mim_b")?),
    ];
    for metal in 0..METALS.len() {
        let metal_rules = MetalRules::read(tech, metal)?;
        let layer = metal_layer(metal);
        rules.push((layer, layer, metal_rules.wide_space));
    }
    Ok(rules)
}

/// Gap two neighbours need, given the margins each keeps on its facing side
fn clearance(
    rules: &[(&'static str, &'static str, i64)],
    first: &BTreeMap<&'static str, Margins>,
    second: &BTreeMap<&'static str, Margins>,
    facing: impl Fn(&Margins, &Margins) -> (i64, i64),
) -> i64 {
    let mut gap = 0;
    for (one, other, rule) in rules {
        for (a, b) in [(one, other), (other, one)] {
            if let (Some(near), Some(far)) = (first.get(a), second.get(b)) {
                let (near, far) = facing(near, far);
                gap = gap.max(rule - near - far);
            }
        }
    }
    gap
}

/// Where the columns, rows and gaps start, from the lower left corner of
/// the area that any ring surrounds
pub(super) struct Floorplan {
    pub(super) column_x: Vec<i64>,
    pub(super) row_y: Vec<i64>,
    gap_x: Vec<i64>,
    gap_y: Vec<i64>,
    pub(super) area: Rect,
}

impl Floorplan {
    pub(super) fn new(grid: &Grid, column_gaps: &[i64], row_gaps: &[i64]) -> Floorplan {
        let (column_x, gap_x, width) = positions(column_gaps, &grid.widths);
        let (row_y, gap_y, height) = positions(row_gaps, &grid.heights);
        Floorplan {
            column_x,
            row_y,
            gap_x,
            gap_y,
            area: Rect::new(0, 0, width, height),
        }
    }

    pub(super) fn gap_start(&self, gap: Gap) -> i64 {
        match gap {
            Gap::Column(gap) => self.gap_x[gap],
            Gap::Row(gap) => self.gap_y[gap],
        }
    }
}

/// Starts of the slots and of the gaps around them, from gap widths and
/// slot sizes along one axis, and the total length
fn positions(gaps: &[i64], sizes: &[i64]) -> (Vec<i64>, Vec<i64>, i64) {
    let mut slots = Vec::new();
    let mut gap_starts = Vec::new();
    let mut position = 0;
    for (gap, size) in gaps.iter().zip(sizes) {
        gap_starts.push(position);
        position += gap;
        slots.push(position);
        position += size;
    }
    gap_starts.push(position);
    (slots, gap_starts, position + gaps[sizes.len()])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Shape;

    fn cell_with(rect: Rect) -> Cell {
        Cell {
            name: "cut".into(),
            shapes: vec![Shape {
                layer: "Metal1.drawing",
                rect,
            }],
            pins: Vec::new(),
            outline: Rect::new(0, 0, 20_000, 20_000),
            ports: Vec::new(),
            netlist: String::new(),
            placed: Vec::new(),
        }
    }

    #[test]
    fn wide_metal_stands_nearer_by_its_extra_spacing() {
        let metals = [MetalRules::metal1_example()];
        for (width, left) in [(10_000, 1000), (10_005, 620)] {
            let cell = cell_with(Rect::new(1000, 1000, 1000 + width, 19_000));
            let margins = layer_margins(&cell, Orientation::R0, &metals);
            assert_eq!(margins["Metal1.drawing"].left, left, "width {}", width);
            assert_eq!(margins["Metal1.drawing"].bottom, left, "width {}", width);
        }
    }
}
