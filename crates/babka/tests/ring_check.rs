//! Ring-closure check on built and hand-drawn rings

mod common;

use common::{pdk_root, repo_root};

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use babka::design::{Design, Primitive};
use babka::gds_read::{flatten, Layout};
use babka::geom::{Cell, Rect, Shape};
use babka::ring::{clearance, RingKind};
use babka::ring_check::{check_layout, Ports};
use babka::tech::{Tech, KIT_IHP};
use babka::views::gds_library;
use gds21::{
    GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};
use serde::Deserialize;

// A case under tests/cases/rings is a TOML file with one source of layout, lengths in um:
//   design = "designs/..."   a design built through the library, edited by [[cut]] (a strip
//                            across one side's band on some layers, from beyond the cell to its
//                            middle or to the coordinate `to`), [[remove]] and [[shift]]
//                            (contacts centred in a box), label (a new name for every pin) and
//                            unlabelled (every pin left out)
//   [[place]]                designs placed by SREF, or by AREF with array and pitch, in a
//                            top cell named after the case, which also holds the case's
//                            [[rect]] shapes and [[text]] labels
//   kind = "substrate"       a hand-drawn cell of [[band]], [[rect]], [[polygon]], [[path]],
//                            [[contacts]] rows (several across with rows and across) and
//                            [[text]] labels, under pSD or NWell
//   gds = "tests/..."        a file as it stands, or one that is missing
//   bytes = "..."            text written to CASE.gds as it stands
// port lists KIND=NAME values passed to --port.
// expect is closed, open or error (exit status 0, 1 or 2), rings counts the ring lines and
// says lists text that stdout, or stderr for an error, must hold. A case with miss = "why"
// is one the check gets wrong. It is printed as a miss and does not fail.

macro_rules! cases {
    ($($name:ident),* $(,)?) => {
        $(
            #[test]
            fn $name() {
                run(stringify!($name));
            }
        )*
        const CASES: &[&str] = &[$(stringify!($name)),*];
    };
}

