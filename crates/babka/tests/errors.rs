//! Refused designs, kits and command lines

mod common;

use common::{pdk_root, repo_root, run_babka};

use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

const KIT: &str = "ihp-sg13g2";
const LAYER_PROPERTIES: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const RULE_VALUES: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

fn case(name: &str) -> PathBuf {
    repo_root().join("tests/cases/babka").join(name)
}

fn good_design() -> PathBuf {
    repo_root().join("designs/primitives/nmos_array_small.toml")
}

/// Run babka in a scratch folder; without a PDK root the variable is removed
fn babka<S: AsRef<OsStr>>(args: &[S], pdk: Option<&Path>, scratch: &Path) -> Output {
    run_babka(args, pdk, scratch)
}

/// Run babka build on design files and folders with the views going to the folder out
fn build(designs: &[&Path], out: &Path, pdk: Option<&Path>, scratch: &Path) -> Output {
    let mut args = vec![OsStr::new("build")];
    args.extend(designs.iter().map(|design| design.as_os_str()));
    args.extend([OsStr::new("--out"), out.as_os_str()]);
    babka(&args, pdk, scratch)
}

/// Build a design into a scratch folder and check that it is refused cleanly
fn refuse(design: &Path, pdk: Option<&Path>) -> String {
    refuse_all(&[design], pdk)
}

/// Build several designs into a scratch folder and check that they are refused cleanly
fn refuse_all(designs: &[&Path], pdk: Option<&Path>) -> String {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    let output = build(designs, &out, pdk, scratch.path());
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    eprintln!("  stderr: {}", stderr.trim_end());
    assert_eq!(
        output.status.code(),
        Some(2),
        "exit status, stderr: {}",
        stderr
    );
    assert!(!stderr.contains("panicked"), "babka panicked: {}", stderr);
    assert!(!stderr.trim().is_empty(), "stderr is empty");
    assert_no_views(scratch.path());
    stderr
}

/// Fail if any view or partial view was left anywhere below a folder
fn assert_no_views(folder: &Path) {
    for entry in fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            assert_no_views(&path);
            continue;
        }
        let ext = path.extension().and_then(OsStr::to_str).unwrap_or("");
        assert!(
            !["gds", "spice", "lef", "part"].contains(&ext),
            "view left behind: {}",
            path.display()
        );
    }
}

/// True when a word appears with no name characters on either side
fn names(text: &str, word: &str) -> bool {
    let is_name = |c: char| c.is_ascii_alphanumeric() || c == '_';
    text.match_indices(word).any(|(start, _)| {
        let before = text[..start].chars().next_back();
        let after = text[start + word.len()..].chars().next();
        !before.is_some_and(is_name) && !after.is_some_and(is_name)
    })
}

/// Refuse a design file under tests/cases/babka and check the message names it and the key
fn refuse_design(file: &str, key: &str, detail: Option<&str>) -> String {
    eprintln!("design error: {}", file);
    let stderr = refuse(&case(file), Some(&pdk_root()));
    assert!(
        stderr.contains(file),
        "message does not name {}: {}",
        file,
        stderr
    );
    assert!(
        names(&stderr, key),
        "message does not name key {}: {}",
        key,
        stderr
    );
    if let Some(detail) = detail {
        assert!(
            stderr.contains(detail),
            "message does not mention {}: {}",
            detail,
            stderr
        );
    }
    stderr
}

/// Refuse a design file that breaks a kit rule and check the message names the rule
fn refuse_rule(file: &str, key: &str, rule: &str) {
    let stderr = refuse_design(file, key, Some(rule));
    assert!(
        stderr.contains("kit rule"),
        "message does not say a kit rule is broken: {}",
        stderr
    );
}

/// Build a design under tests/cases/babka into a scratch folder, expecting views
fn build_case(file: &str) -> (tempfile::TempDir, PathBuf) {
    eprintln!("design that must build: {}", file);
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    let design = case(file);
    let output = build(&[&design], &out, Some(&pdk_root()), scratch.path());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(0), "stderr: {}", stderr);
    (scratch, out)
}

