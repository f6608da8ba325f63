//! Shared-diffusion MOS array

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::geom::{Cell, Pin, Rect, Shape};
use crate::tech::{ceil_to, floor_to, um_to_nm, Tech};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    Nmos,
    Pmos,
}

impl Device {
    pub fn model(&self) -> &'static str {
        match self {
            Device::Nmos => "sg13_lv_nmos",
            Device::Pmos => "sg13_lv_pmos",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sources {
    /// One source port s shared by every device
    Joined,
    /// A source port per device, with the diffusion broken between devices
    Separate,
}

/// Parameters of a shared-diffusion MOS array, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MosArray {
    pub cell: String,
    pub device: Device,
    pub finger_width: i64,
    pub length: i64,
    /// Device letter of each gate finger, left to right
    pub pattern: Vec<char>,
    /// Dummy fingers at each end
    pub dummies: usize,
    pub sources: Sources,
    /// Width of the Metal2 straps
    pub strap_width: i64,
    /// Design file, for error messages
    pub file: PathBuf,
}

/// Role of one gate finger
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Finger {
    Device(char),
    Dummy,
}

/// A run of fingers on one piece of diffusion
#[derive(Debug, Clone)]
struct Island {
    x0: i64,
    fingers: Vec<Finger>,
}

/// Kit rules the array is drawn from, in nanometres
struct Rules {
    cont: i64,
    cont_space: i64,
    activ_cont: i64,
    cont_gate: i64,
    poly_cont: i64,
    poly_cont_activ: i64,
    gate_endcap: i64,
    poly_activ: i64,
    activ_space: i64,
    m1_space: i64,
    m1_endcap: i64,
    via1: i64,
    via1_m1: i64,
    via1_m1_endcap: i64,
    m2_space: i64,
    m1_wide_space: i64,
    via1_space: i64,
    via1_array_space: i64,
    via1_array: i64,
    via1_m2: i64,
    m2_wide_width: i64,
    m2_wide_space: i64,
    psd_activ: i64,
    psd_gate: i64,
    psd_tie: i64,
    nwell_activ: i64,
    nwell_tie: i64,
    grid: i64,
    mfg: i64,
}

impl Rules {
    fn read(tech: &Tech) -> Result<Rules> {
        Ok(Rules {
            cont: tech.nm("Cnt_a")?,
            cont_space: tech.nm("Cnt_b")?,
            activ_cont: tech.nm("Cnt_c")?,
            cont_gate: tech.nm("Cnt_f")?,
            poly_cont: tech.nm("Cnt_d")?,
            poly_cont_activ: tech.nm("Cnt_e")?,
            gate_endcap: tech.nm("Gat_c")?,
            poly_activ: tech.nm("Gat_d")?,
            activ_space: tech.nm("Act_b")?,
            m1_space: tech.nm("M1_b")?,
            m1_endcap: tech.nm("M1_c1")?,
            via1: tech.nm("V1_a")?,
            via1_m1: tech.nm("V1_c")?,
            via1_m1_endcap: tech.nm("V1_c1")?,
            m2_space: tech.nm("Mn_b")?,
            m1_wide_space: tech.nm("M1_e")?,
            via1_space: tech.nm("V1_b")?,
            via1_array_space: tech.nm("V1_b1")?,
            via1_array: tech.rule("V1_b1_nr")? as i64,
            via1_m2: tech.nm("Mn_c")?,
            m2_wide_width: tech.nm("Mn_e_w")?,
            m2_wide_space: tech.nm("Mn_e")?,
            psd_activ: tech.nm("pSD_c")?,
            psd_gate: tech.nm("pSD_i")?,
            psd_tie: tech.nm("pSD_c")?,
            nwell_activ: tech.nm("NW_c")?,
            nwell_tie: tech.nm("NW_e")?,
            grid: tech.place_grid,
            mfg: tech.mfg_grid,
        })
    }
}

impl MosArray {
    /// Parse the [mos_array] table of a design file
    pub fn from_table(cell: &str, table: &toml::Table, file: &Path) -> Result<MosArray> {
        const KEYS: [&str; 7] = [
            "device",
            "finger_width",
            "length",
            "pattern",
            "dummies",
            "sources",
            "strap_width",
        ];
        for key in table.keys() {
            if !KEYS.contains(&key.as_str()) {
                return Err(Error::design(
                    file,
                    &format!("mos_array.{}", key),
                    "unknown key",
                ));
            }
        }
        let device = match string(table, "device", file)?.as_str() {
            "nmos" => Device::Nmos,
            "pmos" => Device::Pmos,
            other => {
                return Err(Error::design(
                    file,
                    "mos_array.device",
                    format!("'{}' is neither nmos nor pmos", other),
                ))
            }
        };
        let sources = match string(table, "sources", file)?.as_str() {
            "joined" => Sources::Joined,
            "separate" => Sources::Separate,
            other => {
                return Err(Error::design(
                    file,
                    "mos_array.sources",
                    format!("'{}' is neither joined nor separate", other),
                ))
            }
        };
        let pattern: Vec<char> = string(table, "pattern", file)?.chars().collect();
        check_pattern(&pattern, file)?;
        let dummies = match table.get("dummies") {
            Some(toml::Value::Integer(count)) if *count >= 0 => *count as usize,
            Some(_) => {
                return Err(Error::design(
                    file,
                    "mos_array.dummies",
                    "must be a whole number of 0 or more",
                ))
            }
            None => return Err(Error::design(file, "mos_array.dummies", "missing")),
        };
        Ok(MosArray {
            cell: cell.to_string(),
            device,
            finger_width: length_nm(table, "finger_width", file)?,
            length: length_nm(table, "length", file)?,
            pattern,
            dummies,
            sources,
            strap_width: length_nm(table, "strap_width", file)?,
            file: file.to_path_buf(),
        })
    }

