//! Common-centroid differential pair

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::draw::{
    column, device_line, netlist_header, Fingers, Row, RowSpec, Rules, Sources, Terminals,
};
use crate::error::{Error, Result};
use crate::geom::{Cell, Rect};
use crate::input::{check_keys, check_row, count};
use crate::mos::sources;
use crate::tech::Tech;

const SECTION: &str = "pair";

/// Parameters of a pair drawn ABBA over BAAB, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pair {
    pub cell: String,
    pub fingers: Fingers,
    /// Gate fingers of one unit, an even number
    pub unit_fingers: usize,
    /// ABBA groups in each row
    pub groups: usize,
    pub dummies: usize,
    pub sources: Sources,
    pub file: PathBuf,
}

impl Pair {
    /// Parse the [pair] table of a design file
    pub fn from_table(cell: &str, table: &toml::Table, file: &Path) -> Result<Pair> {
        check_keys(
            table,
            SECTION,
            &[
                "device",
                "finger_width",
                "length",
                "unit_fingers",
                "groups",
                "dummies",
                "sources",
                "strap_width",
            ],
            file,
        )?;
        let unit_fingers = count(table, SECTION, "unit_fingers", 2, file)?;
        if unit_fingers % 2 != 0 {
            return Err(Error::design(
                file,
                "pair.unit_fingers",
                "must be even, because neighbouring fingers share a drain",
            ));
        }
        let pair = Pair {
            cell: cell.to_string(),
            fingers: Fingers::from_table(table, SECTION, file)?,
            unit_fingers,
            groups: count(table, SECTION, "groups", 1, file)?,
            dummies: count(table, SECTION, "dummies", 0, file)?,
            sources: sources(table, SECTION, file)?,
            file: file.to_path_buf(),
        };
        check_row(
            4 * pair.groups * pair.unit_fingers + 2 * pair.dummies,
            pair.fingers.length,
            SECTION,
            &["unit_fingers", "groups", "dummies"],
            file,
        )?;
        Ok(pair)
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = ["da", "ga", "db", "gb"]
            .iter()
            .map(|port| port.to_string())
            .collect();
        match self.sources {
            Sources::Joined => ports.push("s".into()),
            Sources::Separate => ports.extend(["sa".to_string(), "sb".to_string()]),
        }
        ports.push("b".into());
        ports
    }

    fn source(&self, side: char) -> String {
        match self.sources {
            Sources::Joined => "s".into(),
            Sources::Separate => format!("s{}", side),
        }
    }

    /// Fingers of each device over both rows
    pub fn device_fingers(&self) -> usize {
        4 * self.groups * self.unit_fingers
    }

    /// ngspice subcircuit; dummies are not listed
    pub fn netlist(&self) -> String {
        let mut text = netlist_header(&self.cell, &self.file, &self.ports());
        let fingers = self.device_fingers() as i64;
        for side in ['a', 'b'] {
            let (drain, gate, source) = (
                format!("d{}", side),
                format!("g{}", side),
                self.source(side),
            );
            text.push_str(&device_line(
                &format!("XM{}", side.to_ascii_uppercase()),
                [&drain, &gate, &source, "b"],
                &self.fingers,
                fingers,
            ));
        }
        text.push_str(&format!(".ends {}\n", self.cell));
        text
    }

    /// Finger letters of the lower row, ABBA repeated; the upper row swaps A and B
    pub fn lower_pattern(&self) -> Vec<char> {
        let mut pattern = Vec::new();
        for _ in 0..self.groups {
            for letter in ['A', 'B', 'B', 'A'] {
                pattern.extend(std::iter::repeat(letter).take(self.unit_fingers));
            }
        }
        pattern
    }

    /// One row. The upper row is the lower row turned by 180 degrees with A
    /// and B swapped, so both devices see the same wiring.
    fn row_spec(&self, rules: &Rules, upper: bool) -> RowSpec {
        let (near, far) = if upper { ('b', 'a') } else { ('a', 'b') };
        let swap = |letter: char| if letter == 'A' { 'B' } else { 'A' };
        let pattern = self
            .lower_pattern()
            .into_iter()
            .map(|letter| if upper { swap(letter) } else { letter })
            .collect();
        let terminals = BTreeMap::from([
            (
                'A',
                Terminals {
                    gate: "ga".into(),
                    drain: "da".into(),
                    source: self.source('a'),
                },
            ),
            (
                'B',
                Terminals {
                    gate: "gb".into(),
                    drain: "db".into(),
                    source: self.source('b'),
                },
            ),
        ]);
        let mut lower_tracks = match self.sources {
            Sources::Joined => vec!["s".to_string()],
            Sources::Separate => vec![self.source(near), self.source(far)],
        };
        lower_tracks.extend([format!("d{}", near), format!("d{}", far)]);
        RowSpec {
            fingers: self.fingers.clone(),
            pattern,
            dummies: self.dummies,
            sources: self.sources,
            terminals,
            gate_tracks: vec![format!("g{}", near), format!("g{}", far)],
            lower_tracks,
            island_space: rules.activ_space,
        }
    }

