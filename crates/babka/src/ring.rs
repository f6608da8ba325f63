//! Substrate and n-well guard rings

use std::path::{Path, PathBuf};

use crate::draw::{netlist_header, Canvas, Rules};
use crate::error::{Error, Result};
use crate::geom::{Cell, Rect};
use crate::input::{
    bounded_length_nm, check_grid, check_keys, check_span, length_nm, text, MOST_BAND,
};
use crate::tech::{floor_to, Tech};

const SECTION: &str = "ring";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RingKind {
    /// p+ diffusion in the substrate, port vss
    Substrate,
    /// n+ diffusion in an NWell band, port vdd
    Nwell,
}

impl RingKind {
    pub fn port(&self) -> &'static str {
        match self {
            RingKind::Substrate => "vss",
            RingKind::Nwell => "vdd",
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            RingKind::Substrate => "substrate",
            RingKind::Nwell => "nwell",
        }
    }
}

/// NWell of an n-well ring
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Well {
    /// A band under the diffusion only; the interior stays substrate
    Band,
    /// The NWell covers the interior too, for PMOS parts that share the ring's well
    Filled,
}

/// Parameters of a guard ring, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Ring {
    pub cell: String,
    pub kind: RingKind,
    pub well: Well,
    /// Free interior, a multiple of the placement grid each way
    pub inner_width: i64,
    pub inner_height: i64,
    /// Width of the diffusion band
    pub width: i64,
    pub file: PathBuf,
}

/// Contacts across a band of diffusion: their number, spacing and pitch
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct ContactRows {
    pub rows: i64,
    pub space: i64,
    pub pitch: i64,
}

/// Contact rows across a band of a given width. Bands with more rows than
/// the kit's array limit take the wider array spacing both ways.
pub fn contact_rows(tech: &Tech, width: i64) -> Result<ContactRows> {
    let cont = tech.nm("Cnt_a")?;
    let room = width - 2 * tech.nm("Cnt_c")?;
    let fit = |space: i64| (room + space) / (cont + space);
    let mut space = tech.nm("Cnt_b")?;
    if fit(space) > tech.rule("Cnt_b1_nr")? as i64 {
        space = tech.nm("Cnt_b1")?;
    }
    Ok(ContactRows {
        rows: fit(space).max(1),
        space,
        pitch: cont + space,
    })
}

/// Contact pitch along a ring band of a given width
pub fn contact_pitch(tech: &Tech, width: i64) -> Result<i64> {
    Ok(contact_rows(tech, width)?.pitch)
}

/// Space from the ring's diffusion to its interior, enough for any primitive
/// whose outline fills the interior (only PMOS parts in a filled well)
pub fn clearance(tech: &Tech, kind: RingKind, well: Well) -> Result<i64> {
    let common = tech
        .nm("Act_b")?
        .max(tech.nm("M1_e")?)
        .max(tech.nm("M1_b")?);
    let ring = match (kind, well) {
        // pSD band against inner pSD, n+ diffusion and NWell
        (RingKind::Substrate, _) => {
            let psd = tech.nm("pSD_c")?;
            (psd + tech.nm("pSD_b")?)
                .max(psd + tech.nm("pSD_d")?)
                .max(tech.nm("NW_f")?)
        }
        // NWell band against inner n+ diffusion, substrate ties and an inner
        // NWell, which may be on another net until the level above ties it.
        // The deck derives nBuLay NW_NBL inside any wide NWell, so NBL.d
        // counts from that edge.
        (RingKind::Nwell, Well::Band) => {
            let well = tech.nm("NW_e")?;
            (well + tech.nm("NW_b1")?)
                .max(well + tech.nm("NBL_d")? - tech.nm("NW_NBL")?)
                .max(well + tech.nm("NW_d")?)
                .max(well + tech.nm("NW_f")?)
        }
        // n+ diffusion against inner pSD in the shared well
        (RingKind::Nwell, Well::Filled) => tech.nm("pSD_d1")?.max(tech.nm("Gat_d")?),
    };
    Ok(tech.snap_up(ring.max(common)))
}

