//! Tiler

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::block::{Align, Block, Gap, Instance, Net, PinRef, Place};
use crate::design::Design;
use crate::draw::{
    metal_layer, metal_rule_prefix, stack_length, stack_pad, Canvas, MetalRules, METALS,
};
use crate::error::{Error, Result};
use crate::geom::{Cell, Orientation, Placed, Rect, Shape};
use crate::input::{check_grid, check_outline};
use crate::tech::{ceil_to, floor_to, Tech};

/// Default trunk width on Metal1 to Metal5; the top metals take their least width
const TRUNK_WIDTH: i64 = 500;

/// A placed instance of the block
struct Part<'a> {
    instance: &'a Instance,
    placed: Placed,
    /// Shapes in block coordinates with the index of their connected piece
    shapes: Vec<(Shape, usize)>,
}

impl Part<'_> {
    /// Pin shapes in block coordinates
    fn pin_shapes(&self, pin: &str) -> Vec<(usize, Rect)> {
        self.placed
            .cell
            .pins
            .iter()
            .filter(|shape| shape.name == pin)
            .map(|shape| {
                (
                    metal_index(shape.metal).expect("pins lie on metals"),
                    self.placed.place(shape.rect),
                )
            })
            .collect()
    }
}

/// Distance from each side of the outline to the nearest shape of a layer
#[derive(Debug, Clone, Copy)]
struct Margins {
    left: i64,
    right: i64,
    bottom: i64,
    top: i64,
}

/// A track of a gap: its position across the gap and what runs on it
#[derive(Debug, Clone, Default)]
struct Track {
    width: i64,
    layers: Vec<&'static str>,
    start: i64,
}

/// A drawn route shape and the net it carries; a trunk knows its track
struct Route {
    net: usize,
    track: Option<(Gap, usize)>,
    shape: Shape,
}

/// A trunk laid on its track. Its geometry is kept as if it ran
/// vertically, and a horizontal one is drawn transposed.
struct Run {
    trunk: crate::block::Trunk,
    metal: usize,
    vertical: bool,
    /// Band of the track that its via pads take
    across: (i64, i64),
    /// The wire itself
    wire: (i64, i64),
    along: Option<(i64, i64)>,
}

impl Run {
    fn flip(&self, rect: Rect) -> Rect {
        if self.vertical {
            rect
        } else {
            Rect::new(rect.y0, rect.x0, rect.y1, rect.x1)
        }
    }

    fn extend(&mut self, low: i64, high: i64) {
        self.along = Some(match self.along {
            None => (low, high),
            Some((a, b)) => (a.min(low), b.max(high)),
        });
    }

    /// The drawn wire, once something extends it
    fn rect(&self) -> Option<Rect> {
        self.along
            .map(|(low, high)| self.flip(Rect::new(self.wire.0, low, self.wire.1, high)))
    }
}

/// Groups of joined items
struct Pieces(Vec<usize>);

impl Pieces {
    fn new(count: usize) -> Pieces {
        Pieces((0..count).collect())
    }

    fn root(&mut self, mut item: usize) -> usize {
        while self.0[item] != item {
            item = self.0[item];
        }
        item
    }

    fn join(&mut self, first: usize, second: usize) {
        let (a, b) = (self.root(first), self.root(second));
        self.0[a] = b;
    }

    fn same(&mut self, first: usize, second: usize) -> bool {
        self.root(first) == self.root(second)
    }
}

fn trunk_width(net: &Net, rules: &MetalRules) -> i64 {
    net.width
        .unwrap_or(TRUNK_WIDTH.max(rules.width))
        .max(rules.width)
}

