//! Design files

use std::fs;
use std::path::Path;

use crate::error::{Error, Result};
use crate::geom::Cell;
use crate::mos::MosArray;
use crate::tech::{Tech, KIT_IHP};

/// Primitive kinds a design file may name
pub const PRIMITIVES: [&str; 1] = ["mos_array"];

/// A primitive described by a design file
#[derive(Debug, Clone)]
pub enum Primitive {
    MosArray(MosArray),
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
            Error::design(file, "-", format!("not valid TOML: {}", err.to_string().trim_end()))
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
                format!("unknown primitive '{}' (known: {})", kind, PRIMITIVES.join(", ")),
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
        }
    }
}

fn valid_name(name: &str) -> bool {
    !name.is_empty()
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
}
