//! Drawing shared by the primitives

use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{Error, Result};
use crate::geom::{Cell, Pin, Rect, Shape};
use crate::input::{check_grid, length_nm, text};
use crate::tech::{ceil_to, floor_to, Tech};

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
    /// One source net shared by every device
    Joined,
    /// A source net per device, with the diffusion broken between devices
    Separate,
}

/// Device size and strap width, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Fingers {
    pub device: Device,
    pub finger_width: i64,
    pub length: i64,
    pub strap_width: i64,
}

impl Fingers {
    /// Read device, finger_width, length and strap_width of a primitive's table
    pub fn from_table(table: &toml::Table, section: &str, file: &Path) -> Result<Fingers> {
        let device = match text(table, section, "device", file)?.as_str() {
            "nmos" => Device::Nmos,
            "pmos" => Device::Pmos,
            other => {
                return Err(Error::design(
                    file,
                    &format!("{}.device", section),
                    format!("'{}' is neither nmos nor pmos", other),
                ))
            }
        };
        Ok(Fingers {
            device,
            finger_width: length_nm(table, section, "finger_width", file)?,
            length: length_nm(table, section, "length", file)?,
            strap_width: length_nm(table, section, "strap_width", file)?,
        })
    }

    /// Refuse sizes below the kit's rules, naming the rule
    pub fn check_rules(&self, tech: &Tech, section: &str, file: &Path) -> Result<()> {
        let rule = |key: &str, rule: &str, message: String| Error::Rule {
            file: file.to_path_buf(),
            key: format!("{}.{}", section, key),
            rule: rule.to_string(),
            message,
        };
        for (key, value) in [
            ("finger_width", self.finger_width),
            ("length", self.length),
            ("strap_width", self.strap_width),
        ] {
            check_grid(tech, file, &format!("{}.{}", section, key), value)?;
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
        let min_strap = least_strap(tech)?;
        if self.strap_width < min_strap {
            return Err(rule(
                "strap_width",
                "M2.a",
                format!("{} nm is below {} nm", self.strap_width, min_strap),
            ));
        }

        // A finger or a strap as long as the latch-up distance cannot be
        // drawn within it, so refuse it before drawing
        let (lu_rule, lu_name) = self.latch_up_rule();
        let limit = tech.nm(lu_rule)?;
        for (key, value) in [
            ("finger_width", self.finger_width),
            ("strap_width", self.strap_width),
        ] {
            if value >= limit {
                return Err(rule(
                    key,
                    lu_name,
                    format!(
                        "{} nm alone spans the {} nm latch-up distance from the body tie",
                        value, limit
                    ),
                ));
            }
        }
        Ok(())
    }

    fn latch_up_rule(&self) -> (&'static str, &'static str) {
        match self.device {
            Device::Nmos => ("LU_b", "LU.b"),
            Device::Pmos => ("LU_a", "LU.a"),
        }
    }

    /// Draw a row whose fingers all lie within the latch-up distance of the
    /// body tie. Where they do not, the larger part of the distance names
    /// the key: the fingers above the diffusion's foot, or the straps and
    /// tie below it.
    pub fn row_within_reach(
        &self,
        tech: &Tech,
        spec: &RowSpec,
        rules: &Rules,
        section: &str,
        file: &Path,
    ) -> Result<Row> {
        let (rule, name) = self.latch_up_rule();
        let limit = tech.nm(rule)?;
        let row = Row::draw(spec, rules);
        let below = -row.tie_top();
        let distance = self.finger_width + below;
        if distance <= limit {
            return Ok(row);
        }
        let key = if below > self.finger_width {
            "strap_width"
        } else {
            "finger_width"
        };
        Err(Error::Rule {
            file: file.to_path_buf(),
            key: format!("{}.{}", section, key),
            rule: name.into(),
            message: format!(
                "the top of the fingers lies {} nm from the body tie ({} nm of fingers and {} nm of straps and spacing below them), beyond {} nm",
                distance, self.finger_width, below, limit
            ),
        })
    }
}

/// Narrowest Metal2 strap that holds a Via1
fn least_strap(tech: &Tech) -> Result<i64> {
    Ok(tech
        .nm("Mn_a")?
        .max(tech.nm("V1_a")? + 2 * tech.nm("Mn_c")?))
}

/// Kit rules the transistor primitives are drawn from, in nanometres
#[derive(Debug, Clone)]
pub struct Rules {
    cont: i64,
    cont_space: i64,
    activ_cont: i64,
    cont_gate: i64,
    poly_cont: i64,
    poly_cont_activ: i64,
    gate_endcap: i64,
    poly_activ: i64,
    pub activ_space: i64,
    metal1: MetalRules,
    m1_endcap: i64,
    via1: i64,
    via1_m1: i64,
    via1_m1_endcap: i64,
    metal2: MetalRules,
    via1_space: i64,
    via1_array_space: i64,
    via1_array: i64,
    via1_m2: i64,
    via2: i64,
    via2_space: i64,
    via2_array_space: i64,
    via2_array: i64,
    via2_m2: i64,
    via2_m3: i64,
    via2_endcap: i64,
    psd_activ: i64,
    psd_gate: i64,
    psd_tie: i64,
    nwell_activ: i64,
    nwell_tie: i64,
    pub grid: i64,
    pub mfg: i64,
}

impl Rules {
    pub fn read(tech: &Tech) -> Result<Rules> {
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
            metal1: MetalRules::read(tech, 0)?,
            m1_endcap: tech.nm("M1_c1")?,
            via1: tech.nm("V1_a")?,
            via1_m1: tech.nm("V1_c")?,
            via1_m1_endcap: tech.nm("V1_c1")?,
            metal2: MetalRules::read(tech, 1)?,
            via1_space: tech.nm("V1_b")?,
            via1_array_space: tech.nm("V1_b1")?,
            via1_array: tech.rule("V1_b1_nr")? as i64,
            via1_m2: tech.nm("Mn_c")?,
            via2: tech.nm("Vn_a")?,
            via2_space: tech.nm("Vn_b")?,
            via2_array_space: tech.nm("Vn_b1")?,
            via2_array: tech.rule("Vn_b1_nr")? as i64,
            via2_m2: tech.nm("Vn_c")?,
            via2_m3: tech.nm("Mn_c")?,
            via2_endcap: tech.nm("Vn_c1")?,
            psd_activ: tech.nm("pSD_c")?,
            psd_gate: tech.nm("pSD_i")?,
            psd_tie: tech.nm("pSD_c")?,
            nwell_activ: tech.nm("NW_c")?,
            nwell_tie: tech.nm("NW_e")?,
            grid: tech.place_grid,
            mfg: tech.mfg_grid,
        })
    }

    /// Pitch of parallel straps of one width on Metal2 or Metal3,
    /// with the width-dependent spacing where it applies
    pub fn strap_pitch(&self, width: i64) -> i64 {
        ceil_to(width + self.metal2.space_beside(width), self.grid)
    }
}

