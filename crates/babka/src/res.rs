//! rppd resistor array

use std::path::{Path, PathBuf};

use crate::draw::{netlist_header, nm_to_um_text, Canvas, MetalRules, Rules};
use crate::error::{Error, Result};
use crate::geom::{Cell, Rect};
use crate::input::{
    bounded, check_grid, check_keys, check_span, check_total, count, length_nm, text, MOST_SEGMENTS,
};
use crate::ring::{draw_ring, RingKind, Well};
use crate::tech::{ceil_to, floor_to, Tech};

const SECTION: &str = "resistors";

/// How the segments of one resistor are joined
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Connection {
    Series,
    Parallel,
}

/// Parameters of a resistor array, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Resistors {
    pub cell: String,
    pub segment_width: i64,
    /// Body length between the heads, under SalBlock
    pub segment_length: i64,
    /// Segments of each resistor
    pub segments: Vec<usize>,
    /// Resistor of each segment from left to right, counted from 0
    pub pattern: Vec<usize>,
    pub connection: Connection,
    /// Dummy segments at each end
    pub dummies: usize,
    pub file: PathBuf,
}

/// Role of one segment
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Segment {
    Active(usize),
    Dummy,
}

/// Which head of a segment
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Bottom,
    Top,
}

/// Heights and widths the array is drawn from
struct Frame {
    pitch: i64,
    /// Poly beyond the body at each end
    head: i64,
    /// Metal1 over a head contact, from the poly end inwards
    head_metal: i64,
    track: i64,
    track_pitch: i64,
    /// Room beyond M1.e that wide stubs ask of the ring's Metal1 (M1.f)
    ring_extra: i64,
}

impl Resistors {
    /// Parse the [resistors] table of a design file
    pub fn from_table(cell: &str, table: &toml::Table, file: &Path) -> Result<Resistors> {
        check_keys(
            table,
            SECTION,
            &[
                "segment_width",
                "segment_length",
                "segments",
                "pattern",
                "connection",
                "dummies",
            ],
            file,
        )?;
        let segments = segment_counts(table, file)?;
        let pattern = parse_pattern(&text(table, SECTION, "pattern", file)?, &segments, file)?;
        let connection = match text(table, SECTION, "connection", file)?.as_str() {
            "series" => Connection::Series,
            "parallel" => Connection::Parallel,
            other => {
                return Err(Error::design(
                    file,
                    "resistors.connection",
                    format!("'{}' is neither series nor parallel", other),
                ))
            }
        };
        let array = Resistors {
            cell: cell.to_string(),
            segment_width: length_nm(table, SECTION, "segment_width", file)?,
            segment_length: length_nm(table, SECTION, "segment_length", file)?,
            segments,
            pattern,
            connection,
            dummies: count(table, SECTION, "dummies", 0, file)?,
            file: file.to_path_buf(),
        };
        let total = array.pattern.len() + 2 * array.dummies;
        let keys = ["resistors.segments", "resistors.dummies"];
        check_total(total, MOST_SEGMENTS, "segments in the row", &keys, file)?;
        check_span(
            total as i64 * array.segment_width,
            "a row of segments",
            &[
                "resistors.segments",
                "resistors.dummies",
                "resistors.segment_width",
            ],
            file,
        )?;
        Ok(array)
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for index in 1..=self.segments.len() {
            ports.push(format!("a{}", index));
            ports.push(format!("b{}", index));
        }
        ports.push("sub".into());
        ports
    }

    /// ngspice subcircuit, one rppd per segment and no dummies
    pub fn netlist(&self) -> String {
        let mut text = netlist_header(&self.cell, &self.file, &self.ports());
        let size = format!(
            "w={}u l={}u",
            nm_to_um_text(self.segment_width),
            nm_to_um_text(self.segment_length)
        );
        for (resistor, &segments) in self.segments.iter().enumerate() {
            let number = resistor + 1;
            for segment in 1..=segments {
                let (a, b) = match self.connection {
                    Connection::Parallel => (format!("a{}", number), format!("b{}", number)),
                    Connection::Series => (
                        chain_net(number, segment - 1, segments),
                        chain_net(number, segment, segments),
                    ),
                };
                text.push_str(&format!(
                    "XR{}_{} {} {} sub rppd {}\n",
                    number, segment, a, b, size
                ));
            }
        }
        text.push_str(&format!(".ends {}\n", self.cell));
        text
    }

