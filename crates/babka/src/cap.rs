//! MIM capacitor arrays

use std::path::{Path, PathBuf};

use crate::draw::{netlist_header, nm_to_um_text, Canvas, Cut, MetalRules, Rules};
use crate::error::{Error, Result};
use crate::geom::{Cell, Rect};
use crate::input::{
    bounded, check_grid, check_keys, check_span, check_total, count, length_nm, text, MOST_UNITS,
};
use crate::tech::{floor_to, Tech};

const SECTION: &str = "capacitors";

/// A pattern names capacitors by single digits
const MOST_CAPACITORS: usize = 9;

/// Parameters of an array of matched capacitors, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Capacitors {
    pub cell: String,
    /// MIM of one unit
    pub unit_width: i64,
    pub unit_height: i64,
    /// Units of each capacitor, capacitor k at index k - 1
    pub units: Vec<usize>,
    /// Capacitor of each column, left to right, counted from 1
    pub pattern: Vec<usize>,
    /// Rings of dummy units round the core
    pub dummies: usize,
    pub file: PathBuf,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Plate {
    Top,
    Bottom,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Above,
    Below,
}

/// Side a plate leaves the core by. Capacitor 2 mirrors capacitor 1, so
/// each pair of capacitors sees the same wiring.
fn side(capacitor: usize, plate: Plate) -> Side {
    match (capacitor % 2 == 1, plate) {
        (true, Plate::Top) | (false, Plate::Bottom) => Side::Above,
        _ => Side::Below,
    }
}

/// Kit rules and pitches of one array, in nanometres
struct Grid {
    width: i64,
    height: i64,
    column_pitch: i64,
    row_pitch: i64,
    /// Metal5 enclosure of the MIM
    plate_margin: i64,
    /// TopMetal1 beyond the MIM
    overhang: i64,
    /// TopMetal2 strap over each column
    strap_width: i64,
    bus_width: i64,
    bus_space: i64,
    vmim: Cut,
    vmim_margin: i64,
    via4: Cut,
    via4_endcap: i64,
    /// Widest Metal4 that needs no slit (Slt.c), and Metal4's spacings
    slit_width: i64,
    metal4: MetalRules,
    topvia1: Cut,
    topvia1_inset: i64,
    topvia2: Cut,
    topvia2_enclosure: i64,
    mfg: i64,
}

impl Grid {
    fn new(capacitors: &Capacitors, tech: &Tech) -> Result<Grid> {
        // TopMetal1 overhangs the MIM so that every Vmim keeps the TopVia1 enclosure
        let overhang = tech.nm("TV1_d")? - tech.nm("Mim_d")?;
        let plate_margin = tech.nm("Mim_c")?;

        // Space the MIMs for MIM.b, TM1.b between overhangs, MIM.e and Mn.f,
        // since the Metal5 plates of large units are wide
        let gap = tech
            .nm("Mim_b")?
            .max(tech.nm("TM1_b")? + 2 * overhang)
            .max(tech.nm("Mim_e")? + overhang)
            .max(2 * plate_margin + tech.nm("Mn_f")?);

        // Straps stay at most TM2.bR wide, so the recommended 5 um spacing of
        // long wide TopMetal2 never applies between neighbouring straps
        let strap_least = tech
            .nm("TM2_a")?
            .max(tech.nm("TV2_a")? + 2 * tech.nm("TV2_d")?);
        let column_pitch = (capacitors.unit_width + gap).max(strap_least + tech.nm("TM2_b")?);
        let strap_width = (column_pitch - tech.nm("TM2_b")?).min(tech.nm("TM2_bR_w")?);

        let topvia2_enclosure = tech.nm("TV2_c")?.max(tech.nm("TV2_d")?);
        let topvia2 = tech.nm("TV2_a")?;
        let topvia1 = tech.nm("TV1_a")?;
        Ok(Grid {
            width: capacitors.unit_width,
            height: capacitors.unit_height,
            column_pitch,
            row_pitch: capacitors.unit_height + gap,
            plate_margin,
            overhang,
            strap_width,
            bus_width: tech.nm("TM1_a")?.max(topvia2 + 2 * topvia2_enclosure),
            bus_space: tech.nm("TM1_b")?.max(tech.nm("Mn_f")?),
            // Vmim at the kit PCell's spacing of twice TV1.b, as the deck has no Vmim rule
            vmim: Cut::uniform("Vmim.drawing", topvia1, 2 * tech.nm("TV1_b")?),
            vmim_margin: tech.nm("Mim_d")?,
            via4: Cut {
                layer: "Via4.drawing",
                size: tech.nm("Vn_a")?,
                space: tech.nm("Vn_b")?,
                array_space: tech.nm("Vn_b1")?,
                array_limit: tech.rule("Vn_b1_nr")? as i64,
            },
            via4_endcap: tech.nm("Vn_c1")?,
            slit_width: tech.nm("Slt_c")?,
            metal4: MetalRules::read(tech, 3)?,
            topvia1: Cut::uniform("TopVia1.drawing", topvia1, tech.nm("TV1_b")?),
            topvia1_inset: tech.nm("TV1_d")? - overhang,
            topvia2: Cut::uniform("TopVia2.drawing", topvia2, tech.nm("TV2_b")?),
            topvia2_enclosure,
            mfg: tech.mfg_grid,
        })
    }