impl Ring {
    /// Parse the [ring] table of a design file
    pub fn from_table(cell: &str, table: &toml::Table, file: &Path) -> Result<Ring> {
        check_keys(
            table,
            SECTION,
            &["kind", "inner_width", "inner_height", "width", "well"],
            file,
        )?;
        let kind = match text(table, SECTION, "kind", file)?.as_str() {
            "substrate" => RingKind::Substrate,
            "nwell" => RingKind::Nwell,
            other => {
                return Err(Error::design(
                    file,
                    "ring.kind",
                    format!("'{}' is neither substrate nor nwell", other),
                ))
            }
        };
        let well = match (kind, table.get("well")) {
            (_, None) => Well::Band,
            (RingKind::Nwell, Some(_)) => match text(table, SECTION, "well", file)?.as_str() {
                "band" => Well::Band,
                "filled" => Well::Filled,
                other => {
                    return Err(Error::design(
                        file,
                        "ring.well",
                        format!("'{}' is neither band nor filled", other),
                    ))
                }
            },
            (RingKind::Substrate, Some(_)) => {
                return Err(Error::design(
                    file,
                    "ring.well",
                    "only an nwell ring has a well",
                ))
            }
        };
        let ring = Ring {
            cell: cell.to_string(),
            kind,
            well,
            inner_width: length_nm(table, SECTION, "inner_width", file)?,
            inner_height: length_nm(table, SECTION, "inner_height", file)?,
            width: bounded_length_nm(table, SECTION, "width", MOST_BAND, file)?,
            file: file.to_path_buf(),
        };
        for (inner, side) in [
            ("inner_width", ring.inner_width),
            ("inner_height", ring.inner_height),
        ] {
            check_span(
                side + 2 * ring.width,
                "an interior with its bands",
                &[&format!("ring.{}", inner), "ring.width"],
                file,
            )?;
        }
        Ok(ring)
    }

    pub fn ports(&self) -> Vec<String> {
        vec![self.kind.port().to_string()]
    }

    /// ngspice subcircuit; a ring holds no device
    pub fn netlist(&self) -> String {
        let mut text = netlist_header(&self.cell, &self.file, &self.ports());
        text.push_str(&format!(".ends {}\n", self.cell));
        text
    }

    /// Refuse an interior off the placement grid and a band below the contact rule
    fn check_rules(&self, tech: &Tech) -> Result<()> {
        let grid = tech.place_grid;
        for (key, value) in [
            ("inner_width", self.inner_width),
            ("inner_height", self.inner_height),
        ] {
            let key = format!("{}.{}", SECTION, key);
            if value < grid {
                return Err(Error::design(
                    &self.file,
                    &key,
                    format!(
                        "{} nm is less than one step of the {} nm placement grid, the smallest interior",
                        value, grid
                    ),
                ));
            }
            if value % grid != 0 {
                return Err(Error::design(
                    &self.file,
                    &key,
                    format!(
                        "{} nm is not a multiple of the {} nm placement grid (nearest {} or {} nm)",
                        value,
                        grid,
                        floor_to(value, grid),
                        floor_to(value, grid) + grid
                    ),
                ));
            }
        }
        check_grid(tech, &self.file, &format!("{}.width", SECTION), self.width)?;
        let min_width = tech.nm("Cnt_a")? + 2 * tech.nm("Cnt_c")?;
        if self.width < min_width {
            return Err(Error::Rule {
                file: self.file.clone(),
                key: format!("{}.width", SECTION),
                rule: "Cnt.c".into(),
                message: format!(
                    "{} nm cannot enclose a contact, which needs {} nm",
                    self.width, min_width
                ),
            });
        }
        Ok(())
    }

    /// Draw the ring round an interior whose lower left corner lies on the grid
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        self.check_rules(tech)?;
        let rules = Rules::read(tech)?;
        let interior = Rect::new(0, 0, self.inner_width, self.inner_height);
        let mut canvas = Canvas::default();
        let bottom = draw_ring(
            tech,
            &mut canvas,
            interior,
            self.kind,
            self.well,
            self.width,
        )?;
        canvas.pin(self.kind.port(), "Metal1", bottom);
        Ok(canvas.finish(&rules, &self.cell, self.ports(), self.netlist()))
    }
}