/// Kit tree in a scratch folder holding only the given files, copied from the real kit
fn partial_kit(files: &[&str]) -> tempfile::TempDir {
    let root = tempfile::tempdir().unwrap();
    for file in files {
        let target = root.path().join(KIT).join(file);
        fs::create_dir_all(target.parent().unwrap()).unwrap();
        fs::copy(pdk_root().join(KIT).join(file), &target).unwrap();
    }
    root
}

#[test]
fn malformed_toml_is_refused() {
    refuse_design("malformed_toml.toml", "pattern", None);
}

#[test]
fn missing_finger_width_is_refused() {
    refuse_design(
        "missing_finger_width.toml",
        "mos_array.finger_width",
        Some("missing"),
    );
}

#[test]
fn pattern_splitting_a_drain_is_refused() {
    refuse_design(
        "split_drain.toml",
        "mos_array.pattern",
        Some("fingers 0 and 1"),
    );
}

#[test]
fn unknown_primitive_is_refused() {
    refuse_design("unknown_primitive.toml", "primitive", Some("res_array"));
}

#[test]
fn misspelt_primitive_names_the_primitive_key() {
    refuse_design("misspelt_primitive.toml", "primitive", Some("mosarray"));
}

#[test]
fn unknown_key_is_refused() {
    refuse_design(
        "unknown_key.toml",
        "mos_array.gate_spacing",
        Some("unknown"),
    );
}

#[test]
fn length_below_gat_a1_is_refused() {
    refuse_rule("short_length.toml", "mos_array.length", "Gat.a1");
}

#[test]
fn finger_below_contact_enclosure_is_refused() {
    refuse_rule("narrow_finger.toml", "mos_array.finger_width", "Cnt.c");
}

#[test]
fn design_at_every_rule_limit_builds() {
    let (_scratch, out) = build_case("at_limits.toml");
    for ext in ["gds", "spice", "lef"] {
        assert!(
            out.join(format!("nmos_at_limits.{}", ext)).is_file(),
            "no .{} view",
            ext
        );
    }
}

#[test]
fn fingers_beyond_latch_up_reach_are_refused() {
    refuse_rule("tall_fingers.toml", "mos_array.finger_width", "LU.b");
}

#[test]
fn strap_below_m2_a_is_refused() {
    refuse_rule("narrow_strap.toml", "mos_array.strap_width", "M2.a");
}

#[test]
fn mirror_with_zero_ratio_is_refused() {
    refuse_design(
        "mirror_zero_ratio.toml",
        "mirror.ratio",
        Some("whole number"),
    );
}

#[test]
fn mirror_unknown_key_is_refused() {
    refuse_design("mirror_unknown_key.toml", "mirror.gain", Some("unknown"));
}

#[test]
fn pair_with_odd_unit_fingers_is_refused() {
    refuse_design("pair_odd_unit.toml", "pair.unit_fingers", Some("even"));
}

#[test]
fn pair_with_shared_sources_is_refused() {
    refuse_design("pair_shared_sources.toml", "pair.sources", Some("shared"));
}

#[test]
fn pair_strap_below_m2_a_is_refused() {
    refuse_rule("pair_narrow_strap.toml", "pair.strap_width", "M2.a");
}

#[test]
fn pair_length_below_gat_a1_is_refused() {
    refuse_rule("pair_short_length.toml", "pair.length", "Gat.a1");
}

#[test]
fn kit_error_without_pdk_root() {
    eprintln!("kit error: PDK_ROOT unset");
    let stderr = refuse(&good_design(), None);
    assert!(stderr.contains("PDK_ROOT"), "{}", stderr);
}

#[test]
fn kit_error_for_empty_pdk_root() {
    eprintln!("kit error: empty PDK_ROOT");
    let empty = tempfile::tempdir().unwrap();
    let stderr = refuse(&good_design(), Some(empty.path()));
    assert!(stderr.contains(KIT), "{}", stderr);
}

