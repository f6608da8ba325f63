//! Design files

use std::fs;
use std::path::Path;

use crate::cap::Capacitors;
use crate::error::{Error, Result};
use crate::geom::Cell;
use crate::mirror::Mirror;
use crate::mos::MosArray;
use crate::pair::Pair;
use crate::res::Resistors;
use crate::ring::Ring;
use crate::tech::{um_to_nm, Tech, KIT_IHP};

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
}

impl Design {
    /// Read and check a design file; nothing is drawn yet
    pub fn load(file: &Path) -> Result<Design> {
        let text = fs::read_to_string(file)
            .map_err(|err| Error::design(file, "-", format!("cannot read: {}", err)))?;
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
        let primitive = match kind.as_str() {
            "mos_array" => Primitive::MosArray(MosArray::from_table(&cell, params, file)?),
            "mirror" => Primitive::Mirror(Mirror::from_table(&cell, params, file)?),
            "pair" => Primitive::Pair(Pair::from_table(&cell, params, file)?),
            "resistors" => Primitive::Resistors(Resistors::from_table(&cell, params, file)?),
            "ring" => Primitive::Ring(Ring::from_table(&cell, params, file)?),
            "capacitors" => Primitive::Capacitors(Capacitors::from_table(&cell, params, file)?),
            other => {
                return Err(Error::design(
                    file,
                    "primitive",
                    format!("unknown primitive '{}'", other),
                ))
            }
        };
        Ok(Design {
            cell,
            kit,
            primitive,
        })
    }

    /// Draw the primitive on the kit
    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        match &self.primitive {
            Primitive::MosArray(array) => array.layout(tech),
            Primitive::Mirror(mirror) => mirror.layout(tech),
            Primitive::Pair(pair) => pair.layout(tech),
            Primitive::Resistors(array) => array.layout(tech),
            Primitive::Ring(ring) => ring.layout(tech),
            Primitive::Capacitors(capacitors) => capacitors.layout(tech),
        }
    }
}

fn valid_name(name: &str) -> bool {
    !name.is_empty()
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
}

/// Refuse a key of a primitive's table that is not among its keys
pub fn check_keys(table: &toml::Table, section: &str, keys: &[&str], file: &Path) -> Result<()> {
    for key in table.keys() {
        if !keys.contains(&key.as_str()) {
            return Err(Error::design(
                file,
                &format!("{}.{}", section, key),
                "unknown key",
            ));
        }
    }
    Ok(())
}

/// A text value of a primitive's table
pub fn text(table: &toml::Table, section: &str, key: &str, file: &Path) -> Result<String> {
    match table.get(key) {
        Some(toml::Value::String(text)) => Ok(text.clone()),
        Some(_) => Err(Error::design(
            file,
            &format!("{}.{}", section, key),
            "must be text",
        )),
        None => Err(Error::design(
            file,
            &format!("{}.{}", section, key),
            "missing",
        )),
    }
}

/// A positive length in micrometres, returned in nanometres
pub fn length_nm(table: &toml::Table, section: &str, key: &str, file: &Path) -> Result<i64> {
    let name = format!("{}.{}", section, key);
    let value = match table.get(key) {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        Some(_) => {
            return Err(Error::design(
                file,
                &name,
                "must be a number in micrometres",
            ))
        }
        None => return Err(Error::design(file, &name, "missing")),
    };
    if !(value.is_finite() && value > 0.0) {
        return Err(Error::design(
            file,
            &name,
            "must be a positive length in micrometres",
        ));
    }
    Ok(um_to_nm(value))
}

/// A whole number of at least min
pub fn count(
    table: &toml::Table,
    section: &str,
    key: &str,
    min: i64,
    file: &Path,
) -> Result<usize> {
    let name = format!("{}.{}", section, key);
    match table.get(key) {
        Some(toml::Value::Integer(value)) if *value >= min => Ok(*value as usize),
        Some(_) => Err(Error::design(
            file,
            &name,
            format!("must be a whole number of {} or more", min),
        )),
        None => Err(Error::design(file, &name, "missing")),
    }
}

/// Refuse a length off the kit's manufacturing grid
pub fn check_grid(tech: &Tech, file: &Path, key: &str, value: i64) -> Result<()> {
    if value % tech.mfg_grid == 0 {
        return Ok(());
    }
    Err(Error::Rule {
        file: file.to_path_buf(),
        key: key.to_string(),
        rule: "grid".into(),
        message: format!(
            "{} nm is off the {} nm manufacturing grid",
            value, tech.mfg_grid
        ),
    })
}
