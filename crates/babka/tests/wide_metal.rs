//! Wide metal: slits and width-dependent spacing

mod common;

use common::repo_root;

use babka::draw::{metal_layer, metal_rule_prefix};
use babka::geom::{Rect, Shape};
use babka::tech::Tech;

/// Designs that draw metal past the M1.f, Mn.f or Slt.c widths
const WIDE_CASES: [&str; 9] = [
    "tests/cases/babka/wide/capacitors_75um_unit.toml",
    "tests/cases/babka/wide/capacitors_split_exit.toml",
    "tests/cases/babka/wide/nmos_wide_feet.toml",
    "tests/cases/babka/wide/mirror_wide_feet.toml",
    "tests/cases/babka/wide/resistors_wide_segments.toml",
    "tests/cases/babka/wide/resistors_at_slit.toml",
    "tests/cases/blocks/wide_metal_rows.toml",
    "designs/primitives/resistors_maximum.toml",
    "designs/primitives/capacitors_maximum.toml",
];

/// Designs of long dummies, which drew Metal1 blocks wider than 10 um both
/// ways and are now strapped by narrow strips, so they draw no wide metal
const NARROWED_CASES: [&str; 6] = [
    "tests/cases/babka/wide/pmos_long_gates.toml",
    "designs/primitives/nmos_array_maximum.toml",
    "designs/primitives/pmos_array_maximum.toml",
    "designs/primitives/mirror_maximum.toml",
    "designs/primitives/pair_maximum.toml",
    "designs/primitives/pair_joined_maximum.toml",
];

fn cases() -> impl Iterator<Item = &'static str> {
    WIDE_CASES.into_iter().chain(NARROWED_CASES)
}

/// Metals from Metal1 to Metal5, whose spacing steps with width
const STEPPED_METALS: usize = 5;

fn drawn(case: &str) -> (Vec<Shape>, Tech) {
    let (cell, tech) = babka::draw(&repo_root().join(case))
        .unwrap_or_else(|err| panic!("{} draws: {}", case, err));
    (cell.flat_shapes(), tech)
}

fn narrow(rect: &Rect) -> i64 {
    rect.width().min(rect.height())
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1
}

/// Sides a rectangle can face another by
#[derive(Clone, Copy)]
enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

/// Gap between two rectangles that face each other along x or y, and the
/// side of a that faces b; None where they only meet corner to corner
fn facing(a: &Rect, b: &Rect) -> Option<(i64, Side)> {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    if dx > 0 && dy < 0 {
        Some((
            dx,
            if b.x0 >= a.x1 {
                Side::Right
            } else {
                Side::Left
            },
        ))
    } else if dy > 0 && dx < 0 {
        Some((
            dy,
            if b.y0 >= a.y1 {
                Side::Top
            } else {
                Side::Bottom
            },
        ))
    } else {
        None
    }
}

fn opposite(side: Side) -> Side {
    match side {
        Side::Left => Side::Right,
        Side::Right => Side::Left,
        Side::Bottom => Side::Top,
        Side::Top => Side::Bottom,
    }
}

/// Where a side of a rectangle lies, and the span it covers along it
fn edge(rect: &Rect, side: Side) -> (i64, (i64, i64)) {
    match side {
        Side::Left => (rect.x0, (rect.y0, rect.y1)),
        Side::Right => (rect.x1, (rect.y0, rect.y1)),
        Side::Bottom => (rect.y0, (rect.x0, rect.x1)),
        Side::Top => (rect.y1, (rect.x0, rect.x1)),
    }
}

/// Span of a polygon's straight edge through one side of one of its
/// rectangles: the sides of its rectangles in line with it that join up
fn edge_span(polygon: &[Rect], rect: &Rect, side: Side) -> (i64, i64) {
    let (at, mut span) = edge(rect, side);
    loop {
        let mut grown = span;
        for other in polygon {
            let (other_at, (low, high)) = edge(other, side);
            if other_at == at && low <= grown.1 && high >= grown.0 {
                grown = (grown.0.min(low), grown.1.max(high));
            }
        }
        if grown == span {
            return span;
        }
        span = grown;
    }
}

fn root(group: &mut [usize], mut at: usize) -> usize {
    while group[at] != at {
        group[at] = group[group[at]];
        at = group[at];
    }
    at
}

/// Polygon of each rectangle of one layer, by the rectangles it touches
fn polygons(rects: &[Rect]) -> Vec<usize> {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    for first in 0..rects.len() {
        for second in first + 1..rects.len() {
            if touch(&rects[first], &rects[second]) {
                let (a, b) = (root(&mut group, first), root(&mut group, second));
                group[a] = b;
            }
        }
    }
    (0..rects.len()).map(|at| root(&mut group, at)).collect()
}

/// Spacing, width and parallel run of a metal's M1.f or Mn.f, read from
/// the kit apart from the generators' own rule tables
fn wider_rule(tech: &Tech, metal: usize) -> (i64, i64, i64) {
    let rule = |suffix: &str| {
        tech.nm(&format!("{}_{}", metal_rule_prefix(metal), suffix))
            .unwrap()
    };
    (rule("f"), rule("f_w"), rule("f_cr"))
}

