//! Refused designs, kits and command lines

mod common;

use common::{pdk_root, repo_root};

use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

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
    let mut command = Command::new(env!("CARGO_BIN_EXE_babka"));
    command.args(args).current_dir(scratch);
    match pdk {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().expect("babka runs")
}

/// Build a design into a scratch folder and check that it is refused cleanly
fn refuse(design: &Path, pdk: Option<&Path>) -> String {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    let output = babka(
        &[
            OsStr::new("build"),
            design.as_os_str(),
            OsStr::new("--out"),
            out.as_os_str(),
        ],
        pdk,
        scratch.path(),
    );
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
    eprintln!("design at its rule limits: at_limits.toml");
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("out");
    let design = case("at_limits.toml");
    let output = babka(
        &[
            OsStr::new("build"),
            design.as_os_str(),
            OsStr::new("--out"),
            out.as_os_str(),
        ],
        Some(&pdk_root()),
        scratch.path(),
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(0), "stderr: {}", stderr);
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