#[test]
fn kit_error_for_unknown_kit() {
    eprintln!("kit error: kit nokit");
    let stderr = refuse(&case("wrong_kit.toml"), Some(&pdk_root()));
    assert!(stderr.contains("nokit"), "{}", stderr);
}

#[test]
fn kit_error_without_layer_properties() {
    eprintln!("kit error: no layer properties");
    let kit = partial_kit(&[RULE_VALUES]);
    let stderr = refuse(&good_design(), Some(kit.path()));
    assert!(stderr.contains("sg13g2.lyp"), "{}", stderr);
}

#[test]
fn kit_error_for_garbled_rule_values() {
    eprintln!("kit error: garbled rule JSON");
    let kit = partial_kit(&[LAYER_PROPERTIES, RULE_VALUES]);

    // Cut the rule file in half, as an interrupted copy would
    let rules = kit.path().join(KIT).join(RULE_VALUES);
    let text = fs::read(&rules).unwrap();
    fs::write(&rules, &text[..text.len() / 2]).unwrap();

    let stderr = refuse(&good_design(), Some(kit.path()));
    assert!(stderr.contains("sg13g2_tech_default.json"), "{}", stderr);
}

#[test]
fn usage_errors_exit_with_status_2() {
    let design = good_design();
    let design = design.to_str().unwrap();
    for args in [
        vec![],
        vec!["build", design],
        vec!["build", design, "--out"],
        vec!["build", "--out", "out"],
    ] {
        eprintln!("usage error: babka {}", args.join(" "));
        let scratch = tempfile::tempdir().unwrap();
        let output = babka(&args, Some(&pdk_root()), scratch.path());
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(
            output.status.code(),
            Some(2),
            "babka {:?}: {}",
            args,
            stderr
        );
        assert!(!stderr.contains("panicked"), "babka panicked: {}", stderr);
        assert!(stderr.contains("usage"), "no usage line: {}", stderr);
        assert_no_views(scratch.path());
    }
}

#[test]
fn ring_interior_off_the_placement_grid_is_refused() {
    refuse_design(
        "ring_off_grid.toml",
        "ring.inner_width",
        Some("placement grid"),
    );
}

#[test]
fn ring_band_below_contact_enclosure_is_refused() {
    refuse_rule("ring_narrow_band.toml", "ring.width", "Cnt.c");
}

#[test]
fn substrate_ring_with_a_well_is_refused() {
    refuse_design(
        "ring_substrate_well.toml",
        "ring.well",
        Some("only an nwell ring"),
    );
}

#[test]
fn resistor_below_rppd_a_is_refused() {
    refuse_rule("resistors_narrow.toml", "resistors.segment_width", "Rppd.a");
}

#[test]
fn resistor_below_rppd_e_is_refused() {
    refuse_rule("resistors_short.toml", "resistors.segment_length", "Rppd.e");
}

#[test]
fn resistor_past_the_slit_width_is_refused() {
    let stderr = refuse_design(
        "resistors_past_slit.toml",
        "resistors.segment_width",
        Some("Slt.c"),
    );
    assert!(
        stderr.contains("the widest segment that needs none is 30000 nm"),
        "message does not give the widest segment that passes: {}",
        stderr
    );
}

#[test]
fn resistor_past_the_outline_names_the_segment_width() {
    refuse_design(
        "resistors_past_outline.toml",
        "resistors.segment_width",
        Some("1000.5 um tall"),
    );
}

#[test]
fn resistor_off_the_grid_is_refused() {
    refuse_rule("resistors_off_grid.toml", "resistors.segment_width", "grid");
}

#[test]
fn resistor_pattern_naming_no_resistor_is_refused() {
    refuse_design(
        "resistors_stray_digit.toml",
        "resistors.pattern",
        Some("names no resistor"),
    );
}