/// Size and spacing of the cuts of one via layer
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Cut {
    pub layer: &'static str,
    pub size: i64,
    pub space: i64,
    /// Spacing of arrays with more than array_limit rows and columns
    pub array_space: i64,
    pub array_limit: i64,
}

impl Cut {
    /// Cuts whose kit spacing is the same in arrays of any size
    pub fn uniform(layer: &'static str, size: i64, space: i64) -> Cut {
        Cut {
            layer,
            size,
            space,
            array_space: space,
            array_limit: i64::MAX,
        }
    }
}

/// Shapes and pins of a cell being drawn
#[derive(Debug, Clone, Default)]
pub struct Canvas {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Canvas {
    pub fn add(&mut self, layer: &'static str, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn pin(&mut self, name: &str, metal: &'static str, rect: Rect) {
        self.pins.push(Pin {
            name: name.to_string(),
            metal,
            rect,
        });
    }

    /// Via2 array joining a Metal2 track and a Metal3 strap where they cross
    pub fn via2_array(&mut self, rules: &Rules, crossing: Rect) {
        let cut = Cut {
            layer: "Via2.drawing",
            size: rules.via2,
            space: rules.via2_space,
            array_space: rules.via2_array_space,
            array_limit: rules.via2_array,
        };
        let enclosure = rules.via2_m2.max(rules.via2_m3);
        self.cuts(&cut, crossing.grow(-enclosure), rules.mfg);
    }