/// How a pin joins the trunks of its net: a via stack wherever a trunk runs
/// across one of its shapes, or else a branch from its shape nearest a trunk
/// to that trunk. Each join gives the run, the pin's metal, the stack's area
/// and the branch, in the run's own orientation.
fn pin_joins(
    tech: &Tech,
    runs: &[Run],
    pins: &[(usize, Rect)],
    mfg: i64,
) -> Result<Vec<(usize, usize, Rect, Option<Rect>)>> {
    let mut joins = Vec::new();
    for (index, run) in runs.iter().enumerate() {
        for (metal, shape) in pins {
            let rect = run.flip(*shape);
            if rect.x0 <= run.across.0 && rect.x1 >= run.across.1 {
                let (lower, upper) = ((*metal).min(run.metal), (*metal).max(run.metal));
                let width = run.across.1 - run.across.0;
                let height = rect.height().max(stack_length(tech, lower, upper, width)?);
                let low = floor_to((rect.y0 + rect.y1) / 2 - height / 2, mfg);
                joins.push((
                    index,
                    *metal,
                    Rect::new(run.across.0, low, run.across.1, low + height),
                    None,
                ));
            }
        }
    }
    if !joins.is_empty() {
        return Ok(joins);
    }
    let gap = |run: &Run, rect: &Rect| (rect.x0 - run.across.1).max(run.across.0 - rect.x1).max(0);
    let (index, metal, rect) = runs
        .iter()
        .enumerate()
        .flat_map(|(index, run)| {
            pins.iter()
                .map(move |(metal, shape)| (index, *metal, run.flip(*shape)))
        })
        .min_by_key(|(index, _, rect)| gap(&runs[*index], rect))
        .expect("every pin has a shape");
    let run = &runs[index];
    let wire = run.wire.1 - run.wire.0;
    let pin_rules = MetalRules::read(tech, metal)?;
    let branch_width = if rect.height() <= wire.max(pin_rules.width) {
        rect.height()
    } else {
        wire.max(pin_rules.width)
    };
    let middle = floor_to((rect.y0 + rect.y1) / 2 - branch_width / 2, mfg);
    let (lower, upper) = (metal.min(run.metal), metal.max(run.metal));
    let height = branch_width.max(stack_length(
        tech,
        lower,
        upper,
        run.across.1 - run.across.0,
    )?);
    let pad_low = floor_to(middle + branch_width / 2 - height / 2, mfg);
    let stack = Rect::new(run.across.0, pad_low, run.across.1, pad_low + height);
    let branch = if rect.x1 <= run.across.0 {
        Rect::new(rect.x1, middle, run.across.1, middle + branch_width)
    } else {
        Rect::new(run.across.0, middle, rect.x0, middle + branch_width)
    };
    Ok(vec![(index, metal, stack, Some(branch))])
}