    /// Device letters in port order
    pub fn letters(&self) -> Vec<char> {
        let set: BTreeSet<char> = self.pattern.iter().copied().collect();
        set.into_iter().collect()
    }

    /// Subcircuit ports: d and g of each device, the sources, then the body
    pub fn ports(&self) -> Vec<String> {
        let letters = self.letters();
        let mut ports = Vec::new();
        for letter in &letters {
            ports.push(drain_net(*letter));
            ports.push(gate_net(*letter));
        }
        match self.sources {
            Sources::Joined => ports.push("s".into()),
            Sources::Separate => ports.extend(letters.iter().map(|letter| source_net(*letter))),
        }
        ports.push("b".into());
        ports
    }

    fn source_of(&self, letter: char) -> String {
        match self.sources {
            Sources::Joined => "s".into(),
            Sources::Separate => source_net(letter),
        }
    }

    /// ngspice subcircuit; dummies are not listed
    pub fn netlist(&self) -> String {
        let mut text = format!(
            "* {}, written by babka from {}\n.subckt {} {}\n",
            self.cell,
            self.file.display(),
            self.cell,
            self.ports().join(" ")
        );
        for letter in self.letters() {
            let fingers = self.pattern.iter().filter(|c| **c == letter).count() as i64;
            text.push_str(&format!(
                "XM{} {} {} {} b {} w={}u l={}u ng={}\n",
                letter,
                drain_net(letter),
                gate_net(letter),
                self.source_of(letter),
                self.device.model(),
                nm_to_um_text(self.finger_width * fingers),
                nm_to_um_text(self.length),
                fingers
            ));
        }
        text.push_str(&format!(".ends {}\n", self.cell));
        text
    }

