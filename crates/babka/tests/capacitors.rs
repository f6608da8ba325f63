//! MIM capacitor array generator

mod common;

use common::{pdk_root, repo_root};

use babka::cap::Capacitors;
use babka::design::{Design, Primitive};
use babka::geom::{Cell, Rect};
use babka::tech::{Tech, KIT_IHP};

const ARRAYS: [&str; 5] = [
    "designs/primitives/capacitors_small.toml",
    "designs/primitives/capacitors_medium.toml",
    "designs/primitives/capacitors_large.toml",
    "tests/cases/babka/capacitors_at_limits.toml",
    "tests/cases/babka/capacitors_bare.toml",
];

/// Metals and the vias that join them, lower metal first
const METALS: [&str; 4] = [
    "Metal4.drawing",
    "Metal5.drawing",
    "TopMetal1.drawing",
    "TopMetal2.drawing",
];
const VIAS: [(&str, &str, &str); 3] = [
    ("Via4.drawing", "Metal4.drawing", "Metal5.drawing"),
    ("TopVia1.drawing", "Metal5.drawing", "TopMetal1.drawing"),
    ("TopVia2.drawing", "TopMetal1.drawing", "TopMetal2.drawing"),
];

fn tech() -> Tech {
    Tech::load_from(&pdk_root(), KIT_IHP).expect("kit loads")
}

fn build(path: &str, tech: &Tech) -> (Capacitors, Cell) {
    let design = Design::load(&repo_root().join(path)).expect("design loads");
    let cell = design.layout(tech).expect("array draws");
    let Primitive::Capacitors(array) = design.primitive else {
        panic!("{} is not a capacitor array", path)
    };
    (array, cell)
}

/// Rectangles touch or overlap
fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

