//! Mirror and pair layouts

mod common;

use common::{pdk_root, repo_root};

use std::fs;

use babka::design::Design;
use babka::geom::{Cell, Pin, Rect};
use babka::tech::Tech;

/// Rounding allowed between shapes that should coincide, in nanometres
const SLACK: i64 = 10;

/// Layers a pair must keep under its 180-degree turn
const TURNED_LAYERS: [&str; 7] = [
    "Activ.drawing",
    "Cont.drawing",
    "Metal1.drawing",
    "Via1.drawing",
    "Metal2.drawing",
    "Via2.drawing",
    "Metal3.drawing",
];

const MIRRORS: [&str; 3] = ["mirror_small", "mirror_medium", "mirror_large"];

const PAIRS: [&str; 6] = [
    "pair_joined_small",
    "pair_joined_medium",
    "pair_joined_large",
    "pair_separate_small",
    "pair_separate_medium",
    "pair_separate_large",
];

const LARGE_PAIRS: [&str; 2] = ["pair_joined_large", "pair_separate_large"];

/// Rule corners of both generators, with straps as narrow as a Via2 allows
/// and at the top of every range
const RULE_CORNERS: [&str; 6] = [
    "mirror_minimum",
    "pair_minimum",
    "pair_pmos",
    "mirror_maximum",
    "pair_maximum",
    "pair_joined_maximum",
];

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

fn near(first: &Rect, second: &Rect) -> bool {
    (first.x0 - second.x0).abs() <= SLACK
        && (first.y0 - second.y0).abs() <= SLACK
        && (first.x1 - second.x1).abs() <= SLACK
        && (first.y1 - second.y1).abs() <= SLACK
}

/// Turn a rectangle by 180 degrees about a centre given as twice its coordinates
fn turn(rect: &Rect, (double_x, double_y): (i64, i64)) -> Rect {
    Rect::new(
        double_x - rect.x1,
        double_y - rect.y1,
        double_x - rect.x0,
        double_y - rect.y0,
    )
}

/// Centre of a rectangle, doubled to stay on whole nanometres
fn double_centre(rect: &Rect) -> (i64, i64) {
    (rect.x0 + rect.x1, rect.y0 + rect.y1)
}

fn bounding_box(rects: &[Rect]) -> Rect {
    rects
        .iter()
        .copied()
        .reduce(|acc, rect| acc.union(&rect))
        .expect("at least one rectangle")
}

/// Net of the other device of a pair: da and db trade places, s and b stay
fn swap_side(net: &str) -> String {
    match net.strip_suffix('a').or_else(|| net.strip_suffix('b')) {
        Some(stem) if !stem.is_empty() => {
            format!("{}{}", stem, if net.ends_with('a') { 'b' } else { 'a' })
        }
        _ => net.to_string(),
    }
}

/// One transistor line of the netlist
struct Device {
    name: String,
    nets: Vec<String>,
    fingers: i64,
}

/// A design drawn through the library, with its primitive's table as written
struct Drawn {
    name: String,
    params: toml::Table,
    cell: Cell,
}

impl Drawn {
    fn number(&self, key: &str) -> i64 {
        self.params[key]
            .as_integer()
            .unwrap_or_else(|| panic!("{}: {} is not a whole number", self.name, key))
    }

    fn text(&self, key: &str) -> &str {
        self.params[key].as_str().unwrap()
    }

    fn shapes(&self, layer: &str) -> Vec<Rect> {
        self.cell.on_layer(layer).copied().collect()
    }

    fn pin(&self, name: &str) -> &Pin {
        let pins: Vec<&Pin> = self
            .cell
            .pins
            .iter()
            .filter(|pin| pin.name == name)
            .collect();
        assert_eq!(pins.len(), 1, "{}: pin shapes of {}", self.name, name);
        pins[0]
    }

    /// Gate stripes that cross diffusion, left to right
    fn gates(&self) -> Vec<Rect> {
        let diffusion = self.shapes("Activ.drawing");
        let mut gates: Vec<Rect> = self
            .shapes("GatPoly.drawing")
            .into_iter()
            .filter(|gate| {
                diffusion
                    .iter()
                    .any(|island| gate.intersection(island).is_some())
            })
            .collect();
        gates.sort_by_key(|gate| gate.x0);
        gates
    }

