//! Tiler

mod checks;
mod grid;
mod routes;

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::block::{Block, Gap, Instance, Net, PinRef, Place};
use crate::design::Design;
use crate::draw::{metal_layer, Canvas, MetalRules, METALS};
use crate::error::{Error, Result};
use crate::geom::{Cell, Orientation, Placed, Rect, Shape};
use crate::input::check_outline;
use crate::tech::Tech;

use checks::{check_instances, check_routes, touch};
use grid::{gap_tracks, gap_widths, net_bands, Floorplan, Grid};
use routes::{route, Routing};

/// Default trunk width on Metal1 to Metal5; the top metals take their least width
const TRUNK_WIDTH: i64 = 500;

/// Assemble a block: place its instances, draw its routes, and return the
/// block cell with its primitives placed in it
pub fn tile(block: &Block, tech: &Tech) -> Result<Cell> {
    // Draw the instances and check the nets and slots against them
    let members = Members::draw(block, tech)?;
    check_pins(block, &members)?;
    check_slots(block, &members.slots)?;

    // Size the columns, rows, tracks and gaps
    let metals = (0..METALS.len())
        .map(|metal| MetalRules::read(tech, metal))
        .collect::<Result<Vec<_>>>()?;
    let grid = Grid::measure(&members, &metals, tech.place_grid);
    check_trunks(block, &grid)?;
    let bands = net_bands(block, tech, &members)?;
    let gaps = gap_tracks(block, tech, &grid, &bands)?;
    let (column_gaps, row_gaps) = gap_widths(tech, &grid, &gaps)?;
    let floorplan = Floorplan::new(&grid, &column_gaps, &row_gaps);

    // Place the instances and route the nets
    let parts = place(block, tech, &members, &grid, &floorplan)?;
    let mut routing = route(block, tech, &parts, &bands, &gaps, &floorplan)?;

    // Check the routes against each other and against the instances
    check_routes(block, tech, &routing.routes)?;
    check_instances(block, tech, &routing.routes, &parts)?;

    // Pin the ports and close the outline
    pin_ports(block, &parts, &mut routing);
    block_cell(block, tech, &parts, routing.canvas, floorplan.area)
}

/// The block's instances and the cells drawn for them
struct Members<'a> {
    /// Instances in a slot of the grid
    slots: Vec<&'a Instance>,
    /// Cell of each instance in a slot
    cells: Vec<Rc<Cell>>,
    /// The surrounding ring, drawn round a small interior to read its ports
    surround: Option<(&'a Instance, Cell)>,
}

