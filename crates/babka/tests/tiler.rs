//! Blocks from the tiler

mod common;

use common::{pdk_root, repo_root, run_babka};

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use babka::geom::Rect;
use babka::tech::{Tech, KIT_IHP};

fn case(name: &str) -> PathBuf {
    repo_root().join("tests/cases/blocks").join(name)
}

/// Build a block description into a scratch folder
fn build(design: &Path) -> (tempfile::TempDir, std::process::Output) {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    let output = run_babka(
        &[
            "build".as_ref(),
            design.as_os_str(),
            "--out".as_ref(),
            out.as_os_str(),
        ],
        Some(&pdk_root()),
        scratch.path(),
    );
    (scratch, output)
}

/// Build a case that must be refused: status 2, no view, a message that
/// names the file, the net or instance, and the reason
fn refuse(file: &str, subject: &str, reason: &str) {
    eprintln!("refused block: {}", file);
    let (scratch, output) = build(&case(file));
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    eprintln!("  stderr: {}", stderr.trim_end());
    assert_eq!(output.status.code(), Some(2), "stderr: {}", stderr);
    assert!(!stderr.contains("panicked"), "{}", stderr);
    for part in [file, subject, reason] {
        assert!(
            stderr.contains(part),
            "message lacks '{}': {}",
            part,
            stderr
        );
    }
    let out = scratch.path().join("out");
    let left: Vec<_> = fs::read_dir(&out)
        .map(|entries| entries.map(|entry| entry.unwrap().path()).collect())
        .unwrap_or_default();
    assert!(left.is_empty(), "views left behind: {:?}", left);
}

/// Build a case that must give its three views, and return the subcircuit
fn build_case(file: &str, cell: &str) -> (tempfile::TempDir, String) {
    eprintln!("block that must build: {}", file);
    let (scratch, output) = build(&case(file));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(0), "stderr: {}", stderr);
    let out = scratch.path().join("out");
    for ext in ["gds", "spice", "lef"] {
        assert!(
            out.join(format!("{}.{}", cell, ext)).is_file(),
            "no {}",
            ext
        );
    }
    let netlist = fs::read_to_string(out.join(format!("{}.spice", cell))).unwrap();
    (scratch, netlist)
}

#[test]
fn unknown_instance_is_refused() {
    refuse(
        "unknown_instance.toml",
        "net g",
        "there is no instance 'middle'",
    );
}

#[test]
fn unknown_pin_is_refused() {
    refuse(
        "unknown_pin.toml",
        "net s",
        "instance 'right' has no pin 'sx'",
    );
}

#[test]
fn net_with_one_pin_is_refused() {
    refuse("net_one_pin.toml", "net d1", "joins only one pin (left.da)");
}

#[test]
fn overlapping_instances_are_refused() {
    refuse(
        "overlapping_instances.toml",
        "instance right",
        "overlaps instance left: both sit in row 0, column 0",
    );
}

#[test]
fn pin_on_two_nets_is_refused() {
    refuse(
        "pin_on_two_nets.toml",
        "net b",
        "pin left.s is joined to net s as well",
    );
}

#[test]
fn crossing_routes_are_refused() {
    refuse(
        "crossing_routes.toml",
        "net d1",
        "that of net g cross on Metal2",
    );
}

#[test]
fn shared_track_segment_is_refused() {
    refuse(
        "shared_track.toml",
        "net g",
        "that of net s share a segment of track 0 of column gap 1 on Metal3",
    );
}

#[test]
fn trunk_off_the_grid_is_refused() {
    refuse(
        "trunk_off_grid.toml",
        "net d2",
        "trunk is off the grid: column_gap 3 lies beyond the 3 gaps of 2 columns",
    );
}

#[test]
fn port_without_net_is_refused() {
    refuse("port_without_net.toml", "port out", "no net reaches it");
}

#[test]
fn pin_on_no_net_is_refused() {
    refuse(
        "pin_on_no_net.toml",
        "instance right",
        "pin right.b is joined to no net",
    );
}