    /// Diffusion that gates cross, without the body tie
    fn finger_diffusion(&self) -> Vec<Rect> {
        let gates = self.gates();
        self.shapes("Activ.drawing")
            .into_iter()
            .filter(|island| gates.iter().any(|gate| gate.intersection(island).is_some()))
            .collect()
    }

    /// The single Metal2 shape holding a Metal2 pin
    fn pin_track(&self, name: &str) -> Rect {
        let pin = self.pin(name);
        assert_eq!(pin.metal, "Metal2", "{}: metal of pin {}", self.name, name);
        let tracks: Vec<Rect> = self
            .shapes("Metal2.drawing")
            .into_iter()
            .filter(|track| contains(track, &pin.rect))
            .collect();
        assert_eq!(
            tracks.len(),
            1,
            "{}: Metal2 tracks under pin {}",
            self.name,
            name
        );
        tracks[0]
    }

    fn devices(&self) -> Vec<Device> {
        self.cell
            .netlist
            .lines()
            .filter(|line| line.starts_with(['X', 'x', 'M', 'm']))
            .map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                assert!(
                    words.len() >= 6,
                    "{}: short device line {}",
                    self.name,
                    line
                );
                let fingers = words
                    .iter()
                    .find_map(|word| word.strip_prefix("ng="))
                    .unwrap_or_else(|| panic!("{}: device line without ng: {}", self.name, line))
                    .parse()
                    .unwrap();
                Device {
                    name: words[0].to_string(),
                    nets: words[1..5].iter().map(|net| net.to_string()).collect(),
                    fingers,
                }
            })
            .collect()
    }

    fn device(&self, name: &str) -> Device {
        let mut devices: Vec<Device> = self
            .devices()
            .into_iter()
            .filter(|device| device.name == name)
            .collect();
        assert_eq!(
            devices.len(),
            1,
            "{}: lines of {}:\n{}",
            self.name,
            name,
            self.cell.netlist
        );
        devices.remove(0)
    }
}

/// Load and draw a design of designs/primitives through the library
fn draw(name: &str) -> Drawn {
    eprintln!("drawing {}", name);
    let path = repo_root()
        .join("designs/primitives")
        .join(format!("{}.toml", name));
    let design = Design::load(&path).unwrap_or_else(|err| panic!("{}: {}", name, err));
    let tech = Tech::load_from(&pdk_root(), &design.kit).expect("kit loads");
    let cell = design
        .layout(&tech)
        .unwrap_or_else(|err| panic!("{}: {}", name, err));
    assert_eq!(cell.name, name);

    // Read the parameters straight from the file
    let table: toml::Table = fs::read_to_string(&path).unwrap().parse().unwrap();
    let primitive = table["primitive"].as_str().unwrap();
    let params = table[primitive].as_table().unwrap().clone();
    Drawn {
        name: name.to_string(),
        params,
        cell,
    }
}

/// Metal2 tracks a Metal3 shape lands on through Via2
fn landings(drawn: &Drawn, strap: &Rect) -> Vec<Rect> {
    let vias = drawn.shapes("Via2.drawing");
    drawn
        .shapes("Metal2.drawing")
        .into_iter()
        .filter(|track| {
            track
                .intersection(strap)
                .is_some_and(|crossing| vias.iter().any(|via| contains(&crossing, via)))
        })
        .collect()
}

/// Gates with one of the vias centred over them
fn gates_under(gates: Vec<Rect>, vias: &[Rect]) -> Vec<Rect> {
    gates
        .into_iter()
        .filter(|gate| {
            vias.iter()
                .any(|via| (via.x0 + via.x1 - gate.x0 - gate.x1).abs() <= 2 * SLACK)
        })
        .collect()
}

/// Gates with a Via1 over them, which leaves the dummies out
fn device_gates(drawn: &Drawn) -> Vec<Rect> {
    gates_under(drawn.gates(), &drawn.shapes("Via1.drawing"))
}