    /// Refuse parameters below the kit's rules, naming the rule
    pub fn check_rules(&self, tech: &Tech) -> Result<()> {
        let rule = |key: &str, rule: &str, message: String| Error::Rule {
            file: self.file.clone(),
            key: format!("mos_array.{}", key),
            rule: rule.to_string(),
            message,
        };
        for (key, value) in [
            ("finger_width", self.finger_width),
            ("length", self.length),
            ("strap_width", self.strap_width),
        ] {
            if value % tech.mfg_grid != 0 {
                return Err(rule(
                    key,
                    "grid",
                    format!("{} nm is off the {} nm manufacturing grid", value, tech.mfg_grid),
                ));
            }
        }
        let (gate_rule, gate_name) = match self.device {
            Device::Nmos => ("Gat_a1", "Gat.a1"),
            Device::Pmos => ("Gat_a2", "Gat.a2"),
        };
        let min_length = tech.nm(gate_rule)?.max(tech.nm("Gat_a")?);
        if self.length < min_length {
            return Err(rule(
                "length",
                gate_name,
                format!("{} nm is below {} nm", self.length, min_length),
            ));
        }
        let min_finger = tech.nm("Cnt_a")? + 2 * tech.nm("Cnt_c")?;
        if self.finger_width < min_finger {
            return Err(rule(
                "finger_width",
                "Cnt.c",
                format!(
                    "{} nm cannot enclose a contact, which needs {} nm",
                    self.finger_width, min_finger
                ),
            ));
        }
        let min_strap = tech.nm("Mn_a")?.max(tech.nm("V1_a")? + 2 * tech.nm("Mn_c")?);
        if self.strap_width < min_strap {
            return Err(rule(
                "strap_width",
                "M2.a",
                format!("{} nm is below {} nm", self.strap_width, min_strap),
            ));
        }
        Ok(())
    }

    /// Draw the array
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        self.check_rules(tech)?;
        let rules = Rules::read(tech)?;
        let mut draw = Drawing::new(self, rules);
        draw.islands();
        draw.devices();
        draw.gate_straps();
        draw.source_drain_straps();
        draw.body_tie();
        self.check_tie_reach(tech, &draw)?;
        draw.implants();
        Ok(draw.finish(self))
    }

    /// Every device diffusion must lie within the latch-up distance of the body tie
    fn check_tie_reach(&self, tech: &Tech, draw: &Drawing) -> Result<()> {
        let (rule, name) = match self.device {
            Device::Nmos => ("LU_b", "LU.b"),
            Device::Pmos => ("LU_a", "LU.a"),
        };
        let limit = tech.nm(rule)?;
        let tie_top = draw.tie_y0 + draw.tie_height();
        let reach = self.finger_width - tie_top;
        if reach > limit {
            return Err(Error::Rule {
                file: self.file.clone(),
                key: "mos_array.finger_width".into(),
                rule: name.into(),
                message: format!(
                    "the top of the fingers lies {} nm from the body tie, beyond {} nm",
                    reach, limit
                ),
            });
        }
        Ok(())
    }
}

fn drain_net(letter: char) -> String {
    format!("d{}", letter.to_ascii_lowercase())
}

fn gate_net(letter: char) -> String {
    format!("g{}", letter.to_ascii_lowercase())
}

fn source_net(letter: char) -> String {
    format!("s{}", letter.to_ascii_lowercase())
}