/// Metal shapes of a cell joined into nets and named by the pins on them
struct Nets {
    shapes: Vec<(&'static str, Rect)>,
    names: Vec<Option<String>>,
}

impl Nets {
    fn extract(cell: &Cell) -> Nets {
        let shapes: Vec<(&'static str, Rect)> = cell
            .shapes
            .iter()
            .filter(|shape| METALS.contains(&shape.layer))
            .map(|shape| (shape.layer, shape.rect))
            .collect();
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        fn root(parent: &mut [usize], mut at: usize) -> usize {
            while parent[at] != at {
                parent[at] = parent[parent[at]];
                at = parent[at];
            }
            at
        }
        let join = |parent: &mut Vec<usize>, a: usize, b: usize| {
            let (a, b) = (root(parent, a), root(parent, b));
            parent[a] = b;
        };

        // Join touching shapes of one metal, then metals through their vias
        for a in 0..shapes.len() {
            for b in a + 1..shapes.len() {
                if shapes[a].0 == shapes[b].0 && touch(&shapes[a].1, &shapes[b].1) {
                    join(&mut parent, a, b);
                }
            }
        }
        for (via, lower, upper) in VIAS {
            for cut in cell.on_layer(via) {
                let holder = |layer: &str| {
                    shapes
                        .iter()
                        .position(|(on, rect)| *on == layer && contains(rect, cut))
                        .unwrap_or_else(|| {
                            panic!("{}: {} {:?} lies in no {}", cell.name, via, cut, layer)
                        })
                };
                let (a, b) = (holder(lower), holder(upper));
                join(&mut parent, a, b);
            }
        }

        // Name each net by its pins; a net with two names is a short
        let mut names: Vec<Option<String>> = vec![None; shapes.len()];
        for pin in &cell.pins {
            let layer = format!("{}.drawing", pin.metal);
            let index = shapes
                .iter()
                .position(|(on, rect)| *on == layer && contains(rect, &pin.rect))
                .unwrap_or_else(|| panic!("{}: pin {} lies on no metal", cell.name, pin.name));
            let net = root(&mut parent, index);
            if let Some(other) = &names[net] {
                assert_eq!(other, &pin.name, "{}: nets shorted", cell.name);
            }
            names[net] = Some(pin.name.clone());
        }
        let names = (0..shapes.len())
            .map(|index| names[root(&mut parent, index)].clone())
            .collect();
        Nets { shapes, names }
    }

    /// Net of the shape on a layer that holds a rectangle
    fn holding(&self, layer: &str, rect: &Rect) -> Option<String> {
        let index = self
            .shapes
            .iter()
            .position(|(on, shape)| *on == layer && contains(shape, rect))?;
        self.names[index].clone()
    }
}

/// Top and bottom net of every MIM
fn plates(cell: &Cell, nets: &Nets) -> Vec<(Rect, String, String)> {
    cell.on_layer("MIM.drawing")
        .map(|mim| {
            let net = |layer: &str| {
                nets.holding(layer, mim).unwrap_or_else(|| {
                    panic!(
                        "{}: MIM {:?} has no named plate on {}",
                        cell.name, mim, layer
                    )
                })
            };
            (*mim, net("TopMetal1.drawing"), net("Metal5.drawing"))
        })
        .collect()
}

#[test]
fn units_per_capacitor_match_the_design() {
    let tech = tech();
    for path in ARRAYS {
        let (array, cell) = build(path, &tech);
        let nets = Nets::extract(&cell);
        let plates = plates(&cell, &nets);
        for (index, units) in array.units.iter().enumerate() {
            let (top, bottom) = (format!("top{}", index + 1), format!("bottom{}", index + 1));
            let own: Vec<&Rect> = plates
                .iter()
                .filter(|(_, t, b)| *t == top && *b == bottom)
                .map(|(mim, _, _)| mim)
                .collect();
            assert_eq!(own.len(), *units, "{}: units of {}", cell.name, top);
            for mim in own {
                assert_eq!(
                    (mim.width(), mim.height()),
                    (array.unit_width, array.unit_height),
                    "{}: MIM of {}",
                    cell.name,
                    top
                );
            }
        }

        // Check every other MIM is a dummy with both plates on vss
        let active: usize = array.units.iter().sum();
        let columns = array.pattern.len() + 2 * array.dummies;
        let rows = array.rows() + 2 * array.dummies;
        assert_eq!(plates.len(), columns * rows, "{}: MIM count", cell.name);
        let dummies = plates
            .iter()
            .filter(|(_, top, bottom)| top == "vss" && bottom == "vss")
            .count();
        assert_eq!(dummies, plates.len() - active, "{}: dummies", cell.name);
        eprintln!(
            "  {}: {} active units, {} dummies on vss",
            cell.name, active, dummies
        );
    }
}

#[test]
fn every_mim_holds_a_vmim_inside_its_metal5() {
    let tech = tech();
    let plate_margin = tech.nm("Mim_c").unwrap();
    let via_margin = tech.nm("Mim_d").unwrap();
    for path in ARRAYS {
        let (_, cell) = build(path, &tech);
        let metal5: Vec<&Rect> = cell.on_layer("Metal5.drawing").collect();
        let vmims: Vec<&Rect> = cell.on_layer("Vmim.drawing").collect();
        for mim in cell.on_layer("MIM.drawing") {
            assert!(
                metal5
                    .iter()
                    .any(|plate| contains(plate, &mim.grow(plate_margin))),
                "{}: MIM {:?} lacks {} nm of Metal5 round it",
                cell.name,
                mim,
                plate_margin
            );
            assert!(
                vmims.iter().any(|via| contains(mim, via)),
                "{}: MIM {:?} holds no Vmim",
                cell.name,
                mim
            );
        }
        for via in &vmims {
            assert!(
                cell.on_layer("MIM.drawing")
                    .any(|mim| contains(&mim.grow(-via_margin), via)),
                "{}: Vmim {:?} lacks {} nm of MIM round it",
                cell.name,
                via,
                via_margin
            );
        }
        eprintln!("  {}: {} Vmims inside their MIMs", cell.name, vmims.len());
    }
}

#[test]
fn top_metal1_keeps_off_other_nets_mims() {
    let tech = tech();
    let space = tech.nm("Mim_e").unwrap();
    for path in ARRAYS {
        let (_, cell) = build(path, &tech);
        let nets = Nets::extract(&cell);
        let plates = plates(&cell, &nets);
        let mut checked = 0;
        for (index, (layer, metal)) in nets.shapes.iter().enumerate() {
            if *layer != "TopMetal1.drawing" {
                continue;
            }
            let net = nets.names[index].as_deref().unwrap_or("unnamed");
            for (mim, top, _) in plates.iter().filter(|(_, top, _)| top != net) {
                let dx = (metal.x0 - mim.x1).max(mim.x0 - metal.x1);
                let dy = (metal.y0 - mim.y1).max(mim.y0 - metal.y1);
                assert!(
                    dx >= space || dy >= space,
                    "{}: TopMetal1 {:?} of {} comes within {} nm of MIM {:?} of {}",
                    cell.name,
                    metal,
                    net,
                    space,
                    mim,
                    top
                );
                checked += 1;
            }
        }
        eprintln!(
            "  {}: {} TopMetal1 and MIM pairs of other nets apart",
            cell.name, checked
        );
    }
}

#[test]
fn outline_sits_on_the_placement_grid() {
    let tech = tech();
    for path in ARRAYS {
        let (_, cell) = build(path, &tech);
        let outline = cell.outline;
        assert_eq!((outline.x0, outline.y0), (0, 0), "{}", cell.name);
        assert_eq!(outline.width() % tech.place_grid, 0, "{}", cell.name);
        assert_eq!(outline.height() % tech.place_grid, 0, "{}", cell.name);
        let bbox = cell.bbox().unwrap();
        assert!(
            contains(&outline, &bbox),
            "{}: shapes leave the outline",
            cell.name
        );
        eprintln!("  {}: outline {:?}", cell.name, outline);
    }
}

#[test]
fn netlist_lists_every_active_unit() {
    let tech = tech();
    for path in ARRAYS {
        let (array, cell) = build(path, &tech);
        let mut ports = Vec::new();
        let mut expected = Vec::new();
        for (index, units) in array.units.iter().enumerate() {
            let k = index + 1;
            ports.extend([format!("top{}", k), format!("bottom{}", k)]);
            for unit in 1..=*units {
                expected.push(format!(
                    "XC{k}_{unit} top{k} bottom{k} cap_cmim w={}u l={}u",
                    array.unit_width as f64 / 1000.0,
                    array.unit_height as f64 / 1000.0
                ));
            }
        }
        if array.dummies > 0 {
            ports.push("vss".into());
        }
        assert_eq!(cell.ports, ports, "{}: ports", cell.name);

        let lines: Vec<&str> = cell.netlist.lines().collect();
        assert!(lines[0].starts_with(&format!("* {}, written by babka", cell.name)));
        assert_eq!(
            lines[1],
            format!(".subckt {} {}", cell.name, ports.join(" "))
        );
        let devices: Vec<&str> = lines
            .iter()
            .copied()
            .filter(|line| line.starts_with('X'))
            .collect();
        assert_eq!(devices, expected, "{}: device lines", cell.name);
        assert_eq!(lines.last(), Some(&format!(".ends {}", cell.name).as_str()));
        eprintln!("  {}: {} device lines", cell.name, devices.len());
    }
}

#[test]
fn every_capacitor_sees_the_same_wiring() {
    let tech = tech();
    let (_, cell) = build("designs/primitives/capacitors_large.toml", &tech);

    // Compare the sizes of each capacitor's plates, straps and buses
    let nets = Nets::extract(&cell);
    let lengths = |net: &str, layer: &str| -> Vec<(i64, i64)> {
        let mut spans: Vec<(i64, i64)> = nets
            .shapes
            .iter()
            .zip(&nets.names)
            .filter(|((on, _), name)| *on == layer && name.as_deref() == Some(net))
            .map(|((_, rect), _)| (rect.width(), rect.height()))
            .collect();
        spans.sort();
        spans
    };
    for (layer, first, second) in [
        ("TopMetal2.drawing", "top1", "top2"),
        ("Metal4.drawing", "bottom1", "bottom2"),
        ("TopMetal1.drawing", "top1", "top2"),
        ("Metal5.drawing", "bottom1", "bottom2"),
    ] {
        let (one, two) = (lengths(first, layer), lengths(second, layer));
        assert!(!one.is_empty(), "{}: {} has no {}", cell.name, first, layer);
        assert_eq!(
            one, two,
            "{}: {} and {} on {}",
            cell.name, first, second, layer
        );
    }
    eprintln!("  {}: both capacitors wired alike", cell.name);
}

#[test]
fn top_metal2_straps_keep_to_the_recommended_width() {
    let tech = tech();
    let widest = tech.nm("TM2_bR_w").unwrap();
    for path in ARRAYS {
        let (_, cell) = build(path, &tech);
        for strap in cell.on_layer("TopMetal2.drawing") {
            let width = strap.width().min(strap.height());
            assert!(
                width <= widest,
                "{}: TopMetal2 {:?} is {} nm wide, beyond TM2.bR's {} nm",
                path,
                strap,
                width,
                widest
            );
        }
    }
}

#[test]
fn bottom_exits_split_just_past_the_slit_width() {
    let tech = tech();
    let slit = tech.nm("Slt_c").unwrap();
    let space = tech.nm("Mn_f").unwrap();
    for (path, bars) in [
        ("tests/cases/babka/wide/capacitors_at_slit.toml", 1),
        ("tests/cases/babka/wide/capacitors_past_slit.toml", 2),
        ("tests/cases/babka/wide/capacitors_75um_unit.toml", 3),
    ] {
        let (array, cell) = build(path, &tech);
        let mut exits: Vec<Rect> = cell.on_layer("Metal4.drawing").copied().collect();
        exits.sort_by_key(|exit| exit.x0);
        eprintln!("  {}: {} Metal4 exits", path, exits.len());
        assert_eq!(exits.len(), bars * array.pattern.len(), "{}", path);
        for exit in &exits {
            assert!(exit.width() <= slit, "{}: {:?} needs a slit", path, exit);
        }
        for pair in exits.windows(2) {
            let gap = pair[1].x0 - pair[0].x1;
            assert!(gap >= space, "{}: exits {} nm apart", path, gap);
        }
    }
}