    /// MIM of the unit in a column and row, dummies included
    fn mim(&self, column: usize, row: usize) -> Rect {
        let x = column as i64 * self.column_pitch;
        let y = row as i64 * self.row_pitch;
        Rect::new(x, y, x + self.width, y + self.height)
    }

    /// TopMetal2 strap centred over a column
    fn strap(&self, mim: Rect) -> (i64, i64) {
        let x0 = mim.x0 + floor_to((self.width - self.strap_width) / 2, self.mfg);
        (x0, x0 + self.strap_width)
    }

    /// x extents of the Metal4 under a column's bottom plate. A plate wider
    /// than Slt.c allows without a slit is split into equal bars at the
    /// spacing their width asks, so that no Metal4 needs one.
    fn bottom_bars(&self, mim: Rect) -> Vec<(i64, i64)> {
        let (x0, x1) = (mim.x0 - self.plate_margin, mim.x1 + self.plate_margin);
        let span = x1 - x0;
        let mut bars = 1;
        let mut width = span;
        let mut space = 0;
        while width > self.slit_width {
            bars += 1;
            space = self.metal4.space_beside(self.slit_width);
            width = floor_to((span - (bars - 1) * space) / bars, self.mfg);
        }
        (0..bars)
            .map(|bar| {
                let left = x0 + bar * (width + space);
                (left, left + width)
            })
            .collect()
    }
}

impl Capacitors {
    /// Parse the [capacitors] table of a design file
    pub fn from_table(cell: &str, table: &toml::Table, file: &Path) -> Result<Capacitors> {
        check_keys(
            table,
            SECTION,
            &["unit_width", "unit_height", "units", "pattern", "dummies"],
            file,
        )?;
        let units = units(table, file)?;
        let capacitors = Capacitors {
            cell: cell.to_string(),
            unit_width: length_nm(table, SECTION, "unit_width", file)?,
            unit_height: length_nm(table, SECTION, "unit_height", file)?,
            pattern: pattern(&text(table, SECTION, "pattern", file)?, units.len(), file)?,
            units,
            dummies: count(table, SECTION, "dummies", 0, file)?,
            file: file.to_path_buf(),
        };
        capacitors.check_rows()?;
        capacitors.check_size()?;
        Ok(capacitors)
    }

    /// Refuse an array of too many units, or one whose MIMs alone span more than the bound
    fn check_size(&self) -> Result<()> {
        let file = &self.file;
        let columns = self.pattern.len() + 2 * self.dummies;
        let rows = self.rows() + 2 * self.dummies;
        let keys = [
            "capacitors.units",
            "capacitors.pattern",
            "capacitors.dummies",
        ];
        check_total(
            columns * rows,
            MOST_UNITS,
            "units in the array",
            &keys,
            file,
        )?;
        check_span(
            columns as i64 * self.unit_width,
            "a row of MIMs",
            &[
                "capacitors.pattern",
                "capacitors.dummies",
                "capacitors.unit_width",
            ],
            file,
        )?;
        check_span(
            rows as i64 * self.unit_height,
            "a column of MIMs",
            &[
                "capacitors.units",
                "capacitors.pattern",
                "capacitors.dummies",
                "capacitors.unit_height",
            ],
            file,
        )
    }