    /// Refuse a segment below the kit's rppd rules or off the grid
    fn check_rules(&self, tech: &Tech) -> Result<()> {
        for (key, value, rule, name) in [
            ("segment_width", self.segment_width, "Rppd_a", "Rppd.a"),
            ("segment_length", self.segment_length, "Rppd_e", "Rppd.e"),
        ] {
            let least = tech.nm(rule)?;
            if value < least {
                return Err(Error::Rule {
                    file: self.file.clone(),
                    key: format!("{}.{}", SECTION, key),
                    rule: name.into(),
                    message: format!("{} nm is below the kit's {} nm", value, least),
                });
            }
            check_grid(tech, &self.file, &format!("{}.{}", SECTION, key), value)?;
        }

        // Each segment's stubs and tracks are as wide as the segment and
        // longer than it is wide, so a wider segment would need slits in them
        let slit = tech.nm("Slt_c")?;
        if self.segment_width > slit {
            return Err(Error::Rule {
                file: self.file.clone(),
                key: format!("{}.segment_width", SECTION),
                rule: "Slt.c".into(),
                message: format!(
                    "{} nm would draw Metal1 stubs and Metal2 tracks that need slits; the widest segment that needs none is {} nm",
                    self.segment_width, slit
                ),
            });
        }
        Ok(())
    }

    fn frame(&self, tech: &Tech, rules: &Rules) -> Result<Frame> {
        // Neighbouring heads and stubs are wide Metal1, and series joins may end
        // one space apart on a wide Metal2 track. Stubs and tracks of wide
        // segments take the spacing of their width.
        let landing = tech.nm("V1_a")? + 2 * tech.nm("V1_c1")?;
        let track = self.segment_width.max(landing).max(tech.nm("Mn_a")?);
        let metal1 = MetalRules::read(tech, 0)?;
        let metal2 = MetalRules::read(tech, 1)?;
        let space = tech
            .nm("Gat_b")?
            .max(metal1.wide_space)
            .max(metal2.wide_space)
            .max(metal1.space_beside(self.segment_width))
            .max(metal2.space_beside(track));
        let pitch = ceil_to(self.segment_width + space, 2 * tech.mfg_grid);
        let head = tech.nm("Rppd_c")? + tech.nm("Cnt_a")? + tech.nm("Cnt_d")?;
        let head_metal = head - tech.nm("Rppd_c")? + tech.nm("M1_c1")?;

        // Tracks as wide as a segment, so a parallel array's track carries its current
        let track_space = metal2.space_beside(track);
        Ok(Frame {
            pitch,
            head,
            head_metal,
            track,
            track_pitch: ceil_to(track + track_space, rules.mfg),
            ring_extra: (metal1.space_beside(self.segment_width) - metal1.wide_space).max(0),
        })
    }

    /// Segments from left to right, dummies at both ends
    fn row(&self) -> Vec<Segment> {
        let mut row = vec![Segment::Dummy; self.dummies];
        row.extend(
            self.pattern
                .iter()
                .map(|&resistor| Segment::Active(resistor)),
        );
        row.extend(vec![Segment::Dummy; self.dummies]);
        row
    }

    /// Draw the array and its substrate ring
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        self.check_rules(tech)?;
        let rules = Rules::read(tech)?;
        let frame = self.frame(tech, &rules)?;
        let row = self.row();
        let mut canvas = Canvas::default();
        let width = self.segment_width;
        let length = self.segment_length;
        let xs: Vec<i64> = (0..row.len() as i64)
            .map(|index| index * frame.pitch)
            .collect();

        // Poly segments with their contact heads
        for &x in &xs {
            canvas.add(
                "GatPoly.drawing",
                Rect::new(x, -frame.head, x + width, length + frame.head),
            );
            canvas.add("PolyRes.drawing", Rect::new(x, 0, x + width, length));
            self.head_contacts(tech, &mut canvas, x)?;
        }

        // Implant and blocks over the whole row
        let first = xs[0];
        let last = xs[xs.len() - 1] + width;
        let psd = tech.nm("Rppd_b")?;
        let salblock = tech.nm("Sal_c")?;
        let block = tech.nm("Rppd_d")?;
        canvas.add(
            "pSD.drawing",
            Rect::new(
                first - psd,
                -frame.head - psd,
                last + psd,
                length + frame.head + psd,
            ),
        );
        canvas.add(
            "SalBlock.drawing",
            Rect::new(first - salblock, 0, last + salblock, length),
        );
        canvas.add(
            "EXTBlock.drawing",
            Rect::new(
                first - salblock.max(block),
                -frame.head - block,
                last + salblock.max(block),
                length + frame.head + block,
            ),
        );

