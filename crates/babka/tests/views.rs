//! Views of the primitive designs

mod common;

use common::{pdk_root, repo_root};

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use babka::tech::{Tech, KIT_IHP};
use gds21::{GdsElement, GdsLibrary};
use lef21::{LefDecimal, LefLibrary};
use tempfile::TempDir;

const MFG_GRID: i64 = 5;
const PLACE_GRID: i64 = 500;

// GDS layer and datatype pairs of the IHP SG13G2 layer map
const ACTIV: (i16, i16) = (1, 0);
const GATPOLY: (i16, i16) = (5, 0);
const CONT: (i16, i16) = (6, 0);
const VIA1: (i16, i16) = (19, 0);
const VIA2: (i16, i16) = (29, 0);
const VIA4: (i16, i16) = (66, 0);
const TOPVIA1: (i16, i16) = (125, 0);
const TOPVIA2: (i16, i16) = (133, 0);
const OUTLINE: (i16, i16) = (189, 4);
const METALS: [(&str, i16); 7] = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
];
const DRAWING: i16 = 0;
const PIN: i16 = 2;
const LABEL: i16 = 25;

/// Primitive kinds and the designs each must have
const REQUIRED: [(&str, &[&str]); 6] = [
    (
        "mos_array",
        &[
            "nmos_array_small",
            "nmos_array_medium",
            "nmos_array_large",
            "pmos_array_small",
            "pmos_array_medium",
            "pmos_array_large",
        ],
    ),
    ("mirror", &["mirror_small", "mirror_medium", "mirror_large"]),
    (
        "pair",
        &[
            "pair_joined_small",
            "pair_joined_medium",
            "pair_joined_large",
            "pair_separate_small",
            "pair_separate_medium",
            "pair_separate_large",
        ],
    ),
    (
        "ring",
        &[
            "ring_sub_small",
            "ring_sub_medium",
            "ring_sub_large",
            "ring_nwell_small",
            "ring_nwell_medium",
            "ring_nwell_large",
        ],
    ),
    (
        "resistors",
        &["resistors_small", "resistors_medium", "resistors_large"],
    ),
    (
        "capacitors",
        &["capacitors_small", "capacitors_medium", "capacitors_large"],
    ),
];

/// Rectangle in nanometres
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Rect {
    x0: i64,
    y0: i64,
    x1: i64,
    y1: i64,
}

impl Rect {
    fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    fn holds(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }
}

/// A design file with its primitive's table
struct Design {
    path: PathBuf,
    cell: String,
    primitive: String,
    params: toml::Table,
}

impl Design {
    fn array_param(&self, key: &str) -> &toml::Value {
        assert_eq!(
            self.primitive, "mos_array",
            "{}: not a MOS array",
            self.cell
        );
        &self.params[key]
    }

    fn pattern(&self) -> String {
        self.array_param("pattern").as_str().unwrap().to_string()
    }

    fn dummies(&self) -> usize {
        self.array_param("dummies").as_integer().unwrap() as usize
    }

    fn length(&self) -> i64 {
        (self.array_param("length").as_float().unwrap() * 1000.0).round() as i64
    }

    /// Metal a port's pin is drawn on
    fn port_metal(&self, port: &str) -> &'static str {
        let joined = self.params.get("sources").and_then(toml::Value::as_str) == Some("joined");
        if self.primitive == "capacitors" {
            return if port.starts_with("bottom") {
                "Metal5"
            } else {
                "TopMetal1"
            };
        }
        match port {
            "b" | "vss" | "vdd" | "sub" => "Metal1",
            "s" if self.primitive == "pair" && joined => "Metal3",
            _ => "Metal2",
        }
    }
}

/// Views of one design, written into their own temporary folder
struct Built {
    design: Design,
    _folder: TempDir,
    gds: GdsLibrary,
    spice: String,
    lef: PathBuf,
}

impl Built {
    fn boxes(&self, layer: (i16, i16)) -> Vec<Rect> {
        self.gds.structs[0]
            .elems
            .iter()
            .filter_map(|elem| match elem {
                GdsElement::GdsBoundary(shape) if (shape.layer, shape.datatype) == layer => {
                    let xs = shape.xy.iter().map(|point| point.x as i64);
                    let ys = shape.xy.iter().map(|point| point.y as i64);
                    Some(Rect {
                        x0: xs.clone().min().unwrap(),
                        y0: ys.clone().min().unwrap(),
                        x1: xs.max().unwrap(),
                        y1: ys.max().unwrap(),
                    })
                }
                _ => None,
            })
            .collect()
    }

