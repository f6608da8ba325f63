//! Guard ring generator

mod common;

use common::{pdk_root, repo_root};

use babka::design::{Design, Primitive};
use babka::geom::{Cell, Rect};
use babka::ring::{clearance, contact_pitch, RingKind, Well};
use babka::tech::{Tech, KIT_IHP};

const RINGS: [&str; 7] = [
    "designs/primitives/ring_sub_small.toml",
    "designs/primitives/ring_sub_medium.toml",
    "designs/primitives/ring_sub_large.toml",
    "designs/primitives/ring_nwell_small.toml",
    "designs/primitives/ring_nwell_medium.toml",
    "designs/primitives/ring_nwell_large.toml",
    "tests/cases/babka/ring_at_limits.toml",
];

fn tech() -> Tech {
    Tech::load_from(&pdk_root(), KIT_IHP).expect("kit loads")
}

fn build(path: &str, tech: &Tech) -> (Design, Cell) {
    let design = Design::load(&repo_root().join(path)).expect("design loads");
    let cell = design.layout(tech).expect("ring draws");
    (design, cell)
}

/// Smallest box round the Activ shapes that lie inside the outer band
fn hole(cell: &Cell) -> Rect {
    let activ: Vec<&Rect> = cell.on_layer("Activ.drawing").collect();
    assert_eq!(
        activ.len(),
        4,
        "{}: a ring is four Activ rectangles",
        cell.name
    );
    let bottom = activ.iter().min_by_key(|rect| rect.y0).unwrap();
    let top = activ.iter().max_by_key(|rect| rect.y1).unwrap();
    let sides: Vec<&&Rect> = activ
        .iter()
        .filter(|rect| rect.y0 > bottom.y0 && rect.y1 < top.y1)
        .collect();
    assert_eq!(sides.len(), 2, "{}: a ring has two sides", cell.name);
    let left = sides.iter().min_by_key(|rect| rect.x0).unwrap();
    let right = sides.iter().max_by_key(|rect| rect.x0).unwrap();
    Rect::new(left.x1, bottom.y1, right.x0, top.y0)
}

#[test]
fn clearance_matches_hand_values() {
    let tech = tech();

    // pSD.c 0.18 + pSD.b 0.31; NW.e 0.24 + NW.b1 1.8; M1.e 0.22
    let cases = [
        (RingKind::Substrate, Well::Band, 490),
        (RingKind::Nwell, Well::Band, 2040),
        (RingKind::Nwell, Well::Filled, 220),
    ];
    for (kind, well, hand) in cases {
        let value = clearance(&tech, kind, well).unwrap();
        eprintln!("  {:?} {:?}: {} nm, by hand {} nm", kind, well, value, hand);
        assert_eq!(value, hand);
    }
    assert_eq!(contact_pitch(&tech, 300).unwrap(), 340);
    assert_eq!(contact_pitch(&tech, 2000).unwrap(), 360);
}

#[test]
fn interior_sits_on_the_placement_grid() {
    let tech = tech();
    for path in RINGS {
        let (design, cell) = build(path, &tech);
        let Primitive::Ring(ring) = &design.primitive else {
            panic!("{} is not a ring", path)
        };
        let gap = clearance(&tech, ring.kind, ring.well).unwrap();
        let interior = hole(&cell).grow(-gap);
        eprintln!(
            "  {}: interior {:?} in outline {:?}",
            cell.name, interior, cell.outline
        );
        assert_eq!(interior.width(), ring.inner_width);
        assert_eq!(interior.height(), ring.inner_height);
        assert_eq!(interior.x0 % tech.place_grid, 0, "{}", cell.name);
        assert_eq!(interior.y0 % tech.place_grid, 0, "{}", cell.name);
        assert_eq!(cell.outline.x0, 0);
        assert_eq!(cell.outline.width() % tech.place_grid, 0);
        assert_eq!(cell.outline.height() % tech.place_grid, 0);
    }
}

#[test]
fn contacts_keep_their_space_and_enclosure() {
    let tech = tech();
    let cont = tech.nm("Cnt_a").unwrap();
    let enclosure = tech.nm("Cnt_c").unwrap();
    for path in RINGS {
        let (design, cell) = build(path, &tech);
        let Primitive::Ring(ring) = &design.primitive else {
            panic!("{} is not a ring", path)
        };
        let space = contact_pitch(&tech, ring.width).unwrap() - cont;
        let contacts: Vec<&Rect> = cell.on_layer("Cont.drawing").collect();
        let activ: Vec<&Rect> = cell.on_layer("Activ.drawing").collect();
        for (index, first) in contacts.iter().enumerate() {
            assert_eq!((first.width(), first.height()), (cont, cont));
            // Every corner of the contact grown by its enclosure lies on the band
            let grown = first.grow(enclosure);
            for (x, y) in [
                (grown.x0, grown.y0),
                (grown.x1, grown.y0),
                (grown.x0, grown.y1),
                (grown.x1, grown.y1),
            ] {
                assert!(
                    activ
                        .iter()
                        .any(|band| band.x0 <= x && x <= band.x1 && band.y0 <= y && y <= band.y1),
                    "{}: contact {:?} lacks its Activ enclosure",
                    cell.name,
                    first
                );
            }
            for second in &contacts[index + 1..] {
                let dx = (second.x0 - first.x1).max(first.x0 - second.x1);
                let dy = (second.y0 - first.y1).max(first.y0 - second.y1);
                assert!(
                    dx >= space || dy >= space,
                    "{}: contacts {:?} and {:?} closer than {} nm",
                    cell.name,
                    first,
                    second,
                    space
                );
            }
        }
        eprintln!(
            "  {}: {} contacts at least {} nm apart",
            cell.name,
            contacts.len(),
            space
        );
    }
}