/// Pairs of shapes on one metal, at least one wider than the M1.f or Mn.f
/// width, that run side by side further than the rule's run and stand
/// closer than its spacing
fn too_close(shapes: &[Shape], tech: &Tech, metal: usize) -> Vec<(Rect, Rect, i64, i64)> {
    let (space, width, run) = wider_rule(tech, metal);
    let layer = metal_layer(metal);
    let rects: Vec<Rect> = shapes
        .iter()
        .filter(|shape| shape.layer == layer)
        .map(|shape| shape.rect)
        .collect();
    let group = polygons(&rects);
    let members = |of: usize| -> Vec<Rect> {
        (0..rects.len())
            .filter(|at| group[*at] == group[of])
            .map(|at| rects[at])
            .collect()
    };
    let mut found = Vec::new();
    for (first, a) in rects.iter().enumerate() {
        for (second, b) in rects.iter().enumerate().skip(first + 1) {
            if group[first] == group[second] || narrow(a).max(narrow(b)) <= width {
                continue;
            }
            let Some((gap, side)) = facing(a, b) else {
                continue;
            };
            let (low_a, high_a) = edge_span(&members(first), a, side);
            let (low_b, high_b) = edge_span(&members(second), b, opposite(side));
            let length = high_a.min(high_b) - low_a.max(low_b);
            if length > run && gap < space {
                found.push((*a, *b, gap, length));
            }
        }
    }
    found
}

#[test]
fn wide_metal_keeps_the_spacing_of_its_width() {
    let mut failures = Vec::new();
    for case in cases() {
        eprintln!("wide metal spacing: {}", case);
        let (shapes, tech) = drawn(case);
        let mut wide = 0;
        for metal in 0..STEPPED_METALS {
            let (_, width, _) = wider_rule(&tech, metal);
            wide += shapes
                .iter()
                .filter(|shape| shape.layer == metal_layer(metal))
                .filter(|shape| narrow(&shape.rect) > width)
                .count();
            for (a, b, gap, length) in too_close(&shapes, &tech, metal) {
                failures.push(format!(
                    "{}: {} {:?} and {:?} are {} nm apart over {} nm",
                    case,
                    metal_layer(metal),
                    a,
                    b,
                    gap,
                    length
                ));
            }
        }
        if NARROWED_CASES.contains(&case) {
            if wide > 0 {
                failures.push(format!("{}: {} shapes of wide metal", case, wide));
            }
        } else {
            assert!(
                wide > 0,
                "{} draws no wide metal, so it tests nothing",
                case
            );
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn no_metal_needs_a_slit() {
    let mut failures = Vec::new();
    for case in cases() {
        eprintln!("slits: {}", case);
        let (shapes, tech) = drawn(case);
        let slit = tech.nm("Slt_c").unwrap();
        let mims: Vec<Rect> = shapes
            .iter()
            .filter(|shape| shape.layer == "MIM.drawing")
            .map(|shape| shape.rect)
            .collect();
        for shape in &shapes {
            if !(0..7).any(|metal| metal_layer(metal) == shape.layer) {
                continue;
            }
            // The deck measures Metal5 and TopMetal1 outside the MIM, and a
            // plate round a MIM leaves only a narrow band there
            let plate = matches!(shape.layer, "Metal5.drawing" | "TopMetal1.drawing")
                && mims.iter().any(|mim| contains(&shape.rect, mim));
            if !plate && narrow(&shape.rect) > slit {
                failures.push(format!(
                    "{}: {} {:?} is wider than {} nm both ways",
                    case, shape.layer, shape.rect, slit
                ));
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn spacing_check_finds_a_wide_pair_in_either_order() {
    let tech = Tech::load_from(&common::pdk_root(), babka::tech::KIT_IHP).unwrap();
    let wide = Rect::new(0, 0, 10_005, 20_000);
    let strip = Rect::new(10_005 + 595, 0, 10_005 + 595 + 160, 20_000);
    let apart = Rect::new(10_005 + 600, 0, 10_005 + 600 + 160, 20_000);
    let short = Rect::new(10_005 + 100, 0, 10_005 + 260, 10_000);
    let shape = |rect: Rect| Shape {
        layer: "Metal1.drawing",
        rect,
    };
    for pair in [[wide, strip], [strip, wide]] {
        let shapes: Vec<Shape> = pair.into_iter().map(shape).collect();
        assert_eq!(too_close(&shapes, &tech, 0).len(), 1, "5 nm inside M1.f");
    }
    // A strip whose own run is short but whose edge runs on through a
    // rectangle of its polygon
    let upper = Rect::new(10_005 + 350, 10_000, 10_005 + 510, 20_000);
    let foot = Rect::new(10_005 + 350, 8_000, 10_005 + 5_000, 10_000);
    for shapes in [[wide, upper, foot], [foot, upper, wide]] {
        let shapes: Vec<Shape> = shapes.into_iter().map(shape).collect();
        assert!(
            !too_close(&shapes, &tech, 0).is_empty(),
            "edge through a foot"
        );
    }
    let alone: Vec<Shape> = [wide, upper].into_iter().map(shape).collect();
    assert!(
        too_close(&alone, &tech, 0).is_empty(),
        "a run of exactly 10 um"
    );
    for pair in [[wide, apart], [wide, short]] {
        let shapes: Vec<Shape> = pair.into_iter().map(shape).collect();
        assert!(
            too_close(&shapes, &tech, 0).is_empty(),
            "at M1.f, or a run of exactly 10 um"
        );
    }
}