    fn outline(&self) -> Rect {
        let outlines = self.boxes(OUTLINE);
        assert_eq!(
            outlines.len(),
            1,
            "{}: expected one prBoundary shape",
            self.design.cell
        );
        outlines[0]
    }

    /// Ports of the .subckt line
    fn ports(&self) -> Vec<String> {
        let line = self
            .spice
            .lines()
            .find(|line| line.to_ascii_lowercase().starts_with(".subckt"))
            .unwrap_or_else(|| panic!("{}: netlist has no .subckt line", self.design.cell));
        let mut words = line.split_whitespace().skip(1);
        assert_eq!(words.next(), Some(self.design.cell.as_str()));
        words.map(str::to_string).collect()
    }
}

/// Rule value in nanometres, read straight from the kit's rule JSON
fn rule_nm(name: &str) -> i64 {
    let path = pdk_root()
        .join(KIT_IHP)
        .join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    let text = fs::read_to_string(&path).expect("rule JSON is readable");
    let json: serde_json::Value = serde_json::from_str(&text).expect("rule JSON parses");
    let value = json["drc_rules"][name]
        .as_f64()
        .unwrap_or_else(|| panic!("rule {} is not in {}", name, path.display()));
    (value * 1000.0).round() as i64
}

fn load_design(path: &Path) -> Design {
    let text = fs::read_to_string(path).unwrap();
    let table: toml::Table = text.parse().unwrap();
    let primitive = table["primitive"].as_str().unwrap().to_string();
    let params = table[&primitive]
        .as_table()
        .unwrap_or_else(|| panic!("{}: no [{}] table", path.display(), primitive))
        .clone();
    Design {
        path: path.to_path_buf(),
        cell: table["cell"].as_str().unwrap().to_string(),
        primitive,
        params,
    }
}

/// Every design under designs/primitives, of every primitive kind
fn designs() -> Vec<Design> {
    let folder = repo_root().join("designs/primitives");
    let mut paths: Vec<PathBuf> = fs::read_dir(&folder)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
        .collect();
    paths.sort();
    let designs: Vec<Design> = paths.iter().map(|path| load_design(path)).collect();

    // Check each kind is known and holds its required designs
    for design in &designs {
        assert!(
            REQUIRED.iter().any(|(kind, _)| *kind == design.primitive),
            "{}: unknown primitive {}",
            design.path.display(),
            design.primitive
        );
    }
    for (kind, cells) in REQUIRED {
        for cell in cells {
            assert!(
                designs
                    .iter()
                    .any(|design| design.cell == *cell && design.primitive == kind),
                "{} design {} is missing from {}",
                kind,
                cell,
                folder.display()
            );
        }
    }
    designs
}

/// The MOS array designs only
fn mos_arrays() -> Vec<Design> {
    designs()
        .into_iter()
        .filter(|design| design.primitive == "mos_array")
        .collect()
}

/// Run babka on a design and read back the three views
fn build(design: Design) -> Built {
    eprintln!("building {}", design.cell);
    let folder = tempfile::tempdir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_babka"))
        .arg("build")
        .arg(&design.path)
        .arg("--out")
        .arg(folder.path())
        .env("PDK_ROOT", pdk_root())
        .output()
        .expect("babka runs");
    assert!(
        output.status.success(),
        "{} failed: {}",
        design.cell,
        String::from_utf8_lossy(&output.stderr)
    );

    // Check the folder holds the three views and nothing else
    let written: BTreeSet<String> = fs::read_dir(folder.path())
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    let expected: BTreeSet<String> = ["gds", "spice", "lef"]
        .iter()
        .map(|ext| format!("{}.{}", design.cell, ext))
        .collect();
    assert_eq!(
        written, expected,
        "{}: files in the output folder",
        design.cell
    );

    // Read the GDS and the netlist back
    let base = folder.path().join(&design.cell);
    let gds = GdsLibrary::load(base.with_extension("gds"))
        .unwrap_or_else(|err| panic!("{}: GDS does not read back: {:?}", design.cell, err));
    let spice = fs::read_to_string(base.with_extension("spice")).unwrap();
    let lef = base.with_extension("lef");
    Built {
        design,
        _folder: folder,
        gds,
        spice,
        lef,
    }
}