/// The Metal2 gate track above the fingers
fn gate_track(mirror: &Drawn) -> Rect {
    let top = bounding_box(&mirror.finger_diffusion()).y1;
    let tracks: Vec<Rect> = mirror
        .shapes("Metal2.drawing")
        .into_iter()
        .filter(|track| track.y0 > top)
        .collect();
    assert_eq!(
        tracks.len(),
        1,
        "{}: Metal2 tracks above the row",
        mirror.name
    );
    tracks[0]
}

/// Gates with a Via1 on the gate track over them
fn joined_gates(mirror: &Drawn) -> Vec<Rect> {
    let track = gate_track(mirror);
    let vias: Vec<Rect> = mirror
        .shapes("Via1.drawing")
        .into_iter()
        .filter(|via| contains(&track, via))
        .collect();
    gates_under(mirror.gates(), &vias)
}

#[test]
fn mirror_has_one_diode_strap() {
    for name in MIRRORS {
        let mirror = draw(name);
        let straps = mirror.shapes("Metal3.drawing");
        assert_eq!(straps.len(), 1, "{}: Metal3 shapes {:?}", name, straps);
        let strap = straps[0];

        // Check the strap lands on the gate and reference drain tracks
        let gate = strap
            .intersection(&gate_track(&mirror))
            .unwrap_or_else(|| panic!("{}: strap {:?} misses the gate track", name, strap));
        let drain = strap
            .intersection(&mirror.pin_track("ref"))
            .unwrap_or_else(|| panic!("{}: strap {:?} misses the ref track", name, strap));

        // Check Via2 on both ends and nowhere else
        let vias = mirror.shapes("Via2.drawing");
        let on_gate = vias.iter().filter(|via| contains(&gate, via)).count();
        let on_drain = vias.iter().filter(|via| contains(&drain, via)).count();
        assert!(
            on_gate > 0,
            "{}: no Via2 where the strap crosses the gate track",
            name
        );
        assert!(
            on_drain > 0,
            "{}: no Via2 where the strap crosses the ref track",
            name
        );
        assert_eq!(
            on_gate + on_drain,
            vias.len(),
            "{}: Via2 off the strap ends",
            name
        );

        // Check the strap stands beyond the last device gate
        let last = joined_gates(&mirror)
            .iter()
            .map(|gate| gate.x1)
            .max()
            .unwrap();
        assert!(
            strap.x0 > last,
            "{}: strap {:?} is not right of the fingers",
            name,
            strap
        );
        eprintln!(
            "  strap {:?}, {} Via2 on the gate track, {} on the ref track",
            strap, on_gate, on_drain
        );
    }
}

#[test]
fn mirror_gate_track_joins_every_device_gate() {
    for name in MIRRORS {
        let mirror = draw(name);
        let (ratio, units, dummies) = (
            mirror.number("ratio"),
            mirror.number("ref_units"),
            mirror.number("dummies"),
        );
        let gates = mirror.gates();
        let joined = joined_gates(&mirror);
        assert_eq!(
            joined.len() as i64,
            2 * units * (1 + ratio),
            "{}: gates on the gate track",
            name
        );
        assert_eq!(
            (gates.len() - joined.len()) as i64,
            2 * dummies,
            "{}: gates left off the gate track",
            name
        );
        eprintln!(
            "  {} gates joined, {} dummies apart",
            joined.len(),
            gates.len() - joined.len()
        );
    }
}

#[test]
fn mirror_netlist_keeps_the_ratio() {
    for name in MIRRORS {
        let mirror = draw(name);
        let (ratio, units) = (mirror.number("ratio"), mirror.number("ref_units"));
        let devices = mirror.devices();
        assert_eq!(
            devices.len(),
            2,
            "{}: devices in\n{}",
            name,
            mirror.cell.netlist
        );
        let reference = mirror.device("XMREF");
        let output = mirror.device("XMOUT");
        assert_eq!(
            reference.nets,
            ["ref", "ref", "s", "b"],
            "{}: XMREF nets",
            name
        );
        assert_eq!(
            output.nets,
            ["out", "ref", "s", "b"],
            "{}: XMOUT nets",
            name
        );
        assert_eq!(reference.fingers, 2 * units, "{}: XMREF ng", name);
        assert_eq!(
            output.fingers,
            ratio * reference.fingers,
            "{}: XMOUT ng",
            name
        );
        eprintln!(
            "  ng {} to {}, ratio {}",
            reference.fingers, output.fingers, ratio
        );
    }
}

