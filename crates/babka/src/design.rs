//! Design files

use std::path::{Path, PathBuf};

use crate::cap::Capacitors;
use crate::error::{Error, Result};
use crate::files::read_text;
use crate::geom::Cell;
use crate::input::check_outline;
use crate::mirror::Mirror;
use crate::mos::MosArray;
use crate::pair::Pair;
use crate::res::Resistors;
use crate::ring::Ring;
use crate::tech::{Tech, KIT_IHP};

/// Primitive kinds a design file may name
pub const PRIMITIVES: [&str; 6] = [
    "mos_array",
    "mirror",
    "pair",
    "resistors",
    "capacitors",
    "ring",
];

/// A primitive described by a design file
#[derive(Debug, Clone)]
pub enum Primitive {
    MosArray(MosArray),
    Mirror(Mirror),
    Pair(Pair),
    Resistors(Resistors),
    Ring(Ring),
    Capacitors(Capacitors),
}

/// A parsed design file
#[derive(Debug, Clone)]
pub struct Design {
    pub cell: String,
    pub kit: String,
    pub primitive: Primitive,
    pub file: PathBuf,
}

impl Design {
    /// Read and check a design file; nothing is drawn yet
    pub fn load(file: &Path) -> Result<Design> {
        let text = read_text(file)?;
        Design::parse(&text, file)
    }

    pub fn parse(text: &str, file: &Path) -> Result<Design> {
        let table: toml::Table = text.parse().map_err(|err: toml::de::Error| {
            Error::design(
                file,
                "-",
                format!("not valid TOML: {}", err.to_string().trim_end()),
            )
        })?;
        let cell = match table.get("cell") {
            Some(toml::Value::String(name)) if valid_name(name) => name.clone(),
            Some(_) => {
                return Err(Error::design(
                    file,
                    "cell",
                    "must be a name of letters, digits and underscores",
                ))
            }
            None => return Err(Error::design(file, "cell", "missing")),
        };
        let kit = match table.get("kit") {
            Some(toml::Value::String(kit)) => kit.clone(),
            Some(_) => return Err(Error::design(file, "kit", "must be text")),
            None => KIT_IHP.to_string(),
        };
        let kind = match table.get("primitive") {
            Some(toml::Value::String(kind)) => kind.clone(),
            Some(_) => return Err(Error::design(file, "primitive", "must be text")),
            None => return Err(Error::design(file, "primitive", "missing")),
        };
        if !PRIMITIVES.contains(&kind.as_str()) {
            return Err(Error::design(
                file,
                "primitive",
                format!(
                    "unknown primitive '{}' (known: {})",
                    kind,
                    PRIMITIVES.join(", ")
                ),
            ));
        }
        for key in table.keys() {
            if !["cell", "kit", "primitive", kind.as_str()].contains(&key.as_str()) {
                return Err(Error::design(file, key, "unknown key"));
            }
        }
        let params = match table.get(&kind) {
            Some(toml::Value::Table(params)) => params,
            Some(_) => return Err(Error::design(file, &kind, "must be a table")),
            None => {
                return Err(Error::design(
                    file,
                    &kind,
                    format!("the [{}] table is missing", kind),
                ))
            }
        };
        Design::from_parts(&cell, &kit, &kind, params, file)
    }

    /// A design of a primitive kind from its table, as a design file or a
    /// block's instance gives it
    pub fn from_parts(
        cell: &str,
        kit: &str,
        kind: &str,
        params: &toml::Table,
        file: &Path,
    ) -> Result<Design> {
        let primitive = match kind {
            "mos_array" => Primitive::MosArray(MosArray::from_table(cell, params, file)?),
            "mirror" => Primitive::Mirror(Mirror::from_table(cell, params, file)?),
            "pair" => Primitive::Pair(Pair::from_table(cell, params, file)?),
            "resistors" => Primitive::Resistors(Resistors::from_table(cell, params, file)?),
            "ring" => Primitive::Ring(Ring::from_table(cell, params, file)?),
            "capacitors" => Primitive::Capacitors(Capacitors::from_table(cell, params, file)?),
            other => {
                return Err(Error::design(
                    file,
                    "primitive",
                    format!(
                        "unknown primitive '{}' (known: {})",
                        other,
                        PRIMITIVES.join(", ")
                    ),
                ))
            }
        };
        Ok(Design {
            cell: cell.to_string(),
            kit: kit.to_string(),
            primitive,
            file: file.to_path_buf(),
        })
    }

    /// Draw the primitive on the kit and refuse an outline past the bound
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        let cell = match &self.primitive {
            Primitive::MosArray(array) => array.layout(tech)?,
            Primitive::Mirror(mirror) => mirror.layout(tech)?,
            Primitive::Pair(pair) => pair.layout(tech)?,
            Primitive::Resistors(array) => array.layout(tech)?,
            Primitive::Ring(ring) => ring.layout(tech)?,
            Primitive::Capacitors(capacitors) => capacitors.layout(tech)?,
        };
        let (width_keys, height_keys) = self.outline_keys();
        check_outline(cell.outline, width_keys, height_keys, &self.file)?;
        Ok(cell)
    }

    /// Keys that set the width and the height of the drawn outline
    fn outline_keys(&self) -> (&'static [&'static str], &'static [&'static str]) {
        match &self.primitive {
            Primitive::MosArray(_) => (
                &["mos_array.pattern", "mos_array.dummies", "mos_array.length"],
                &["mos_array.finger_width", "mos_array.strap_width"],
            ),
            Primitive::Mirror(_) => (
                &[
                    "mirror.ref_units",
                    "mirror.ratio",
                    "mirror.dummies",
                    "mirror.length",
                    "mirror.strap_width",
                ],
                &["mirror.finger_width", "mirror.strap_width"],
            ),
            Primitive::Pair(_) => (
                &[
                    "pair.unit_fingers",
                    "pair.groups",
                    "pair.dummies",
                    "pair.length",
                    "pair.strap_width",
                ],
                &["pair.finger_width", "pair.strap_width"],
            ),
            Primitive::Resistors(_) => (
                &[
                    "resistors.segments",
                    "resistors.dummies",
                    "resistors.segment_width",
                ],
                &[
                    "resistors.segment_length",
                    "resistors.segments",
                    "resistors.segment_width",
                ],
            ),
            Primitive::Ring(_) => (
                &["ring.inner_width", "ring.width"],
                &["ring.inner_height", "ring.width"],
            ),
            Primitive::Capacitors(_) => (
                &[
                    "capacitors.pattern",
                    "capacitors.dummies",
                    "capacitors.unit_width",
                ],
                &[
                    "capacitors.units",
                    "capacitors.pattern",
                    "capacitors.dummies",
                    "capacitors.unit_height",
                ],
            ),
        }
    }
}

pub fn valid_name(name: &str) -> bool {
    !name.is_empty()
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
}