    /// Centred array of cuts filling an area, at least one. Arrays above the
    /// kit's limit both ways take the wider spacing between rows.
    pub fn cuts(&mut self, cut: &Cut, area: Rect, mfg: i64) -> usize {
        let fit = |room: i64, space: i64| ((room + space) / (cut.size + space)).max(1);
        let columns = fit(area.width(), cut.space);
        let mut rows = fit(area.height(), cut.space);
        let mut space_y = cut.space;
        if columns > cut.array_limit && rows > cut.array_limit {
            space_y = cut.array_space;
            rows = fit(area.height(), space_y);
        }
        let span_x = columns * cut.size + (columns - 1) * cut.space;
        let span_y = rows * cut.size + (rows - 1) * space_y;
        let x0 = floor_to((area.x0 + area.x1 - span_x) / 2, mfg);
        let y0 = floor_to((area.y0 + area.y1 - span_y) / 2, mfg);
        for column in 0..columns {
            for row in 0..rows {
                let x = x0 + column * (cut.size + cut.space);
                let y = y0 + row * (cut.size + space_y);
                self.add(cut.layer, Rect::new(x, y, x + cut.size, y + cut.size));
            }
        }
        (columns * rows) as usize
    }

    /// Via1 array joining a Metal1 strap and a Metal2 track where they cross,
    /// with the end-cap enclosure on every side
    pub fn via1_array(&mut self, rules: &Rules, crossing: Rect) {
        let cut = Cut {
            layer: "Via1.drawing",
            size: rules.via1,
            space: rules.via1_space,
            array_space: rules.via1_array_space,
            array_limit: rules.via1_array,
        };
        let enclosure = rules.via1_m1_endcap.max(rules.via2_endcap);
        self.cuts(&cut, crossing.grow(-enclosure), rules.mfg);
    }

    /// Vertical Metal3 strap over x0..x1 joining two Metal2 tracks, with a
    /// Via2 array on each. Returns the strap.
    pub fn metal3_join(
        &mut self,
        rules: &Rules,
        (x0, x1): (i64, i64),
        first: Rect,
        second: Rect,
    ) -> Rect {
        // Run past both tracks, because a strap as narrow as a via has no endcap at its sides
        let strap = Rect::new(
            x0,
            first.y0.min(second.y0) - rules.via2_endcap,
            x1,
            first.y1.max(second.y1) + rules.via2_endcap,
        );
        self.add("Metal3.drawing", strap);
        for track in [first, second] {
            self.via2_array(rules, Rect::new(strap.x0, track.y0, strap.x1, track.y1));
        }
        strap
    }

    /// Stretch a drawn Metal2 track so that a Via2 over x0..x1 keeps its endcap.
    /// Returns the stretched track.
    pub fn stretch_track(&mut self, rules: &Rules, track: Rect, (x0, x1): (i64, i64)) -> Rect {
        let stretched = Rect::new(
            track.x0.min(x0 - rules.via2_endcap),
            track.y0,
            track.x1.max(x1 + rules.via2_endcap),
            track.y1,
        );
        for shape in &mut self.shapes {
            if shape.layer == "Metal2.drawing" && shape.rect == track {
                shape.rect = stretched;
            }
        }
        stretched
    }

    /// Snap the outline to the placement grid and move the cell to the origin
    pub fn finish(
        mut self,
        rules: &Rules,
        name: &str,
        ports: Vec<String>,
        netlist: String,
    ) -> Cell {
        let bbox = self
            .shapes
            .iter()
            .map(|shape| shape.rect)
            .reduce(|acc, rect| acc.union(&rect))
            .expect("a cell has shapes");
        let outline = bbox.snapped_out(rules.grid);
        self.add("prBoundary.boundary", outline);
        let mut cell = Cell {
            name: name.to_string(),
            shapes: self.shapes,
            pins: self.pins,
            outline,
            ports,
            netlist,
            placed: Vec::new(),
        };
        cell.translate(-outline.x0, -outline.y0);
        cell
    }
}

/// Nets of one device's terminals, named by the track each lands on
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Terminals {
    pub gate: String,
    pub drain: String,
    pub source: String,
}

/// A row of gate fingers on shared diffusion, with its straps and body tie
#[derive(Debug, Clone)]
pub struct RowSpec {
    pub fingers: Fingers,
    /// Device letter of each gate finger, left to right
    pub pattern: Vec<char>,
    /// Dummy fingers at each end
    pub dummies: usize,
    pub sources: Sources,
    pub terminals: BTreeMap<char, Terminals>,
    /// Metal2 tracks above the row, nearest first
    pub gate_tracks: Vec<String>,
    /// Metal2 tracks below the row, nearest first
    pub lower_tracks: Vec<String>,
    /// Activ spacing between islands of diffusion
    pub island_space: i64,
}

/// A drawn row: its shapes, its Metal2 tracks by net and its body tie
#[derive(Debug, Clone)]
pub struct Row {
    pub shapes: Vec<Shape>,
    pub tracks: Vec<(String, Rect)>,
    /// Metal1 of the body tie
    pub tie: Rect,
    /// Diffusion of the body tie
    pub tie_activ: Rect,
    /// x extent of the islands that carry devices
    pub active_span: (i64, i64),
}

impl Row {
    pub fn track(&self, net: &str) -> Rect {
        self.tracks
            .iter()
            .find(|(name, _)| name == net)
            .map(|(_, rect)| *rect)
            .unwrap_or_else(|| panic!("the row has no track {}", net))
    }