/// Every design built once for all the tests of this file, since the largest
/// cells take seconds each to build and read back
fn every_design_built() -> &'static [Built] {
    static BUILT: OnceLock<Vec<Built>> = OnceLock::new();
    BUILT.get_or_init(|| designs().into_iter().map(build).collect())
}

fn small_nmos() -> Built {
    let design = mos_arrays()
        .into_iter()
        .find(|design| design.cell == "nmos_array_small")
        .expect("nmos_array_small is among the designs");
    build(design)
}

/// Gates crossing each diffusion island, islands ordered left to right
fn gates_by_island(built: &Built) -> Vec<(Rect, Vec<Rect>)> {
    let gates = built.boxes(GATPOLY);
    let mut islands: Vec<(Rect, Vec<Rect>)> = built
        .boxes(ACTIV)
        .into_iter()
        .map(|island| {
            let mut crossing: Vec<Rect> = gates
                .iter()
                .copied()
                .filter(|gate| gate.overlaps(&island))
                .collect();
            crossing.sort_by_key(|gate| gate.x0);
            (island, crossing)
        })
        .filter(|(_, crossing)| !crossing.is_empty())
        .collect();
    islands.sort_by_key(|(island, _)| island.x0);
    islands
}

#[test]
fn designs_build_into_one_cell_each() {
    for built in every_design_built() {
        let names: Vec<&str> = built
            .gds
            .structs
            .iter()
            .map(|cell| cell.name.as_str())
            .collect();
        assert_eq!(names, vec![built.design.cell.as_str()], "GDS structures");
        eprintln!(
            "  {} ({}) holds one structure",
            built.design.cell, built.design.primitive
        );
    }
}

#[test]
fn every_port_is_labelled_inside_its_pin() {
    for built in every_design_built() {
        let ports = built.ports();
        assert!(
            !ports.is_empty(),
            "{}: subcircuit has no ports",
            built.design.cell
        );
        for port in &ports {
            let name = built.design.port_metal(port);
            let (_, metal) = METALS.iter().find(|(metal, _)| *metal == name).unwrap();
            let labelled = built.gds.structs[0].elems.iter().any(|elem| {
                let GdsElement::GdsTextElem(text) = elem else {
                    return false;
                };
                if text.string != *port || (text.layer, text.texttype) != (*metal, LABEL) {
                    return false;
                }
                built
                    .boxes((*metal, PIN))
                    .iter()
                    .any(|pin| pin.holds(text.xy.x as i64, text.xy.y as i64))
            });
            assert!(
                labelled,
                "{}: port {} has no label inside a pin on {}",
                built.design.cell, port, name
            );
        }
        eprintln!(
            "  {}: {} ports labelled: {}",
            built.design.cell,
            ports.len(),
            ports.join(" ")
        );
    }
}

#[test]
fn lef_reads_back_with_the_outline_size() {
    for built in every_design_built() {
        let outline = built.outline();
        let lef = LefLibrary::open(&built.lef).unwrap_or_else(|err| {
            panic!("{}: LEF does not read back: {:?}", built.design.cell, err)
        });
        assert_eq!(lef.macros.len(), 1, "{}: LEF macros", built.design.cell);
        let abstract_view = &lef.macros[0];
        assert_eq!(abstract_view.name, built.design.cell);
        let size = (
            LefDecimal::new(outline.x1 - outline.x0, 3),
            LefDecimal::new(outline.y1 - outline.y0, 3),
        );
        assert_eq!(
            abstract_view.size,
            Some(size),
            "{}: LEF SIZE",
            built.design.cell
        );

        // Compare the LEF origin with the outline's lower left corner
        let origin = abstract_view
            .origin
            .as_ref()
            .map(|point| (point.x, point.y));
        let corner = (
            LefDecimal::new(outline.x0, 3),
            LefDecimal::new(outline.y0, 3),
        );
        assert_eq!(
            origin.unwrap_or((LefDecimal::ZERO, LefDecimal::ZERO)),
            corner
        );
        eprintln!("  {}: LEF size {} x {}", built.design.cell, size.0, size.1);
    }
}