    /// Columns that capacitor k owns
    fn columns_of(&self, capacitor: usize) -> usize {
        self.pattern.iter().filter(|k| **k == capacitor).count()
    }

    /// Units in every column
    pub fn rows(&self) -> usize {
        self.units[0] / self.columns_of(1)
    }

    /// Every capacitor must fill its columns with the same number of units
    fn check_rows(&self) -> Result<()> {
        let key = format!("{}.units", SECTION);
        let rows = self.rows();
        for (index, units) in self.units.iter().enumerate() {
            let columns = self.columns_of(index + 1);
            if units % columns != 0 {
                return Err(Error::design(
                    &self.file,
                    &key,
                    format!(
                        "capacitor {} has {} units in {} columns, not a whole number of rows",
                        index + 1,
                        units,
                        columns
                    ),
                ));
            }
            if units / columns != rows {
                return Err(Error::design(
                    &self.file,
                    &key,
                    format!(
                        "capacitor {} fills {} rows and capacitor 1 fills {}; every column must hold the same number of units",
                        index + 1,
                        units / columns,
                        rows
                    ),
                ));
            }
        }
        Ok(())
    }

    /// Subcircuit ports: top and bottom of each capacitor, then vss under dummies
    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for capacitor in 1..=self.units.len() {
            ports.push(format!("top{}", capacitor));
            ports.push(format!("bottom{}", capacitor));
        }
        if self.dummies > 0 {
            ports.push("vss".into());
        }
        ports
    }

    /// ngspice subcircuit, one line per active unit; dummies are not listed
    pub fn netlist(&self) -> String {
        let mut text = netlist_header(&self.cell, &self.file, &self.ports());
        for (index, units) in self.units.iter().enumerate() {
            let capacitor = index + 1;
            for unit in 1..=*units {
                text.push_str(&format!(
                    "XC{k}_{unit} top{k} bottom{k} cap_cmim w={}u l={}u\n",
                    nm_to_um_text(self.unit_width),
                    nm_to_um_text(self.unit_height),
                    k = capacitor,
                ));
            }
        }
        text.push_str(&format!(".ends {}\n", self.cell));
        text
    }

    /// Refuse a unit off the grid, below the MIM rules or too small for its TopVia2
    fn check_rules(&self, tech: &Tech) -> Result<()> {
        let rule = |key: &str, rule: &str, message: String| Error::Rule {
            file: self.file.clone(),
            key: format!("{}.{}", SECTION, key),
            rule: rule.to_string(),
            message,
        };
        let sides = [
            ("unit_width", self.unit_width),
            ("unit_height", self.unit_height),
        ];
        for (key, value) in sides {
            check_grid(tech, &self.file, &format!("{}.{}", SECTION, key), value)?;
            let least = tech.nm("Mim_a")?;
            if value < least {
                return Err(rule(
                    key,
                    "MIM.a",
                    format!("{} nm is below {} nm", value, least),
                ));
            }
        }
        // Name the shorter side for too little area and the longer for too much
        let (shorter, longer) = if self.unit_height < self.unit_width {
            ("unit_height", "unit_width")
        } else {
            ("unit_width", "unit_height")
        };
        let area = self.unit_width as f64 * self.unit_height as f64 / 1e6;
        let size = format!(
            "{} x {} um",
            nm_to_um_text(self.unit_width),
            nm_to_um_text(self.unit_height)
        );
        if area < tech.rule("Mim_f")? {
            return Err(rule(
                shorter,
                "MIM.f",
                format!(
                    "a unit of {} holds {:.4} um2, below {} um2",
                    size,
                    area,
                    tech.rule("Mim_f")?
                ),
            ));
        }
        if area > tech.rule("Mim_g")? {
            return Err(rule(
                longer,
                "MIM.g",
                format!(
                    "a unit of {} holds {:.4} um2, above {} um2",
                    size,
                    area,
                    tech.rule("Mim_g")?
                ),
            ));
        }

        // Leave room for a TopVia2 on the TopMetal1 over the unit
        let overhang = tech.nm("TV1_d")? - tech.nm("Mim_d")?;
        let least = tech.nm("TV2_a")? + 2 * (tech.nm("TV2_c")? - overhang);
        for (key, value) in sides {
            if value < least {
                return Err(rule(
                    key,
                    "TV2.c",
                    format!(
                        "{} nm leaves no room for a TopVia2 on the top plate, which needs {} nm",
                        value, least
                    ),
                ));
            }
        }
        Ok(())
    }

    /// Draw the array. Every column carries one capacitor's units on a
    /// Metal5 bottom plate and a TopMetal1 top plate. Bottom plates leave by
    /// Metal4 straps under the dummies, top plates by TopMetal2 straps over
    /// them, so that no TopMetal1 crosses a MIM of another net.
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        self.check_rules(tech)?;
        let rules = Rules::read(tech)?;
        let grid = Grid::new(self, tech)?;
        let mut canvas = Canvas::default();
        let dummies = self.dummies;
        let columns = self.pattern.len() + 2 * dummies;
        let rows = self.rows() + 2 * dummies;
        let core_rows = dummies..dummies + self.rows();

        // Draw every unit's MIM with its Vmim array
        for column in 0..columns {
            for row in 0..rows {
                let mim = grid.mim(column, row);
                canvas.add("MIM.drawing", mim);
                canvas.cuts(&grid.vmim, mim.grow(-grid.vmim_margin), grid.mfg);
            }
        }

        // Draw one Metal5 and one TopMetal1 plate per core column
        let core = grid
            .mim(dummies, dummies)
            .union(&grid.mim(dummies + self.pattern.len() - 1, rows - dummies - 1));
        let margin = grid.plate_margin;
        for index in 0..self.pattern.len() {
            let column = dummies + index;
            let mim = grid.mim(column, dummies);
            let bottom = Rect::new(
                mim.x0 - margin,
                core.y0 - margin,
                mim.x1 + margin,
                core.y1 + margin,
            );
            canvas.add("Metal5.drawing", bottom);
            canvas.add(
                "TopMetal1.drawing",
                Rect::new(
                    mim.x0 - grid.overhang,
                    core.y0 - grid.overhang,
                    mim.x1 + grid.overhang,
                    core.y1 + grid.overhang,
                ),
            );

            // Land TopVia2 over every unit, since a column of one unit has no
            // gap between MIMs; it stacks on the Vmims, which the deck and
            // Magic accept. Drop to Metal4 by a Via4 row either side of the unit.
            let (strap_x0, strap_x1) = grid.strap(mim);
            let reach = grid.topvia2_enclosure - grid.overhang;
            for row in core_rows.clone() {
                let unit = grid.mim(column, row);
                let landing = Rect::new(
                    (unit.x0 + reach).max(strap_x0 + grid.topvia2_enclosure),
                    unit.y0 + reach,
                    (unit.x1 - reach).min(strap_x1 - grid.topvia2_enclosure),
                    unit.y1 - reach,
                );
                canvas.cuts(&grid.topvia2, landing, grid.mfg);
                for (x0, x1) in grid.bottom_bars(mim) {
                    for band in [
                        Rect::new(x0, unit.y0 - margin, x1, unit.y0),
                        Rect::new(x0, unit.y1, x1, unit.y1 + margin),
                    ] {
                        canvas.cuts(&grid.via4, band.grow(-grid.via4_endcap), grid.mfg);
                    }
                }
            }
        }

        // Draw the dummy rings with both plates on vss
        let mut outer = core.grow(margin);
        if dummies > 0 {
            let bands = [
                (0, 0, columns - 1, dummies - 1),
                (0, rows - dummies, columns - 1, rows - 1),
                (0, 0, dummies - 1, rows - 1),
                (columns - dummies, 0, columns - 1, rows - 1),
            ];
            for (column0, row0, column1, row1) in bands {
                let span = grid.mim(column0, row0).union(&grid.mim(column1, row1));
                canvas.add("Metal5.drawing", span.grow(margin));
                canvas.add("TopMetal1.drawing", span.grow(grid.overhang));
            }
            let left = grid.mim(0, 0).union(&grid.mim(dummies - 1, rows - 1));
            canvas.pin("vss", "TopMetal1", left.grow(grid.overhang));
            outer = grid
                .mim(0, 0)
                .union(&grid.mim(columns - 1, rows - 1))
                .grow(margin);
            self.ties(&grid, &mut canvas, columns, rows);
        }

        // Run the buses beyond the rings, nearest first on each side
        let span = (core.x0 - margin, core.x1 + margin);
        for side in [Side::Above, Side::Below] {
            let mut plates: Vec<(usize, Plate)> = (1..=self.units.len())
                .flat_map(|capacitor| [(capacitor, Plate::Top), (capacitor, Plate::Bottom)])
                .filter(|(capacitor, plate)| self::side(*capacitor, *plate) == side)
                .collect();
            plates.sort_by_key(|(capacitor, plate)| ((capacitor - 1) / 2, *plate == Plate::Bottom));
            for (place, (capacitor, plate)) in plates.into_iter().enumerate() {
                let offset = grid.bus_space + place as i64 * (grid.bus_width + grid.bus_space);
                let (y0, y1) = match side {
                    Side::Above => (outer.y1 + offset, outer.y1 + offset + grid.bus_width),
                    Side::Below => (outer.y0 - offset - grid.bus_width, outer.y0 - offset),
                };
                let bus = Rect::new(span.0, y0, span.1, y1);
                self.exits(&grid, &mut canvas, capacitor, plate, bus, core);
            }
        }

        Ok(canvas.finish(&rules, &self.cell, self.ports(), self.netlist()))
    }

    /// One plate's bus with a strap from each of its columns
    fn exits(
        &self,
        grid: &Grid,
        canvas: &mut Canvas,
        capacitor: usize,
        plate: Plate,
        bus: Rect,
        core: Rect,
    ) {
        let (metal, layer, strap_layer, name) = match plate {
            Plate::Top => (
                "TopMetal1",
                "TopMetal1.drawing",
                "TopMetal2.drawing",
                format!("top{}", capacitor),
            ),
            Plate::Bottom => (
                "Metal5",
                "Metal5.drawing",
                "Metal4.drawing",
                format!("bottom{}", capacitor),
            ),
        };
        canvas.add(layer, bus);
        canvas.pin(&name, metal, bus);
        for (index, _) in self
            .pattern
            .iter()
            .enumerate()
            .filter(|(_, k)| **k == capacitor)
        {
            let mim = grid.mim(self.dummies + index, self.dummies);
            let (spans, end) = match plate {
                Plate::Top => (vec![grid.strap(mim)], grid.overhang),
                Plate::Bottom => (grid.bottom_bars(mim), grid.plate_margin),
            };
            for (x0, x1) in spans {
                let strap = match side(capacitor, plate) {
                    Side::Above => Rect::new(x0, core.y0 - end, x1, bus.y1),
                    Side::Below => Rect::new(x0, bus.y0, x1, core.y1 + end),
                };
                canvas.add(strap_layer, strap);
                let crossing = Rect::new(x0, bus.y0, x1, bus.y1);
                match plate {
                    Plate::Top => canvas.cuts(
                        &grid.topvia2,
                        crossing.grow(-grid.topvia2_enclosure),
                        grid.mfg,
                    ),
                    Plate::Bottom => {
                        canvas.cuts(&grid.via4, crossing.grow(-grid.via4_endcap), grid.mfg)
                    }
                };
            }
        }
    }

    /// TopVia1 between neighbouring dummies, outside their MIMs, joining the
    /// ring's TopMetal1 to its Metal5
    fn ties(&self, grid: &Grid, canvas: &mut Canvas, columns: usize, rows: usize) {
        let dummies = self.dummies;
        let is_dummy = |column: usize, row: usize| {
            column < dummies
                || row < dummies
                || column >= columns - dummies
                || row >= rows - dummies
        };
        let inset = grid.topvia1_inset;
        for column in 0..columns {
            for row in (0..rows).filter(|row| is_dummy(column, *row)) {
                let mim = grid.mim(column, row);
                if column + 1 < columns && is_dummy(column + 1, row) {
                    let next = grid.mim(column + 1, row);
                    let gap = Rect::new(
                        mim.x1 + grid.vmim_margin,
                        mim.y0 + inset,
                        next.x0 - grid.vmim_margin,
                        mim.y1 - inset,
                    );
                    canvas.cuts(&grid.topvia1, gap, grid.mfg);
                }
                if row + 1 < rows && is_dummy(column, row + 1) {
                    let next = grid.mim(column, row + 1);
                    let gap = Rect::new(
                        mim.x0 + inset,
                        mim.y1 + grid.vmim_margin,
                        mim.x1 - inset,
                        next.y0 - grid.vmim_margin,
                    );
                    canvas.cuts(&grid.topvia1, gap, grid.mfg);
                }
            }
        }
    }
}

