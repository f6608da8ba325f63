//! Tiler routes

use std::collections::BTreeMap;

use crate::block::{Block, Gap, Net, Trunk};
use crate::draw::{metal_layer, stack_length, stack_pad, Canvas, MetalRules};
use crate::error::Result;
use crate::geom::{Rect, Shape};
use crate::tech::{floor_to, Tech};

use super::grid::{Band, Floorplan, GapTracks};
use super::{find_part, gap_name, in_net, layer_metal, metal_index, refuse, trunk_width, Part};

/// A drawn route shape and the net it carries; a trunk knows its track
pub(super) struct Route {
    pub(super) net: usize,
    pub(super) track: Option<(Gap, usize)>,
    pub(super) shape: Shape,
}

/// Every net's route shapes, the metal ones again with their nets, and the
/// first trunk of each net
#[derive(Default)]
pub(super) struct Routing {
    pub(super) canvas: Canvas,
    pub(super) routes: Vec<Route>,
    pub(super) first_trunks: Vec<(usize, Rect)>,
}

/// Draw every net's trunks, branches and via stacks
pub(super) fn route(
    block: &Block,
    tech: &Tech,
    parts: &[Part],
    bands: &[Band],
    gaps: &BTreeMap<Gap, GapTracks>,
    floorplan: &Floorplan,
) -> Result<Routing> {
    let mut routing = Routing::default();
    for (index, net) in block.nets.iter().enumerate() {
        let mut wiring = Wiring::lay(tech, net, &bands[index], gaps, floorplan)?;
        wiring.join_pins(block, tech, parts)?;
        wiring.join_crossings(block, tech)?;
        wiring.check_joined(block)?;
        routing.add(index, wiring);
    }
    Ok(routing)
}

impl Routing {
    /// Add a net's trunks and the shapes that join them
    fn add(&mut self, net: usize, wiring: Wiring) {
        for (position, run) in wiring.runs.iter().enumerate() {
            let rect = run.rect().expect("every trunk joins a pin");
            if position == 0 {
                self.first_trunks.push((run.metal, rect));
            }
            self.routes.push(Route {
                net,
                track: Some((run.trunk.gap, run.trunk.track)),
                shape: Shape {
                    layer: metal_layer(run.metal),
                    rect,
                },
            });
            self.canvas.add(metal_layer(run.metal), rect);
        }
        for shape in wiring.shapes {
            if layer_metal(shape.layer).is_some() {
                self.routes.push(Route {
                    net,
                    track: None,
                    shape: shape.clone(),
                });
            }
            self.canvas.shapes.push(shape);
        }
    }
}

/// A net's trunks on their tracks, and the branches and via stacks that
/// join its pins and its trunks
struct Wiring<'a> {
    net: &'a Net,
    runs: Vec<Run>,
    shapes: Vec<Shape>,
    /// Cut arrays of the net's via stacks so far
    cut_areas: Vec<(&'static str, Rect)>,
    /// Trunks joined so far by a pin or a crossing
    joined: Pieces,
}