fn metal_index(metal: &str) -> Option<usize> {
    METALS.iter().position(|name| *name == metal)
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

fn layer_margins(cell: &Cell, orientation: Orientation) -> BTreeMap<&'static str, Margins> {
    let outline = cell.outline;
    let mut margins: BTreeMap<&'static str, Margins> = BTreeMap::new();
    for shape in cell.flat_shapes() {
        if shape.layer == "prBoundary.boundary" {
            continue;
        }
        let rect = orientation.apply(shape.rect, outline.width(), outline.height());
        let entry = margins.entry(shape.layer).or_insert(Margins {
            left: i64::MAX,
            right: i64::MAX,
            bottom: i64::MAX,
            top: i64::MAX,
        });
        entry.left = entry.left.min(rect.x0);
        entry.right = entry.right.min(outline.width() - rect.x1);
        entry.bottom = entry.bottom.min(rect.y0);
        entry.top = entry.top.min(outline.height() - rect.y1);
    }
    margins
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

/// Distance between two rectangles, zero where they touch or overlap
fn distance(first: &Rect, second: &Rect) -> f64 {
    let dx = (second.x0 - first.x1).max(first.x0 - second.x1).max(0) as f64;
    let dy = (second.y0 - first.y1).max(first.y0 - second.y1).max(0) as f64;
    (dx * dx + dy * dy).sqrt()
}

fn touch(first: &Rect, second: &Rect) -> bool {
    first.x0 <= second.x1 && second.x0 <= first.x1 && first.y0 <= second.y1 && second.y0 <= first.y1
}

/// Number the connected pieces of each layer's shapes
fn pieces(shapes: &[Shape]) -> Vec<usize> {
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    fn root(parent: &mut [usize], mut item: usize) -> usize {
        while parent[item] != item {
            parent[item] = parent[parent[item]];
            item = parent[item];
        }
        item
    }
    let mut by_layer: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (index, shape) in shapes.iter().enumerate() {
        by_layer.entry(shape.layer).or_default().push(index);
    }
    for indices in by_layer.values() {
        let mut sorted = indices.clone();
        sorted.sort_by_key(|index| shapes[*index].rect.x0);
        for (position, first) in sorted.iter().enumerate() {
            for second in &sorted[position + 1..] {
                if shapes[*second].rect.x0 > shapes[*first].rect.x1 {
                    break;
                }
                if touch(&shapes[*first].rect, &shapes[*second].rect) {
                    let (a, b) = (root(&mut parent, *first), root(&mut parent, *second));
                    parent[a] = b;
                }
            }
        }
    }
    (0..shapes.len())
        .map(|item| root(&mut parent, item))
        .collect()
}

fn um_value(nm: i64) -> toml::Value {
    toml::Value::Float(nm as f64 / 1000.0)
}

/// Errors of an inline primitive name the instance before the key
fn in_instance(err: Error, instance: &Instance) -> Error {
    if instance.cell.is_some() {
        return err;
    }
    match err {
        Error::Design { file, key, message } => Error::Design {
            file,
            key: format!("{}.{}", instance.name, key),
            message,
        },
        Error::Rule {
            file,
            key,
            rule,
            message,
        } => Error::Rule {
            file,
            key: format!("{}.{}", instance.name, key),
            rule,
            message,
        },
        other => other,
    }
}

/// A drawing error of a net's routes, named with the block and the net
fn in_net(block: &Block, net: &Net, err: Error) -> Error {
    match err {
        Error::Layout(message) => refuse(block, &format!("net {}", net.name), message),
        other => other,
    }
}

fn refuse(block: &Block, key: &str, message: impl Into<String>) -> Error {
    Error::design(&block.file, key, message)
}

/// Draw every distinct primitive once; instances with the same values share a cell
fn draw_cells(block: &Block, tech: &Tech) -> Result<Vec<Rc<Cell>>> {
    let mut drawn: Vec<(&Instance, Rc<Cell>)> = Vec::new();
    let mut cells = Vec::new();
    for instance in &block.instances {
        if instance.place == Place::Surround {
            continue;
        }
        let name = instance
            .cell
            .clone()
            .unwrap_or_else(|| format!("{}_{}", block.cell, instance.name));
        let same = drawn.iter().find(|(other, _)| {
            other.kind == instance.kind
                && other.params == instance.params
                && other.cell == instance.cell
        });
        if let Some((_, cell)) = same {
            cells.push(cell.clone());
            continue;
        }
        if name == block.cell || drawn.iter().any(|(_, cell)| cell.name == name) {
            return Err(refuse(
                block,
                &format!("instance {}", instance.name),
                format!("cell name {} is taken by another cell of the block", name),
            ));
        }
        let design = Design::from_parts(
            &name,
            &block.kit,
            &instance.kind,
            &instance.params,
            &instance.file,
        )
        .map_err(|err| in_instance(err, instance))?;
        let cell = Rc::new(
            design
                .layout(tech)
                .map_err(|err| in_instance(err, instance))?,
        );
        drawn.push((instance, cell.clone()));
        cells.push(cell);
    }
    Ok(cells)
}

/// Assemble a block: place its instances, draw its routes, and return the
/// block cell with its primitives placed in it
pub fn tile(block: &Block, tech: &Tech) -> Result<Cell> {
    let grid = tech.place_grid;
    let mfg = tech.mfg_grid;
    let cells = draw_cells(block, tech)?;
    let slots: Vec<&Instance> = block
        .instances
        .iter()
        .filter(|instance| instance.place != Place::Surround)
        .collect();
    let surround = block
        .instances
        .iter()
        .find(|instance| instance.place == Place::Surround);

    // A surrounding ring, first drawn round a small interior to read its ports
    let ring_design = |width: i64, height: i64| -> Result<Design> {
        let instance = surround.expect("called for a surrounding ring");
        let mut params = instance.params.clone();
        params.insert("inner_width".into(), um_value(width));
        params.insert("inner_height".into(), um_value(height));
        Design::from_parts(
            &format!("{}_{}", block.cell, instance.name),
            &block.kit,
            &instance.kind,
            &params,
            &instance.file,
        )
        .map_err(|err| in_instance(err, instance))
    };
    if let Some(instance) = surround {
        let name = format!("{}_{}", block.cell, instance.name);
        if cells.iter().any(|cell| cell.name == name) {
            return Err(refuse(
                block,
                &format!("instance {}", instance.name),
                format!("cell name {} is taken by another cell of the block", name),
            ));
        }
    }
    let ring_probe = match surround {
        Some(instance) => Some(
            ring_design(grid, grid)?
                .layout(tech)
                .map_err(|err| in_instance(err, instance))?,
        ),
        None => None,
    };
    let cell_of = |name: &str| -> Option<&Cell> {
        if surround.is_some_and(|instance| instance.name == name) {
            return ring_probe.as_ref();
        }
        slots
            .iter()
            .position(|instance| instance.name == name)
            .map(|index| cells[index].as_ref())
    };

    // Pins of the nets against the instances' ports
    let ports_of = |name: &str| -> Vec<String> {
        cell_of(name)
            .map(|cell| cell.ports.clone())
            .unwrap_or_default()
    };
    for net in &block.nets {
        for pin in net.pins.iter().chain(&net.label_pins) {
            let ports = ports_of(&pin.instance);
            if !ports.contains(&pin.pin) {
                return Err(refuse(
                    block,
                    &format!("net {}", net.name),
                    format!(
                        "instance '{}' has no pin '{}' (its pins: {})",
                        pin.instance,
                        pin.pin,
                        ports.join(", ")
                    ),
                ));
            }
        }
    }
    for instance in &block.instances {
        for port in ports_of(&instance.name) {
            let pin = PinRef {
                instance: instance.name.clone(),
                pin: port,
            };
            if !block.nets.iter().any(|net| net.pins.contains(&pin)) {
                return Err(refuse(
                    block,
                    &format!("instance {}", instance.name),
                    format!("pin {} is joined to no net", pin),
                ));
            }
        }
    }

    // Two instances in one slot overlap
    for (index, instance) in slots.iter().enumerate() {
        for other in &slots[..index] {
            if other.place == instance.place {
                let Place::Slot { row, column } = instance.place else {
                    unreachable!()
                };
                return Err(refuse(
                    block,
                    &format!("instance {}", instance.name),
                    format!(
                        "overlaps instance {}: both sit in row {}, column {}",
                        other.name, row, column
                    ),
                ));
            }
        }
    }
    let slot = |instance: &Instance| match instance.place {
        Place::Slot { row, column } => (row, column),
        Place::Surround => unreachable!(),
    };
    let rows = slots.iter().map(|item| slot(item).0).max().unwrap_or(0) + 1;
    let columns = slots.iter().map(|item| slot(item).1).max().unwrap_or(0) + 1;

    // Trunks must lie in a gap of the grid
    for (net, trunk) in block
        .nets
        .iter()
        .flat_map(|net| net.trunks.iter().map(move |trunk| (net, trunk)))
    {
        let (gap, count, what) = match trunk.gap {
            Gap::Column(gap) => (gap, columns, "column"),
            Gap::Row(gap) => (gap, rows, "row"),
        };
        if gap > count {
            return Err(refuse(
                block,
                &format!("net {}", net.name),
                format!(
                    "trunk is off the grid: {}_gap {} lies beyond the {} gaps of {} {}s (0 to {})",
                    what,
                    gap,
                    count + 1,
                    count,
                    what,
                    count
                ),
            ));
        }
    }

    // Column widths and row heights
    let mut widths = vec![0; columns];
    let mut heights = vec![0; rows];
    for (instance, cell) in slots.iter().zip(&cells) {
        let (row, column) = slot(instance);
        widths[column] = widths[column].max(cell.outline.width());
        heights[row] = heights[row].max(cell.outline.height());
    }
    let margins: Vec<BTreeMap<&'static str, Margins>> = slots
        .iter()
        .zip(&cells)
        .map(|(instance, cell)| layer_margins(cell, instance.orientation))
        .collect();
    let inset = |index: usize| {
        let (_, column) = slot(slots[index]);
        let room = widths[column] - cells[index].outline.width();
        match slots[index].align {
            Align::Left => 0,
            Align::Centre => floor_to(room / 2, grid),
            Align::Right => room,
        }
    };

    // Layers each net draws on its track, and the width its track needs
    let mut net_layers: Vec<Vec<&'static str>> = Vec::new();
    let mut net_widths: Vec<i64> = Vec::new();
    for net in &block.nets {
        let mut width = 0;
        let mut layers = Vec::new();
        for trunk in &net.trunks {
            let trunk_metal = metal_index(trunk.metal).expect("trunk metals are known");
            let trunk_rules = MetalRules::read(tech, trunk_metal)?;
            if let Some(given) = net.width {
                check_grid(tech, &block.file, &format!("{}.width", net.name), given)?;
                if given < trunk_rules.width {
                    return Err(Error::Rule {
                        file: block.file.clone(),
                        key: format!("{}.width", net.name),
                        rule: format!("{}.a", metal_rule_prefix(trunk_metal)),
                        message: format!(
                            "{} nm is narrower than the {} nm that {} needs",
                            given, trunk_rules.width, trunk.metal
                        ),
                    });
                }
            }
            width = width.max(trunk_width(net, &trunk_rules));
            if !layers.contains(&metal_layer(trunk_metal)) {
                layers.push(metal_layer(trunk_metal));
            }
            for pin in &net.pins {
                let cell = cell_of(&pin.instance).expect("pins were checked");
                for port_metal in pin_metals(cell, &pin.pin) {
                    let (lower, upper) = (port_metal.min(trunk_metal), port_metal.max(trunk_metal));
                    width = width.max(stack_pad(tech, lower, upper)?);
                    for metal in lower..=upper {
                        if !layers.contains(&metal_layer(metal)) {
                            layers.push(metal_layer(metal));
                        }
                    }
                }
            }
        }
        net_layers.push(layers);
        net_widths.push(ceil_to(width, mfg));
    }

    // Tracks of every gap, and the nets on each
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
        track.width = track.width.max(net_widths[index]);
        for layer in &net_layers[index] {
            if !track.layers.contains(layer) {
                track.layers.push(layer);
            }
        }
    }
    let space_of = |layer: &str| -> Result<i64> {
        let metal = METALS
            .iter()
            .position(|metal| metal_layer(metal_index(metal).unwrap()) == layer)
            .expect("route layers are metals");
        Ok(MetalRules::read(tech, metal)?.wide_space)
    };

    // Lay out each gap's tracks from its low side; an empty track keeps its place
    let mut gap_room: BTreeMap<Gap, (i64, i64, i64)> = BTreeMap::new();
    for (gap, list) in tracks.iter_mut() {
        let mut position = 0;
        let mut previous: Option<usize> = None;
        for index in 0..list.len() {
            if list[index].width == 0 {
                list[index].start = position;
                continue;
            }
            if let Some(before) = previous {
                let mut space = 0;
                for layer in list[index].layers.clone() {
                    if list[before].layers.contains(&layer) {
                        space = space.max(space_of(layer)?);
                    }
                }
                position += space;
            }
            list[index].start = position;
            position += list[index].width;
            previous = Some(index);
        }
        let used = position;
        let layers: Vec<&str> = list.iter().flat_map(|track| track.layers.clone()).collect();

        // Keep the kit spacing to the instances on both sides, or half of it at the block's edge
        let (low_side, high_side, count) = match gap {
            Gap::Column(gap) => (gap.checked_sub(1), *gap, columns),
            Gap::Row(gap) => (gap.checked_sub(1), *gap, rows),
        };
        let mut low_margin = 0;
        let mut high_margin = 0;
        for layer in &layers {
            let space = space_of(layer)?;
            for (index, instance) in slots.iter().enumerate() {
                let (row, column) = slot(instance);
                let (line, is_row) = match gap {
                    Gap::Column(_) => (column, false),
                    Gap::Row(_) => (row, true),
                };
                let Some(margin) = margins[index].get(layer) else {
                    continue;
                };
                let (low_edge, high_edge) = if is_row {
                    (
                        margin.bottom,
                        margin.top + heights[row] - cells[index].outline.height(),
                    )
                } else {
                    let extra = widths[column] - cells[index].outline.width() - inset(index);
                    (margin.left + inset(index), margin.right + extra)
                };
                if Some(line) == low_side {
                    low_margin = low_margin.max(space - high_edge);
                }
                if line == high_side && high_side < count {
                    high_margin = high_margin.max(space - low_edge);
                }
            }
            if low_side.is_none() {
                low_margin = low_margin.max(ceil_to(space / 2, mfg));
            }
            if high_side == count {
                high_margin = high_margin.max(ceil_to(space / 2, mfg));
            }
        }
        gap_room.insert(*gap, (low_margin, used, high_margin));
    }

    // Gap widths: the tracks or the spacing of the neighbours, whichever is more
    let rules = clearance_rules(tech)?;
    let mut column_gaps = vec![0; columns + 1];
    let mut row_gaps = vec![0; rows + 1];
    for (gap, (low, used, high)) in &gap_room {
        let room = low + used + high;
        match gap {
            Gap::Column(gap) => column_gaps[*gap] = column_gaps[*gap].max(room),
            Gap::Row(gap) => row_gaps[*gap] = row_gaps[*gap].max(room),
        }
    }

    // Neighbours across empty rows or columns keep the kit spacing too, so
    // the shortfall goes into the gap next to the farther one
    let next = |used: &[i64], from: usize| (from + 1..used.len()).find(|line| used[*line] > 0);
    for (first, one) in slots.iter().enumerate() {
        for (second, other) in slots.iter().enumerate() {
            let ((row_a, column_a), (row_b, column_b)) = (slot(one), slot(other));
            if next(&widths, column_a) == Some(column_b) {
                let extra_a = widths[column_a] - cells[first].outline.width() - inset(first);
                let extra_b = inset(second);
                let need = clearance(&rules, &margins[first], &margins[second], |a, b| {
                    (a.right + extra_a, b.left + extra_b)
                });
                let have: i64 = column_gaps[column_a + 1..=column_b].iter().sum();
                column_gaps[column_b] += (need - have).max(0);
            }
            if next(&heights, row_a) == Some(row_b) {
                let extra_a = heights[row_a] - cells[first].outline.height();
                let need = clearance(&rules, &margins[first], &margins[second], |a, b| {
                    (a.top + extra_a, b.bottom)
                });
                let have: i64 = row_gaps[row_a + 1..=row_b].iter().sum();
                row_gaps[row_b] += (need - have).max(0);
            }
        }
    }
    for gap in column_gaps.iter_mut().chain(row_gaps.iter_mut()) {
        *gap = ceil_to(*gap, grid);
    }

    // Positions of columns, rows and gaps from the lower left corner
    let (column_x, gap_x, area_width) = positions(&column_gaps, &widths);
    let (row_y, gap_y, area_height) = positions(&row_gaps, &heights);
    let area = Rect::new(0, 0, area_width, area_height);

    // Place the instances and number the connected pieces of their shapes
    let mut parts: Vec<Part> = Vec::new();
    for (index, instance) in slots.iter().enumerate() {
        let (row, column) = slot(instance);
        let placed = Placed {
            cell: cells[index].clone(),
            x: column_x[column] + inset(index),
            y: row_y[row],
            orientation: instance.orientation,
        };
        let shapes = placed_shapes(&placed);
        parts.push(Part {
            instance,
            placed,
            shapes,
        });
    }
    if let Some(instance) = surround {
        let design = ring_design(area_width, area_height)?;
        let cell = Rc::new(
            design
                .layout(tech)
                .map_err(|err| in_instance(err, instance))?,
        );
        let offset_x = (cell.outline.width() - area_width) / 2;
        let offset_y = (cell.outline.height() - area_height) / 2;
        let placed = Placed {
            cell,
            x: -offset_x,
            y: -offset_y,
            orientation: Orientation::R0,
        };
        let shapes = placed_shapes(&placed);
        parts.push(Part {
            instance,
            placed,
            shapes,
        });
    }
    let part = |name: &str| {
        parts
            .iter()
            .find(|part| part.instance.name == name)
            .expect("pins were checked")
    };

    // Draw every net's trunks, branches and via stacks
    let mut canvas = Canvas::default();
    let mut routes: Vec<Route> = Vec::new();
    let mut first_trunks: Vec<(usize, Rect)> = Vec::new();
    for (index, net) in block.nets.iter().enumerate() {
        let mut runs = Vec::new();
        for trunk in &net.trunks {
            let metal = metal_index(trunk.metal).unwrap();
            let wire = trunk_width(net, &MetalRules::read(tech, metal)?);
            let track = &tracks[&trunk.gap][trunk.track];
            let (low, _, _) = gap_room[&trunk.gap];
            let band_start = match trunk.gap {
                Gap::Column(gap) => gap_x[gap],
                Gap::Row(gap) => gap_y[gap],
            } + low
                + track.start;
            let centre = floor_to(band_start + track.width / 2, mfg);
            let band = floor_to(centre - net_widths[index] / 2, mfg);
            let wire_low = floor_to(centre - wire / 2, mfg);
            let mut run = Run {
                trunk: trunk.clone(),
                metal,
                vertical: matches!(trunk.gap, Gap::Column(_)),
                across: (band, band + net_widths[index]),
                wire: (wire_low, wire_low + wire),
                along: None,
            };
            if net.rail {
                let span = run.flip(area);
                run.extend(span.y0, span.y1);
            }
            runs.push(run);
        }
        let mut shapes: Vec<Shape> = Vec::new();
        let mut cut_areas: Vec<(&'static str, Rect)> = Vec::new();
        let mut joined = Pieces::new(runs.len());
        for pin in &net.pins {
            let pins = part(&pin.instance).pin_shapes(&pin.pin);
            let joins = pin_joins(tech, &runs, &pins, mfg)?;
            for (run, metal, stack, branch) in &joins {
                runs[*run].extend(stack.y0, stack.y1);
                if let Some(branch) = branch {
                    shapes.push(Shape {
                        layer: metal_layer(*metal),
                        rect: runs[*run].flip(*branch),
                    });
                }
                let (lower, upper) = (
                    (*metal).min(runs[*run].metal),
                    (*metal).max(runs[*run].metal),
                );
                let mut stack_canvas = Canvas::default();
                let area = runs[*run].flip(*stack);
                stack_canvas
                    .via_stack(tech, (lower, upper), area, &mut cut_areas)
                    .map_err(|err| in_net(block, net, err))?;
                shapes.extend(stack_canvas.shapes);
                joined.join(joins[0].0, *run);
            }
        }

        // Trunks of one net that cross are joined where they cross
        for first in 0..runs.len() {
            for second in first + 1..runs.len() {
                let (Some(one), Some(other)) = (runs[first].rect(), runs[second].rect()) else {
                    continue;
                };
                if runs[first].vertical == runs[second].vertical {
                    continue;
                }
                if let Some(crossing) = one.intersection(&other) {
                    let (lower, upper) = (
                        runs[first].metal.min(runs[second].metal),
                        runs[first].metal.max(runs[second].metal),
                    );
                    let side = stack_pad(tech, lower, upper)?;
                    let (x, y) = crossing.centre();
                    let pad = Rect::centred(
                        x,
                        y,
                        crossing.width().max(side),
                        crossing.height().max(side),
                    );
                    let pad = Rect::new(
                        floor_to(pad.x0, mfg),
                        floor_to(pad.y0, mfg),
                        floor_to(pad.x0, mfg) + pad.width(),
                        floor_to(pad.y0, mfg) + pad.height(),
                    );
                    let mut stack_canvas = Canvas::default();
                    stack_canvas
                        .via_stack(tech, (lower, upper), pad, &mut cut_areas)
                        .map_err(|err| in_net(block, net, err))?;
                    shapes.extend(stack_canvas.shapes);
                    joined.join(first, second);
                }
            }
        }
        if let Some(apart) = (1..runs.len()).find(|run| !joined.same(0, *run)) {
            return Err(refuse(
                block,
                &format!("net {}", net.name),
                format!(
                    "its trunk on track {} of {} is joined to its first trunk by no pin and no crossing",
                    runs[apart].trunk.track,
                    gap_name(runs[apart].trunk.gap)
                ),
            ));
        }
        for (position, run) in runs.iter().enumerate() {
            let Some(rect) = run.rect() else {
                return Err(refuse(
                    block,
                    &format!("net {}", net.name),
                    format!(
                        "its trunk on track {} of {} joins no pin",
                        run.trunk.track,
                        gap_name(run.trunk.gap)
                    ),
                ));
            };
            if position == 0 {
                first_trunks.push((run.metal, rect));
            }
            routes.push(Route {
                net: index,
                track: Some((run.trunk.gap, run.trunk.track)),
                shape: Shape {
                    layer: metal_layer(run.metal),
                    rect,
                },
            });
            canvas.add(metal_layer(run.metal), rect);
        }
        for shape in shapes {
            if (0..METALS.len()).any(|metal| metal_layer(metal) == shape.layer) {
                routes.push(Route {
                    net: index,
                    track: None,
                    shape: shape.clone(),
                });
            }
            canvas.shapes.push(shape);
        }
    }

    check_routes(block, tech, &routes)?;
    check_instances(block, tech, &routes, &parts)?;

    // Port pins on their trunks and on the instance pins they label
    for port in &block.ports {
        let (index, net) = block
            .nets
            .iter()
            .enumerate()
            .find(|(_, net)| &net.name == port)
            .expect("ports were checked");
        let (metal, rect) = first_trunks[index];
        canvas.pin(port, METALS[metal], rect);
        for pin in &net.label_pins {
            for (metal, rect) in part(&pin.instance).pin_shapes(&pin.pin) {
                canvas.add(metal_layer(metal), rect);
                canvas.pin(port, METALS[metal], rect);
            }
        }
    }

    // Outline at the origin, round the ring where there is one
    let bounds = parts
        .iter()
        .map(|part| part.placed.outline())
        .chain(canvas.shapes.iter().map(|shape| shape.rect))
        .chain(canvas.pins.iter().map(|pin| pin.rect))
        .fold(area, |acc, rect| acc.union(&rect));
    let outline = bounds.snapped_out(grid);
    canvas.add("prBoundary.boundary", outline);
    let mut cell = Cell {
        name: block.cell.clone(),
        shapes: canvas.shapes,
        pins: canvas.pins,
        outline,
        ports: block.ports.clone(),
        netlist: netlist(block, &parts),
        placed: parts.iter().map(|part| part.placed.clone()).collect(),
    };
    cell.translate(-outline.x0, -outline.y0);
    check_outline(cell.outline, &["instance"], &["instance"], &block.file)?;
    Ok(cell)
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

fn placed_shapes(placed: &Placed) -> Vec<(Shape, usize)> {
    let shapes: Vec<Shape> = placed
        .cell
        .flat_shapes()
        .into_iter()
        .filter(|shape| shape.layer != "prBoundary.boundary")
        .map(|shape| Shape {
            layer: shape.layer,
            rect: placed.place(shape.rect),
        })
        .collect();
    let numbers = pieces(&shapes);
    shapes.into_iter().zip(numbers).collect()
}

/// Refuse two nets whose routes on one metal cross or come closer than the kit allows
fn check_routes(block: &Block, tech: &Tech, routes: &[Route]) -> Result<()> {
    for (index, first) in routes.iter().enumerate() {
        for second in &routes[index + 1..] {
            if first.shape.layer != second.shape.layer {
                continue;
            }
            let metal = (0..METALS.len())
                .find(|metal| metal_layer(*metal) == first.shape.layer)
                .unwrap();
            let rules = MetalRules::read(tech, metal)?;
            let space = rules.space_between(first.shape.rect, second.shape.rect);
            let gap = distance(&first.shape.rect, &second.shape.rect);
            if first.net == second.net {
                let bridged = routes.iter().any(|route| {
                    route.net == first.net
                        && route.shape.layer == first.shape.layer
                        && covers(
                            &route.shape.rect,
                            &between(&first.shape.rect, &second.shape.rect),
                        )
                });
                if gap > 0.0 && gap < space as f64 && !bridged {
                    return Err(notch(block, first, &second.shape, gap, space, metal));
                }
                continue;
            }
            if gap < space as f64 {
                let (a, b) = (&block.nets[first.net], &block.nets[second.net]);
                let (x, y) = first.shape.rect.centre();
                let how = if gap == 0.0 {
                    match (first.track, second.track) {
                        (Some(one), Some(other)) if one == other => {
                            format!("share a segment of track {} of {}", one.1, gap_name(one.0))
                        }
                        _ => "cross".to_string(),
                    }
                } else {
                    format!(
                        "come within {:.0} nm, below the kit spacing of {} nm,",
                        gap, space
                    )
                };
                return Err(refuse(
                    block,
                    &format!("net {}", a.name),
                    format!(
                        "its route and that of net {} {} on {} near {:.3} {:.3} um",
                        b.name,
                        how,
                        METALS[metal],
                        x as f64 / 1000.0,
                        y as f64 / 1000.0
                    ),
                ));
            }
        }
    }
    Ok(())
}

/// The space between two rectangles that do not touch: across the gap, and
/// along the part where they face each other (a corner box where they do not)
fn between(first: &Rect, second: &Rect) -> Rect {
    let span = |a0: i64, a1: i64, b0: i64, b1: i64| {
        if a1 <= b0 {
            (a1, b0)
        } else if b1 <= a0 {
            (b1, a0)
        } else {
            (a0.max(b0), a1.min(b1))
        }
    };
    let (x0, x1) = span(first.x0, first.x1, second.x0, second.x1);
    let (y0, y1) = span(first.y0, first.y1, second.y0, second.y1);
    Rect::new(x0, y0, x1, y1)
}

fn covers(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

/// Two shapes of one net that neither touch nor keep the kit spacing, with
/// no shape of the net filling the space between them, leave a notch
fn notch(block: &Block, route: &Route, other: &Shape, gap: f64, space: i64, metal: usize) -> Error {
    let (x, y) = other.rect.centre();
    refuse(
        block,
        &format!("net {}", block.nets[route.net].name),
        format!(
            "two of its own shapes on {} come within {:.0} nm near {:.3} {:.3} um without touching, a notch below the kit spacing of {} nm",
            METALS[metal],
            gap,
            x as f64 / 1000.0,
            y as f64 / 1000.0,
            space
        ),
    )
}

fn gap_name(gap: Gap) -> String {
    match gap {
        Gap::Column(gap) => format!("column gap {}", gap),
        Gap::Row(gap) => format!("row gap {}", gap),
    }
}

/// Refuse a route that runs into or too near an instance's metal of another net
fn check_instances(block: &Block, tech: &Tech, routes: &[Route], parts: &[Part]) -> Result<()> {
    for part in parts {
        // Pieces of the instance that carry each of its pins
        let mut carries: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for (net_index, net) in block.nets.iter().enumerate() {
            for pin in net
                .pins
                .iter()
                .filter(|pin| pin.instance == part.instance.name)
            {
                for (metal, rect) in part.pin_shapes(&pin.pin) {
                    for (shape, piece) in &part.shapes {
                        if shape.layer == metal_layer(metal) && touch(&shape.rect, &rect) {
                            carries.entry(*piece).or_default().push(net_index);
                        }
                    }
                }
            }
        }
        let bounds = part.placed.outline();
        for route in routes {
            let metal = (0..METALS.len())
                .find(|metal| metal_layer(*metal) == route.shape.layer)
                .unwrap();
            let rules = MetalRules::read(tech, metal)?;
            if distance(&route.shape.rect, &bounds) >= rules.wide_space as f64 {
                continue;
            }
            for (shape, piece) in &part.shapes {
                if shape.layer != route.shape.layer {
                    continue;
                }
                let space = rules.space_between(route.shape.rect, shape.rect);
                let gap = distance(&route.shape.rect, &shape.rect);
                if gap >= space as f64 {
                    continue;
                }
                let own = carries
                    .get(piece)
                    .is_some_and(|nets| nets.contains(&route.net));
                if own && gap > 0.0 {
                    let space_between = between(&route.shape.rect, &shape.rect);
                    let bridged = part
                        .shapes
                        .iter()
                        .map(|(other, _)| other)
                        .chain(
                            routes
                                .iter()
                                .filter(|other| other.net == route.net)
                                .map(|other| &other.shape),
                        )
                        .any(|other| {
                            other.layer == shape.layer && covers(&other.rect, &space_between)
                        });
                    if !bridged {
                        return Err(notch(block, route, shape, gap, space, metal));
                    }
                }
                if own {
                    continue;
                }
                let net = &block.nets[route.net];
                let (x, y) = shape.rect.centre();
                return Err(refuse(
                    block,
                    &format!("net {}", net.name),
                    format!(
                        "its route {} metal of instance {} on {} near {:.3} {:.3} um, which is not on the net",
                        if gap == 0.0 {
                            "runs into".to_string()
                        } else {
                            format!("comes within {:.0} nm (kit spacing {} nm) of", gap, space)
                        },
                        part.instance.name,
                        METALS[metal],
                        x as f64 / 1000.0,
                        y as f64 / 1000.0
                    ),
                ));
            }
        }
    }
    Ok(())
}

/// The block's subcircuit with every primitive subcircuit it places
fn netlist(block: &Block, parts: &[Part]) -> String {
    let mut text = format!(
        "* {}, written by babka from {}\n",
        block.cell,
        block.file.display()
    );
    let mut written: Vec<&str> = Vec::new();
    for part in parts {
        let cell = &part.placed.cell;
        if !written.contains(&cell.name.as_str()) {
            written.push(&cell.name);
            text.push_str(&cell.netlist);
        }
    }
    text.push_str(&format!(
        ".subckt {} {}\n",
        block.cell,
        block.ports.join(" ")
    ));
    for part in parts {
        let cell = &part.placed.cell;
        let nets: Vec<&str> = cell
            .ports
            .iter()
            .map(|port| {
                block
                    .nets
                    .iter()
                    .find(|net| {
                        net.pins
                            .iter()
                            .any(|pin| pin.instance == part.instance.name && &pin.pin == port)
                    })
                    .map(|net: &Net| net.name.as_str())
                    .expect("every pin is joined")
            })
            .collect();
        text.push_str(&format!(
            "X{} {} {}\n",
            part.instance.name,
            nets.join(" "),
            cell.name
        ));
    }
    text.push_str(&format!(".ends {}\n", block.cell));
    text
}