/// Gates within one finger pitch of a Via1 on a track, as a map of the row
fn served(drawn: &Drawn, gates: &[Rect], track: &Rect, pitch: i64) -> String {
    let vias: Vec<Rect> = drawn
        .shapes("Via1.drawing")
        .into_iter()
        .filter(|via| contains(track, via))
        .collect();
    gates
        .iter()
        .map(|gate| {
            let near = vias
                .iter()
                .any(|via| (via.x0 + via.x1 - gate.x0 - gate.x1).abs() < 2 * pitch);
            if near {
                '#'
            } else {
                '.'
            }
        })
        .collect()
}

/// Smallest step between gates sorted left to right; gates of two rows may share a step of 0
fn finger_pitch(gates: &[Rect]) -> i64 {
    gates
        .windows(2)
        .map(|pair| pair[1].x0 - pair[0].x0)
        .filter(|step| *step > 0)
        .min()
        .expect("two gates")
}

#[test]
fn mirror_drains_split_the_fingers() {
    for name in MIRRORS {
        let mirror = draw(name);
        let gates = joined_gates(&mirror);
        let pitch = finger_pitch(&gates);
        let reference = served(&mirror, &gates, &mirror.pin_track("ref"), pitch);
        let output = served(&mirror, &gates, &mirror.pin_track("out"), pitch);
        let source = served(&mirror, &gates, &mirror.pin_track("s"), pitch);
        assert_eq!(
            source,
            "#".repeat(gates.len()),
            "{}: fingers on the s track",
            name
        );
        for (index, (on_reference, on_output)) in reference.chars().zip(output.chars()).enumerate()
        {
            assert_ne!(
                on_reference, on_output,
                "{}: finger {} drains onto ref {} and out {}",
                name, index, reference, output
            );
        }
        eprintln!("  ref {} out {}", reference, output);
    }
}

#[test]
fn reference_centroid_sits_at_the_row_centre() {
    assert!(MIRRORS.contains(&"mirror_large"));
    for name in MIRRORS {
        let mirror = draw(name);
        let units = mirror.number("ref_units");
        let gates = joined_gates(&mirror);
        let pitch = finger_pitch(&gates);

        // Take the gates beside the ref track's columns
        let map = served(&mirror, &gates, &mirror.pin_track("ref"), pitch);
        let reference: Vec<&Rect> = gates
            .iter()
            .zip(map.chars())
            .filter(|(_, mark)| *mark == '#')
            .map(|(gate, _)| gate)
            .collect();
        assert_eq!(
            reference.len() as i64,
            2 * units,
            "{}: reference gates",
            name
        );

        // Compare twice the centroid with twice the centre of the row
        let sum: i64 = reference.iter().map(|gate| gate.x0 + gate.x1).sum();
        let centroid = sum as f64 / reference.len() as f64 / 2.0;
        let (double_x, _) = double_centre(&bounding_box(&mirror.finger_diffusion()));
        let centre = double_x as f64 / 2.0;
        assert!(
            (centroid - centre).abs() <= pitch as f64,
            "{}: reference centroid {} nm lies more than a pitch of {} nm from the row centre {} nm",
            name,
            centroid,
            pitch,
            centre
        );
        eprintln!(
            "  {} reference gates, centroid {:.1} nm from the centre, pitch {} nm",
            reference.len(),
            centroid - centre,
            pitch
        );
    }
}