#[test]
fn resistor_pattern_short_of_segments_is_refused() {
    refuse_design(
        "resistors_short_pattern.toml",
        "resistors.pattern",
        Some("segments of resistor 1"),
    );
}

#[test]
fn resistor_connection_must_be_known() {
    refuse_design(
        "resistors_ladder.toml",
        "resistors.connection",
        Some("neither series nor parallel"),
    );
}

#[test]
fn resistor_segments_must_name_a_resistor() {
    refuse_design("resistors_no_segments.toml", "resistors.segments", None);
    refuse_design("resistors_zero_segments.toml", "resistors.segments", None);
}

#[test]
fn resistor_unknown_and_missing_keys_are_refused() {
    refuse_design(
        "resistors_unknown_key.toml",
        "resistors.spacing",
        Some("unknown key"),
    );
    refuse_design(
        "resistors_missing_pattern.toml",
        "resistors.pattern",
        Some("missing"),
    );
    refuse_design(
        "resistors_garbled_width.toml",
        "resistors.segment_width",
        Some("must be a number"),
    );
}

#[test]
fn capacitor_unit_below_mim_a_is_refused() {
    refuse_rule("cap_narrow_unit.toml", "capacitors.unit_width", "MIM.a");
}

#[test]
fn capacitor_unit_below_mim_f_is_refused() {
    refuse_rule("cap_small_area.toml", "capacitors.unit_width", "MIM.f");
}

#[test]
fn capacitor_unit_off_the_grid_is_refused() {
    refuse_rule("cap_off_grid.toml", "capacitors.unit_width", "grid");
}

#[test]
fn capacitor_unit_without_room_for_topvia2_is_refused() {
    refuse_rule("cap_no_topvia2.toml", "capacitors.unit_width", "TV2.c");
}

#[test]
fn capacitor_units_not_filling_whole_rows_are_refused() {
    refuse_design(
        "cap_units_not_divisible.toml",
        "capacitors.units",
        Some("not a whole number of rows"),
    );
}

#[test]
fn capacitors_of_unequal_rows_are_refused() {
    refuse_design(
        "cap_unequal_rows.toml",
        "capacitors.units",
        Some("same number of units"),
    );
}

#[test]
fn pattern_missing_a_capacitor_is_refused() {
    refuse_design(
        "cap_missing_capacitor.toml",
        "capacitors.pattern",
        Some("capacitor 2 has no column"),
    );
}

#[test]
fn pattern_naming_no_capacitor_is_refused() {
    refuse_design(
        "cap_stray_digit.toml",
        "capacitors.pattern",
        Some("names no capacitor"),
    );
}

#[test]
fn ten_capacitors_are_refused() {
    refuse_design(
        "cap_ten_capacitors.toml",
        "capacitors.units",
        Some("1 to 9"),
    );
}

#[test]
fn capacitor_unknown_key_is_refused() {
    refuse_design(
        "cap_unknown_key.toml",
        "capacitors.spacing",
        Some("unknown"),
    );
}

#[test]
fn capacitor_missing_key_is_refused() {
    refuse_design(
        "cap_missing_dummies.toml",
        "capacitors.dummies",
        Some("missing"),
    );
}

#[test]
fn capacitor_garbled_value_is_refused() {
    refuse_design(
        "cap_garbled_value.toml",
        "capacitors.unit_height",
        Some("number"),
    );
}

#[test]
fn lengths_past_their_bound_are_refused() {
    for (file, key, detail) in [
        (
            "mos_huge_finger.toml",
            "mos_array.finger_width",
            "1e9 um is beyond the bound of 1000 um",
        ),
        (
            "mirror_huge_finger.toml",
            "mirror.finger_width",
            "1e9 um is beyond the bound of 1000 um",
        ),
        (
            "pair_huge_finger.toml",
            "pair.finger_width",
            "1e9 um is beyond the bound of 1000 um",
        ),
        (
            "resistors_huge_length.toml",
            "resistors.segment_length",
            "1e9 um is beyond",
        ),
        (
            "resistors_long_length.toml",
            "resistors.segment_length",
            "3e6 um is beyond",
        ),
        (
            "ring_huge_interior.toml",
            "ring.inner_width",
            "1e9 um is beyond",
        ),
        (
            "ring_huge_band.toml",
            "ring.width",
            "1e9 um is beyond the bound of 10 um",
        ),
        (
            "ring_band_past_bound.toml",
            "ring.width",
            "10.005 um is beyond the bound of 10 um",
        ),
        (
            "cap_very_tall_unit.toml",
            "capacitors.unit_height",
            "1500 um is beyond",
        ),
    ] {
        refuse_design(file, key, Some(detail));
    }
}