impl<'a> Members<'a> {
    fn draw(block: &'a Block, tech: &Tech) -> Result<Members<'a>> {
        let cells = draw_cells(block, tech)?;
        let slots = block
            .instances
            .iter()
            .filter(|instance| instance.place != Place::Surround)
            .collect();
        let surround = block
            .instances
            .iter()
            .find(|instance| instance.place == Place::Surround);
        let surround = match surround {
            Some(instance) => {
                let name = ring_name(block, instance);
                if cells.iter().any(|cell| cell.name == name) {
                    return Err(refuse(
                        block,
                        &format!("instance {}", instance.name),
                        format!("cell name {} is taken by another cell of the block", name),
                    ));
                }
                let grid = tech.place_grid;
                Some((instance, draw_ring(block, tech, instance, grid, grid)?))
            }
            None => None,
        };
        Ok(Members {
            slots,
            cells,
            surround,
        })
    }

    /// The cell of an instance; for the ring, the one drawn to read its ports
    fn cell_of(&self, name: &str) -> Option<&Cell> {
        if let Some((instance, probe)) = &self.surround {
            if instance.name == name {
                return Some(probe);
            }
        }
        self.slots
            .iter()
            .position(|instance| instance.name == name)
            .map(|index| self.cells[index].as_ref())
    }

    fn ports_of(&self, name: &str) -> Vec<String> {
        self.cell_of(name)
            .map(|cell| cell.ports.clone())
            .unwrap_or_default()
    }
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

/// Draw the surrounding ring round an interior of the given size
fn draw_ring(
    block: &Block,
    tech: &Tech,
    instance: &Instance,
    width: i64,
    height: i64,
) -> Result<Cell> {
    let mut params = instance.params.clone();
    params.insert("inner_width".into(), um_value(width));
    params.insert("inner_height".into(), um_value(height));
    let design = Design::from_parts(
        &ring_name(block, instance),
        &block.kit,
        &instance.kind,
        &params,
        &instance.file,
    )
    .map_err(|err| in_instance(err, instance))?;
    design
        .layout(tech)
        .map_err(|err| in_instance(err, instance))
}

fn ring_name(block: &Block, instance: &Instance) -> String {
    format!("{}_{}", block.cell, instance.name)
}

/// Refuse a pin its instance lacks, and an instance pin joined to no net
fn check_pins(block: &Block, members: &Members) -> Result<()> {
    for net in &block.nets {
        for pin in net.pins.iter().chain(&net.label_pins) {
            let ports = members.ports_of(&pin.instance);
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
        for port in members.ports_of(&instance.name) {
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
    Ok(())
}

/// Refuse two instances in one slot
fn check_slots(block: &Block, slots: &[&Instance]) -> Result<()> {
    for (index, instance) in slots.iter().enumerate() {
        for other in &slots[..index] {
            if other.place == instance.place {
                let (row, column) = slot_of(instance);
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
    Ok(())
}

/// Refuse a trunk that lies in no gap of the grid
fn check_trunks(block: &Block, grid: &Grid) -> Result<()> {
    for (net, trunk) in block
        .nets
        .iter()
        .flat_map(|net| net.trunks.iter().map(move |trunk| (net, trunk)))
    {
        let (gap, count, what) = match trunk.gap {
            Gap::Column(gap) => (gap, grid.columns(), "column"),
            Gap::Row(gap) => (gap, grid.rows(), "row"),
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
    Ok(())
}

/// Row and column of an instance in a slot
fn slot_of(instance: &Instance) -> (usize, usize) {
    match instance.place {
        Place::Slot { row, column } => (row, column),
        Place::Surround => unreachable!(),
    }
}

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

/// Place the instances in their slots and the ring round them, and number
/// the connected pieces of their shapes
fn place<'a>(
    block: &Block,
    tech: &Tech,
    members: &Members<'a>,
    grid: &Grid,
    floorplan: &Floorplan,
) -> Result<Vec<Part<'a>>> {
    let mut parts: Vec<Part> = Vec::new();
    for (index, instance) in members.slots.iter().enumerate() {
        let (row, column) = grid.slots[index];
        let placed = Placed {
            cell: members.cells[index].clone(),
            x: floorplan.column_x[column] + grid.insets[index],
            y: floorplan.row_y[row],
            orientation: instance.orientation,
        };
        let shapes = placed_shapes(&placed);
        parts.push(Part {
            instance,
            placed,
            shapes,
        });
    }

    // Draw the ring round the area and centre it there
    if let Some((instance, _)) = members.surround {
        let (width, height) = (floorplan.area.width(), floorplan.area.height());
        let cell = Rc::new(draw_ring(block, tech, instance, width, height)?);
        let offset_x = (cell.outline.width() - width) / 2;
        let offset_y = (cell.outline.height() - height) / 2;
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
    Ok(parts)
}

fn find_part<'p, 'a>(parts: &'p [Part<'a>], name: &str) -> &'p Part<'a> {
    parts
        .iter()
        .find(|part| part.instance.name == name)
        .expect("pins were checked")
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

/// Port pins on their first trunks and on the instance pins they label
fn pin_ports(block: &Block, parts: &[Part], routing: &mut Routing) {
    for port in &block.ports {
        let (index, net) = block
            .nets
            .iter()
            .enumerate()
            .find(|(_, net)| &net.name == port)
            .expect("ports were checked");
        let (metal, rect) = routing.first_trunks[index];
        routing.canvas.pin(port, METALS[metal], rect);
        for pin in &net.label_pins {
            for (metal, rect) in find_part(parts, &pin.instance).pin_shapes(&pin.pin) {
                routing.canvas.add(metal_layer(metal), rect);
                routing.canvas.pin(port, METALS[metal], rect);
            }
        }
    }
}

/// The block cell with its outline at the origin, round everything drawn
/// and round the ring where there is one
fn block_cell(
    block: &Block,
    tech: &Tech,
    parts: &[Part],
    mut canvas: Canvas,
    area: Rect,
) -> Result<Cell> {
    let bounds = parts
        .iter()
        .map(|part| part.placed.outline())
        .chain(canvas.shapes.iter().map(|shape| shape.rect))
        .chain(canvas.pins.iter().map(|pin| pin.rect))
        .fold(area, |acc, rect| acc.union(&rect));
    let outline = bounds.snapped_out(tech.place_grid);
    canvas.add("prBoundary.boundary", outline);
    let mut cell = Cell {
        name: block.cell.clone(),
        shapes: canvas.shapes,
        pins: canvas.pins,
        outline,
        ports: block.ports.clone(),
        netlist: netlist(block, parts),
        placed: parts.iter().map(|part| part.placed.clone()).collect(),
    };
    cell.translate(-outline.x0, -outline.y0);
    check_outline(cell.outline, &["instance"], &["instance"], &block.file)?;
    Ok(cell)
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

fn trunk_width(net: &Net, rules: &MetalRules) -> i64 {
    net.width
        .unwrap_or(TRUNK_WIDTH.max(rules.width))
        .max(rules.width)
}

fn metal_index(metal: &str) -> Option<usize> {
    METALS.iter().position(|name| *name == metal)
}

/// The metal whose drawing layer this is
fn layer_metal(layer: &str) -> Option<usize> {
    (0..METALS.len()).find(|metal| metal_layer(*metal) == layer)
}

fn um_value(nm: i64) -> toml::Value {
    toml::Value::Float(nm as f64 / 1000.0)
}

fn gap_name(gap: Gap) -> String {
    match gap {
        Gap::Column(gap) => format!("column gap {}", gap),
        Gap::Row(gap) => format!("row gap {}", gap),
    }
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