cases! {
    closed_substrate,
    closed_nwell,
    diffusion_gap_5nm,
    diffusion_gap_metal_whole,
    metal_gap_5nm,
    implant_gap_5nm,
    corner_touch,
    contact_gap_at_limit,
    contact_gap_past_limit,
    widest_gap_first,
    widest_gap_last,
    contacts_removed,
    contacts_moved_off,
    no_contact,
    l_shaped_ring,
    substrate_labelled_vdd,
    ring_shorted_to_vdd,
    label_on_strap,
    one_of_two_open,
    ring_round_nmos_array,
    turned_and_mirrored,
    arrayed_rings,
    magnified_ring,
    path_on_activ,
    slanted_activ,
    half_nm_unit,
    missing_gds,
    garbled_gds,
    no_such_cell,
    no_ring,
    contacts_off_metal,
    label_on_far_strap,
    ring_with_stub,
    corner_cut_5nm,
    corner_removed,
    gatpoly_across_band,
    label_in_subcell_only,
    label_removed,
    multirow_gap_over,
    multirow_gap_under,
    nwell_arrayed_rings,
    nwell_contact_gap_at_limit,
    nwell_contact_gap_past_limit,
    nwell_contacts_moved_off,
    nwell_contacts_off_metal,
    nwell_contacts_removed,
    nwell_corner_cut_5nm,
    nwell_corner_removed,
    nwell_corner_touch,
    nwell_diffusion_gap_5nm,
    nwell_diffusion_gap_metal_whole,
    nwell_half_nm_unit,
    nwell_implant_gap_5nm,
    nwell_l_shaped_ring,
    nwell_label_on_far_strap,
    nwell_label_on_strap,
    nwell_label_removed,
    nwell_labelled_vss,
    nwell_magnified_ring,
    nwell_metal_gap_5nm,
    nwell_multirow_gap_over,
    nwell_multirow_gap_under,
    nwell_no_contact,
    nwell_no_ring,
    nwell_no_such_cell,
    nwell_one_of_two_open,
    nwell_over_substrate_band,
    nwell_path_on_activ,
    nwell_port_given,
    nwell_ring_with_stub,
    nwell_shorted_to_vss,
    nwell_slanted_activ,
    nwell_strap_beside_other_net,
    nwell_turned_and_mirrored,
    nwell_gatpoly_across_band,
    nwell_label_in_subcell_only,
    nwell_port_of_other_kind,
    nwell_over_inner_half,
    psd_over_inner_half,
    nwell_well_removed_across,
    nwell_well_removed_outer_half,
    nwell_widest_gap_first,
    nwell_widest_gap_last,
    port_of_other_kind,
    psd_over_nwell_band,
    psd_removed_across,
    psd_removed_outer_half,
    resistors_default_port,
    resistors_port_sub,
    ring_round_pair,
    ring_round_pmos_array,
    ring_strapped_to_body_tie,
    strap_beside_other_net,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    expect: Expect,
    miss: Option<String>,
    rings: Option<usize>,
    #[serde(default)]
    says: Vec<String>,
    cell: Option<String>,
    design: Option<String>,
    label: Option<String>,
    #[serde(default)]
    unlabelled: bool,
    #[serde(default)]
    port: Vec<String>,
    #[serde(default)]
    cut: Vec<Cut>,
    #[serde(default)]
    remove: Vec<Region>,
    #[serde(default)]
    shift: Vec<Region>,
    #[serde(default)]
    place: Vec<Place>,
    kind: Option<String>,
    units: Option<[f64; 2]>,
    #[serde(default)]
    band: Vec<Band>,
    #[serde(default)]
    rect: Vec<Drawn>,
    #[serde(default)]
    polygon: Vec<Outline>,
    #[serde(default)]
    path: Vec<Outline>,
    #[serde(default)]
    contacts: Vec<Row>,
    #[serde(default)]
    text: Vec<Text>,
    gds: Option<String>,
    bytes: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
enum Expect {
    Closed,
    Open,
    Error,
}

impl Expect {
    fn status(self) -> i32 {
        match self {
            Expect::Closed => 0,
            Expect::Open => 1,
            Expect::Error => 2,
        }
    }
}

#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(rename_all = "lowercase")]
enum Side {
    Bottom,
    Top,
    Left,
    Right,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Cut {
    layers: Vec<String>,
    side: Side,
    at: f64,
    width: f64,
    to: Option<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Region {
    #[serde(rename = "box")]
    area: [f64; 4],
    by: Option<[f64; 2]>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Place {
    design: String,
    /// "interior" of the ring placed before, or a point
    at: Option<toml::Value>,
    angle: Option<f64>,
    #[serde(default)]
    reflect: bool,
    mag: Option<f64>,
    array: Option<[i16; 2]>,
    pitch: Option<[f64; 2]>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Band {
    outer: [f64; 4],
    width: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Drawn {
    layers: Vec<String>,
    #[serde(rename = "box")]
    area: [f64; 4],
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Outline {
    layer: String,
    points: Vec<[f64; 2]>,
    width: Option<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Row {
    from: [f64; 2],
    step: [f64; 2],
    count: usize,
    rows: Option<usize>,
    across: Option<[f64; 2]>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Text {
    text: String,
    at: [f64; 2],
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn rect_nm(area: [f64; 4]) -> Rect {
    Rect::new(nm(area[0]), nm(area[1]), nm(area[2]), nm(area[3]))
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn tech() -> Tech {
    Tech::load_from(&pdk_root(), KIT_IHP).expect("kit loads")
}

fn case_folder() -> PathBuf {
    repo_root().join("tests/cases/rings")
}

/// Load and draw a design named relative to the repository
fn build(design: &str, tech: &Tech) -> (Design, Cell) {
    let design = Design::load(&repo_root().join(design)).expect("design loads");
    let cell = design.layout(tech).expect("design draws");
    (design, cell)
}

fn activ_bounds(cell: &Cell) -> Rect {
    cell.on_layer("Activ.drawing")
        .copied()
        .reduce(|acc, rect| acc.union(&rect))
        .expect("the cell has diffusion")
}

/// Lower left corner of a ring's interior, which is centred in its diffusion
fn interior(design: &Design, cell: &Cell) -> (i64, i64) {
    let Primitive::Ring(ring) = &design.primitive else {
        panic!("{} is not a ring", design.cell);
    };
    let (x, y) = activ_bounds(cell).centre();
    (x - ring.inner_width / 2, y - ring.inner_height / 2)
}

/// Parts of a rectangle outside a hole
fn subtract(rect: Rect, hole: Rect) -> Vec<Rect> {
    if hole.x0 >= rect.x1 || rect.x0 >= hole.x1 || hole.y0 >= rect.y1 || rect.y0 >= hole.y1 {
        return vec![rect];
    }
    let (low, high) = (hole.y0.max(rect.y0), hole.y1.min(rect.y1));
    [
        Rect::new(rect.x0, rect.y0, rect.x1, low),
        Rect::new(rect.x0, high, rect.x1, rect.y1),
        Rect::new(rect.x0, low, hole.x0.max(rect.x0), high),
        Rect::new(hole.x1.min(rect.x1), low, rect.x1, high),
    ]
    .into_iter()
    .filter(|part| part.width() > 0 && part.height() > 0)
    .collect()
}

/// Strip across one side's band, from beyond the cell to its middle or to `to`
fn cut_strip(outline: Rect, cut: &Cut) -> Rect {
    let (at, end) = (nm(cut.at), nm(cut.at + cut.width));
    let (mut x, mut y) = outline.centre();
    if let Some(to) = cut.to {
        match cut.side {
            Side::Bottom | Side::Top => y = nm(to),
            Side::Left | Side::Right => x = nm(to),
        }
    }
    let far = 1000;
    match cut.side {
        Side::Bottom => Rect::new(at, outline.y0 - far, end, y),
        Side::Top => Rect::new(at, y, end, outline.y1 + far),
        Side::Left => Rect::new(outline.x0 - far, at, x, end),
        Side::Right => Rect::new(x, at, outline.x1 + far, end),
    }
}

/// Apply a case's cuts, contact edits and label to a built cell
fn edit(cell: &mut Cell, case: &Case) {
    for cut in &case.cut {
        let strip = cut_strip(cell.outline, cut);
        cell.shapes = std::mem::take(&mut cell.shapes)
            .into_iter()
            .flat_map(|shape| {
                if !cut.layers.iter().any(|layer| layer == shape.layer) {
                    return vec![shape];
                }
                subtract(shape.rect, strip)
                    .into_iter()
                    .map(|rect| Shape {
                        layer: shape.layer,
                        rect,
                    })
                    .collect()
            })
            .collect();
    }
    let centred_in = |shape: &Shape, area: [f64; 4]| {
        let (x, y) = shape.rect.centre();
        let area = rect_nm(area);
        shape.layer == "Cont.drawing"
            && area.x0 <= x
            && x <= area.x1
            && area.y0 <= y
            && y <= area.y1
    };
    for region in &case.remove {
        cell.shapes.retain(|shape| !centred_in(shape, region.area));
    }
    for region in &case.shift {
        let [dx, dy] = region.by.expect("a shift has by").map(nm);
        for shape in &mut cell.shapes {
            if centred_in(shape, region.area) {
                shape.rect = shape.rect.translate(dx, dy);
            }
        }
    }
    if let Some(label) = &case.label {
        for pin in &mut cell.pins {
            pin.name = label.clone();
        }
    }
    if case.unlabelled {
        cell.pins.clear();
    }
}

fn units(case: &Case) -> GdsUnits {
    let [user, database] = case.units.unwrap_or([1e-3, 1e-9]);
    GdsUnits::new(user, database)
}

/// Top cell placing each design by SREF or AREF
fn placed(name: &str, case: &Case, tech: &Tech) -> GdsLibrary {
    let mut library = GdsLibrary::new(format!("{}_lib", name));
    library.units = units(case);
    let mut top = GdsStruct::new(name);
    let mut ring_interior = None;
    for place in &case.place {
        let (design, cell) = build(&place.design, tech);
        let at = match &place.at {
            None => (0, 0),
            Some(toml::Value::String(word)) if word == "interior" => {
                ring_interior.expect("a ring is placed before its interior is named")
            }
            Some(toml::Value::Array(pair)) => {
                let um: Vec<f64> = pair.iter().map(|value| value.as_float().unwrap()).collect();
                (nm(um[0]), nm(um[1]))
            }
            Some(other) => panic!("place.at: {} is neither interior nor a point", other),
        };
        if let Primitive::Ring(_) = design.primitive {
            let (x, y) = interior(&design, &cell);
            ring_interior = Some((at.0 + x, at.1 + y));
        }
        for structure in gds_library(&cell, tech).unwrap().structs {
            if !library
                .structs
                .iter()
                .any(|known| known.name == structure.name)
            {
                library.structs.push(structure);
            }
        }
        let strans =
            (place.angle.is_some() || place.reflect || place.mag.is_some()).then(|| GdsStrans {
                reflected: place.reflect,
                angle: place.angle,
                mag: place.mag,
                ..Default::default()
            });
        let element = match place.array {
            None => GdsElement::GdsStructRef(GdsStructRef {
                name: cell.name.clone(),
                xy: point(at.0, at.1),
                strans,
                ..Default::default()
            }),
            Some([columns, rows]) => {
                let [across, up] = place.pitch.expect("an array has a pitch").map(nm);
                GdsElement::GdsArrayRef(GdsArrayRef {
                    name: cell.name.clone(),
                    xy: [
                        point(at.0, at.1),
                        point(at.0 + columns as i64 * across, at.1),
                        point(at.0, at.1 + rows as i64 * up),
                    ],
                    cols: columns,
                    rows,
                    strans,
                    ..Default::default()
                })
            }
        };
        top.elems.push(element);
    }
    for drawn in &case.rect {
        for layer in &drawn.layers {
            top.elems.push(rectangle(tech, layer, rect_nm(drawn.area)));
        }
    }
    top.elems.extend(labels(case, tech));
    library.structs.push(top);
    library
}

fn boundary(tech: &Tech, layer: &str, points: &[(i64, i64)]) -> GdsElement {
    let layer = tech.layer(layer).expect("kit layer");
    let mut xy: Vec<GdsPoint> = points.iter().map(|(x, y)| point(*x, *y)).collect();
    xy.push(xy[0].clone());
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy,
        ..Default::default()
    })
}

fn rectangle(tech: &Tech, layer: &str, rect: Rect) -> GdsElement {
    let corners = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
    ];
    boundary(tech, layer, &corners)
}

/// The case's labels on Metal1
fn labels(case: &Case, tech: &Tech) -> Vec<GdsElement> {
    let label = tech.layer("Metal1.text").unwrap();
    case.text
        .iter()
        .map(|text| {
            GdsElement::GdsTextElem(GdsTextElem {
                string: text.text.clone(),
                layer: label.layer,
                texttype: label.datatype,
                xy: point(nm(text.at[0]), nm(text.at[1])),
                ..Default::default()
            })
        })
        .collect()
}

/// A hand-drawn cell of bands, rectangles, contact rows and labels under one implant
fn hand(name: &str, case: &Case, kind: &str, tech: &Tech) -> GdsLibrary {
    let mut shapes: Vec<(String, Rect)> = Vec::new();
    let ring_layers = ["Activ.drawing", "Metal1.drawing"];
    for band in &case.band {
        let outer = rect_nm(band.outer);
        let inner = outer.grow(-nm(band.width));
        for rect in [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ] {
            shapes.extend(ring_layers.map(|layer| (layer.to_string(), rect)));
        }
    }
    for drawn in &case.rect {
        for layer in &drawn.layers {
            shapes.push((layer.clone(), rect_nm(drawn.area)));
        }
    }
    let size = tech.nm("Cnt_a").unwrap();
    for row in &case.contacts {
        let across = row.across.unwrap_or([0.0, 0.0]);
        for line in 0..row.rows.unwrap_or(1) {
            let line = line as f64;
            for index in 0..row.count {
                let step = index as f64;
                let x = nm(row.from[0] + step * row.step[0] + line * across[0]);
                let y = nm(row.from[1] + step * row.step[1] + line * across[1]);
                shapes.push(("Cont.drawing".into(), Rect::centred(x, y, size, size)));
            }
        }
    }

    // Cover everything with the kind's implant or well
    let implant = match kind {
        "substrate" => "pSD.drawing",
        "nwell" => "NWell.drawing",
        other => panic!("kind {} is neither substrate nor nwell", other),
    };
    let reach = shapes
        .iter()
        .map(|(_, rect)| *rect)
        .reduce(|acc, rect| acc.union(&rect))
        .unwrap_or(Rect::new(0, 0, 1000, 1000))
        .grow(500);
    shapes.push((implant.into(), reach));

    let mut structure = GdsStruct::new(name);
    for (layer, rect) in &shapes {
        structure.elems.push(rectangle(tech, layer, *rect));
    }
    for polygon in &case.polygon {
        let points: Vec<(i64, i64)> = polygon
            .points
            .iter()
            .map(|p| (nm(p[0]), nm(p[1])))
            .collect();
        structure
            .elems
            .push(boundary(tech, &polygon.layer, &points));
    }
    for path in &case.path {
        let layer = tech.layer(&path.layer).unwrap();
        structure.elems.push(GdsElement::GdsPath(GdsPath {
            layer: layer.layer,
            datatype: layer.datatype,
            xy: path
                .points
                .iter()
                .map(|p| point(nm(p[0]), nm(p[1])))
                .collect(),
            width: path.width.map(|width| nm(width) as i32),
            ..Default::default()
        }));
    }
    structure.elems.extend(labels(case, tech));
    let mut library = GdsLibrary::new(format!("{}_lib", name));
    library.units = units(case);
    library.structs.push(structure);
    library
}

/// Write the case's GDS into a folder; returns its path and the cell to check
fn write_gds(name: &str, case: &Case, tech: &Tech, folder: &Path) -> (PathBuf, String) {
    let gds = folder.join(format!("{}.gds", name));
    let (library, cell) = if let Some(file) = &case.gds {
        let cell = case.cell.clone().unwrap_or_else(|| name.to_string());
        return (repo_root().join(file), cell);
    } else if let Some(bytes) = &case.bytes {
        fs::write(&gds, bytes).expect("case file is written");
        return (gds, case.cell.clone().unwrap_or_else(|| name.to_string()));
    } else if let Some(design) = &case.design {
        let (_, mut cell) = build(design, tech);
        edit(&mut cell, case);
        (gds_library(&cell, tech).unwrap(), cell.name)
    } else if !case.place.is_empty() {
        (placed(name, case, tech), name.to_string())
    } else if let Some(kind) = &case.kind {
        (hand(name, case, kind, tech), name.to_string())
    } else {
        panic!("case {} has no layout", name);
    };
    library.save(&gds).expect("GDS is written");
    (gds, case.cell.clone().unwrap_or(cell))
}

/// Faults in the output whatever the case expects
fn check_form(cell: &str, status: i32, stdout: &str, stderr: &str) {
    assert!(!stderr.contains("panicked"), "babka panicked: {}", stderr);
    assert_eq!(
        stdout.contains("rings open"),
        status == 1,
        "'rings open' on stdout against exit status {}",
        status
    );
    if status == 2 {
        assert!(stdout.is_empty(), "stdout of an error: {}", stdout);
        assert!(stderr.starts_with("babka: "), "stderr: {}", stderr);
        return;
    }
    assert!(matches!(status, 0 | 1), "exit status {}", status);
    assert!(stderr.is_empty(), "stderr: {}", stderr);
    let lines: Vec<&str> = stdout.lines().collect();
    let (summary, rings) = lines.split_last().expect("stdout has a summary");
    assert!(
        summary.starts_with(&format!("check-rings: {}: ", cell)),
        "summary: {}",
        summary
    );
    for (index, line) in rings.iter().enumerate() {
        assert!(
            line.starts_with(&format!("ring {} ", index + 1)) && line.contains(" um: diffusion "),
            "ring line: {}",
            line
        );
        assert!(
            line.ends_with(": closed") || line.ends_with(": open"),
            "ring line: {}",
            line
        );
    }
    let closed = rings.iter().all(|line| line.ends_with(": closed"));
    assert_eq!(
        closed,
        status == 0,
        "ring lines against exit status {}",
        status
    );
    let tail = match (status, rings.len()) {
        (0, 1) => "1 ring, all closed".to_string(),
        (0, count) => format!("{} rings, all closed", count),
        (_, count) => format!(" of {} rings open", count),
    };
    assert!(summary.ends_with(&tail), "summary: {}", summary);
}

/// Differences between the output and what the case expects
fn differences(case: &Case, status: i32, stdout: &str, stderr: &str) -> Vec<String> {
    let mut found = Vec::new();
    if status != case.expect.status() {
        found.push(format!(
            "exit status {} where {:?} gives {}",
            status,
            case.expect,
            case.expect.status()
        ));
    }
    let rings = stdout
        .lines()
        .filter(|line| line.starts_with("ring "))
        .count();
    if case.rings.is_some_and(|expected| expected != rings) {
        found.push(format!("{} ring lines, not {}", rings, case.rings.unwrap()));
    }
    let text = if case.expect == Expect::Error {
        stderr
    } else {
        stdout
    };
    for phrase in &case.says {
        if !text.contains(phrase.as_str()) {
            found.push(format!("'{}' is missing", phrase));
        }
    }
    found
}

fn run(name: &str) {
    let file = case_folder().join(format!("{}.toml", name));
    let text =
        fs::read_to_string(&file).unwrap_or_else(|err| panic!("{}: {}", file.display(), err));
    let case: Case =
        toml::from_str(&text).unwrap_or_else(|err| panic!("{}: {}", file.display(), err));
    eprintln!("case {}: expect {:?}", name, case.expect);
    let tech = tech();
    let folder = tempfile::tempdir().unwrap();
    let (gds, cell) = write_gds(name, &case, &tech, folder.path());
    let output = Command::new(env!("CARGO_BIN_EXE_babka"))
        .arg("check-rings")
        .arg(&gds)
        .arg("--cell")
        .arg(&cell)
        .args(case.port.iter().flat_map(|port| ["--port", port.as_str()]))
        .env("PDK_ROOT", pdk_root())
        .output()
        .expect("babka runs");
    let status = output.status.code().expect("babka exits");
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    for line in stdout.lines().chain(stderr.lines()) {
        eprintln!("  {}", line);
    }
    eprintln!("  exit status {}", status);

    check_form(&cell, status, &stdout, &stderr);
    let found = differences(&case, status, &stdout, &stderr);
    match (&case.miss, found.is_empty()) {
        (None, true) => {}
        (None, false) => panic!("case {}: {}", name, found.join("; ")),
        (Some(why), false) => eprintln!("  MISS {}: {} ({})", name, why, found.join("; ")),
        (Some(_), true) => panic!(
            "case {} is listed as a miss but is now judged right; remove its miss line",
            name
        ),
    }
}

#[test]
fn every_case_file_has_a_test() {
    let mut files: Vec<String> = fs::read_dir(case_folder())
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
        .map(|path| path.file_stem().unwrap().to_string_lossy().into_owned())
        .collect();
    files.sort();
    let mut listed: Vec<String> = CASES.iter().map(|name| name.to_string()).collect();
    listed.sort();
    eprintln!("{} case files", files.len());
    assert_eq!(files, listed, "case files against the tests");
}

/// Flattened layout of a design as built
fn built_layout(design: &Design, tech: &Tech) -> (Cell, Layout) {
    let cell = design.layout(tech).unwrap();
    let library = gds_library(&cell, tech).unwrap();
    let layout = flatten(&library, &cell.name, tech).unwrap();
    (cell, layout)
}

fn designs() -> Vec<Design> {
    let mut paths: Vec<PathBuf> = fs::read_dir(repo_root().join("designs/primitives"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
        .collect();
    paths.sort();
    paths
        .iter()
        .map(|path| Design::load(path).unwrap())
        .collect()
}

#[test]
fn every_design_with_a_ring_is_closed() {
    let tech = tech();
    let (mut rings, mut resistors) = (0, 0);
    for design in designs() {
        // Take the ring's kind and port from the primitive
        let (kind, ports) = match &design.primitive {
            Primitive::Ring(ring) => (ring.kind, Ports::default()),
            Primitive::Resistors(_) => (
                RingKind::Substrate,
                Ports::from_values(["substrate=sub"]).unwrap(),
            ),
            _ => continue,
        };
        let (cell, layout) = built_layout(&design, &tech);
        let reports = check_layout(&layout, &cell.name, &tech, &ports).unwrap();
        eprintln!("  {}: {}", cell.name, reports[0].line(1));
        assert_eq!(reports.len(), 1, "{}: rings", cell.name);
        let report = &reports[0];
        assert_eq!(report.kind, kind, "{}: kind", cell.name);
        assert!(report.closed(), "{}: {}", cell.name, report.line(1));

        // Check the diffusion box against the design
        if let Primitive::Ring(ring) = &design.primitive {
            let reach = 2 * (clearance(&tech, ring.kind, ring.well).unwrap() + ring.width);
            assert_eq!(report.diffusion.width(), ring.inner_width + reach);
            assert_eq!(report.diffusion.height(), ring.inner_height + reach);
            rings += 1;
        } else {
            assert_eq!(report.port, "sub");
            resistors += 1;
        }
    }
    eprintln!("{} ring cells, {} resistor arrays", rings, resistors);
    assert!(rings >= 6 && resistors >= 4, "ring and resistor designs");
}

#[test]
fn designs_without_a_ring_hold_none() {
    let tech = tech();
    let mut count = 0;
    for design in designs() {
        if matches!(
            design.primitive,
            Primitive::Ring(_) | Primitive::Resistors(_)
        ) {
            continue;
        }
        let (cell, layout) = built_layout(&design, &tech);
        let err = check_layout(&layout, &cell.name, &tech, &Ports::default())
            .expect_err("no ring")
            .to_string();
        eprintln!("  {}: {}", cell.name, err);
        assert!(
            err.contains("no guard ring found"),
            "{}: {}",
            cell.name,
            err
        );
        count += 1;
    }
    assert!(count > 0, "no design without a ring");
}

#[test]
fn only_labels_of_the_top_cell_are_marked_top() {
    eprintln!("labels of a top cell and of a structure it places");
    let tech = tech();
    let layer = tech.layer("Metal1.text").unwrap();
    let text = |string: &str, x: i64| {
        GdsElement::GdsTextElem(GdsTextElem {
            string: string.into(),
            layer: layer.layer,
            texttype: layer.datatype,
            xy: point(x, 0),
            ..Default::default()
        })
    };
    let mut library = GdsLibrary::new("labels_lib");
    let mut child = GdsStruct::new("child");
    child.elems.push(text("b", 0));
    let mut top = GdsStruct::new("top");
    top.elems.push(text("vss", 0));
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "child".into(),
        xy: point(1000, 0),
        ..Default::default()
    }));
    library.structs.extend([child, top]);
    let layout = flatten(&library, "top", &tech).unwrap();
    let found: Vec<(&str, i64, bool)> = layout
        .labels
        .iter()
        .map(|label| (label.text.as_str(), label.x, label.top))
        .collect();
    assert_eq!(found, [("vss", 0, true), ("b", 1000, false)]);
}

#[test]
fn structure_placing_itself_is_refused() {
    eprintln!("structure that places itself");
    let tech = tech();
    let mut library = GdsLibrary::new("loop_lib");
    let mut structure = GdsStruct::new("loop");
    structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "loop".into(),
        xy: point(0, 0),
        ..Default::default()
    }));
    library.structs.push(structure);
    let err = flatten(&library, "loop", &tech).unwrap_err().to_string();
    eprintln!("  {}", err);
    assert!(err.contains("places itself"), "{}", err);
}

#[test]
fn check_rings_usage_errors_exit_with_status_2() {
    for args in [
        vec!["check-rings"],
        vec!["check-rings", "ring.gds"],
        vec!["check-rings", "--cell", "ring"],
        vec!["check-rings", "ring.gds", "--cell"],
        vec!["check-rings", "ring.gds", "--cell", "ring", "--fast"],
        vec!["check-rings", "ring.gds", "--cell", "ring", "--port"],
        vec!["check-rings", "ring.gds", "--cell", "ring", "--port", "sub"],
        vec![
            "check-rings",
            "ring.gds",
            "--cell",
            "ring",
            "--port",
            "pwell=sub",
        ],
        vec![
            "check-rings",
            "ring.gds",
            "--cell",
            "ring",
            "--port",
            "substrate=",
        ],
        vec![
            "check-rings",
            "ring.gds",
            "--cell",
            "ring",
            "--port",
            "substrate=a b",
        ],
        vec![
            "check-rings",
            "ring.gds",
            "--cell",
            "ring",
            "--port",
            "substrate=sub",
            "--port",
            "substrate=vss",
        ],
    ] {
        eprintln!("usage error: babka {}", args.join(" "));
        let output = Command::new(env!("CARGO_BIN_EXE_babka"))
            .args(&args)
            .env("PDK_ROOT", pdk_root())
            .output()
            .expect("babka runs");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "stderr: {}", stderr);
        assert!(stderr.contains("usage"), "no usage line: {}", stderr);
        assert!(output.stdout.is_empty());
    }
}

#[test]
fn check_rings_without_the_kit_exits_with_status_2() {
    eprintln!("kit error: empty PDK_ROOT");
    let empty = tempfile::tempdir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_babka"))
        .arg("check-rings")
        .arg(case_folder().join("garbled_gds.toml"))
        .arg("--cell")
        .arg("ring")
        .env("PDK_ROOT", empty.path())
        .output()
        .expect("babka runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  {}", stderr.trim_end());
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr.starts_with("babka: kit: "), "{}", stderr);
    assert!(output.stdout.is_empty());
}
