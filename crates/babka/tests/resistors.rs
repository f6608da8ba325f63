//! rppd resistor array generator

mod common;

use common::{pdk_root, repo_root};

use babka::design::{Design, Primitive};
use babka::geom::{Cell, Rect};
use babka::tech::{Tech, KIT_IHP};

const ARRAYS: [&str; 5] = [
    "designs/primitives/resistors_small.toml",
    "designs/primitives/resistors_medium.toml",
    "designs/primitives/resistors_large.toml",
    "designs/primitives/resistors_minimum.toml",
    "designs/primitives/resistors_maximum.toml",
];

fn tech() -> Tech {
    Tech::load_from(&pdk_root(), KIT_IHP).expect("kit loads")
}

fn build(path: &str, tech: &Tech) -> (Design, Cell) {
    let design = Design::load(&repo_root().join(path)).expect("design loads");
    let cell = design.layout(tech).expect("array draws");
    (design, cell)
}

fn encloses(outer: &Rect, inner: &Rect, by: i64) -> bool {
    outer.x0 <= inner.x0 - by
        && outer.y0 <= inner.y0 - by
        && outer.x1 >= inner.x1 + by
        && outer.y1 >= inner.y1 + by
}

fn inside(outer: &Rect, inner: &Rect) -> bool {
    encloses(outer, inner, 0)
}

#[test]
fn every_body_has_the_design_size() {
    let tech = tech();
    for path in ARRAYS {
        let (design, cell) = build(path, &tech);
        let Primitive::Resistors(array) = &design.primitive else {
            panic!("{} is not a resistor array", path)
        };
        let bodies: Vec<&Rect> = cell.on_layer("PolyRes.drawing").collect();
        let active: usize = array.segments.iter().sum();
        eprintln!("{}: {} bodies, {} active", cell.name, bodies.len(), active);
        assert_eq!(bodies.len(), active + 2 * array.dummies, "{}", path);
        for body in &bodies {
            assert_eq!(body.width(), array.segment_width, "{}", path);
            assert_eq!(body.height(), array.segment_length, "{}", path);
        }
    }
}

#[test]
fn implants_and_blocks_follow_the_rppd_rules() {
    let tech = tech();
    let psd = tech.nm("Rppd_b").unwrap();
    let block = tech.nm("Rppd_d").unwrap();
    let salblock = tech.nm("Sal_c").unwrap();
    let to_contact = tech.nm("Rppd_c").unwrap();
    for path in ARRAYS {
        let (_, cell) = build(path, &tech);
        let implant: Vec<&Rect> = cell.on_layer("pSD.drawing").collect();
        let blocks: Vec<&Rect> = cell.on_layer("EXTBlock.drawing").collect();
        let sal: Vec<&Rect> = cell.on_layer("SalBlock.drawing").collect();
        assert_eq!(blocks.len(), 1, "{}: one EXTBlock", path);
        assert_eq!(sal.len(), 1, "{}: one SalBlock", path);
        for poly in cell.on_layer("GatPoly.drawing") {
            assert!(
                implant.iter().any(|rect| encloses(rect, poly, psd)),
                "{}: pSD round {:?}",
                path,
                poly
            );
            assert!(encloses(blocks[0], poly, block), "{}: EXTBlock", path);
            assert!(
                sal[0].x0 <= poly.x0 - salblock && sal[0].x1 >= poly.x1 + salblock,
                "{}: SalBlock past the poly",
                path
            );
        }

        // Head contacts sit exactly Rppd.c from the SalBlock, and on poly
        let polys: Vec<&Rect> = cell.on_layer("GatPoly.drawing").collect();
        let mut heads = 0;
        for cont in cell.on_layer("Cont.drawing") {
            let Some(poly) = polys.iter().find(|poly| inside(poly, cont)) else {
                continue;
            };
            heads += 1;
            let gap = if cont.y1 <= sal[0].y0 {
                sal[0].y0 - cont.y1
            } else {
                cont.y0 - sal[0].y1
            };
            assert_eq!(
                gap, to_contact,
                "{}: contact {:?} on {:?}",
                path, cont, poly
            );
        }
        assert!(
            heads >= 2 * polys.len(),
            "{}: {} head contacts",
            path,
            heads
        );
    }
}

#[test]
fn outline_lies_on_the_placement_grid() {
    let tech = tech();
    for path in ARRAYS {
        let (_, cell) = build(path, &tech);
        let outline = cell.outline;
        for value in [outline.x0, outline.y0, outline.x1, outline.y1] {
            assert_eq!(value % tech.place_grid, 0, "{}: {:?}", path, outline);
        }
    }
}

/// Pin rectangle of a port
fn pin(cell: &Cell, name: &str) -> Rect {
    let pins: Vec<Rect> = cell
        .pins
        .iter()
        .filter(|pin| pin.name == name)
        .map(|pin| pin.rect)
        .collect();
    assert_eq!(pins.len(), 1, "{}: one pin {}", cell.name, name);
    pins[0]
}

#[test]
fn parallel_resistors_are_fed_from_opposite_ends() {
    let tech = tech();
    let (_, cell) = build("designs/primitives/resistors_large.toml", &tech);
    let (a1, b1, a2, b2) = (
        pin(&cell, "a1"),
        pin(&cell, "b1"),
        pin(&cell, "a2"),
        pin(&cell, "b2"),
    );
    eprintln!("a1 {:?} b1 {:?} a2 {:?} b2 {:?}", a1, b1, a2, b2);

    // Every resistor's a at the left end and b at the right end of the same span
    assert_eq!(a1.x0, a2.x0);
    assert_eq!(b1.x1, b2.x1);
    assert!(a1.x1 < b1.x0);

    // One resistor's track is the inner one above and the outer one below
    assert!(a1.y0 < a2.y0, "a1 inner above");
    assert!(b1.y0 < b2.y0, "b1 outer below");

    // Both resistors' tracks have the same Metal2 length
    let length = |pin: Rect| -> i64 {
        cell.on_layer("Metal2.drawing")
            .filter(|rect| rect.y0 == pin.y0 && rect.y1 == pin.y1)
            .map(|rect| rect.width())
            .sum()
    };
    assert_eq!(length(a1) + length(b1), length(a2) + length(b2));
}

#[test]
fn netlist_chains_series_segments_and_joins_parallel_ones() {
    let tech = tech();
    let (_, cell) = build("designs/primitives/resistors_medium.toml", &tech);
    let lines: Vec<&str> = cell.netlist.lines().collect();
    assert_eq!(lines[1], ".subckt resistors_medium a1 b1 a2 b2 sub");
    assert!(lines.contains(&"XR1_1 a1 r1_1 sub rppd w=1u l=8u"));
    assert!(lines.contains(&"XR1_4 r1_3 b1 sub rppd w=1u l=8u"));
    assert!(lines.contains(&"XR2_2 r2_1 r2_2 sub rppd w=1u l=8u"));
    assert_eq!(
        lines.iter().filter(|line| line.starts_with("XR")).count(),
        8
    );

    let (_, cell) = build("designs/primitives/resistors_large.toml", &tech);
    let devices: Vec<&str> = cell
        .netlist
        .lines()
        .filter(|line| line.starts_with("XR"))
        .collect();
    assert_eq!(devices.len(), 16);
    for line in devices {
        let nets: Vec<&str> = line.split_whitespace().skip(1).take(3).collect();
        let number = &line[2..3];
        assert_eq!(
            nets,
            [format!("a{}", number), format!("b{}", number), "sub".into()],
            "{}",
            line
        );
    }
}