/// Units of each capacitor, one to nine whole numbers
fn units(table: &toml::Table, file: &Path) -> Result<Vec<usize>> {
    let key = format!("{}.units", SECTION);
    let refuse = || {
        Error::design(
            file,
            &key,
            format!(
                "must be a list of 1 to {} whole numbers of 1 or more, one per capacitor",
                MOST_CAPACITORS
            ),
        )
    };
    let Some(value) = table.get("units") else {
        return Err(Error::design(file, &key, "missing"));
    };
    let toml::Value::Array(values) = value else {
        return Err(refuse());
    };
    if values.is_empty() || values.len() > MOST_CAPACITORS {
        return Err(refuse());
    }
    values
        .iter()
        .map(|value| match value {
            toml::Value::Integer(units) => bounded(*units, 1, &key, file),
            _ => Err(refuse()),
        })
        .collect()
}

/// Capacitor of each column; every digit names a capacitor and every capacitor appears
fn pattern(text: &str, capacitors: usize, file: &Path) -> Result<Vec<usize>> {
    let key = format!("{}.pattern", SECTION);
    if text.is_empty() {
        return Err(Error::design(file, &key, "is empty"));
    }
    let mut pattern = Vec::new();
    for (index, letter) in text.chars().enumerate() {
        match letter.to_digit(10) {
            Some(digit) if digit >= 1 && digit as usize <= capacitors => {
                pattern.push(digit as usize)
            }
            _ => {
                return Err(Error::design(
                    file,
                    &key,
                    format!(
                        "'{}' in column {} names no capacitor; units lists capacitors 1 to {}",
                        letter,
                        index + 1,
                        capacitors
                    ),
                ))
            }
        }
    }
    if let Some(missing) = (1..=capacitors).find(|k| !pattern.contains(k)) {
        return Err(Error::design(
            file,
            &key,
            format!("capacitor {} has no column", missing),
        ));
    }
    Ok(pattern)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pairs_leave_by_opposite_sides() {
        assert_eq!(side(1, Plate::Top), Side::Above);
        assert_eq!(side(1, Plate::Bottom), Side::Below);
        assert_eq!(side(2, Plate::Top), Side::Below);
        assert_eq!(side(2, Plate::Bottom), Side::Above);
        assert_eq!(side(3, Plate::Top), Side::Above);
    }

    #[test]
    fn pattern_digits_name_capacitors() {
        let file = Path::new("cut.toml");
        assert_eq!(pattern("1221", 2, file).unwrap(), vec![1, 2, 2, 1]);
        assert!(pattern("1231", 2, file).is_err());
        assert!(pattern("1111", 2, file).is_err());
        assert!(pattern("1a21", 2, file).is_err());
        assert!(pattern("1021", 2, file).is_err());
    }
}
