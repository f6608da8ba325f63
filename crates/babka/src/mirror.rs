//! Interdigitated current mirror

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::draw::{
    column, device_line, netlist_header, Fingers, RowSpec, Rules, Sources, Terminals,
};
use crate::error::Result;
use crate::geom::{Cell, Rect};
use crate::input::{check_keys, check_row, count};
use crate::tech::Tech;

const SECTION: &str = "mirror";

/// Pattern letters of the two devices
const REFERENCE: char = 'A';
const OUTPUT: char = 'B';

/// Parameters of a 1:ratio current mirror, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Mirror {
    pub cell: String,
    pub fingers: Fingers,
    /// Output device over reference device
    pub ratio: usize,
    /// Units of the reference device, two fingers around one drain each
    pub ref_units: usize,
    pub dummies: usize,
    pub file: PathBuf,
}

impl Mirror {
    /// Parse the [mirror] table of a design file
    pub fn from_table(cell: &str, table: &toml::Table, file: &Path) -> Result<Mirror> {
        check_keys(
            table,
            SECTION,
            &[
                "device",
                "finger_width",
                "length",
                "ratio",
                "ref_units",
                "dummies",
                "strap_width",
            ],
            file,
        )?;
        let mirror = Mirror {
            cell: cell.to_string(),
            fingers: Fingers::from_table(table, SECTION, file)?,
            ratio: count(table, SECTION, "ratio", 1, file)?,
            ref_units: count(table, SECTION, "ref_units", 1, file)?,
            dummies: count(table, SECTION, "dummies", 0, file)?,
            file: file.to_path_buf(),
        };
        check_row(
            2 * mirror.ref_units * (1 + mirror.ratio) + 2 * mirror.dummies,
            mirror.fingers.length,
            SECTION,
            &["ref_units", "ratio", "dummies"],
            file,
        )?;
        Ok(mirror)
    }

    pub fn ports(&self) -> Vec<String> {
        ["ref", "out", "s", "b"]
            .iter()
            .map(|port| port.to_string())
            .collect()
    }

    /// Device letter of every finger. Reference units are spread evenly among
    /// the output units, symmetric about the centre wherever the counts allow.
    pub fn pattern(&self) -> Vec<char> {
        let total = self.ref_units * (1 + self.ratio);
        let mut units = vec![OUTPUT; total];
        for index in 0..self.ref_units {
            units[spread(index, self.ref_units, total)] = REFERENCE;
        }
        units.iter().flat_map(|unit| [*unit, *unit]).collect()
    }

    /// ngspice subcircuit; dummies are not listed
    pub fn netlist(&self) -> String {
        let mut text = netlist_header(&self.cell, &self.file, &self.ports());
        let reference = 2 * self.ref_units as i64;
        text.push_str(&device_line(
            "XMREF",
            ["ref", "ref", "s", "b"],
            &self.fingers,
            reference,
        ));
        text.push_str(&device_line(
            "XMOUT",
            ["out", "ref", "s", "b"],
            &self.fingers,
            reference * self.ratio as i64,
        ));
        text.push_str(&format!(".ends {}\n", self.cell));
        text
    }

    fn row_spec(&self, rules: &Rules) -> RowSpec {
        let terminals = BTreeMap::from([
            (REFERENCE, terminals("g", "ref")),
            (OUTPUT, terminals("g", "out")),
        ]);
        RowSpec {
            fingers: self.fingers.clone(),
            pattern: self.pattern(),
            dummies: self.dummies,
            sources: Sources::Joined,
            terminals,
            gate_tracks: vec!["g".into()],
            lower_tracks: vec!["s".into(), "ref".into(), "out".into()],
            island_space: rules.activ_space,
        }
    }

    /// Draw the mirror. One Metal3 strap beyond the right end joins the
    /// reference drain track to the gate track, so that deleting it opens the diode.
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        self.fingers.check_rules(tech, SECTION, &self.file)?;
        let rules = Rules::read(tech)?;
        let row = self.fingers.row_within_reach(
            tech,
            &self.row_spec(&rules),
            &rules,
            SECTION,
            &self.file,
        )?;
        let mut canvas = row.canvas();