#[test]
fn coordinates_sit_on_their_grids() {
    let tech = Tech::load_from(&pdk_root(), KIT_IHP).expect("kit loads");
    assert_eq!(tech.mfg_grid, MFG_GRID);
    assert_eq!(tech.place_grid, PLACE_GRID);
    for built in every_design_built() {
        let cell = built.design.cell.clone();
        assert_eq!(built.gds.units.db_unit(), 1e-9, "{}: database unit", cell);

        // Check the outline corners against the placement grid
        let outline = built.outline();
        for value in [outline.x0, outline.y0, outline.x1, outline.y1] {
            assert_eq!(
                value % PLACE_GRID,
                0,
                "{}: outline {:?} is off the placement grid",
                cell,
                outline
            );
        }

        // Check every point against the manufacturing grid
        let mut points = 0;
        for elem in &built.gds.structs[0].elems {
            let xy = match elem {
                GdsElement::GdsBoundary(shape) => shape.xy.clone(),
                GdsElement::GdsTextElem(text) => vec![text.xy.clone()],
                other => panic!("{}: unexpected element {:?}", cell, other),
            };
            for point in xy {
                points += 1;
                assert!(
                    point.x as i64 % MFG_GRID == 0 && point.y as i64 % MFG_GRID == 0,
                    "{}: point ({}, {}) is off the {} nm grid",
                    cell,
                    point.x,
                    point.y,
                    MFG_GRID
                );
            }
        }
        eprintln!("  {} points on grid, outline {:?}", points, outline);
    }
}

#[test]
fn vias_sit_inside_the_metals_they_join() {
    let metal = |name: &str| {
        let (_, layer) = METALS.iter().find(|(metal, _)| *metal == name).unwrap();
        (*layer, DRAWING)
    };
    for built in every_design_built() {
        let cell = built.design.cell.clone();
        let mut counts = Vec::new();
        for (via, name, below, above) in [
            (VIA1, "Via1", "Metal1", "Metal2"),
            (VIA2, "Via2", "Metal2", "Metal3"),
            (VIA4, "Via4", "Metal4", "Metal5"),
            (TOPVIA1, "TopVia1", "Metal5", "TopMetal1"),
            (TOPVIA2, "TopVia2", "TopMetal1", "TopMetal2"),
        ] {
            let (lower, upper) = (built.boxes(metal(below)), built.boxes(metal(above)));
            let vias = built.boxes(via);
            for cut in &vias {
                for (metal_name, shapes) in [(below, &lower), (above, &upper)] {
                    assert!(
                        shapes.iter().any(|shape| shape.contains(cut)),
                        "{}: {} {:?} is not inside one {} shape",
                        cell,
                        name,
                        cut,
                        metal_name
                    );
                }
            }
            counts.push(format!("{} {}", vias.len(), name));
        }
        if ["mirror", "pair"].contains(&built.design.primitive.as_str()) {
            assert!(!built.boxes(VIA2).is_empty(), "{}: no Via2", cell);
        }
        eprintln!("  {}: {} inside their metals", cell, counts.join(", "));
    }
}

#[test]
fn place_grid_matches_hand_calculation() {
    // Add the Metal2 spacing to the via landing with its end caps
    let landing = rule_nm("V1_a") + 2 * rule_nm("Vn_c1");
    let pitch = landing + rule_nm("Mn_b");
    assert_eq!((landing, pitch), (290, 500));

    let tech = Tech::load_from(&pdk_root(), KIT_IHP).expect("kit loads");
    eprintln!(
        "placement grid {} nm, hand calculation {} nm",
        tech.place_grid, pitch
    );
    assert_eq!(tech.place_grid, pitch);
}

