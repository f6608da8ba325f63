//! Kit data read at run time

use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// The only kit Babka draws on
pub const KIT_IHP: &str = "ihp-sg13g2";

/// A GDS layer and datatype
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

/// Layers, rules and grids of one kit, in integer nanometres
#[derive(Debug, Clone)]
pub struct Tech {
    pub kit: String,
    pub root: PathBuf,
    layers: HashMap<String, GdsLayer>,
    rules: HashMap<String, f64>,
    /// Manufacturing grid
    pub mfg_grid: i64,
    /// Placement grid shared by every primitive outline
    pub place_grid: i64,
}

impl Tech {
    /// Load a kit from $PDK_ROOT
    pub fn load(kit: &str) -> Result<Tech> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|value| !value.is_empty())
            .ok_or_else(|| Error::Kit("PDK_ROOT is not set".into()))?;
        Tech::load_from(Path::new(&root), kit)
    }

    /// Load a kit from an explicit PDK root
    pub fn load_from(pdk_root: &Path, kit: &str) -> Result<Tech> {
        if kit != KIT_IHP {
            return Err(Error::Kit(format!(
                "unknown kit '{}' (Babka knows {})",
                kit, KIT_IHP
            )));
        }
        let root = pdk_root.join(kit);
        if !root.is_dir() {
            return Err(Error::Kit(format!(
                "kit folder {} is missing",
                root.display()
            )));
        }
        let klayout = root.join("libs.tech/klayout/tech");
        let layers = read_layer_properties(&klayout.join("sg13g2.lyp"))?;
        let rules = read_rule_values(&klayout.join("drc/rule_decks/sg13g2_tech_default.json"))?;
        let mut tech = Tech {
            kit: kit.to_string(),
            root,
            layers,
            rules,
            mfg_grid: 0,
            place_grid: 0,
        };
        tech.mfg_grid = tech.nm("grid")?;
        if tech.mfg_grid <= 0 {
            return Err(Error::Kit("rule 'grid' is not positive".into()));
        }
        tech.place_grid = tech.derive_place_grid()?;
        Ok(tech)
    }

    /// Layer of a name such as "Metal1.drawing"
    pub fn layer(&self, name: &str) -> Result<GdsLayer> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| Error::Kit(format!("layer '{}' is not in the kit's layer map", name)))
    }

    /// Rule value in micrometres
    pub fn rule(&self, name: &str) -> Result<f64> {
        self.rules
            .get(name)
            .copied()
            .ok_or_else(|| Error::Kit(format!("rule '{}' is not in the kit's rule values", name)))
    }

    /// Rule value in nanometres, on the manufacturing grid
    pub fn nm(&self, name: &str) -> Result<i64> {
        Ok(um_to_nm(self.rule(name)?))
    }

    /// Round a length up to the manufacturing grid
    pub fn snap_up(&self, value: i64) -> i64 {
        ceil_to(value, self.mfg_grid)
    }

    /// Placement grid from the Metal2 and Metal3 rules.
    /// One pitch holds a via landing with its end caps beside a wire of
    /// minimum spacing, so vias may sit on neighbouring tracks.
    fn derive_place_grid(&self) -> Result<i64> {
        let via = self.nm("Vn_a")?.max(self.nm("V1_a")?);
        let endcap = self.nm("Vn_c1")?;
        let landing = (via + 2 * endcap).max(self.nm("Mn_a")?);
        let pitch = landing + self.nm("Mn_b")?;
        Ok(ceil_to(pitch, 2 * self.mfg_grid))
    }
}

/// Convert micrometres to integer nanometres
pub fn um_to_nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

/// Round up to a multiple of step
pub fn ceil_to(value: i64, step: i64) -> i64 {
    value.div_euclid(step) * step + if value.rem_euclid(step) == 0 { 0 } else { step }
}

/// Round down to a multiple of step
pub fn floor_to(value: i64, step: i64) -> i64 {
    value.div_euclid(step) * step
}

fn read_text(path: &Path) -> Result<String> {
    fs::read_to_string(path)
        .map_err(|err| Error::Kit(format!("cannot read kit file {}: {}", path.display(), err)))
}

/// Read name and source of every entry of a KLayout layer-properties file
fn read_layer_properties(path: &Path) -> Result<HashMap<String, GdsLayer>> {
    let text = read_text(path)?;
    let mut layers = HashMap::new();
    for block in text.split("<properties>").skip(1) {
        let name = tag(block, "name");
        let source = tag(block, "source");
        let (Some(name), Some(source)) = (name, source) else {
            continue;
        };
        let Some(layer) = parse_source(source) else {
            continue;
        };
        layers.entry(name.to_string()).or_insert(layer);
    }
    if layers.is_empty() {
        return Err(Error::Kit(format!(
            "no layers could be read from {}",
            path.display()
        )));
    }
    Ok(layers)
}

fn tag<'a>(block: &'a str, name: &str) -> Option<&'a str> {
    let open = format!("<{}>", name);
    let close = format!("</{}>", name);
    let start = block.find(&open)? + open.len();
    let end = start + block[start..].find(&close)?;
    Some(block[start..end].trim())
}

fn parse_source(source: &str) -> Option<GdsLayer> {
    let spec = source.split('@').next()?.trim();
    let (layer, datatype) = spec.split_once('/')?;
    Some(GdsLayer {
        layer: layer.trim().parse().ok()?,
        datatype: datatype.trim().parse().ok()?,
    })
}

/// Read the numeric rule values of the DRC deck's JSON
fn read_rule_values(path: &Path) -> Result<HashMap<String, f64>> {
    let text = read_text(path)?;
    let json: serde_json::Value = serde_json::from_str(&text)
        .map_err(|err| Error::Kit(format!("cannot parse {}: {}", path.display(), err)))?;
    let table = json
        .get("drc_rules")
        .and_then(|value| value.as_object())
        .ok_or_else(|| Error::Kit(format!("{} has no drc_rules table", path.display())))?;
    let rules: HashMap<String, f64> = table
        .iter()
        .filter_map(|(name, value)| value.as_f64().map(|number| (name.clone(), number)))
        .collect();
    if rules.is_empty() {
        return Err(Error::Kit(format!(
            "{} holds no rule values",
            path.display()
        )));
    }
    Ok(rules)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rounding_to_grid() {
        assert_eq!(ceil_to(455, 10), 460);
        assert_eq!(ceil_to(460, 10), 460);
        assert_eq!(ceil_to(-455, 10), -450);
        assert_eq!(floor_to(-455, 10), -460);
        assert_eq!(um_to_nm(0.005), 5);
        assert_eq!(um_to_nm(0.13), 130);
    }

    #[test]
    fn layer_source_forms() {
        assert_eq!(
            parse_source("8/25"),
            Some(GdsLayer {
                layer: 8,
                datatype: 25
            })
        );
        assert_eq!(
            parse_source("1/0@1"),
            Some(GdsLayer {
                layer: 1,
                datatype: 0
            })
        );
        assert_eq!(parse_source("*/*"), None);
    }
}