        // Metal2 tracks, one per resistor above and below, in opposite
        // orders so that every resistor has one near and one far stub
        let resistors = self.segments.len();
        let active: Vec<usize> = (0..row.len())
            .filter(|&index| row[index] != Segment::Dummy)
            .collect();
        let span = (xs[active[0]], xs[active[active.len() - 1]] + width);
        let track_y = |resistor: usize, side: Side| -> (i64, i64) {
            let level = match side {
                Side::Top => resistor,
                Side::Bottom => resistors - 1 - resistor,
            } as i64;
            match side {
                Side::Top => {
                    let y0 = length + frame.head + level * frame.track_pitch;
                    (y0, y0 + frame.track)
                }
                Side::Bottom => {
                    let y1 = -frame.head - level * frame.track_pitch;
                    (y1 - frame.track, y1)
                }
            }
        };

        // Segments of each resistor, left to right
        let mut members: Vec<Vec<i64>> = vec![Vec::new(); resistors];
        for &index in &active {
            if let Segment::Active(resistor) = row[index] {
                members[resistor].push(xs[index]);
            }
        }

        for (resistor, xs) in members.iter().enumerate() {
            let number = resistor + 1;
            for side in [Side::Bottom, Side::Top] {
                let (y0, y1) = track_y(resistor, side);
                for &x in xs {
                    self.stub(&rules, &mut canvas, &frame, x, side, (y0, y1));
                }
            }
            let (a, b) = (format!("a{}", number), format!("b{}", number));
            match self.connection {
                // Feed from opposite ends, so every segment's path along the tracks is equal
                Connection::Parallel => {
                    let (y0, y1) = track_y(resistor, Side::Top);
                    let top = Rect::new(span.0, y0, span.1, y1);
                    port_track(&mut canvas, &a, top, frame.track, true);
                    let (y0, y1) = track_y(resistor, Side::Bottom);
                    let bottom = Rect::new(span.0, y0, span.1, y1);
                    port_track(&mut canvas, &b, bottom, frame.track, false);
                }
                // Join neighbours in turn at the top and the bottom; the ends run out to the span's edges
                Connection::Series => {
                    for join in 0..xs.len().saturating_sub(1) {
                        let side = if join % 2 == 0 {
                            Side::Top
                        } else {
                            Side::Bottom
                        };
                        let (y0, y1) = track_y(resistor, side);
                        canvas.add(
                            "Metal2.drawing",
                            Rect::new(xs[join], y0, xs[join + 1] + width, y1),
                        );
                    }
                    let (y0, y1) = track_y(resistor, Side::Bottom);
                    let start = Rect::new(span.0, y0, xs[0] + width, y1);
                    port_track(&mut canvas, &a, start, frame.track, true);
                    let side = if xs.len() % 2 == 0 {
                        Side::Bottom
                    } else {
                        Side::Top
                    };
                    let (y0, y1) = track_y(resistor, side);
                    let end = Rect::new(xs[xs.len() - 1], y0, span.1, y1);
                    port_track(&mut canvas, &b, end, frame.track, false);
                }
            }
        }

        // Substrate ring round everything drawn, tying the dummies and the substrate to sub
        let drawn = canvas
            .shapes
            .iter()
            .map(|shape| shape.rect)
            .reduce(|acc, rect| acc.union(&rect))
            .expect("an array has shapes");
        // Stubs of segments wider than the M1.f width keep that rule's
        // spacing from the ring's Metal1
        let interior = Rect::new(
            floor_to(drawn.x0, rules.mfg),
            floor_to(drawn.y0, rules.mfg),
            ceil_to(drawn.x1, rules.mfg),
            ceil_to(drawn.y1, rules.mfg),
        )
        .grow(frame.ring_extra);
        let band_width = tech.nm("Cnt_a")? + 2 * tech.nm("Cnt_c")?;
        let bottom = draw_ring(
            tech,
            &mut canvas,
            interior,
            RingKind::Substrate,
            Well::Band,
            band_width,
        )?;
        let inner_left = bottom.x0 + band_width;
        let inner_right = bottom.x1 - band_width;
        for (index, segment) in row.iter().enumerate() {
            if *segment != Segment::Dummy {
                continue;
            }
            let x = xs[index];
            for (y0, y1) in [
                (-frame.head, -frame.head + frame.head_metal),
                (length + frame.head - frame.head_metal, length + frame.head),
            ] {
                let bar = if index < self.dummies {
                    Rect::new(inner_left - band_width, y0, x + width, y1)
                } else {
                    Rect::new(x, y0, inner_right + band_width, y1)
                };
                canvas.add("Metal1.drawing", bar);
            }
        }
        canvas.pin("sub", "Metal1", bottom);
        Ok(canvas.finish(&rules, &self.cell, self.ports(), self.netlist()))
    }

    /// Contacts across both heads of a segment, with their Metal1
    fn head_contacts(&self, tech: &Tech, canvas: &mut Canvas, x: i64) -> Result<()> {
        let cont = tech.nm("Cnt_a")?;
        let space = tech.nm("Cnt_b")?;
        let enclosure = tech.nm("Cnt_d")?;
        let to_block = tech.nm("Rppd_c")?;
        let endcap = tech.nm("M1_c1")?;
        let room = self.segment_width - 2 * enclosure;
        let columns = ((room + space) / (cont + space)).max(1);
        let span = columns * cont + (columns - 1) * space;
        let x0 = x + floor_to((self.segment_width - span) / 2, tech.mfg_grid);
        let length = self.segment_length;
        let head = to_block + cont + enclosure;
        for (y0, metal) in [
            (
                -to_block - cont,
                Rect::new(x, -head, x + self.segment_width, -to_block + endcap),
            ),
            (
                length + to_block,
                Rect::new(
                    x,
                    length + to_block - endcap,
                    x + self.segment_width,
                    length + head,
                ),
            ),
        ] {
            for column in 0..columns {
                let cx = x0 + column * (cont + space);
                canvas.add("Cont.drawing", Rect::new(cx, y0, cx + cont, y0 + cont));
            }
            canvas.add("Metal1.drawing", metal);
        }
        Ok(())
    }

    /// Metal1 from a head out to its resistor's track, with the Via1 array there
    fn stub(
        &self,
        rules: &Rules,
        canvas: &mut Canvas,
        frame: &Frame,
        x: i64,
        side: Side,
        (y0, y1): (i64, i64),
    ) {
        let x1 = x + self.segment_width;
        let stub = match side {
            Side::Top => Rect::new(
                x,
                self.segment_length + frame.head - frame.head_metal,
                x1,
                y1,
            ),
            Side::Bottom => Rect::new(x, y0, x1, -frame.head + frame.head_metal),
        };
        canvas.add("Metal1.drawing", stub);
        canvas.via1_array(rules, Rect::new(x, y0, x1, y1));
    }
}