    /// A canvas holding the row's shapes and no pins
    pub fn canvas(&self) -> Canvas {
        Canvas {
            shapes: self.shapes.clone(),
            pins: Vec::new(),
        }
    }

    pub fn tie_top(&self) -> i64 {
        self.tie_activ.y1
    }

    /// Mirror the row about y = 0
    pub fn mirror_y(&mut self) {
        let flip = |rect: Rect| Rect::new(rect.x0, -rect.y0, rect.x1, -rect.y1);
        for shape in &mut self.shapes {
            shape.rect = flip(shape.rect);
        }
        for (_, rect) in &mut self.tracks {
            *rect = flip(*rect);
        }
        self.tie = flip(self.tie);
        self.tie_activ = flip(self.tie_activ);
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for (_, rect) in &mut self.tracks {
            *rect = rect.translate(dx, dy);
        }
        self.tie = self.tie.translate(dx, dy);
        self.tie_activ = self.tie_activ.translate(dx, dy);
        self.active_span = (self.active_span.0 + dx, self.active_span.1 + dx);
    }

    /// Draw a row; the diffusion's bottom edge lies at y = 0 and its left end at x = 0
    pub fn draw(spec: &RowSpec, rules: &Rules) -> Row {
        let mut draw = RowDrawing::new(spec, rules);
        draw.islands();
        draw.devices();
        draw.gate_straps();
        draw.source_drain_straps();
        draw.body_tie();
        draw.implants();
        let active_span = draw.active_span();
        Row {
            shapes: draw.canvas.shapes,
            tracks: draw.tracks,
            tie: draw.tie,
            tie_activ: draw.tie_activ,
            active_span,
        }
    }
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

/// Drawing state of one row
struct RowDrawing<'a> {
    spec: &'a RowSpec,
    rules: &'a Rules,
    width: i64,
    length: i64,
    strap: i64,
    islands: Vec<Island>,
    canvas: Canvas,
    tracks: Vec<(String, Rect)>,
    tie: Rect,
    tie_activ: Rect,
    /// Bottom of every gate contact
    gate_cont_y0: i64,
    /// Top of the gate poly pads
    pad_top: i64,
    /// Lowest Metal1 of the source and drain straps
    strap_bottom: i64,
    /// Bottom of the body tie's diffusion
    tie_y0: i64,
    /// Metal1 spacing between neighbouring feet of the straps, and from
    /// the lowest feet to the body tie
    foot_space: i64,
    /// Activ spacing between islands, wider than the spec's where wide
    /// feet stand at an island's end
    island_space: i64,
    /// Dummies whose Metal1 as one block would be wider than the M1.f
    /// width both ways, and so are strapped by a comb of narrow strips
    comb_dummies: bool,
}

impl<'a> RowDrawing<'a> {
    fn new(spec: &'a RowSpec, rules: &'a Rules) -> RowDrawing<'a> {
        // Gate contacts sit high enough that their Metal1 clears the drain straps' end caps
        let offset = (rules.metal1.space + 2 * rules.m1_endcap - rules.activ_cont)
            .max(rules.poly_cont_activ)
            .max(rules.poly_activ + rules.poly_cont);
        let gate_cont_y0 = spec.fingers.finger_width + ceil_to(offset, rules.mfg);
        let pad_top = gate_cont_y0 + rules.cont + rules.poly_cont;