#[test]
fn route_into_an_instance_is_refused() {
    refuse(
        "route_into_instance.toml",
        "net d1",
        "runs into metal of instance left on Metal2",
    );
}

#[test]
fn trunk_below_the_metal_width_is_refused() {
    refuse("trunk_too_narrow.toml", "s.width", "breaks kit rule Mn.a");
}

#[test]
fn only_a_ring_surrounds() {
    refuse(
        "surround_not_ring.toml",
        "right.surround",
        "only a guard ring",
    );
}

#[test]
fn size_files_change_primitive_values_only() {
    refuse(
        "size_unknown_instance.toml",
        "size.middle",
        "no instance 'middle'",
    );
    refuse(
        "size_unknown_key.toml",
        "size.left.fingers",
        "has no value 'fingers'",
    );
    refuse("size_routing_key.toml", "ports", "unknown key");
}

#[test]
fn block_subcircuit_places_primitive_subcircuits() {
    let (_scratch, netlist) = build_case("two_arrays.toml", "two_arrays");
    eprintln!("{}", netlist);

    // Equal instances share one primitive cell, written once before the block
    assert_eq!(netlist.matches(".subckt two_arrays_left ").count(), 1);
    let block = netlist.find(".subckt two_arrays d1 d2 g s b\n").unwrap();
    assert!(netlist.find(".subckt two_arrays_left").unwrap() < block);
    assert!(netlist.contains("Xleft d1 g s b two_arrays_left\n"));
    assert!(netlist.contains("Xright d2 g s b two_arrays_left\n"));
    assert!(netlist.trim_end().ends_with(".ends two_arrays"));
}

#[test]
fn size_file_moves_the_layout_with_the_routing() {
    let (_scratch, netlist) = build_case("size_wide_fingers.toml", "two_arrays_wide");
    assert!(
        netlist.contains("XMA da ga s b sg13_lv_nmos w=4u l=0.13u ng=2"),
        "{}",
        netlist
    );
    assert!(
        netlist.contains("XMA da ga s b sg13_lv_nmos w=2u l=0.13u ng=2"),
        "{}",
        netlist
    );
    assert!(netlist.contains("Xleft d1 g s b two_arrays_wide_left\n"));
    assert!(netlist.contains("Xright d2 g s b two_arrays_wide_right\n"));
}

#[test]
fn design_file_instance_keeps_its_cell() {
    let (_scratch, netlist) = build_case("design_file_instance.toml", "from_library");
    assert!(netlist.contains(".subckt nmos_array_small da ga db gb s b\n"));
    assert!(netlist.contains("Xarray d g d g s b nmos_array_small\n"));
}

/// Shapes on the layers the ring check reads, from the tiler and from its GDS
fn both_flattenings(file: &str, cell: &str) -> Vec<(&'static str, Vec<Rect>, Vec<Rect>)> {
    let (scratch, _) = build_case(file, cell);
    let (drawn, tech) = babka::draw(&case(file)).unwrap();
    let gds = scratch.path().join("out").join(format!("{}.gds", cell));
    let read = babka::gds_read::read_gds(&gds, cell, &tech).unwrap();
    let mut by_layer: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for shape in drawn.flat_shapes() {
        by_layer.entry(shape.layer).or_default().push(shape.rect);
    }
    let sorted = |mut rects: Vec<Rect>| {
        rects.sort_by_key(|rect| (rect.x0, rect.y0, rect.x1, rect.y1));
        rects
    };
    [
        ("Activ.drawing", read.activ),
        ("pSD.drawing", read.psd),
        ("GatPoly.drawing", read.gatpoly),
        ("Metal1.drawing", read.metal1),
        ("Cont.drawing", read.cont),
    ]
    .into_iter()
    .map(|(layer, rects)| {
        (
            layer,
            sorted(by_layer.get(layer).cloned().unwrap_or_default()),
            sorted(rects),
        )
    })
    .collect()
}