        // Diode strap beyond the active end
        let width = self.fingers.strap_width;
        let strap = column(
            &rules,
            row.active_span.1 + rules.strap_pitch(width) / 2,
            width,
        );
        let gate = canvas.stretch_track(&rules, row.track("g"), strap);
        let drain = canvas.stretch_track(&rules, row.track("ref"), strap);
        canvas.metal3_join(&rules, strap, gate, drain);

        // Pins on the reference drain, output and source tracks and the tie
        canvas.pin("ref", "Metal2", drain);
        for net in ["out", "s"] {
            canvas.pin(net, "Metal2", row.track(net));
        }
        canvas.pin("b", "Metal1", row.tie);
        Ok(canvas.finish(&rules, &self.cell, self.ports(), self.netlist()))
    }
}

/// Slot of reference unit i of n among total slots: the nearest slot to the
/// centre of its share, rounding a tie towards the middle of the row
fn spread(index: usize, units: usize, total: usize) -> usize {
    let numerator = (2 * index + 1) * total - units;
    let denominator = 2 * units;
    let (slot, rest) = (numerator / denominator, numerator % denominator);
    if 2 * rest > denominator || (2 * rest == denominator && 2 * slot + 2 < total) {
        slot + 1
    } else {
        slot
    }
}

fn terminals(gate: &str, drain: &str) -> Terminals {
    Terminals {
        gate: gate.into(),
        drain: drain.into(),
        source: "s".into(),
    }
}

/// Extent of the strap that forms the diode, for the open-strap fault and tests
pub fn diode_strap(cell: &Cell) -> Option<Rect> {
    let mut straps = cell.on_layer("Metal3.drawing");
    let strap = straps.next().copied();
    if straps.next().is_some() {
        return None;
    }
    strap
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mirror(ratio: usize, ref_units: usize) -> Mirror {
        let text = format!(
            "device = \"nmos\"\nfinger_width = 2.0\nlength = 0.5\nratio = {}\n\
             ref_units = {}\ndummies = 2\nstrap_width = 1.0\n",
            ratio, ref_units
        );
        Mirror::from_table("cut", &text.parse().unwrap(), Path::new("cut.toml")).unwrap()
    }

    fn units(mirror: &Mirror) -> String {
        mirror.pattern().chunks(2).map(|unit| unit[0]).collect()
    }

    #[test]
    fn reference_units_sit_symmetric_about_the_centre() {
        assert_eq!(units(&mirror(4, 2)), "BBABBBBABB");
        assert_eq!(units(&mirror(2, 1)), "BAB");
        assert_eq!(units(&mirror(1, 2)), "BAAB");
        assert_eq!(units(&mirror(12, 1)), "BBBBBBABBBBBB");
        assert_eq!(units(&mirror(2, 3)), "BABBABBAB");
    }

    #[test]
    fn netlist_carries_the_ratio() {
        let netlist = mirror(4, 2).netlist();
        assert!(netlist.contains(".subckt cut ref out s b\n"), "{}", netlist);
        assert!(
            netlist.contains("XMREF ref ref s b sg13_lv_nmos w=8u l=0.5u ng=4\n"),
            "{}",
            netlist
        );
        assert!(
            netlist.contains("XMOUT out ref s b sg13_lv_nmos w=32u l=0.5u ng=16\n"),
            "{}",
            netlist
        );
    }

    #[test]
    fn ratio_and_units_must_be_whole_and_positive() {
        for (from, to) in [
            ("ratio = 4", "ratio = 0"),
            ("ratio = 4", "ratio = 2.5"),
            ("ref_units = 2", "ref_units = 0"),
        ] {
            let text = "device = \"nmos\"\nfinger_width = 2.0\nlength = 0.5\nratio = 4\n\
                        ref_units = 2\ndummies = 2\nstrap_width = 1.0\n"
                .replace(from, to);
            let err = Mirror::from_table("cut", &text.parse().unwrap(), Path::new("cut.toml"))
                .unwrap_err()
                .to_string();
            let key = from.split(' ').next().unwrap();
            assert!(
                err.contains(&format!("mirror.{}", key)),
                "{} gave {}",
                to,
                err
            );
        }
    }
}