#[test]
fn large_pairs_turn_onto_themselves() {
    for name in LARGE_PAIRS {
        let pair = draw(name);
        let centre = double_centre(&bounding_box(&pair.shapes("Activ.drawing")));

        // Turn every shape and look for its partner on the same layer
        let mut checked = 0;
        let mut misses = Vec::new();
        for layer in TURNED_LAYERS {
            let shapes = pair.shapes(layer);
            for shape in &shapes {
                let turned = turn(shape, centre);
                if !shapes.iter().any(|other| near(&turned, other)) {
                    misses.push(format!("{} {:?}", layer, shape));
                }
                checked += 1;
            }
        }
        assert!(
            misses.is_empty(),
            "{}: {} of {} shapes have no partner under the turn, first: {:?}",
            name,
            misses.len(),
            checked,
            &misses[..misses.len().min(8)]
        );

        // Match the pins of A with those of B
        for pin in &pair.cell.pins {
            let partner = pair.pin(&swap_side(&pin.name));
            assert_eq!(
                pin.metal, partner.metal,
                "{}: metal of {} and {}",
                name, pin.name, partner.name
            );
            assert!(
                near(&turn(&pin.rect, centre), &partner.rect),
                "{}: pin {} {:?} does not turn onto {} {:?}",
                name,
                pin.name,
                pin.rect,
                partner.name,
                partner.rect
            );
        }
        eprintln!(
            "  {} shapes and {} pins turn onto partners",
            checked,
            pair.cell.pins.len()
        );
    }
}

#[test]
fn pair_pins_sit_on_their_halves() {
    for name in PAIRS {
        let pair = draw(name);
        let (double_x, double_y) = double_centre(&bounding_box(&pair.shapes("Activ.drawing")));
        let joined = pair.text("sources") == "joined";
        let sources: &[&str] = if joined { &[] } else { &["sa", "sb"] };
        for net in ["da", "ga", "db", "gb"].iter().chain(sources) {
            let pin = pair.pin(net);
            if net.ends_with('a') {
                assert!(
                    2 * pin.rect.y1 <= double_y,
                    "{}: pin {} {:?} is not below the centre",
                    name,
                    net,
                    pin.rect
                );
            } else {
                assert!(
                    2 * pin.rect.y0 >= double_y,
                    "{}: pin {} {:?} is not above the centre",
                    name,
                    net,
                    pin.rect
                );
            }
        }
        if joined {
            let pin = pair.pin("s");
            assert_eq!(pin.metal, "Metal3", "{}: metal of pin s", name);
            let (pin_x, pin_y) = double_centre(&pin.rect);
            assert!(
                (pin_x - double_x).abs() <= 2 * SLACK && (pin_y - double_y).abs() <= 2 * SLACK,
                "{}: pin s {:?} is off the centre ({}, {})",
                name,
                pin.rect,
                double_x as f64 / 2.0,
                double_y as f64 / 2.0
            );
        }
        eprintln!(
            "  pins of A below and of B above y = {} nm",
            double_y as f64 / 2.0
        );
    }
}

#[test]
fn pair_columns_join_each_net_across_the_rows() {
    for name in PAIRS {
        let pair = draw(name);
        let (_, double_y) = double_centre(&bounding_box(&pair.shapes("Activ.drawing")));
        let gates = device_gates(&pair);
        let left = gates.iter().map(|gate| gate.x0).min().unwrap();
        let right = gates.iter().map(|gate| gate.x1).max().unwrap();
        let straps = pair.shapes("Metal3.drawing");
        let pinned = |track: &Rect| {
            pair.cell
                .pins
                .iter()
                .any(|pin| pin.metal == "Metal2" && contains(track, &pin.rect))
        };
        let below = |track: &Rect| 2 * track.y1 <= double_y;
        let joined = pair.text("sources") == "joined";
        let mut nets = vec!["da", "ga", "db", "gb"];
        if !joined {
            nets.extend(["sa", "sb"]);
        }

        // Follow each pinned track to the other row
        for net in &nets {
            let track = pair.pin_track(net);
            let columns: Vec<&Rect> = straps
                .iter()
                .filter(|strap| landings(&pair, strap).contains(&track))
                .collect();
            assert_eq!(
                columns.len(),
                1,
                "{}: Metal3 columns on the {} track",
                name,
                net
            );
            let column = columns[0];
            if net.ends_with('a') {
                assert!(
                    column.x1 < left,
                    "{}: column of {} {:?} is not left of the fingers",
                    name,
                    net,
                    column
                );
            } else {
                assert!(
                    column.x0 > right,
                    "{}: column of {} {:?} is not right of the fingers",
                    name,
                    net,
                    column
                );
            }
            let reached: Vec<Rect> = landings(&pair, column)
                .into_iter()
                .filter(|other| *other != track)
                .collect();
            assert_eq!(
                reached.len(),
                1,
                "{}: tracks the {} column reaches {:?}",
                name,
                net,
                reached
            );
            assert_ne!(
                below(&reached[0]),
                below(&track),
                "{}: {} column stays in one row",
                name,
                net
            );
            assert!(
                !pinned(&reached[0]),
                "{}: {} column lands on a pinned track",
                name,
                net
            );
        }

        // Follow joined sources to the strap under the s pin
        let mut expected = nets.len();
        if joined {
            expected += 1;
            let pin = pair.pin("s");
            let strap = straps
                .iter()
                .find(|strap| contains(strap, &pin.rect))
                .unwrap_or_else(|| panic!("{}: no Metal3 under pin s", name));
            let reached = landings(&pair, strap);
            assert_eq!(
                reached.len(),
                2,
                "{}: tracks under the s strap {:?}",
                name,
                reached
            );
            assert_ne!(
                below(&reached[0]),
                below(&reached[1]),
                "{}: s strap stays in one row",
                name
            );
            assert!(
                !reached.iter().any(pinned),
                "{}: s strap lands on a pinned track",
                name
            );
        }
        assert_eq!(straps.len(), expected, "{}: Metal3 shapes", name);
        eprintln!(
            "  {} Metal3 shapes join {} nets across the rows",
            straps.len(),
            nets.len() + joined as usize
        );
    }
}

