//! Shared-diffusion MOS array

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::draw::{device_line, netlist_header, Fingers, RowSpec, Rules, Sources, Terminals};
use crate::error::{Error, Result};
use crate::geom::Cell;
use crate::input::{check_keys, check_row, count, text};
use crate::tech::Tech;

pub use crate::draw::Device;

const SECTION: &str = "mos_array";

/// Parameters of a shared-diffusion MOS array, lengths in nanometres
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MosArray {
    pub cell: String,
    pub fingers: Fingers,
    /// Device letter of each gate finger, left to right
    pub pattern: Vec<char>,
    /// Dummy fingers at each end
    pub dummies: usize,
    pub sources: Sources,
    /// Design file, for error messages
    pub file: PathBuf,
}

impl MosArray {
    /// Parse the [mos_array] table of a design file
    pub fn from_table(cell: &str, table: &toml::Table, file: &Path) -> Result<MosArray> {
        check_keys(
            table,
            SECTION,
            &[
                "device",
                "finger_width",
                "length",
                "pattern",
                "dummies",
                "sources",
                "strap_width",
            ],
            file,
        )?;
        let fingers = Fingers::from_table(table, SECTION, file)?;
        let sources = sources(table, SECTION, file)?;
        let pattern: Vec<char> = text(table, SECTION, "pattern", file)?.chars().collect();
        check_pattern(&pattern, file)?;
        let dummies = count(table, SECTION, "dummies", 0, file)?;
        check_row(
            pattern.len() + 2 * dummies,
            fingers.length,
            SECTION,
            &["pattern", "dummies"],
            file,
        )?;
        Ok(MosArray {
            cell: cell.to_string(),
            fingers,
            pattern,
            dummies,
            sources,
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
        let mut text = netlist_header(&self.cell, &self.file, &self.ports());
        for letter in self.letters() {
            let fingers = self.pattern.iter().filter(|c| **c == letter).count() as i64;
            let (drain, gate, source) =
                (drain_net(letter), gate_net(letter), self.source_of(letter));
            text.push_str(&device_line(
                &format!("XM{}", letter),
                [&drain, &gate, &source, "b"],
                &self.fingers,
                fingers,
            ));
        }
        text.push_str(&format!(".ends {}\n", self.cell));
        text
    }

    /// The row as the drawing module takes it
    fn row_spec(&self, rules: &Rules) -> RowSpec {
        let letters = self.letters();
        let terminals: BTreeMap<char, Terminals> = letters
            .iter()
            .map(|letter| {
                (
                    *letter,
                    Terminals {
                        gate: gate_net(*letter),
                        drain: drain_net(*letter),
                        source: self.source_of(*letter),
                    },
                )
            })
            .collect();
        let mut lower_tracks: Vec<String> = match self.sources {
            Sources::Joined => vec!["s".into()],
            Sources::Separate => letters.iter().map(|letter| source_net(*letter)).collect(),
        };
        lower_tracks.extend(letters.iter().map(|letter| drain_net(*letter)));
        RowSpec {
            fingers: self.fingers.clone(),
            pattern: self.pattern.clone(),
            dummies: self.dummies,
            sources: self.sources,
            terminals,
            gate_tracks: letters.iter().map(|letter| gate_net(*letter)).collect(),
            lower_tracks,
            island_space: rules.activ_space,
        }
    }

    /// Draw the array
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
        for (net, rect) in &row.tracks {
            canvas.pin(net, "Metal2", *rect);
        }
        canvas.pin("b", "Metal1", row.tie);
        Ok(canvas.finish(&rules, &self.cell, self.ports(), self.netlist()))
    }
}

/// Read joined or separate sources
pub fn sources(table: &toml::Table, section: &str, file: &Path) -> Result<Sources> {
    match text(table, section, "sources", file)?.as_str() {
        "joined" => Ok(Sources::Joined),
        "separate" => Ok(Sources::Separate),
        other => Err(Error::design(
            file,
            &format!("{}.sources", section),
            format!("'{}' is neither joined nor separate", other),
        )),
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
        let err = parse(&GOOD.replace("AABBAA", "ABBA"))
            .unwrap_err()
            .to_string();
        assert!(err.contains("mos_array.pattern"), "{}", err);
        assert!(err.contains("fingers 0 and 1"), "{}", err);
        let err = parse(&GOOD.replace("AABBAA", "AAB"))
            .unwrap_err()
            .to_string();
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
}