        // Feet under long gates on deep tracks, and the Metal1 of long or
        // many dummies, can be wider than the M1.f width both ways, judging
        // each by its largest extent. Wide feet space the whole row for
        // M1.f. Wide dummies are strapped by narrow strips instead, since
        // the two rows of a pair join theirs through the shared tie into a
        // block that would also need a slit.
        let fingers = &spec.fingers;
        let pitch = fingers.length + 2 * rules.cont_gate + rules.cont;
        let track_pitch = rules.strap_pitch(fingers.strap_width);
        let lowest_track = -rules.gate_endcap
            - rules.metal2.space
            - fingers.strap_width
            - spec.lower_tracks.len().saturating_sub(1) as i64 * track_pitch;
        let foot = Rect::new(0, lowest_track, pitch - rules.metal1.wide_space, 0);
        let dummy = Rect::new(
            0,
            lowest_track,
            spec.dummies as i64 * pitch + rules.cont,
            gate_cont_y0 + rules.cont + rules.m1_endcap,
        );
        let wide = |rect: Rect| rect.width().min(rect.height()) > rules.metal1.wider_width;
        let feet_wide = !spec.lower_tracks.is_empty() && wide(foot);
        let dummies_wide = spec.dummies > 0 && wide(dummy);
        let foot_space = if feet_wide {
            rules.metal1.wider_space
        } else {
            rules.metal1.wide_space
        };
        let island_space = if feet_wide {
            spec.island_space
                .max(rules.metal1.wider_space - 2 * rules.activ_cont)
        } else {
            spec.island_space
        };
        RowDrawing {
            spec,
            rules,
            width: spec.fingers.finger_width,
            length: spec.fingers.length,
            strap: spec.fingers.strap_width,
            islands: Vec::new(),
            canvas: Canvas::default(),
            tracks: Vec::new(),
            tie: Rect::new(0, 0, 0, 0),
            tie_activ: Rect::new(0, 0, 0, 0),
            gate_cont_y0,
            pad_top,
            strap_bottom: 0,
            tie_y0: 0,
            foot_space,
            island_space,
            comb_dummies: dummies_wide,
        }
    }