#[test]
fn counts_past_their_bound_are_refused() {
    for (file, key, value) in [
        ("cap_huge_units.toml", "capacitors.units", "100000000"),
        ("mos_huge_dummies.toml", "mos_array.dummies", "100000000"),
        ("mirror_huge_dummies.toml", "mirror.dummies", "100000000"),
        ("pair_huge_dummies.toml", "pair.dummies", "100000000"),
        (
            "resistors_huge_dummies.toml",
            "resistors.dummies",
            "100000000",
        ),
        ("cap_huge_dummies.toml", "capacitors.dummies", "100000000"),
        (
            "mirror_huge_ref_units.toml",
            "mirror.ref_units",
            "100000000",
        ),
        ("mirror_huge_ratio.toml", "mirror.ratio", "100000000"),
        ("pair_huge_groups.toml", "pair.groups", "100000000"),
        (
            "mirror_largest_ratio.toml",
            "mirror.ratio",
            "9223372036854775807",
        ),
        (
            "mirror_largest_ref_units.toml",
            "mirror.ref_units",
            "9223372036854775807",
        ),
        (
            "mirror_near_largest_dummies.toml",
            "mirror.dummies",
            "9223372036854775806",
        ),
        (
            "pair_near_largest_unit_fingers.toml",
            "pair.unit_fingers",
            "9223372036854775806",
        ),
    ] {
        let detail = format!("{} is beyond the bound of 1000", value);
        refuse_design(file, key, Some(&detail));
    }
}

#[test]
fn rows_at_and_past_the_finger_bound() {
    refuse_design(
        "mirror_past_finger_bound.toml",
        "mirror.ref_units, mirror.ratio, mirror.dummies",
        Some("1002 fingers in a row, beyond the bound of 1000"),
    );
    let (_scratch, out) = build_case("mirror_at_finger_bound.toml");
    let netlist = fs::read_to_string(out.join("mirror_at_finger_bound.spice")).unwrap();
    assert!(netlist.contains(" ng=20\n"), "{}", netlist);
    assert!(netlist.contains(" ng=980\n"), "{}", netlist);
}

#[test]
fn lengths_off_the_nanometre_are_refused_on_every_kind() {
    for (file, key, value) in [
        ("mos_length_off_nm.toml", "mos_array.length", "0.5001"),
        ("mos_finger_off_nm.toml", "mos_array.finger_width", "1.0001"),
        ("mirror_finger_off_nm.toml", "mirror.finger_width", "1.0001"),
        ("pair_length_off_nm.toml", "pair.length", "0.5001"),
        (
            "resistors_width_off_nm.toml",
            "resistors.segment_width",
            "0.5001",
        ),
        ("cap_width_off_nm.toml", "capacitors.unit_width", "4.0001"),
        ("ring_interior_off_nm.toml", "ring.inner_width", "5.5001"),
        ("ring_tiny_interior.toml", "ring.inner_width", "0.0001"),
    ] {
        let detail = format!("{} um is not a whole number of nanometres", value);
        let stderr = refuse_design(file, key, Some(&detail));
        assert!(stderr.contains("kit rule grid"), "{}", stderr);
    }
}

#[test]
fn ring_interior_below_one_placement_step_is_refused() {
    refuse_design(
        "ring_interior_below_step.toml",
        "ring.inner_width",
        Some("250 nm is less than one step of the 500 nm placement grid"),
    );
}