/// Net at a joint of a series chain: a at the start, b at the end
fn chain_net(number: usize, joint: usize, segments: usize) -> String {
    if joint == 0 {
        format!("a{}", number)
    } else if joint == segments {
        format!("b{}", number)
    } else {
        format!("r{}_{}", number, joint)
    }
}

/// A square at the left or right end of a track, where its pin goes
/// Metal2 track that ends at a port, with the port's pin on its left or right end
fn port_track(canvas: &mut Canvas, name: &str, track: Rect, size: i64, left: bool) {
    canvas.add("Metal2.drawing", track);
    canvas.pin(name, "Metal2", end_piece(track, size, left));
}

fn end_piece(track: Rect, size: i64, left: bool) -> Rect {
    let size = size.min(track.width());
    if left {
        Rect::new(track.x0, track.y0, track.x0 + size, track.y1)
    } else {
        Rect::new(track.x1 - size, track.y0, track.x1, track.y1)
    }
}

/// Segments of each resistor, at least one each
fn segment_counts(table: &toml::Table, file: &Path) -> Result<Vec<usize>> {
    let key = "resistors.segments";
    let values = match table.get("segments") {
        Some(toml::Value::Array(values)) => values,
        Some(_) => {
            return Err(Error::design(
                file,
                key,
                "must be a list of whole numbers, one per resistor",
            ))
        }
        None => return Err(Error::design(file, key, "missing")),
    };
    if values.is_empty() || values.len() > 9 {
        return Err(Error::design(file, key, "must name 1 to 9 resistors"));
    }
    values
        .iter()
        .map(|value| match value {
            toml::Value::Integer(number) => bounded(*number, 1, key, file),
            _ => Err(Error::design(
                file,
                key,
                "every entry must be a whole number of 1 or more",
            )),
        })
        .collect()
}

/// Digits naming the resistor of each segment, each as often as it has segments
fn parse_pattern(pattern: &str, segments: &[usize], file: &Path) -> Result<Vec<usize>> {
    let key = "resistors.pattern";
    let mut order = Vec::new();
    for digit in pattern.chars() {
        match digit.to_digit(10) {
            Some(number) if number >= 1 && (number as usize) <= segments.len() => {
                order.push(number as usize - 1)
            }
            _ => {
                return Err(Error::design(
                    file,
                    key,
                    format!(
                        "'{}' names no resistor (digits 1 to {})",
                        digit,
                        segments.len()
                    ),
                ))
            }
        }
    }
    for (resistor, &wanted) in segments.iter().enumerate() {
        let found = order.iter().filter(|&&entry| entry == resistor).count();
        if found != wanted {
            return Err(Error::design(
                file,
                key,
                format!(
                    "holds {} segments of resistor {}, where segments gives {}",
                    found,
                    resistor + 1,
                    wanted
                ),
            ));
        }
    }
    Ok(order)
}