    fn add(&mut self, layer: &'static str, rect: Rect) {
        self.canvas.add(layer, rect);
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
        let dummies = self.spec.dummies;
        let mut groups: Vec<Vec<Finger>> = Vec::new();
        if dummies > 0 {
            groups.push(vec![Finger::Dummy; dummies]);
        }
        let mut current: Vec<Finger> = Vec::new();
        for pair in self.spec.pattern.chunks(2) {
            let letter = pair[0];
            let breaks = match (self.spec.sources, current.last()) {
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
        if dummies > 0 {
            groups.push(vec![Finger::Dummy; dummies]);
        }
        let mut x = 0;
        for fingers in groups {
            let width = self.island_width(fingers.len());
            self.islands.push(Island { x0: x, fingers });
            x += width + self.island_space;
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
                    self.add(
                        "Cont.drawing",
                        Rect::new(x, y, x + self.rules.cont, y + self.rules.cont),
                    );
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

    fn track(&mut self, net: &str, y: i64, span: (i64, i64)) {
        let rect = Rect::new(
            span.0,
            y - self.strap / 2,
            span.1,
            y - self.strap / 2 + self.strap,
        );
        self.add("Metal2.drawing", rect);
        self.tracks.push((net.to_string(), rect));
    }

    fn letter(island: &Island, finger: usize) -> char {
        match island.fingers[finger] {
            Finger::Device(letter) => letter,
            Finger::Dummy => unreachable!("dummy islands carry no nets"),
        }
    }

    /// Metal2 gate tracks above the row
    fn gate_straps(&mut self) {
        let pitch = self.rules.strap_pitch(self.strap);
        let first = ceil_to(
            self.pad_top + self.strap / 2 + self.rules.metal2.space,
            self.rules.grid,
        );
        let span = self.active_span();
        let islands = self.islands.clone();
        let nets = self.spec.gate_tracks.clone();
        for (track, net) in nets.iter().enumerate() {
            let y = first + track as i64 * pitch;
            self.track(net, y, span);
            let via_top = y + self.rules.via1 / 2 + self.rules.via1_m1_endcap;
            for island in islands.iter().filter(|i| Self::is_active(i)) {
                for finger in 0..island.fingers.len() {
                    if self.spec.terminals[&Self::letter(island, finger)].gate != *net {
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
    fn column_net(&self, island: &Island, column: usize) -> &str {
        let finger = if column == island.fingers.len() {
            column - 1
        } else {
            column
        };
        let terminals = &self.spec.terminals[&Self::letter(island, finger)];
        if column % 2 == 1 {
            &terminals.drain
        } else {
            &terminals.source
        }
    }

    /// Metal2 source and drain tracks below the row
    fn source_drain_straps(&mut self) {
        let pitch = self.rules.strap_pitch(self.strap);
        let first = floor_to(
            -self.rules.gate_endcap - self.strap / 2 - self.rules.metal2.space,
            self.rules.grid,
        );
        let span = self.active_span();
        let (_, _, cont_top) = self.column_contacts();
        let strap_top = cont_top + self.rules.m1_endcap;
        let islands = self.islands.clone();
        let nets = self.spec.lower_tracks.clone();
        self.strap_bottom = first;
        for (track, net) in nets.iter().enumerate() {
            let y = first - track as i64 * pitch;
            self.track(net, y, span);
            for island in islands.iter().filter(|i| Self::is_active(i)) {
                for column in 0..=island.fingers.len() {
                    if self.column_net(island, column) != net {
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
        let width =
            floor_to(self.pitch() - self.foot_space, 2 * self.rules.mfg).max(self.rules.cont);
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
        let m1_top = self.strap_bottom - self.foot_space.max(self.rules.metal1.space);
        let y0 = floor_to(m1_top + m1_inset - tie_height, self.rules.mfg);
        self.tie_y0 = y0;
        let last = self.islands.last().expect("a row has at least one island");
        let x0 = self.islands[0].x0;
        let x1 = last.x0 + self.island_width(last.fingers.len());
        self.tie_activ = Rect::new(x0, y0, x1, y0 + tie_height);
        self.add("Activ.drawing", self.tie_activ);

        // Contacts at the contact pitch, centred along the tie
        let pitch = self.rules.cont + self.rules.cont_space;
        let room = x1 - x0 - 2 * self.rules.activ_cont;
        let count = (room + self.rules.cont_space) / pitch;
        let start = x0
            + floor_to(
                (x1 - x0 - (count * pitch - self.rules.cont_space)) / 2,
                self.rules.mfg,
            );
        for index in 0..count {
            let x = start + index * pitch;
            let y = y0 + self.rules.activ_cont;
            self.add(
                "Cont.drawing",
                Rect::new(x, y, x + self.rules.cont, y + self.rules.cont),
            );
        }
        let metal = Rect::new(
            x0 + m1_inset,
            y0 + m1_inset,
            x1 - m1_inset,
            y0 + tie_height - m1_inset,
        );
        self.add("Metal1.drawing", metal);
        self.tie = metal;

        // Dummies: gate, source and drain on the body, by one block or by
        // a strip on each contact column up to a bar over the gate contacts
        let islands = self.islands.clone();
        for island in islands.iter().filter(|i| !Self::is_active(i)) {
            let left = self.column_x(island, 0);
            let right = self.column_x(island, island.fingers.len()) + self.rules.cont;
            let top = self.gate_cont_y0 + self.rules.cont + self.rules.m1_endcap;
            if !self.comb_dummies {
                self.add("Metal1.drawing", Rect::new(left, metal.y0, right, top));
                continue;
            }
            let bar_y0 = self.gate_cont_y0 - self.rules.m1_endcap;
            self.add("Metal1.drawing", Rect::new(left, bar_y0, right, top));
            for column in 0..=island.fingers.len() {
                let x = self.column_x(island, column);
                self.add(
                    "Metal1.drawing",
                    Rect::new(x, metal.y0, x + self.rules.cont, top),
                );
            }
        }
    }

    /// Implants and wells
    fn implants(&mut self) {
        let device_box = self
            .canvas
            .shapes
            .iter()
            .filter(|shape| shape.layer == "Activ.drawing" && shape.rect.y0 >= 0)
            .map(|shape| shape.rect)
            .reduce(|acc, rect| acc.union(&rect))
            .expect("a row has diffusion");
        let tie = Rect::new(
            device_box.x0,
            self.tie_y0,
            device_box.x1,
            self.tie_y0 + self.tie_height(),
        );
        match self.spec.fingers.device {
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
}

/// Metals from bottom to top, as the kit names them
pub const METALS: [&str; 7] = [
    "Metal1",
    "Metal2",
    "Metal3",
    "Metal4",
    "Metal5",
    "TopMetal1",
    "TopMetal2",
];

/// Drawing layer of a metal
pub fn metal_layer(metal: usize) -> &'static str {
    [
        "Metal1.drawing",
        "Metal2.drawing",
        "Metal3.drawing",
        "Metal4.drawing",
        "Metal5.drawing",
        "TopMetal1.drawing",
        "TopMetal2.drawing",
    ][metal]
}

/// Prefix of a metal's rules in the kit's rule values (Metal2 to Metal5 share Mn)
pub fn metal_rule_prefix(metal: usize) -> &'static str {
    ["M1", "Mn", "Mn", "Mn", "Mn", "TM1", "TM2"][metal]
}

/// Width, spacing, the two width-dependent spacings with their widths, and
/// area rules of a metal
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MetalRules {
    pub width: i64,
    pub space: i64,
    /// Spacing beside a line wider than wide_width (M1.e, Mn.e)
    pub wide_space: i64,
    pub wide_width: i64,
    /// Spacing beside a line wider than wider_width (M1.f, Mn.f)
    pub wider_space: i64,
    pub wider_width: i64,
    /// Side of the smallest square of the least area
    pub area_side: i64,
    /// Least area in square nanometres
    pub area: i64,
}

impl MetalRules {
    pub fn read(tech: &Tech, metal: usize) -> Result<MetalRules> {
        let prefix = metal_rule_prefix(metal);
        let rule = |suffix: &str| tech.nm(&format!("{}_{}", prefix, suffix));
        if metal >= 5 {
            // The top metals have no wide-metal spacing and no least area
            return Ok(MetalRules {
                width: rule("a")?,
                space: rule("b")?,
                wide_space: rule("b")?,
                wide_width: i64::MAX,
                wider_space: rule("b")?,
                wider_width: i64::MAX,
                area_side: 0,
                area: 0,
            });
        }
        let area = tech.rule(&format!("{}_d", prefix))?;
        Ok(MetalRules {
            width: rule("a")?,
            space: rule("b")?,
            wide_space: rule("e")?,
            wide_width: rule("e_w")?,
            wider_space: rule("f")?,
            wider_width: rule("f_w")?,
            area_side: ceil_to((area.sqrt() * 1000.0).ceil() as i64, tech.mfg_grid),
            area: (area * 1e6).round() as i64,
        })
    }

    /// Spacing beside a line whose narrow side is this wide. The kit's rules
    /// step with the width only where the parallel run is long, and this
    /// takes the step at any run.
    pub fn space_beside(&self, width: i64) -> i64 {
        if width > self.wider_width {
            self.wider_space
        } else if width > self.wide_width {
            self.wide_space
        } else {
            self.space
        }
    }

    /// Metal1's rule values of the kit, for tests that need no kit
    #[cfg(test)]
    pub(crate) fn metal1_example() -> MetalRules {
        MetalRules {
            width: 160,
            space: 180,
            wide_space: 220,
            wide_width: 300,
            wider_space: 600,
            wider_width: 10_000,
            area_side: 0,
            area: 0,
        }
    }

    /// Spacing between two shapes, by the wider of their narrow sides
    pub fn space_between(&self, first: Rect, second: Rect) -> i64 {
        let narrow = |rect: Rect| rect.width().min(rect.height());
        self.space_beside(narrow(first).max(narrow(second)))
    }
}

/// The cut between a metal and the one above it, and how far both metals
/// must enclose it
pub fn via_above(tech: &Tech, metal: usize) -> Result<(Cut, i64)> {
    Ok(match metal {
        0 => (
            Cut {
                layer: "Via1.drawing",
                size: tech.nm("V1_a")?,
                space: tech.nm("V1_b")?,
                array_space: tech.nm("V1_b1")?,
                array_limit: tech.rule("V1_b1_nr")? as i64,
            },
            tech.nm("V1_c1")?.max(tech.nm("Vn_c1")?),
        ),
        1..=3 => (
            Cut {
                layer: ["Via2.drawing", "Via3.drawing", "Via4.drawing"][metal - 1],
                size: tech.nm("Vn_a")?,
                space: tech.nm("Vn_b")?,
                array_space: tech.nm("Vn_b1")?,
                array_limit: tech.rule("Vn_b1_nr")? as i64,
            },
            tech.nm("Vn_c1")?,
        ),
        4 => (
            Cut::uniform("TopVia1.drawing", tech.nm("TV1_a")?, tech.nm("TV1_b")?),
            tech.nm("TV1_c")?.max(tech.nm("TV1_d")?),
        ),
        5 => (
            Cut::uniform("TopVia2.drawing", tech.nm("TV2_a")?, tech.nm("TV2_b")?),
            tech.nm("TV2_c")?.max(tech.nm("TV2_d")?),
        ),
        _ => {
            return Err(Error::Kit(format!(
                "no via above {}",
                METALS.get(metal).unwrap_or(&"that metal")
            )))
        }
    })
}

/// Side of the smallest square pad that every metal of a stack from lower
/// to upper can hold, with one cut of each via between them
pub fn stack_pad(tech: &Tech, lower: usize, upper: usize) -> Result<i64> {
    let mut side = 0;
    for metal in lower..=upper {
        let rules = MetalRules::read(tech, metal)?;
        side = side.max(rules.width).max(rules.area_side);
    }
    for metal in lower..upper {
        let (cut, enclosure) = via_above(tech, metal)?;
        side = side.max(cut.size + 2 * enclosure);
    }
    Ok(ceil_to(side, tech.mfg_grid))
}

/// Least length of a pad of a given width on every metal from lower to
/// upper: each metal's width and area, and one cut of each via with its enclosure
pub fn stack_length(tech: &Tech, lower: usize, upper: usize, width: i64) -> Result<i64> {
    let mut length = 0;
    for metal in lower..=upper {
        let rules = MetalRules::read(tech, metal)?;
        length = length
            .max(rules.width)
            .max((rules.area + width - 1) / width.max(1));
    }
    for metal in lower..upper {
        let (cut, enclosure) = via_above(tech, metal)?;
        length = length.max(cut.size + 2 * enclosure);
    }
    Ok(ceil_to(length, tech.mfg_grid))
}

impl Canvas {
    /// Via stack between two metals over an area: a pad on every metal from
    /// lower to upper and an array of cuts in each via between them. Where
    /// the area of earlier cuts of a via of the same net overlaps this one,
    /// the pads overlap and those cuts join them, so no second array is drawn.
    pub fn via_stack(
        &mut self,
        tech: &Tech,
        (lower, upper): (usize, usize),
        area: Rect,
        earlier: &mut Vec<(&'static str, Rect)>,
    ) -> Result<()> {
        for metal in lower..=upper {
            self.add(metal_layer(metal), area);
        }
        for metal in lower..upper {
            let (cut, enclosure) = via_above(tech, metal)?;
            let room = area.grow(-enclosure);
            let gaps: Vec<i64> = earlier
                .iter()
                .filter(|(layer, _)| *layer == cut.layer)
                .map(|(_, cuts)| rect_gap(cuts, &room))
                .collect();
            if let Some(gap) = gaps
                .iter()
                .find(|gap| **gap > 0 && **gap < cut.array_space.max(cut.space))
            {
                return Err(Error::Layout(format!(
                    "two via stacks come {} nm apart on {}, too close for both cut arrays and too far to share one",
                    gap, cut.layer
                )));
            }
            if !gaps.contains(&0) {
                self.cuts(&cut, room, tech.mfg_grid);
                earlier.push((cut.layer, room));
            }
        }
        Ok(())
    }
}

/// Larger of the x and y gaps between two rectangles, zero where they overlap
fn rect_gap(first: &Rect, second: &Rect) -> i64 {
    let dx = (second.x0 - first.x1).max(first.x0 - second.x1).max(0);
    let dy = (second.y0 - first.y1).max(first.y0 - second.y1).max(0);
    dx.max(dy)
}

/// x extent of a strap of a given width centred near x, on the manufacturing grid
pub fn column(rules: &Rules, x: i64, width: i64) -> (i64, i64) {
    let x0 = floor_to(x - width / 2, rules.mfg);
    (x0, x0 + width)
}

/// Micrometres as ngspice text without trailing zeros
pub fn nm_to_um_text(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// First line of a written subcircuit
pub fn netlist_header(cell: &str, file: &Path, ports: &[String]) -> String {
    format!(
        "* {}, written by babka from {}\n.subckt {} {}\n",
        cell,
        file.display(),
        cell,
        ports.join(" ")
    )
}

/// One kit transistor line of a subcircuit
pub fn device_line(name: &str, nets: [&str; 4], fingers: &Fingers, count: i64) -> String {
    format!(
        "{} {} {} {} {} {} w={}u l={}u ng={}\n",
        name,
        nets[0],
        nets[1],
        nets[2],
        nets[3],
        fingers.device.model(),
        nm_to_um_text(fingers.finger_width * count),
        nm_to_um_text(fingers.length),
        count
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometre_text() {
        assert_eq!(nm_to_um_text(130), "0.13");
        assert_eq!(nm_to_um_text(2000), "2");
        assert_eq!(nm_to_um_text(64000), "64");
        assert_eq!(nm_to_um_text(2005), "2.005");
    }

    #[test]
    fn spacing_steps_just_past_each_width() {
        let rules = MetalRules::metal1_example();
        assert_eq!(rules.space_beside(300), 180);
        assert_eq!(rules.space_beside(305), 220);
        assert_eq!(rules.space_beside(10_000), 220);
        assert_eq!(rules.space_beside(10_005), 600);
        let narrow = Rect::new(0, 0, 160, 50_000);
        let wide = Rect::new(0, 0, 10_005, 50_000);
        assert_eq!(rules.space_between(narrow, wide), 600);
        assert_eq!(rules.space_between(wide, narrow), 600);
        assert_eq!(rules.space_between(narrow, narrow), 180);
    }
}