/// Largest coordinate of any boundary or text in a GDS file, in database units
fn largest_coordinate(gds: &Path) -> i64 {
    let library = gds21::GdsLibrary::load(gds).unwrap();
    let mut largest = 0i64;
    for structure in &library.structs {
        for element in &structure.elems {
            let points = match element {
                gds21::GdsElement::GdsBoundary(boundary) => boundary.xy.clone(),
                gds21::GdsElement::GdsTextElem(text) => vec![text.xy.clone()],
                _ => Vec::new(),
            };
            for point in points {
                largest = largest
                    .max((point.x as i64).abs())
                    .max((point.y as i64).abs());
            }
        }
    }
    largest
}

#[test]
fn outline_at_the_bound_builds_and_past_it_is_refused() {
    refuse_design(
        "ring_wrapping_interior.toml",
        "ring.inner_width",
        Some("2.2e6 um is beyond the bound of 1000 um"),
    );
    refuse_design(
        "ring_past_outline_bound.toml",
        "ring.inner_width, ring.width",
        Some("1000.5 um wide, beyond the bound of 1000 um"),
    );
    let (_scratch, out) = build_case("ring_at_outline_bound.toml");
    let lef = fs::read_to_string(out.join("ring_at_outline_bound.lef")).unwrap();
    assert!(lef.contains("SIZE 1000.000 BY 1000.000"), "{}", lef);
    let largest = largest_coordinate(&out.join("ring_at_outline_bound.gds"));
    eprintln!("  largest GDS coordinate {} nm", largest);
    assert_eq!(largest, 1_000_000);
    build_case("ring_band_at_bound.toml");
}

#[test]
fn the_key_that_breaks_a_rule_is_named() {
    let stderr = refuse_design("mirror_wide_strap.toml", "mirror.strap_width", Some("LU.b"));
    assert!(!names(&stderr, "mirror.finger_width"), "{}", stderr);
    let stderr = refuse_design(
        "mos_huge_strap.toml",
        "mos_array.strap_width",
        Some("1e6 um is beyond the bound of 1000 um"),
    );
    assert!(!names(&stderr, "mos_array.finger_width"), "{}", stderr);
    refuse_rule("cap_tall_unit.toml", "capacitors.unit_height", "MIM.g");
    refuse_rule("cap_wide_unit.toml", "capacitors.unit_width", "MIM.g");
    let stderr = refuse_design(
        "cap_huge_square.toml",
        "capacitors.unit_width",
        Some("1e9 um is beyond the bound"),
    );
    assert!(!stderr.contains("um2"), "{}", stderr);
    let stderr = refuse_design(
        "ring_absurd_interior.toml",
        "ring.inner_width",
        Some("1e300 um is beyond the bound of 1000 um"),
    );
    assert!(!stderr.contains("-9223372036854775"), "{}", stderr);
}

#[test]
fn a_folder_in_the_place_of_a_view_leaves_no_view() {
    eprintln!("write error: a folder named ring_sub_small.lef in the output folder");
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    fs::create_dir_all(out.join("ring_sub_small.lef")).unwrap();
    let design = repo_root().join("designs/primitives/ring_sub_small.toml");
    let output = build(&[&design], &out, Some(&pdk_root()), scratch.path());
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  stderr: {}", stderr.trim_end());
    assert_eq!(output.status.code(), Some(1), "stderr: {}", stderr);
    assert!(stderr.contains("ring_sub_small.lef"), "{}", stderr);
    assert_no_views(scratch.path());
    assert!(out.join("ring_sub_small.lef").is_dir());
}

#[test]
fn version_is_printed() {
    let scratch = tempfile::tempdir().unwrap();
    let output = babka(&["--version"], Some(&pdk_root()), scratch.path());
    let stdout = String::from_utf8_lossy(&output.stdout);
    eprintln!("  stdout: {}", stdout.trim_end());
    assert_eq!(output.status.code(), Some(0));
    assert_eq!(
        stdout.trim_end(),
        format!("babka {}", env!("CARGO_PKG_VERSION"))
    );
}