#[test]
fn pair_tracks_reach_their_own_fingers() {
    for name in PAIRS {
        let pair = draw(name);
        let (_, double_y) = double_centre(&bounding_box(&pair.shapes("Activ.drawing")));
        let below = |rect: &Rect| 2 * rect.y1 <= double_y;

        // Spell the rows, ABBA below and BAAB above
        let unit = pair.number("unit_fingers") as usize;
        let mut lower = String::new();
        for _ in 0..pair.number("groups") {
            for letter in ['A', 'B', 'B', 'A'] {
                lower.extend(std::iter::repeat_n(letter, unit));
            }
        }
        let upper: String = lower
            .chars()
            .map(|c| if c == 'A' { 'B' } else { 'A' })
            .collect();
        let gates = device_gates(&pair);
        let rows: Vec<(Vec<Rect>, &str)> = [true, false]
            .into_iter()
            .map(|lower_half| {
                let row: Vec<Rect> = gates
                    .iter()
                    .copied()
                    .filter(|gate| below(gate) == lower_half)
                    .collect();
                (
                    row,
                    if lower_half {
                        lower.as_str()
                    } else {
                        upper.as_str()
                    },
                )
            })
            .collect();
        for (row, letters) in &rows {
            assert_eq!(row.len(), letters.len(), "{}: device gates in a row", name);
        }
        let pitch = finger_pitch(&gates);

        // Collect both tracks of every net
        let joined = pair.text("sources") == "joined";
        let mut nets: Vec<(String, Vec<Rect>)> = Vec::new();
        let mut pinned = vec!["da", "ga", "db", "gb"];
        if !joined {
            pinned.extend(["sa", "sb"]);
        }
        for net in pinned {
            let track = pair.pin_track(net);
            let column = pair
                .shapes("Metal3.drawing")
                .into_iter()
                .find(|strap| landings(&pair, strap).contains(&track))
                .unwrap_or_else(|| panic!("{}: no Metal3 on the {} track", name, net));
            nets.push((net.to_string(), landings(&pair, &column)));
        }
        if joined {
            let pin = pair.pin("s");
            nets.push(("s".to_string(), landings(&pair, &pin.rect)));
        }

        // Compare the gates each track serves with the letters of its row
        let vias = pair.shapes("Via1.drawing");
        for (net, tracks) in &nets {
            assert_eq!(tracks.len(), 2, "{}: tracks of {}", name, net);
            for track in tracks {
                let (row, letters) = &rows[if below(track) { 0 } else { 1 }];
                let on_track: Vec<&Rect> = vias.iter().filter(|via| contains(track, via)).collect();
                let reach = if net.starts_with('g') {
                    2 * SLACK
                } else {
                    2 * pitch - 1
                };
                let served: String = row
                    .iter()
                    .zip(letters.chars())
                    .map(|(gate, letter)| {
                        let near = on_track
                            .iter()
                            .any(|via| (via.x0 + via.x1 - gate.x0 - gate.x1).abs() <= reach);
                        if near {
                            letter
                        } else {
                            '.'
                        }
                    })
                    .collect();
                let expected: String = letters
                    .chars()
                    .map(|letter| match net.chars().nth(1) {
                        Some(side) if side.to_ascii_uppercase() != letter => '.',
                        _ => letter,
                    })
                    .collect();
                assert_eq!(
                    served, expected,
                    "{}: fingers served by the {} track at y {}..{}",
                    name, net, track.y0, track.y1
                );
            }
        }
        eprintln!(
            "  {} nets reach the fingers of their own device in both rows",
            nets.len()
        );
    }
}