/// Micrometres as ngspice text without trailing zeros
pub fn nm_to_um_text(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn string(table: &toml::Table, key: &str, file: &Path) -> Result<String> {
    match table.get(key) {
        Some(toml::Value::String(text)) => Ok(text.clone()),
        Some(_) => Err(Error::design(file, &format!("mos_array.{}", key), "must be text")),
        None => Err(Error::design(file, &format!("mos_array.{}", key), "missing")),
    }
}

fn length_nm(table: &toml::Table, key: &str, file: &Path) -> Result<i64> {
    let value = match table.get(key) {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        Some(_) => {
            return Err(Error::design(
                file,
                &format!("mos_array.{}", key),
                "must be a number in micrometres",
            ))
        }
        None => return Err(Error::design(file, &format!("mos_array.{}", key), "missing")),
    };
    if !(value.is_finite() && value > 0.0) {
        return Err(Error::design(
            file,
            &format!("mos_array.{}", key),
            "must be a positive length in micrometres",
        ));
    }
    Ok(um_to_nm(value))
}

/// Fingers 2k and 2k+1 share a drain, so they belong to one device
fn check_pattern(pattern: &[char], file: &Path) -> Result<()> {
    let key = "mos_array.pattern";
    if pattern.is_empty() {
        return Err(Error::design(file, key, "is empty"));
    }
    if let Some(bad) = pattern.iter().find(|c| !c.is_ascii_uppercase()) {
        return Err(Error::design(
            file,
            key,
            format!("'{}' is not a capital letter A to Z", bad),
        ));
    }
    if pattern.len() % 2 != 0 {
        return Err(Error::design(
            file,
            key,
            "needs an even number of fingers, because neighbouring fingers share a drain",
        ));
    }
    for (pair, fingers) in pattern.chunks(2).enumerate() {
        if fingers[0] != fingers[1] {
            return Err(Error::design(
                file,
                key,
                format!(
                    "fingers {} and {} share a drain but belong to {} and {}",
                    2 * pair,
                    2 * pair + 1,
                    fingers[0],
                    fingers[1]
                ),
            ));
        }
    }
    Ok(())
}

/// Drawing state of one array
struct Drawing {
    rules: Rules,
    device: Device,
    width: i64,
    length: i64,
    strap: i64,
    pattern: Vec<char>,
    dummies: usize,
    letters: Vec<char>,
    sources: Sources,
    islands: Vec<Island>,
    shapes: Vec<Shape>,
    pins: Vec<Pin>,
    /// Bottom of every gate contact
    gate_cont_y0: i64,
    /// Top of the gate poly pads
    pad_top: i64,
    /// Lowest Metal1 of the source and drain straps
    strap_bottom: i64,
    /// Bottom of the body tie's diffusion
    tie_y0: i64,
}

impl Drawing {
    fn new(array: &MosArray, rules: Rules) -> Drawing {
        // Gate contacts sit high enough that their Metal1 clears the drain straps' end caps
        let offset = (rules.m1_space + 2 * rules.m1_endcap - rules.activ_cont)
            .max(rules.poly_cont_activ)
            .max(rules.poly_activ + rules.poly_cont);
        let gate_cont_y0 = array.finger_width + ceil_to(offset, rules.mfg);
        let pad_top = gate_cont_y0 + rules.cont + rules.poly_cont;
        Drawing {
            device: array.device,
            width: array.finger_width,
            length: array.length,
            strap: array.strap_width,
            pattern: array.pattern.clone(),
            dummies: array.dummies,
            letters: array.letters(),
            sources: array.sources,
            islands: Vec::new(),
            shapes: Vec::new(),
            pins: Vec::new(),
            gate_cont_y0,
            pad_top,
            strap_bottom: 0,
            tie_y0: 0,
            rules,
        }
    }

    fn add(&mut self, layer: &'static str, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Finger pitch along the row
    fn pitch(&self) -> i64 {
        self.length + 2 * self.rules.cont_gate + self.rules.cont
    }

    fn island_width(&self, fingers: usize) -> i64 {
        2 * self.rules.activ_cont + self.rules.cont + fingers as i64 * self.pitch()
    }

    /// Left edge of contact column j of an island
    fn column_x(&self, island: &Island, column: usize) -> i64 {
        island.x0 + self.rules.activ_cont + column as i64 * self.pitch()
    }

    /// Left edge of gate i of an island
    fn gate_x(&self, island: &Island, finger: usize) -> i64 {
        self.column_x(island, finger) + self.rules.cont + self.rules.cont_gate
    }

    /// Left edge of a gate contact, centred on its gate
    fn gate_cont_x(&self, island: &Island, finger: usize) -> i64 {
        self.gate_x(island, finger) + floor_to((self.length - self.rules.cont) / 2, self.rules.mfg)
    }

    fn is_active(island: &Island) -> bool {
        island.fingers.iter().all(|finger| *finger != Finger::Dummy)
    }

    /// x extent of the islands that carry devices
    fn active_span(&self) -> (i64, i64) {
        let active: Vec<&Island> = self.islands.iter().filter(|i| Self::is_active(i)).collect();
        let left = active.first().map(|island| island.x0).unwrap_or(0);
        let right = active
            .last()
            .map(|island| island.x0 + self.island_width(island.fingers.len()))
            .unwrap_or(0);
        (left, right)
    }

    /// Contacts of a diffusion column: bottom of the lowest, their number, top of the highest
    fn column_contacts(&self) -> (i64, i64, i64) {
        let pitch = self.rules.cont + self.rules.cont_space;
        let count = (self.width - 2 * self.rules.activ_cont + self.rules.cont_space) / pitch;
        let span = count * pitch - self.rules.cont_space;
        let y0 = floor_to((self.width - span) / 2, self.rules.mfg);
        (y0, count, y0 + span)
    }

    /// Height of the body tie's diffusion, one contact with its enclosure
    fn tie_height(&self) -> i64 {
        self.rules.cont + 2 * self.rules.activ_cont
    }

    /// Split the pattern into islands of diffusion; dummies stand on their own
    fn islands(&mut self) {
        let mut groups: Vec<Vec<Finger>> = Vec::new();
        if self.dummies > 0 {
            groups.push(vec![Finger::Dummy; self.dummies]);
        }
        let mut current: Vec<Finger> = Vec::new();
        for pair in self.pattern.chunks(2) {
            let letter = pair[0];
            let breaks = match (self.sources, current.last()) {
                (Sources::Separate, Some(Finger::Device(previous))) => *previous != letter,
                _ => false,
            };
            if breaks {
                groups.push(std::mem::take(&mut current));
            }
            current.push(Finger::Device(letter));
            current.push(Finger::Device(letter));
        }
        groups.push(current);
        if self.dummies > 0 {
            groups.push(vec![Finger::Dummy; self.dummies]);
        }
        let mut x = 0;
        for fingers in groups {
            let width = self.island_width(fingers.len());
            self.islands.push(Island { x0: x, fingers });
            x += width + self.rules.activ_space;
        }
    }

    /// Diffusion, gates and contacts of every island
    fn devices(&mut self) {
        let (cont_y0, count, _) = self.column_contacts();
        let cont_pitch = self.rules.cont + self.rules.cont_space;
        let pad_width = if self.length >= self.rules.cont + 2 * self.rules.poly_cont {
            self.length
        } else {
            self.length
                + 2 * ceil_to(
                    (self.rules.cont + 2 * self.rules.poly_cont - self.length + 1) / 2,
                    self.rules.mfg,
                )
        };
        let islands = self.islands.clone();
        for island in &islands {
            let fingers = island.fingers.len();
            let right = island.x0 + self.island_width(fingers);
            self.add("Activ.drawing", Rect::new(island.x0, 0, right, self.width));

            // Contacts of every diffusion column
            for column in 0..=fingers {
                let x = self.column_x(island, column);
                for row in 0..count {
                    let y = cont_y0 + row * cont_pitch;
                    self.add("Cont.drawing", Rect::new(x, y, x + self.rules.cont, y + self.rules.cont));
                }
            }

            // Gates with a contacted pad above the diffusion
            for finger in 0..fingers {
                let x = self.gate_x(island, finger);
                self.add(
                    "GatPoly.drawing",
                    Rect::new(x, -self.rules.gate_endcap, x + self.length, self.pad_top),
                );
                let pad_x = x - (pad_width - self.length) / 2;
                self.add(
                    "GatPoly.drawing",
                    Rect::new(
                        pad_x,
                        self.gate_cont_y0 - self.rules.poly_cont,
                        pad_x + pad_width,
                        self.pad_top,
                    ),
                );
                let cont_x = self.gate_cont_x(island, finger);
                self.add(
                    "Cont.drawing",
                    Rect::new(
                        cont_x,
                        self.gate_cont_y0,
                        cont_x + self.rules.cont,
                        self.gate_cont_y0 + self.rules.cont,
                    ),
                );
            }
        }
    }

    /// Track pitch of the Metal2 straps, with the wide-metal spacing where it applies
    fn track_pitch(&self) -> i64 {
        let space = if self.strap > self.rules.m2_wide_width {
            self.rules.m2_wide_space
        } else {
            self.rules.m2_space
        };
        ceil_to(self.strap + space, self.rules.grid)
    }

    /// A via from a Metal1 strap to a Metal2 track, centred on x
    fn via(&mut self, x: i64, y: i64) {
        let via = self.rules.via1;
        self.add("Via1.drawing", Rect::centred(x, y, via, via));
        let pad = Rect::centred(
            x,
            y,
            via + 2 * self.rules.via1_m1,
            via + 2 * self.rules.via1_m1_endcap,
        );
        self.add("Metal1.drawing", pad);
    }

    fn track(&mut self, net: String, y: i64, span: (i64, i64)) {
        let rect = Rect::new(span.0, y - self.strap / 2, span.1, y - self.strap / 2 + self.strap);
        self.add("Metal2.drawing", rect);
        self.pins.push(Pin {
            name: net,
            metal: "Metal2",
            rect,
        });
    }

    /// Metal2 gate tracks above the row, one per device
    fn gate_straps(&mut self) {
        let pitch = self.track_pitch();
        let first = ceil_to(self.pad_top + self.strap / 2 + self.rules.m2_space, self.rules.grid);
        let span = self.active_span();
        let letters = self.letters.clone();
        let islands = self.islands.clone();
        for (track, letter) in letters.iter().enumerate() {
            let y = first + track as i64 * pitch;
            self.track(gate_net(*letter), y, span);
            let via_top = y + self.rules.via1 / 2 + self.rules.via1_m1_endcap;
            for island in &islands {
                for (finger, role) in island.fingers.iter().enumerate() {
                    if *role != Finger::Device(*letter) {
                        continue;
                    }
                    let x = self.gate_cont_x(island, finger);
                    self.add(
                        "Metal1.drawing",
                        Rect::new(
                            x,
                            self.gate_cont_y0 - self.rules.m1_endcap,
                            x + self.rules.cont,
                            via_top,
                        ),
                    );
                    self.via(x + self.rules.cont / 2, y);
                }
            }
        }
    }

    /// Net of contact column j of an active island
    fn column_net(&self, island: &Island, column: usize) -> String {
        let finger = if column == island.fingers.len() { column - 1 } else { column };
        let Finger::Device(letter) = island.fingers[finger] else {
            unreachable!("dummy islands carry no nets")
        };
        if column % 2 == 1 {
            drain_net(letter)
        } else {
            match self.sources {
                Sources::Joined => "s".into(),
                Sources::Separate => source_net(letter),
            }
        }
    }

    /// Metal2 source and drain tracks below the row
    fn source_drain_straps(&mut self) {
        let mut nets: Vec<String> = Vec::new();
        match self.sources {
            Sources::Joined => nets.push("s".into()),
            Sources::Separate => nets.extend(self.letters.iter().map(|letter| source_net(*letter))),
        }
        nets.extend(self.letters.iter().map(|letter| drain_net(*letter)));

        let pitch = self.track_pitch();
        let first = floor_to(
            -self.rules.gate_endcap - self.strap / 2 - self.rules.m2_space,
            self.rules.grid,
        );
        let span = self.active_span();
        let (_, _, cont_top) = self.column_contacts();
        let strap_top = cont_top + self.rules.m1_endcap;
        let islands = self.islands.clone();
        self.strap_bottom = first;
        for (track, net) in nets.iter().enumerate() {
            let y = first - track as i64 * pitch;
            self.track(net.clone(), y, span);
            for island in islands.iter().filter(|i| Self::is_active(i)) {
                for column in 0..=island.fingers.len() {
                    if self.column_net(island, column) != *net {
                        continue;
                    }
                    let x = self.column_x(island, column);
                    self.add(
                        "Metal1.drawing",
                        Rect::new(x, -self.rules.m1_endcap, x + self.rules.cont, strap_top),
                    );
                    let (left, right) = self.wide_strap(island, column);
                    let bottom = self.via_array(left, right, y);
                    self.add("Metal1.drawing", Rect::new(left, bottom, right, 0));
                    self.strap_bottom = self.strap_bottom.min(bottom);
                }
            }
        }
    }

    /// x extent of a drain or source strap below the diffusion.
    /// Straps widen to the wide-metal spacing of their neighbours, but never
    /// past the outer contact of an island.
    fn wide_strap(&self, island: &Island, column: usize) -> (i64, i64) {
        let x = self.column_x(island, column);
        let centre = x + self.rules.cont / 2;
        let width = floor_to(self.pitch() - self.rules.m1_wide_space, 2 * self.rules.mfg)
            .max(self.rules.cont);
        let mut left = centre - width / 2;
        let mut right = centre + width / 2;
        if column == 0 {
            left = x;
        }
        if column == island.fingers.len() {
            right = x + self.rules.cont;
        }
        (left, right)
    }

    /// Via1 array from a Metal1 strap spanning left..right onto the track at y.
    /// Returns the bottom of the Metal1 needed to enclose it.
    fn via_array(&mut self, left: i64, right: i64, y: i64) -> i64 {
        let via = self.rules.via1;
        let fit = |room: i64, space: i64| ((room + space) / (via + space)).max(1);
        let columns = fit(right - left - 2 * self.rules.via1_m1, self.rules.via1_space);
        let room_y = self.strap - 2 * self.rules.via1_m2;
        let mut rows = fit(room_y, self.rules.via1_space);
        let mut space_y = self.rules.via1_space;
        if columns > self.rules.via1_array && rows > self.rules.via1_array {
            space_y = self.rules.via1_array_space;
            rows = fit(room_y, space_y);
        }
        let span_x = columns * via + (columns - 1) * self.rules.via1_space;
        let span_y = rows * via + (rows - 1) * space_y;
        let x0 = floor_to((left + right - span_x) / 2, self.rules.mfg);
        let y0 = floor_to(y - span_y / 2, self.rules.mfg);
        for column in 0..columns {
            for row in 0..rows {
                let vx = x0 + column * (via + self.rules.via1_space);
                let vy = y0 + row * (via + space_y);
                self.add("Via1.drawing", Rect::new(vx, vy, vx + via, vy + via));
            }
        }
        y0 - self.rules.via1_m1_endcap
    }

    /// Body tie along the bottom, and dummies strapped to it
    fn body_tie(&mut self) {
        let m1_inset = self.rules.activ_cont - self.rules.m1_endcap;
        let tie_height = self.tie_height();
        // The wide straps above run parallel to the tie, so the wide-metal spacing applies
        let m1_top = self.strap_bottom - self.rules.m1_space.max(self.rules.m1_wide_space);
        let y0 = floor_to(m1_top + m1_inset - tie_height, self.rules.mfg);
        self.tie_y0 = y0;
        let last = self.islands.last().expect("an array has at least one island");
        let x0 = self.islands[0].x0;
        let x1 = last.x0 + self.island_width(last.fingers.len());
        self.add("Activ.drawing", Rect::new(x0, y0, x1, y0 + tie_height));

        // Contacts at the contact pitch, centred along the tie
        let pitch = self.rules.cont + self.rules.cont_space;
        let room = x1 - x0 - 2 * self.rules.activ_cont;
        let count = (room + self.rules.cont_space) / pitch;
        let start = x0 + floor_to((x1 - x0 - (count * pitch - self.rules.cont_space)) / 2, self.rules.mfg);
        for index in 0..count {
            let x = start + index * pitch;
            let y = y0 + self.rules.activ_cont;
            self.add("Cont.drawing", Rect::new(x, y, x + self.rules.cont, y + self.rules.cont));
        }
        let metal = Rect::new(x0 + m1_inset, y0 + m1_inset, x1 - m1_inset, y0 + tie_height - m1_inset);
        self.add("Metal1.drawing", metal);
        self.pins.push(Pin {
            name: "b".into(),
            metal: "Metal1",
            rect: metal,
        });

        // Dummies: gate, source and drain on the body
        let islands = self.islands.clone();
        for island in islands.iter().filter(|i| !Self::is_active(i)) {
            let left = self.column_x(island, 0);
            let right = self.column_x(island, island.fingers.len()) + self.rules.cont;
            let top = self.gate_cont_y0 + self.rules.cont + self.rules.m1_endcap;
            self.add("Metal1.drawing", Rect::new(left, metal.y0, right, top));
        }
    }

    /// Implants and wells
    fn implants(&mut self) {
        let device_box = self
            .shapes
            .iter()
            .filter(|shape| shape.layer == "Activ.drawing" && shape.rect.y0 >= 0)
            .map(|shape| shape.rect)
            .reduce(|acc, rect| acc.union(&rect))
            .expect("an array has diffusion");
        let tie = Rect::new(
            device_box.x0,
            self.tie_y0,
            device_box.x1,
            self.tie_y0 + self.tie_height(),
        );
        match self.device {
            Device::Nmos => {
                self.add("pSD.drawing", tie.grow(self.rules.psd_tie));
            }
            Device::Pmos => {
                let enclosure = self.rules.psd_gate.max(self.rules.psd_activ);
                let psd = Rect::new(
                    device_box.x0 - enclosure,
                    -enclosure,
                    device_box.x1 + enclosure,
                    (self.width + enclosure).max(self.pad_top + self.rules.psd_activ),
                );
                self.add("pSD.drawing", psd);
                let well = device_box.grow(self.rules.nwell_activ);
                let well = Rect::new(
                    well.x0.min(tie.x0 - self.rules.nwell_tie),
                    tie.y0 - self.rules.nwell_tie,
                    well.x1.max(tie.x1 + self.rules.nwell_tie),
                    well.y1.max(psd.y1),
                );
                self.add("NWell.drawing", well);
            }
        }
    }

    /// Snap the outline to the placement grid and move it to the origin
    fn finish(mut self, array: &MosArray) -> Cell {
        let bbox = self
            .shapes
            .iter()
            .map(|shape| shape.rect)
            .reduce(|acc, rect| acc.union(&rect))
            .expect("an array has shapes");
        let grid = self.rules.grid;
        let outline = Rect::new(
            floor_to(bbox.x0, grid),
            floor_to(bbox.y0, grid),
            ceil_to(bbox.x1, grid),
            ceil_to(bbox.y1, grid),
        );
        self.add("prBoundary.boundary", outline);
        let mut cell = Cell {
            name: array.cell.clone(),
            shapes: self.shapes,
            pins: self.pins,
            outline,
            ports: array.ports(),
            netlist: array.netlist(),
        };
        cell.translate(-outline.x0, -outline.y0);
        cell
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(text: &str) -> toml::Table {
        text.parse().unwrap()
    }

    fn parse(text: &str) -> Result<MosArray> {
        MosArray::from_table("cut", &table(text), Path::new("cut.toml"))
    }

    const GOOD: &str = r#"
        device = "nmos"
        finger_width = 1.0
        length = 0.13
        pattern = "AABBAA"
        dummies = 1
        sources = "joined"
        strap_width = 0.5
    "#;

    #[test]
    fn ports_and_netlist_of_a_joined_array() {
        let array = parse(GOOD).unwrap();
        assert_eq!(array.ports(), vec!["da", "ga", "db", "gb", "s", "b"]);
        let netlist = array.netlist();
        assert!(netlist.contains("XMA da ga s b sg13_lv_nmos w=4u l=0.13u ng=4\n"));
        assert!(netlist.contains("XMB db gb s b sg13_lv_nmos w=2u l=0.13u ng=2\n"));
        assert!(!netlist.contains(" m="));
    }

    #[test]
    fn separate_sources_get_a_port_each() {
        let array = parse(&GOOD.replace("joined", "separate")).unwrap();
        assert_eq!(array.ports(), vec!["da", "ga", "db", "gb", "sa", "sb", "b"]);
        assert!(array.netlist().contains("XMB db gb sb b"));
    }

    #[test]
    fn fingers_sharing_a_drain_must_match() {
        let err = parse(&GOOD.replace("AABBAA", "ABBA")).unwrap_err().to_string();
        assert!(err.contains("mos_array.pattern"), "{}", err);
        assert!(err.contains("fingers 0 and 1"), "{}", err);
        let err = parse(&GOOD.replace("AABBAA", "AAB")).unwrap_err().to_string();
        assert!(err.contains("even number"), "{}", err);
    }

    #[test]
    fn bad_values_name_their_key() {
        for (from, to, key) in [
            ("\"nmos\"", "\"jfet\"", "mos_array.device"),
            ("1.0", "-1.0", "mos_array.finger_width"),
            ("dummies = 1", "dummies = -1", "mos_array.dummies"),
            ("\"joined\"", "\"shared\"", "mos_array.sources"),
            ("strap_width = 0.5", "strap = 0.5", "mos_array.strap"),
            ("length = 0.13", "length = \"short\"", "mos_array.length"),
        ] {
            let err = parse(&GOOD.replace(from, to)).unwrap_err().to_string();
            assert!(err.contains(key), "{} gave {}", to, err);
        }
    }

    #[test]
    fn micrometre_text() {
        assert_eq!(nm_to_um_text(130), "0.13");
        assert_eq!(nm_to_um_text(2000), "2");
        assert_eq!(nm_to_um_text(64000), "64");
        assert_eq!(nm_to_um_text(2005), "2.005");
    }
}