#[test]
fn small_nmos_gates_follow_contact_rules() {
    let built = small_nmos();
    let length = built.design.length();
    let pitch = length + 2 * rule_nm("Cnt_f") + rule_nm("Cnt_a");
    assert_eq!(pitch, 510);

    // Check gate width and pitch on every island
    let islands = gates_by_island(&built);
    let mut steps = 0;
    for (island, gates) in &islands {
        for gate in gates {
            assert_eq!(gate.x1 - gate.x0, length, "gate {:?} width", gate);
        }
        for pair in gates.windows(2) {
            steps += 1;
            assert_eq!(
                pair[1].x0 - pair[0].x0,
                pitch,
                "gate pitch on island {:?}",
                island
            );
        }
    }
    assert!(steps > 0, "no island holds two gates");

    // Check gate extension past the diffusion
    let endcap = rule_nm("Gat_c");
    for (island, gates) in &islands {
        for gate in gates {
            assert!(
                island.y0 - gate.y0 >= endcap,
                "gate {:?} ends short below {:?}",
                gate,
                island
            );
            assert!(
                gate.y1 - island.y1 >= endcap,
                "gate {:?} ends short above {:?}",
                gate,
                island
            );
        }
    }

    // Check the diffusion enclosure of every contact on diffusion
    let enclosure = rule_nm("Cnt_c");
    let diffusion = built.boxes(ACTIV);
    let mut contacts = 0;
    for contact in built.boxes(CONT) {
        for island in diffusion.iter().filter(|island| island.overlaps(&contact)) {
            contacts += 1;
            let margin = (contact.x0 - island.x0)
                .min(contact.y0 - island.y0)
                .min(island.x1 - contact.x1)
                .min(island.y1 - contact.y1);
            assert!(
                margin >= enclosure,
                "contact {:?} is enclosed by {} nm of {:?}, Cnt.c needs {} nm",
                contact,
                margin,
                island,
                enclosure
            );
        }
    }
    eprintln!(
        "  {} gate steps of {} nm, {} contacts on diffusion",
        steps, pitch, contacts
    );
}

#[test]
fn dummies_stand_apart_and_stay_out_of_netlist() {
    let designs = mos_arrays();
    assert!(
        designs.iter().any(|design| design.dummies() == 2),
        "no array has two dummies"
    );
    for design in designs {
        let built = build(design);
        let cell = &built.design.cell;
        let pattern = built.design.pattern();
        let dummies = built.design.dummies();

        // Count the fingers of each device in the netlist
        let mut listed: BTreeMap<char, usize> = BTreeMap::new();
        for line in built
            .spice
            .lines()
            .filter(|line| line.starts_with(['X', 'x', 'M', 'm']))
        {
            let name = line.split_whitespace().next().unwrap();
            let letter = name.chars().last().unwrap();
            let fingers: usize = line
                .split_whitespace()
                .find_map(|word| word.strip_prefix("ng="))
                .unwrap_or_else(|| panic!("{}: device line without ng: {}", cell, line))
                .parse()
                .unwrap();
            assert!(
                listed.insert(letter, fingers).is_none(),
                "{}: {} listed twice",
                cell,
                name
            );
        }
        let mut expected: BTreeMap<char, usize> = BTreeMap::new();
        for letter in pattern.chars() {
            *expected.entry(letter).or_default() += 1;
        }
        assert_eq!(listed, expected, "{}: devices in the netlist", cell);

        // Count the gates over diffusion and where they stand
        let islands = gates_by_island(&built);
        let counts: Vec<usize> = islands.iter().map(|(_, gates)| gates.len()).collect();
        let total: usize = counts.iter().sum();
        assert_eq!(
            total,
            pattern.len() + 2 * dummies,
            "{}: gates over diffusion {:?}",
            cell,
            counts
        );
        if dummies > 0 {
            assert!(
                counts.len() >= 3,
                "{}: dummies share diffusion with devices {:?}",
                cell,
                counts
            );
            assert_eq!(counts[0], dummies, "{}: left dummies {:?}", cell, counts);
            assert_eq!(
                counts[counts.len() - 1],
                dummies,
                "{}: right dummies {:?}",
                cell,
                counts
            );
        }
        for pair in islands.windows(2) {
            assert!(
                pair[0].0.x1 < pair[1].0.x0,
                "{}: islands {:?} and {:?} touch",
                cell,
                pair[0].0,
                pair[1].0
            );
        }
        eprintln!("  {} dummies, gates per island {:?}", dummies, counts);
    }
}