impl<'a> Wiring<'a> {
    /// Lay each trunk of a net on its track, as long as the area for a rail
    fn lay(
        tech: &Tech,
        net: &'a Net,
        band: &Band,
        gaps: &BTreeMap<Gap, GapTracks>,
        floorplan: &Floorplan,
    ) -> Result<Wiring<'a>> {
        let mfg = tech.mfg_grid;
        let mut runs = Vec::new();
        for trunk in &net.trunks {
            let metal = metal_index(trunk.metal).unwrap();
            let wire = trunk_width(net, &MetalRules::read(tech, metal)?);
            let gap = &gaps[&trunk.gap];
            let track = &gap.tracks[trunk.track];
            let band_start = floorplan.gap_start(trunk.gap) + gap.low + track.start;
            let centre = floor_to(band_start + track.width / 2, mfg);
            let band_low = floor_to(centre - band.width / 2, mfg);
            let wire_low = floor_to(centre - wire / 2, mfg);
            let mut run = Run {
                trunk: trunk.clone(),
                metal,
                vertical: matches!(trunk.gap, Gap::Column(_)),
                across: (band_low, band_low + band.width),
                wire: (wire_low, wire_low + wire),
                along: None,
            };
            if net.rail {
                let span = run.flip(floorplan.area);
                run.extend(span.y0, span.y1);
            }
            runs.push(run);
        }
        Ok(Wiring {
            net,
            joined: Pieces::new(runs.len()),
            runs,
            shapes: Vec::new(),
            cut_areas: Vec::new(),
        })
    }

    /// Join each pin to the trunks it reaches and extend them to it
    fn join_pins(&mut self, block: &Block, tech: &Tech, parts: &[Part]) -> Result<()> {
        for pin in &self.net.pins {
            let pins = find_part(parts, &pin.instance).pin_shapes(&pin.pin);
            let joins = pin_joins(tech, &self.runs, &pins, tech.mfg_grid)?;
            for join in &joins {
                let run = &mut self.runs[join.run];
                run.extend(join.stack.y0, join.stack.y1);
                if let Some(branch) = join.branch {
                    self.shapes.push(Shape {
                        layer: metal_layer(join.metal),
                        rect: run.flip(branch),
                    });
                }
                let metals = (join.metal.min(run.metal), join.metal.max(run.metal));
                let area = run.flip(join.stack);
                self.via_stack(block, tech, metals, area)?;
                self.joined.join(joins[0].run, join.run);
            }
        }
        Ok(())
    }

    /// Join trunks of the net that cross, with a via stack where they cross
    fn join_crossings(&mut self, block: &Block, tech: &Tech) -> Result<()> {
        let mfg = tech.mfg_grid;
        for first in 0..self.runs.len() {
            for second in first + 1..self.runs.len() {
                let (one, other) = (&self.runs[first], &self.runs[second]);
                let (Some(one_rect), Some(other_rect)) = (one.rect(), other.rect()) else {
                    continue;
                };
                if one.vertical == other.vertical {
                    continue;
                }
                let Some(crossing) = one_rect.intersection(&other_rect) else {
                    continue;
                };
                let (lower, upper) = (one.metal.min(other.metal), one.metal.max(other.metal));

                // Centre a pad at least a stack wide on the crossing, on the grid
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
                self.via_stack(block, tech, (lower, upper), pad)?;
                self.joined.join(first, second);
            }
        }
        Ok(())
    }

    fn via_stack(
        &mut self,
        block: &Block,
        tech: &Tech,
        metals: (usize, usize),
        area: Rect,
    ) -> Result<()> {
        let mut canvas = Canvas::default();
        canvas
            .via_stack(tech, metals, area, &mut self.cut_areas)
            .map_err(|err| in_net(block, self.net, err))?;
        self.shapes.extend(canvas.shapes);
        Ok(())
    }

    /// Refuse a trunk that no pin or crossing joins to the first, and one
    /// that joins no pin
    fn check_joined(&mut self, block: &Block) -> Result<()> {
        let net = self.net;
        if let Some(apart) = (1..self.runs.len()).find(|run| !self.joined.same(0, *run)) {
            return Err(refuse(
                block,
                &format!("net {}", net.name),
                format!(
                    "its trunk on track {} of {} is joined to its first trunk by no pin and no crossing",
                    self.runs[apart].trunk.track,
                    gap_name(self.runs[apart].trunk.gap)
                ),
            ));
        }
        if let Some(run) = self.runs.iter().find(|run| run.rect().is_none()) {
            return Err(refuse(
                block,
                &format!("net {}", net.name),
                format!(
                    "its trunk on track {} of {} joins no pin",
                    run.trunk.track,
                    gap_name(run.trunk.gap)
                ),
            ));
        }
        Ok(())
    }
}

/// A trunk laid on its track. Its geometry is kept as if it ran
/// vertically, and a horizontal one is drawn transposed.
struct Run {
    trunk: Trunk,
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

/// Where a pin joins a trunk: the run, the pin's metal, the via stack's
/// area and any branch, in the run's own orientation
struct Join {
    run: usize,
    metal: usize,
    stack: Rect,
    branch: Option<Rect>,
}

/// How a pin joins the trunks of its net: a via stack wherever a trunk runs
/// across one of its shapes, or else a branch from its shape nearest a trunk
/// to that trunk
fn pin_joins(tech: &Tech, runs: &[Run], pins: &[(usize, Rect)], mfg: i64) -> Result<Vec<Join>> {
    let mut joins = Vec::new();
    for (index, run) in runs.iter().enumerate() {
        for (metal, shape) in pins {
            let rect = run.flip(*shape);
            if rect.x0 <= run.across.0 && rect.x1 >= run.across.1 {
                let (lower, upper) = ((*metal).min(run.metal), (*metal).max(run.metal));
                let width = run.across.1 - run.across.0;
                let height = rect.height().max(stack_length(tech, lower, upper, width)?);
                let low = floor_to((rect.y0 + rect.y1) / 2 - height / 2, mfg);
                joins.push(Join {
                    run: index,
                    metal: *metal,
                    stack: Rect::new(run.across.0, low, run.across.1, low + height),
                    branch: None,
                });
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
    Ok(vec![Join {
        run: index,
        metal,
        stack,
        branch: Some(branch),
    }])
}