#[test]
fn pair_netlist_has_no_dummy() {
    for name in PAIRS {
        let pair = draw(name);
        let fingers = 4 * pair.number("groups") * pair.number("unit_fingers");
        let devices = pair.devices();
        for device in &devices {
            assert!(
                device.nets.iter().any(|net| net != "b"),
                "{}: {} is a dummy on b",
                name,
                device.name
            );
        }
        let names: Vec<&str> = devices.iter().map(|device| device.name.as_str()).collect();
        assert_eq!(names, ["XMA", "XMB"], "{}: devices", name);
        let source = |side: &str| {
            if pair.text("sources") == "joined" {
                "s".to_string()
            } else {
                format!("s{}", side)
            }
        };
        for side in ["a", "b"] {
            let device = pair.device(&format!("XM{}", side.to_ascii_uppercase()));
            assert_eq!(
                device.nets,
                [
                    format!("d{}", side),
                    format!("g{}", side),
                    source(side),
                    "b".to_string()
                ],
                "{}: nets of {}",
                name,
                device.name
            );
            assert_eq!(device.fingers, fingers, "{}: ng of {}", name, device.name);
        }
        eprintln!("  XMA and XMB with ng = {} each", fingers);
    }
}

/// Enclosures of a via by a metal: left, right, bottom, top
fn enclosures(metal: &Rect, via: &Rect) -> [i64; 4] {
    [
        via.x0 - metal.x0,
        metal.x1 - via.x1,
        via.y0 - metal.y0,
        metal.y1 - via.y1,
    ]
}

#[test]
fn via2_keeps_its_endcap_in_both_metals() {
    let tech = Tech::load_from(&pdk_root(), "ihp-sg13g2").expect("kit loads");
    let endcap = tech.nm("Vn_c1").unwrap();
    let side = tech.nm("Vn_c").unwrap().max(tech.nm("Mn_c").unwrap());
    for name in MIRRORS
        .iter()
        .chain(PAIRS.iter())
        .chain(RULE_CORNERS.iter())
    {
        let drawn = draw(name);
        let vias = drawn.shapes("Via2.drawing");
        assert!(!vias.is_empty(), "{}: no Via2", name);
        for layer in ["Metal2.drawing", "Metal3.drawing"] {
            let metals = drawn.shapes(layer);
            for via in &vias {
                // Take the widest hold of every shape that holds the via
                let best = metals
                    .iter()
                    .filter(|metal| contains(metal, via))
                    .map(|metal| enclosures(metal, via))
                    .max_by_key(|[left, right, bottom, top]| {
                        (*left).min(*right).max((*bottom).min(*top))
                    })
                    .unwrap_or_else(|| panic!("{}: no {} holds the Via2 {:?}", name, layer, via));
                let [left, right, bottom, top] = best;
                assert!(
                    best.iter().all(|value| *value >= side),
                    "{}: {} encloses the Via2 {:?} by {:?}",
                    name,
                    layer,
                    via,
                    best
                );
                assert!(
                    (left >= endcap && right >= endcap) || (bottom >= endcap && top >= endcap),
                    "{}: {} gives the Via2 {:?} no endcap on two opposite sides ({:?})",
                    name,
                    layer,
                    via,
                    best
                );
            }
        }
        eprintln!("{}: {} Via2 keep their endcaps", name, vias.len());
    }
}