#[test]
fn orientations_read_back_from_the_gds() {
    for (file, cell) in [
        ("stacked.toml", "stacked"),
        ("oriented.toml", "oriented"),
        ("oriented_mx.toml", "oriented_mx"),
    ] {
        eprintln!("{}: the GDS read back against the tiler's placement", cell);
        for (layer, drawn, read) in both_flattenings(file, cell) {
            assert!(!drawn.is_empty(), "{} has no {}", cell, layer);
            assert_eq!(drawn, read, "{} on {}", cell, layer);
        }
    }
}

#[test]
fn stage_sizes_build_from_one_routing() {
    let tech = Tech::load_from(&pdk_root(), KIT_IHP).unwrap();
    let mut outlines = Vec::new();
    for size in ["small", "medium", "large"] {
        let file = repo_root().join(format!("designs/blocks/stage_{}.toml", size));
        let (cell, _) = babka::draw(&file).unwrap();
        eprintln!("stage_{}: outline {:?}", size, cell.outline);
        assert_eq!(cell.name, format!("stage_{}", size));
        assert_eq!(cell.outline.x0 % tech.place_grid, 0);
        outlines.push(cell.outline);
    }
    assert!(outlines[0].width() <= outlines[1].width());
    assert!(outlines[1].width() <= outlines[2].width());
}

#[test]
fn readme_example_builds() {
    let (_scratch, netlist) = build_case("readme_example.toml", "pair_and_sink");
    assert!(netlist.contains(".subckt pair_and_sink inp inn dp dn bias vss\n"));
    assert!(netlist.contains("Xpair dp inp dn inn tail tail vss pair_separate_small\n"));
    assert!(netlist.contains("Xsink tail bias vss vss pair_and_sink_sink\n"));

    // The README shows the same description
    let readme = fs::read_to_string(repo_root().join("README.md")).unwrap();
    let case = fs::read_to_string(case("readme_example.toml")).unwrap();
    let body = case
        .split_once('\n')
        .unwrap()
        .1
        .replace("../../../designs/primitives/", "../primitives/");
    assert!(
        readme.contains(&body),
        "the README's example differs from the case"
    );
}

// Cases of the review of the tiler (tests/cases/blocks/review)

#[test]
fn review_names_differing_in_case_are_refused() {
    refuse(
        "review/case_only_names.toml",
        "net D1",
        "two nets have this name, when case is not counted",
    );
}

#[test]
fn review_ring_cell_name_clash_names_the_instance() {
    refuse(
        "review/cell_name_clash.toml",
        "instance ring",
        "cell name clash_ring is taken by another cell of the block",
    );
}

#[test]
fn review_filled_surrounding_ring_is_refused() {
    for file in [
        "review/ring_filled_nmos.toml",
        "review/ring_filled_pmos.toml",
    ] {
        refuse(
            file,
            "ring.ring.well",
            "a surrounding ring keeps a band well",
        );
    }
}

#[test]
fn review_unlabelled_ring_is_refused() {
    refuse(
        "review/ring_unlabelled.toml",
        "instance ring",
        "the ring's pin must be among the label_pins of its net",
    );
}

#[test]
fn review_crowded_via_stacks_of_one_net_are_refused() {
    refuse(
        "review/same_net_notch.toml",
        "net d",
        "two via stacks come 200 nm apart on Via2.drawing",
    );
}

#[test]
fn review_top_metal_width_names_its_rule() {
    refuse(
        "review/top_metal_rule_name.toml",
        "g.width",
        "breaks kit rule TM1.a",
    );
}

#[test]
fn review_trunk_width_off_the_grid_is_refused() {
    refuse(
        "review/trunk_width_off_grid.toml",
        "g.width",
        "breaks kit rule grid: 503 nm is off the 5 nm manufacturing grid",
    );
}

/// Least distance between the rectangles of two lists
fn least_distance(first: &[Rect], second: &[Rect]) -> i64 {
    let mut least = i64::MAX;
    for a in first {
        for b in second {
            let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
            let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
            least = least.min(((dx * dx + dy * dy) as f64).sqrt() as i64);
        }
    }
    least
}