#[test]
fn missing_design_file_is_named() {
    eprintln!("input error: a design file that does not exist");
    let stderr = refuse(Path::new("nosuch.toml"), Some(&pdk_root()));
    assert_eq!(stderr.trim_end(), "babka: nosuch.toml: no such design file");
}

#[test]
fn folder_in_the_place_of_a_design_file_is_named() {
    eprintln!("input error: a folder named sub.toml given as a design file");
    let stderr = refuse(&case("folder_entry/sub.toml"), Some(&pdk_root()));
    assert!(
        stderr.contains("folder_entry/sub.toml: is a folder, not a design file"),
        "{}",
        stderr
    );
}

#[test]
fn design_file_not_in_utf8_is_named() {
    eprintln!("input error: a design file holding a Latin-1 byte");
    let stderr = refuse(&case("not_utf8.toml"), Some(&pdk_root()));
    assert!(
        stderr.contains("not_utf8.toml: not UTF-8 text (byte 0xe9 on line 3)"),
        "{}",
        stderr
    );
}

/// Cells in the order babka reports writing their GDS
fn written_cells(stdout: &str) -> Vec<String> {
    stdout
        .lines()
        .filter_map(|line| line.strip_prefix("babka: wrote "))
        .filter_map(|path| path.strip_suffix(".gds"))
        .map(|path| {
            Path::new(path)
                .file_name()
                .unwrap()
                .to_string_lossy()
                .into_owned()
        })
        .collect()
}

