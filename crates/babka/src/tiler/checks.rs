//! Tiler route checks

use std::collections::BTreeMap;

use crate::block::Block;
use crate::draw::{metal_layer, MetalRules, METALS};
use crate::error::{Error, Result};
use crate::geom::{Rect, Shape};
use crate::tech::Tech;

use super::routes::Route;
use super::{gap_name, layer_metal, refuse, Part};

/// Refuse two nets whose routes on one metal cross or come closer than the kit allows
pub(super) fn check_routes(block: &Block, tech: &Tech, routes: &[Route]) -> Result<()> {
    for (index, first) in routes.iter().enumerate() {
        for second in &routes[index + 1..] {
            if first.shape.layer != second.shape.layer {
                continue;
            }
            let metal = layer_metal(first.shape.layer).unwrap();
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

/// Refuse a route that runs into or too near an instance's metal of another net
pub(super) fn check_instances(
    block: &Block,
    tech: &Tech,
    routes: &[Route],
    parts: &[Part],
) -> Result<()> {
    for part in parts {
        let carries = pin_pieces(block, part);
        let bounds = part.placed.outline();
        for route in routes {
            let metal = layer_metal(route.shape.layer).unwrap();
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

/// Nets that each piece of an instance carries, through the pins it touches
fn pin_pieces(block: &Block, part: &Part) -> BTreeMap<usize, Vec<usize>> {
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
    carries
}

/// Distance between two rectangles, zero where they touch or overlap
fn distance(first: &Rect, second: &Rect) -> f64 {
    let dx = (second.x0 - first.x1).max(first.x0 - second.x1).max(0) as f64;
    let dy = (second.y0 - first.y1).max(first.y0 - second.y1).max(0) as f64;
    (dx * dx + dy * dy).sqrt()
}

pub(super) fn touch(first: &Rect, second: &Rect) -> bool {
    first.x0 <= second.x1 && second.x0 <= first.x1 && first.y0 <= second.y1 && second.y0 <= first.y1
}