    /// Draw the pair: the lower row mirrored below a shared body tie, the upper
    /// row above it, A's straps joined on the left and B's on the right in Metal3
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        self.fingers.check_rules(tech, SECTION, &self.file)?;
        let rules = Rules::read(tech)?;
        let upper = self.fingers.row_within_reach(
            tech,
            &self.row_spec(&rules, true),
            &rules,
            SECTION,
            &self.file,
        )?;
        let mut lower = Row::draw(&self.row_spec(&rules, false), &rules);
        lower.mirror_y();
        lower.translate(0, upper.tie_activ.y0 + upper.tie_activ.y1);

        let mut canvas = lower.canvas();
        canvas.shapes.extend(upper.shapes.iter().cloned());

        // Metal3 columns beyond each end, nearest first: source, drain, gate
        let width = self.fingers.strap_width;
        let pitch = rules.strap_pitch(width);
        let mut nets: Vec<&str> = Vec::new();
        if self.sources == Sources::Separate {
            nets.extend(["sa", "sb"]);
        }
        nets.extend(["da", "db", "ga", "gb"]);
        let (left, right) = upper.active_span;
        let mut columns: Vec<(&str, (i64, i64))> = Vec::new();
        for (index, net) in nets.iter().enumerate() {
            let offset = pitch / 2 + (index / 2) as i64 * pitch;
            let x = if net.ends_with('a') {
                left - offset
            } else {
                right + offset
            };
            columns.push((net, column(&rules, x, width)));
        }
        let reach = columns.iter().fold((left, right), |acc, (_, (x0, x1))| {
            (acc.0.min(*x0), acc.1.max(*x1))
        });

        // Every track reaches across all columns, so both rows stay alike
        let mut tracks: BTreeMap<String, (Rect, Rect)> = BTreeMap::new();
        for (net, rect) in &lower.tracks {
            let lower_track = canvas.stretch_track(&rules, *rect, reach);
            let upper_track = canvas.stretch_track(&rules, upper.track(net), reach);
            tracks.insert(net.clone(), (lower_track, upper_track));
        }
        for (net, strap) in &columns {
            let (lower_track, upper_track) = tracks[*net];
            canvas.metal3_join(&rules, *strap, lower_track, upper_track);
        }

        // Joined sources meet in a Metal3 strap at the centre, where the pin sits
        if self.sources == Sources::Joined {
            let (lower_track, upper_track) = tracks["s"];
            let strap = canvas.metal3_join(
                &rules,
                column(&rules, (left + right) / 2, width),
                lower_track,
                upper_track,
            );
            canvas.pin("s", "Metal3", strap);
        }

        // A's pins on the lower row, B's on the upper row
        for (net, (lower_track, upper_track)) in &tracks {
            if net.ends_with('a') {
                canvas.pin(net, "Metal2", *lower_track);
            } else if net.ends_with('b') {
                canvas.pin(net, "Metal2", *upper_track);
            }
        }
        canvas.pin("b", "Metal1", upper.tie);
        Ok(canvas.finish(&rules, &self.cell, self.ports(), self.netlist()))
    }
}
#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "device = \"nmos\"\nfinger_width = 2.5\nlength = 0.13\nunit_fingers = 2\n\
                        groups = 2\ndummies = 2\nsources = \"separate\"\nstrap_width = 1.0\n";

    fn parse(text: &str) -> Result<Pair> {
        Pair::from_table("cut", &text.parse().unwrap(), Path::new("cut.toml"))
    }

    #[test]
    fn rows_are_abba_over_baab() {
        let pair = parse(GOOD).unwrap();
        let lower: String = pair.lower_pattern().into_iter().collect();
        assert_eq!(lower, "AABBBBAAAABBBBAA");
        let upper: String = lower
            .chars()
            .map(|c| if c == 'A' { 'B' } else { 'A' })
            .collect();
        assert_eq!(upper, "BBAAAABBBBAAAABB");
    }

    #[test]
    fn netlist_of_both_source_forms() {
        let pair = parse(GOOD).unwrap();
        assert_eq!(pair.ports(), vec!["da", "ga", "db", "gb", "sa", "sb", "b"]);
        let netlist = pair.netlist();
        assert!(
            netlist.contains("XMA da ga sa b sg13_lv_nmos w=40u l=0.13u ng=16\n"),
            "{}",
            netlist
        );
        assert!(
            netlist.contains("XMB db gb sb b sg13_lv_nmos w=40u l=0.13u ng=16\n"),
            "{}",
            netlist
        );
        let joined = parse(&GOOD.replace("separate", "joined")).unwrap();
        assert_eq!(joined.ports(), vec!["da", "ga", "db", "gb", "s", "b"]);
        assert!(joined.netlist().contains("XMB db gb s b "));
    }

    #[test]
    fn odd_unit_fingers_are_refused() {
        let err = parse(&GOOD.replace("unit_fingers = 2", "unit_fingers = 3"))
            .unwrap_err()
            .to_string();
        assert!(
            err.contains("pair.unit_fingers") && err.contains("even"),
            "{}",
            err
        );
        let err = parse(&GOOD.replace("groups = 2", "groups = 0"))
            .unwrap_err()
            .to_string();
        assert!(err.contains("pair.groups"), "{}", err);
    }
}