/// Names of the files in a folder, sorted
fn files_in(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

#[test]
fn files_and_a_folder_build_together() {
    eprintln!("build of a folder and two design files in one run");
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    let (folder, small, limits) = (case("two_designs"), good_design(), case("at_limits.toml"));
    let output = build(
        &[&folder, &small, &limits],
        &out,
        Some(&pdk_root()),
        scratch.path(),
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  stdout: {}", stdout.trim_end());
    assert_eq!(output.status.code(), Some(0), "stderr: {}", stderr);

    // Check the order of the folder's files and the command line
    let cells = [
        "two_designs_pmos",
        "two_designs_nmos",
        "nmos_array_small",
        "nmos_at_limits",
    ];
    assert_eq!(written_cells(&stdout), cells);

    // Check that nothing below the folder or beside its designs was read
    let mut expected: Vec<String> = cells
        .iter()
        .flat_map(|cell| ["gds", "lef", "spice"].map(|ext| format!("{}.{}", cell, ext)))
        .collect();
    expected.sort();
    assert_eq!(files_in(&out), expected);
}

#[test]
fn every_primitive_builds_from_its_folder() {
    eprintln!("build of designs/primitives in one run");
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    let folder = repo_root().join("designs/primitives");
    let output = build(&[&folder], &out, Some(&pdk_root()), scratch.path());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(0), "stderr: {}", stderr);
    let mut cells: Vec<String> = files_in(&folder)
        .iter()
        .filter_map(|name| name.strip_suffix(".toml").map(str::to_string))
        .collect();
    cells.sort();
    let mut expected: Vec<String> = cells
        .iter()
        .flat_map(|cell| ["gds", "lef", "spice"].map(|ext| format!("{}.{}", cell, ext)))
        .collect();
    expected.sort();
    assert_eq!(files_in(&out), expected);
    eprintln!("  {} cells, {} views", cells.len(), expected.len());
}

#[test]
fn one_bad_design_among_several_writes_nothing() {
    let (small, folder, bad) = (good_design(), case("two_designs"), case("split_drain.toml"));
    for designs in [[&small, &folder, &bad], [&bad, &small, &folder]] {
        eprintln!(
            "design error among several, split_drain.toml at {:?}",
            designs
        );
        let designs: Vec<&Path> = designs.iter().map(|path| path.as_path()).collect();
        let stderr = refuse_all(&designs, Some(&pdk_root()));
        assert!(stderr.contains("split_drain.toml"), "{}", stderr);
        assert!(names(&stderr, "mos_array.pattern"), "{}", stderr);
    }

    eprintln!("missing design file after a good one");
    let stderr = refuse_all(&[&small, Path::new("nosuch.toml")], Some(&pdk_root()));
    assert_eq!(stderr.trim_end(), "babka: nosuch.toml: no such design file");

    eprintln!("missing folder after a good design");
    let stderr = refuse_all(&[&small, Path::new("nosuch")], Some(&pdk_root()));
    assert_eq!(
        stderr.trim_end(),
        "babka: nosuch: no such design file or folder"
    );

    eprintln!("unknown kit in the second of two designs");
    let stderr = refuse_all(&[&small, &case("wrong_kit.toml")], Some(&pdk_root()));
    assert!(stderr.contains("wrong_kit.toml"), "{}", stderr);
    assert!(stderr.contains("nokit"), "{}", stderr);
}

#[test]
fn folder_without_designs_is_refused() {
    let (small, empty) = (good_design(), case("no_designs"));
    for designs in [
        vec![empty.as_path()],
        vec![small.as_path(), empty.as_path()],
    ] {
        eprintln!("folder without designs, in {:?}", designs);
        let stderr = refuse_all(&designs, Some(&pdk_root()));
        assert!(
            stderr.contains("no_designs: holds no design file (*.toml)"),
            "{}",
            stderr
        );
    }
}

#[test]
fn folder_among_the_designs_of_a_folder_is_refused() {
    eprintln!("folder sub.toml among the designs of folder_entry");
    let stderr = refuse(&case("folder_entry"), Some(&pdk_root()));
    assert!(
        stderr.contains("folder_entry/sub.toml: is a folder, not a design file"),
        "{}",
        stderr
    );
}

#[test]
fn two_designs_of_one_cell_are_refused() {
    let (first, second) = (case("same_cell_a.toml"), case("same_cell_b.toml"));
    for (one, other) in [(&first, &second), (&second, &first)] {
        eprintln!("cell same_cell in two designs, {} first", one.display());
        let stderr = refuse_all(&[one, other], Some(&pdk_root()));
        assert!(
            stderr.contains(&format!(
                "{}: cell 'same_cell' is already drawn by {}",
                other.display(),
                one.display()
            )),
            "{}",
            stderr
        );
    }
}

#[test]
fn write_error_among_several_leaves_no_view() {
    eprintln!("write error: a folder named two_designs_nmos.lef, the last design's LEF");
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    fs::create_dir_all(out.join("two_designs_nmos.lef")).unwrap();
    let (small, folder) = (good_design(), case("two_designs"));
    let output = build(&[&small, &folder], &out, Some(&pdk_root()), scratch.path());
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  stderr: {}", stderr.trim_end());
    assert_eq!(output.status.code(), Some(1), "stderr: {}", stderr);
    assert!(stderr.contains("two_designs_nmos.lef"), "{}", stderr);
    assert_no_views(scratch.path());
    assert!(out.join("two_designs_nmos.lef").is_dir());
}

#[test]
fn argument_that_is_not_utf8_is_refused() {
    use std::os::unix::ffi::OsStrExt;
    let scratch = tempfile::tempdir().unwrap();
    let name = OsStr::from_bytes(b"caf\xe9.toml");
    let output = babka(
        &[
            OsStr::new("build"),
            name,
            OsStr::new("--out"),
            OsStr::new("out"),
        ],
        Some(&pdk_root()),
        scratch.path(),
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  stderr: {}", stderr.trim_end());
    assert_eq!(output.status.code(), Some(2), "stderr: {}", stderr);
    assert!(
        stderr.contains("argument 2 is not UTF-8 text"),
        "{}",
        stderr
    );
    assert!(!stderr.contains("panicked"), "{}", stderr);
}