/// Draw a ring of a band width round an interior and return its bottom
/// Metal1 band, where the port goes
pub fn draw_ring(
    tech: &Tech,
    canvas: &mut Canvas,
    interior: Rect,
    kind: RingKind,
    well: Well,
    width: i64,
) -> Result<Rect> {
    let gap = clearance(tech, kind, well)?;
    let inner = interior.grow(gap);
    let outer = inner.grow(width);

    // Diffusion and Metal1 bands
    let bands = band(outer, inner);
    for rect in &bands {
        canvas.add("Activ.drawing", *rect);
        canvas.add("Metal1.drawing", *rect);
    }

    // Implant or well round the diffusion
    let (layer, grow) = match kind {
        RingKind::Substrate => ("pSD.drawing", tech.nm("pSD_c")?),
        RingKind::Nwell => ("NWell.drawing", tech.nm("NW_e")?),
    };
    match well {
        Well::Band => {
            for rect in band(outer.grow(grow), inner.grow(-grow)) {
                canvas.add(layer, rect);
            }
        }
        Well::Filled => canvas.add(layer, outer.grow(grow)),
    }

    ring_contacts(tech, canvas, outer, inner, width)?;
    Ok(bands[0])
}

/// Contacts along the bottom and top bands from corner to corner, and up
/// the sides between them, never closer than the pitch
fn ring_contacts(
    tech: &Tech,
    canvas: &mut Canvas,
    outer: Rect,
    inner: Rect,
    width: i64,
) -> Result<()> {
    let cont = tech.nm("Cnt_a")?;
    let enclosure = tech.nm("Cnt_c")?;
    let mfg = tech.mfg_grid;
    let rows = contact_rows(tech, width)?;
    let span = rows.rows * rows.pitch - rows.space;
    let offset = floor_to((width - span) / 2, mfg);
    let across = |start: i64| (0..rows.rows).map(move |row| start + offset + row * rows.pitch);

    let along_x = spread(
        outer.x0 + enclosure,
        outer.x1 - enclosure - cont,
        rows.pitch,
        mfg,
    );
    for x in &along_x {
        for y in across(outer.y0).chain(across(inner.y1)) {
            canvas.add("Cont.drawing", Rect::new(*x, y, x + cont, y + cont));
        }
    }
    let lowest = outer.y0 + offset + (rows.rows - 1) * rows.pitch + rows.pitch;
    let highest = inner.y1 + offset - rows.pitch;
    if highest >= lowest {
        for y in spread(lowest, highest, rows.pitch, mfg) {
            for x in across(outer.x0).chain(across(inner.x1)) {
                canvas.add("Cont.drawing", Rect::new(x, y, x + cont, y + cont));
            }
        }
    }
    Ok(())
}

/// Four rectangles between an outer and an inner rectangle
fn band(outer: Rect, inner: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// Positions from first to last, evenly spread, at least pitch apart and
/// on the manufacturing grid. The pitch must be a multiple of that grid.
fn spread(first: i64, last: i64, pitch: i64, mfg: i64) -> Vec<i64> {
    let length = last - first;
    let steps = length / pitch;
    if steps == 0 {
        return vec![first + floor_to(length / 2, mfg)];
    }
    (0..=steps)
        .map(|step| first + floor_to(step * length / steps, mfg))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_keeps_the_pitch_and_both_ends() {
        let points = spread(0, 1000, 340, 5);
        assert_eq!(points, vec![0, 500, 1000]);
        let points = spread(70, 4750, 340, 5);
        assert_eq!(points.first(), Some(&70));
        assert_eq!(points.last(), Some(&4750));
        for pair in points.windows(2) {
            assert!(
                pair[1] - pair[0] >= 340 && pair[1] - pair[0] < 680,
                "{:?}",
                pair
            );
        }
        assert_eq!(spread(0, 100, 340, 5), vec![50]);
    }

    #[test]
    fn kind_must_be_known() {
        let table: toml::Table =
            "kind = \"deep\"\ninner_width = 4.0\ninner_height = 4.0\nwidth = 0.3\n"
                .parse()
                .unwrap();
        let err = Ring::from_table("cut", &table, Path::new("cut.toml"))
            .unwrap_err()
            .to_string();
        assert!(err.contains("ring.kind"), "{}", err);
    }
}