#[test]
fn review_neighbours_across_an_empty_line_keep_the_well_spacing() {
    let tech = Tech::load_from(&pdk_root(), KIT_IHP).unwrap();
    let spacing = tech.nm("NW_b1").unwrap();
    for file in ["review/empty_column.toml", "review/empty_row.toml"] {
        let (cell, _) = babka::draw(&case(file)).unwrap();
        let wells: Vec<Vec<Rect>> = cell
            .placed
            .iter()
            .map(|placed| {
                placed
                    .cell
                    .flat_shapes()
                    .into_iter()
                    .filter(|shape| shape.layer == "NWell.drawing")
                    .map(|shape| placed.place(shape.rect))
                    .collect()
            })
            .collect();
        let apart = least_distance(&wells[0], &wells[1]);
        eprintln!("{}: NWell of the two arrays {} nm apart", file, apart);
        assert!(
            apart >= spacing,
            "{} nm below NW.b1 of {} nm",
            apart,
            spacing
        );
    }
}

#[test]
fn review_outline_holds_every_route_shape() {
    for (file, cell_name) in [
        ("review/pads_outside.toml", "pads_outside"),
        ("review/last_gap_bound.toml", "last_gap_bound"),
        ("review/skipped_track.toml", "skipped_track"),
    ] {
        let (cell, _) = babka::draw(&case(file)).unwrap();
        assert_eq!(cell.name, cell_name);
        let outline = cell.outline;
        eprintln!("{}: outline {:?}", cell_name, outline);
        assert_eq!((outline.x0, outline.y0), (0, 0));
        for shape in cell.flat_shapes() {
            let rect = shape.rect;
            assert!(
                rect.x0 >= 0 && rect.y0 >= 0 && rect.x1 <= outline.x1 && rect.y1 <= outline.y1,
                "{} {:?} outside {:?}",
                shape.layer,
                rect,
                outline
            );
        }
        for pin in &cell.pins {
            assert!(pin.rect.x1 <= outline.x1 && pin.rect.y1 <= outline.y1);
        }
    }
}

#[test]
fn review_overlapping_stacks_share_one_cut_array() {
    let tech = Tech::load_from(&pdk_root(), KIT_IHP).unwrap();
    let (cell, _) = babka::draw(&case("review/overlapping_stacks.toml")).unwrap();
    let shapes = cell.flat_shapes();
    for (layer, rule) in [
        ("Via1.drawing", "V1_b"),
        ("Via2.drawing", "Vn_b"),
        ("Via3.drawing", "Vn_b"),
        ("Via4.drawing", "Vn_b"),
    ] {
        let mut cuts: Vec<Rect> = shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .collect();
        cuts.sort_by_key(|rect| (rect.x0, rect.y0));
        cuts.dedup();
        let space = tech.nm(rule).unwrap();
        for (index, cut) in cuts.iter().enumerate() {
            let others: Vec<Rect> = cuts
                .iter()
                .enumerate()
                .filter(|(other, _)| *other != index)
                .map(|(_, rect)| *rect)
                .collect();
            let apart = least_distance(&[*cut], &others);
            assert!(
                apart >= space,
                "{} cuts {} nm apart at {:?}",
                layer,
                apart,
                cut
            );
        }
    }
}

#[test]
fn review_ring_on_another_net_is_closed_under_its_port() {
    let (scratch, _) = build_case("review/ring_net_not_vss.toml", "ring_net_not_vss");
    let gds = scratch.path().join("out/ring_net_not_vss.gds");
    let output = run_babka(
        &[
            "check-rings".as_ref(),
            gds.as_os_str(),
            "--cell".as_ref(),
            "ring_net_not_vss".as_ref(),
            "--port".as_ref(),
            "substrate=b".as_ref(),
        ],
        Some(&pdk_root()),
        scratch.path(),
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    eprintln!("{}", stdout.trim_end());
    assert_eq!(output.status.code(), Some(0), "{}", stdout);
}
