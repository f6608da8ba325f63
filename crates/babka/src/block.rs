//! Block descriptions

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use crate::design::{valid_name, PRIMITIVES};
use crate::draw::METALS;
use crate::error::{Error, Result};
use crate::files::read_text;
use crate::geom::Orientation;
use crate::input::{bounded_length_nm, MOST_BAND, MOST_COUNT};
use crate::tech::KIT_IHP;

/// Where an instance sits
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Place {
    Slot {
        row: usize,
        column: usize,
    },
    /// A guard ring round every other instance and route
    Surround,
}

/// Where a narrower instance stands across its column
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Align {
    Left,
    Centre,
    Right,
}

/// A primitive instance of a block, with its primitive's table
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub kind: String,
    pub params: toml::Table,
    /// Cell name when the instance comes from a design file
    pub cell: Option<String>,
    pub place: Place,
    pub orientation: Orientation,
    pub align: Align,
    /// File that gave the primitive's table, for its errors
    pub file: PathBuf,
}

/// Which way a trunk runs and in which gap of the grid
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Gap {
    /// Vertical, in the gap left of a column (the last one right of every column)
    Column(usize),
    /// Horizontal, in the gap below a row (the last one above every row)
    Row(usize),
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Trunk {
    pub metal: &'static str,
    pub gap: Gap,
    pub track: usize,
}

/// An instance pin named as instance.pin
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct PinRef {
    pub instance: String,
    pub pin: String,
}

impl std::fmt::Display for PinRef {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}.{}", self.instance, self.pin)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Net {
    pub name: String,
    pub pins: Vec<PinRef>,
    /// One trunk, or several that a pin or a crossing joins
    pub trunks: Vec<Trunk>,
    /// Trunk width in nanometres, when given
    pub width: Option<i64>,
    /// A rail runs the whole length of its gap
    pub rail: bool,
    /// Instance pins that carry the port's pin and label too
    pub label_pins: Vec<PinRef>,
}

/// A parsed block description
#[derive(Debug, Clone)]
pub struct Block {
    pub cell: String,
    pub kit: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub nets: Vec<Net>,
    /// The file being built: the description or the size file
    pub file: PathBuf,
}

/// Whether a design file describes a block rather than a primitive
pub fn is_block(table: &toml::Table) -> bool {
    table.contains_key("instance") || table.contains_key("block")
}

impl Block {
    /// Read a block description, or a size file and the description it sizes
    pub fn load(file: &Path) -> Result<Block> {
        let table = read_table(file)?;
        Block::from_table(&table, file)
    }

    pub fn from_table(table: &toml::Table, file: &Path) -> Result<Block> {
        if table.contains_key("block") {
            return sized(table, file);
        }
        for key in table.keys() {
            if !["cell", "kit", "ports", "instance", "net"].contains(&key.as_str()) {
                return Err(Error::design(file, key, "unknown key"));
            }
        }
        let cell = cell_name(table, file)?;
        let kit = kit_name(table, file)?;
        let ports = names(table.get("ports"), "ports", file)?;
        let instances = tables(table, "instance", file, instance)?;
        let nets = tables(table, "net", file, net)?;
        let block = Block {
            cell,
            kit,
            ports,
            instances,
            nets,
            file: file.to_path_buf(),
        };
        block.check_names()?;
        Ok(block)
    }

    /// Refuse a name given twice, an unknown instance in a net and a port no net reaches.
    /// SPICE reads names without their case, so names that differ only in case clash.
    fn check_names(&self) -> Result<()> {
        let file = &self.file;
        let mut seen = BTreeSet::new();
        for instance in &self.instances {
            if !seen.insert(instance.name.to_lowercase()) {
                return Err(Error::design(
                    file,
                    &format!("instance {}", instance.name),
                    "two instances have this name, when case is not counted",
                ));
            }
        }
        let surrounds = self
            .instances
            .iter()
            .filter(|instance| instance.place == Place::Surround)
            .count();
        if surrounds > 1 {
            return Err(Error::design(
                file,
                "instance",
                "only one instance may surround the block",
            ));
        }
        if surrounds == self.instances.len() {
            return Err(Error::design(
                file,
                "instance",
                "the block places no instance in a row and column",
            ));
        }
        let mut seen = BTreeSet::new();
        for net in &self.nets {
            if !seen.insert(net.name.to_lowercase()) {
                return Err(Error::design(
                    file,
                    &format!("net {}", net.name),
                    "two nets have this name, when case is not counted",
                ));
            }
            for pin in net.pins.iter().chain(&net.label_pins) {
                if !self.instances.iter().any(|item| item.name == pin.instance) {
                    return Err(Error::design(
                        file,
                        &format!("net {}", net.name),
                        format!("pin {}: there is no instance '{}'", pin, pin.instance),
                    ));
                }
            }
            for pin in &net.label_pins {
                if !net.pins.contains(pin) {
                    return Err(Error::design(
                        file,
                        &format!("net {}", net.name),
                        format!("label pin {} is not one of the net's pins", pin),
                    ));
                }
            }
            if !net.label_pins.is_empty() && !self.ports.contains(&net.name) {
                return Err(Error::design(
                    file,
                    &format!("net {}", net.name),
                    "only a port's net can label instance pins",
                ));
            }
            let terminals = net.pins.len() + usize::from(self.ports.contains(&net.name));
            if terminals < 2 {
                return Err(Error::design(
                    file,
                    &format!("net {}", net.name),
                    format!(
                        "joins only {} and is no port, so it connects nothing",
                        net.pins
                            .first()
                            .map(|pin| format!("one pin ({})", pin))
                            .unwrap_or_else(|| "no pin".into())
                    ),
                ));
            }
        }
        let mut seen = BTreeSet::new();
        for port in &self.ports {
            if !seen.insert(port.to_lowercase()) {
                return Err(Error::design(
                    file,
                    &format!("port {}", port),
                    "given twice, when case is not counted",
                ));
            }
            if !self.nets.iter().any(|net| &net.name == port) {
                return Err(Error::design(
                    file,
                    &format!("port {}", port),
                    "no net reaches it (a port is the net of the same name)",
                ));
            }
        }
        // The ring check reads a ring's label from the block's own cell
        if let Some(ring) = self
            .instances
            .iter()
            .find(|instance| instance.place == Place::Surround)
        {
            let labelled = self
                .nets
                .iter()
                .any(|net| net.label_pins.iter().any(|pin| pin.instance == ring.name));
            if !labelled {
                return Err(Error::design(
                    file,
                    &format!("instance {}", ring.name),
                    format!(
                        "the ring's pin must be among the label_pins of its net, since the ring check reads the label from the block's own cell"
                    ),
                ));
            }
        }
        let mut owner: Vec<(&PinRef, &str)> = Vec::new();
        for net in &self.nets {
            for pin in &net.pins {
                if let Some((_, other)) = owner.iter().find(|(taken, _)| *taken == pin) {
                    return Err(Error::design(
                        file,
                        &format!("net {}", net.name),
                        if *other == net.name {
                            format!("pin {} is listed twice", pin)
                        } else {
                            format!("pin {} is joined to net {} as well", pin, other)
                        },
                    ));
                }
                owner.push((pin, &net.name));
            }
        }
        Ok(())
    }
}

/// Parse every table of an array of tables such as [[net]]
fn tables<T>(
    table: &toml::Table,
    key: &str,
    file: &Path,
    parse: fn(&toml::Value, usize, &Path) -> Result<T>,
) -> Result<Vec<T>> {
    match table.get(key) {
        Some(toml::Value::Array(items)) => items
            .iter()
            .enumerate()
            .map(|(index, item)| parse(item, index, file))
            .collect(),
        Some(_) => Err(Error::design(
            file,
            key,
            format!("must be an array of tables ([[{}]])", key),
        )),
        None => Err(Error::design(file, key, "missing")),
    }
}

fn read_table(file: &Path) -> Result<toml::Table> {
    let text = read_text(file)?;
    text.parse().map_err(|err: toml::de::Error| {
        Error::design(
            file,
            "-",
            format!("not valid TOML: {}", err.to_string().trim_end()),
        )
    })
}

fn cell_name(table: &toml::Table, file: &Path) -> Result<String> {
    match table.get("cell") {
        Some(toml::Value::String(name)) if valid_name(name) => Ok(name.clone()),
        Some(_) => Err(Error::design(
            file,
            "cell",
            "must be a name of letters, digits and underscores",
        )),
        None => Err(Error::design(file, "cell", "missing")),
    }
}

fn kit_name(table: &toml::Table, file: &Path) -> Result<String> {
    match table.get("kit") {
        Some(toml::Value::String(kit)) => Ok(kit.clone()),
        Some(_) => Err(Error::design(file, "kit", "must be text")),
        None => Ok(KIT_IHP.to_string()),
    }
}

/// A list of names
fn names(value: Option<&toml::Value>, key: &str, file: &Path) -> Result<Vec<String>> {
    let Some(value) = value else {
        return Err(Error::design(file, key, "missing"));
    };
    let toml::Value::Array(items) = value else {
        return Err(Error::design(file, key, "must be a list of names"));
    };
    items
        .iter()
        .map(|item| match item {
            toml::Value::String(name) if valid_name(name) => Ok(name.clone()),
            _ => Err(Error::design(
                file,
                key,
                format!("{} is not a name of letters, digits and underscores", item),
            )),
        })
        .collect()
}

/// A whole number of a table, from 0 to MOST_COUNT
fn index(table: &toml::Table, key: &str, name: &str, file: &Path) -> Result<Option<usize>> {
    // A gap lies beside a row or column, so the last gap is one past the last line
    let most = if key.ends_with("_gap") {
        MOST_COUNT
    } else {
        MOST_COUNT - 1
    };
    match table.get(key) {
        None => Ok(None),
        Some(toml::Value::Integer(value)) if (0..=most).contains(value) => {
            Ok(Some(*value as usize))
        }
        Some(toml::Value::Integer(value)) => Err(Error::design(
            file,
            &format!("{}.{}", name, key),
            format!("{} is not a whole number from 0 to {}", value, most),
        )),
        Some(_) => Err(Error::design(
            file,
            &format!("{}.{}", name, key),
            "must be a whole number",
        )),
    }
}

/// The name of an [[instance]] or [[net]] table
fn item_name<'a>(
    item: &'a toml::Value,
    what: &str,
    position: usize,
    file: &Path,
) -> Result<(&'a toml::Table, String)> {
    let toml::Value::Table(table) = item else {
        return Err(Error::design(file, what, "must be an array of tables"));
    };
    match table.get("name") {
        Some(toml::Value::String(name)) if valid_name(name) => Ok((table, name.clone())),
        Some(_) => Err(Error::design(
            file,
            &format!("{} {}", what, position + 1),
            "name must be a name of letters, digits and underscores",
        )),
        None => Err(Error::design(
            file,
            &format!("{} {}", what, position + 1),
            "name is missing",
        )),
    }
}

fn instance(item: &toml::Value, position: usize, file: &Path) -> Result<Instance> {
    let (table, name) = item_name(item, "instance", position, file)?;
    let kinds: Vec<&String> = table
        .keys()
        .filter(|key| PRIMITIVES.contains(&key.as_str()))
        .collect();
    for key in table.keys() {
        let known = [
            "name",
            "design",
            "row",
            "column",
            "orientation",
            "align",
            "surround",
        ];
        if !known.contains(&key.as_str()) && !kinds.contains(&key) {
            return Err(Error::design(
                file,
                &format!("{}.{}", name, key),
                format!(
                    "unknown key (an inline primitive is one of {})",
                    PRIMITIVES.join(", ")
                ),
            ));
        }
    }

    // Primitive from a design file or inline
    let (kind, params, cell, source) = match (table.get("design"), kinds.as_slice()) {
        (Some(toml::Value::String(path)), []) => {
            let design_file = file.parent().unwrap_or(Path::new(".")).join(path);
            if !design_file.is_file() {
                return Err(Error::design(
                    file,
                    &format!("{}.design", name),
                    format!("design file {} does not exist", design_file.display()),
                ));
            }
            let design = read_table(&design_file)?;
            if is_block(&design) {
                return Err(Error::design(
                    file,
                    &format!("{}.design", name),
                    format!("{} is a block, and a block places primitives only", path),
                ));
            }
            let kind = match design.get("primitive") {
                Some(toml::Value::String(kind)) => kind.clone(),
                _ => {
                    return Err(Error::design(
                        &design_file,
                        "primitive",
                        "missing or not text",
                    ))
                }
            };
            let params = match design.get(&kind) {
                Some(toml::Value::Table(params)) => params.clone(),
                _ => {
                    return Err(Error::design(
                        &design_file,
                        &kind,
                        format!("the [{}] table is missing", kind),
                    ))
                }
            };
            (
                kind,
                params,
                Some(cell_name(&design, &design_file)?),
                design_file,
            )
        }
        (Some(_), []) => {
            return Err(Error::design(
                file,
                &format!("{}.design", name),
                "must be the path of a design file",
            ))
        }
        (None, [kind]) => match table.get(kind.as_str()) {
            Some(toml::Value::Table(params)) => {
                ((*kind).clone(), params.clone(), None, file.to_path_buf())
            }
            _ => {
                return Err(Error::design(
                    file,
                    &format!("{}.{}", name, kind),
                    "must be a table",
                ))
            }
        },
        _ => {
            return Err(Error::design(
                file,
                &name,
                "give either a design file or one inline primitive table",
            ))
        }
    };

    // Place in the grid or round it
    let surround = match table.get("surround") {
        None => false,
        Some(toml::Value::Boolean(value)) => *value,
        Some(_) => {
            return Err(Error::design(
                file,
                &format!("{}.surround", name),
                "must be true or false",
            ))
        }
    };
    let row = index(table, "row", &name, file)?;
    let column = index(table, "column", &name, file)?;
    let place = match (surround, row, column) {
        (true, None, None) => {
            if kind != "ring" {
                return Err(Error::design(
                    file,
                    &format!("{}.surround", name),
                    "only a guard ring can surround the block",
                ));
            }
            if params.get("well").and_then(toml::Value::as_str) == Some("filled") {
                return Err(Error::design(
                    file,
                    &format!("{}.ring.well", name),
                    "a surrounding ring keeps a band well, because a filled well would put every instance inside it in the ring's NWell",
                ));
            }
            for key in ["inner_width", "inner_height"] {
                if params.contains_key(key) {
                    return Err(Error::design(
                        file,
                        &format!("{}.ring.{}", name, key),
                        "a surrounding ring takes its interior from the block",
                    ));
                }
            }
            Place::Surround
        }
        (true, _, _) => {
            return Err(Error::design(
                file,
                &format!("{}.surround", name),
                "a surrounding ring has no row or column",
            ))
        }
        (false, Some(row), Some(column)) => Place::Slot { row, column },
        (false, _, _) => {
            return Err(Error::design(
                file,
                &name,
                "needs both row and column, or surround = true",
            ))
        }
    };
    let orientation = match table.get("orientation") {
        None => Orientation::R0,
        Some(toml::Value::String(text)) => match text.as_str() {
            "R0" => Orientation::R0,
            "MX" => Orientation::MX,
            "MY" => Orientation::MY,
            "R180" => Orientation::R180,
            other => {
                return Err(Error::design(
                    file,
                    &format!("{}.orientation", name),
                    format!("'{}' is none of R0, MX, MY and R180", other),
                ))
            }
        },
        Some(_) => {
            return Err(Error::design(
                file,
                &format!("{}.orientation", name),
                "must be R0, MX, MY or R180",
            ))
        }
    };
    let align = match table.get("align") {
        None => Align::Centre,
        Some(toml::Value::String(text)) if text == "left" => Align::Left,
        Some(toml::Value::String(text)) if text == "centre" => Align::Centre,
        Some(toml::Value::String(text)) if text == "right" => Align::Right,
        Some(other) => {
            return Err(Error::design(
                file,
                &format!("{}.align", name),
                format!("{} is none of left, centre and right", other),
            ))
        }
    };
    Ok(Instance {
        name,
        kind,
        params,
        cell,
        place,
        orientation,
        align,
        file: source,
    })
}

fn pin_ref(value: &toml::Value, key: &str, file: &Path) -> Result<PinRef> {
    if let toml::Value::String(text) = value {
        if let Some((instance, pin)) = text.split_once('.') {
            if valid_name(instance) && valid_name(pin) {
                return Ok(PinRef {
                    instance: instance.to_string(),
                    pin: pin.to_string(),
                });
            }
        }
    }
    Err(Error::design(
        file,
        key,
        format!("{} is not a pin named as instance.pin", value),
    ))
}

fn pin_list(table: &toml::Table, key: &str, name: &str, file: &Path) -> Result<Vec<PinRef>> {
    let full = format!("{}.{}", name, key);
    match table.get(key) {
        None => Ok(Vec::new()),
        Some(toml::Value::Array(items)) => items
            .iter()
            .map(|item| pin_ref(item, &full, file))
            .collect(),
        Some(_) => Err(Error::design(file, &full, "must be a list of pins")),
    }
}

fn net(item: &toml::Value, position: usize, file: &Path) -> Result<Net> {
    let (table, name) = item_name(item, "net", position, file)?;
    for key in table.keys() {
        if !["name", "pins", "trunk", "width", "rail", "label_pins"].contains(&key.as_str()) {
            return Err(Error::design(
                file,
                &format!("{}.{}", name, key),
                "unknown key",
            ));
        }
    }
    if !table.contains_key("pins") {
        return Err(Error::design(file, &format!("{}.pins", name), "missing"));
    }
    let pins = pin_list(table, "pins", &name, file)?;
    let label_pins = pin_list(table, "label_pins", &name, file)?;
    let trunks = match table.get("trunk") {
        Some(toml::Value::Array(items)) if !items.is_empty() => items
            .iter()
            .map(|item| trunk(Some(item), &name, file))
            .collect::<Result<Vec<_>>>()?,
        other => vec![trunk(other, &name, file)?],
    };
    let width = match table.get("width") {
        None => None,
        Some(_) => Some(bounded_length_nm(table, &name, "width", MOST_BAND, file)?),
    };
    let rail = match table.get("rail") {
        None => false,
        Some(toml::Value::Boolean(value)) => *value,
        Some(_) => {
            return Err(Error::design(
                file,
                &format!("{}.rail", name),
                "must be true or false",
            ))
        }
    };
    Ok(Net {
        name,
        pins,
        trunks,
        width,
        rail,
        label_pins,
    })
}

fn trunk(value: Option<&toml::Value>, name: &str, file: &Path) -> Result<Trunk> {
    let key = format!("{}.trunk", name);
    let Some(toml::Value::Table(table)) = value else {
        return Err(Error::design(
            file,
            &key,
            "missing, or not a table such as { metal = \"Metal3\", column_gap = 0, track = 0 } or a list of such tables",
        ));
    };
    for item in table.keys() {
        if !["metal", "column_gap", "row_gap", "track"].contains(&item.as_str()) {
            return Err(Error::design(
                file,
                &format!("{}.{}", key, item),
                "unknown key",
            ));
        }
    }
    let metal = match table.get("metal") {
        Some(toml::Value::String(text)) => METALS
            .iter()
            .find(|metal| *metal == text)
            .copied()
            .ok_or_else(|| {
                Error::design(
                    file,
                    &format!("{}.metal", key),
                    format!("'{}' is none of {}", text, METALS.join(", ")),
                )
            })?,
        _ => {
            return Err(Error::design(
                file,
                &format!("{}.metal", key),
                format!("missing or not one of {}", METALS.join(", ")),
            ))
        }
    };
    let gap = match (
        index(table, "column_gap", &key, file)?,
        index(table, "row_gap", &key, file)?,
    ) {
        (Some(gap), None) => Gap::Column(gap),
        (None, Some(gap)) => Gap::Row(gap),
        _ => {
            return Err(Error::design(
                file,
                &key,
                "give exactly one of column_gap and row_gap",
            ))
        }
    };
    let track = index(table, "track", &key, file)?
        .ok_or_else(|| Error::design(file, &format!("{}.track", key), "missing"))?;
    Ok(Trunk { metal, gap, track })
}

/// A size file: a description whose instances take other primitive values
fn sized(table: &toml::Table, file: &Path) -> Result<Block> {
    for key in table.keys() {
        if !["cell", "kit", "block", "size"].contains(&key.as_str()) {
            return Err(Error::design(
                file,
                key,
                "unknown key (a size file changes only the instances' primitive values)",
            ));
        }
    }
    let cell = cell_name(table, file)?;
    let base_file = match table.get("block") {
        Some(toml::Value::String(path)) => file.parent().unwrap_or(Path::new(".")).join(path),
        _ => {
            return Err(Error::design(
                file,
                "block",
                "must be the path of a block description",
            ))
        }
    };
    if !base_file.is_file() {
        return Err(Error::design(
            file,
            "block",
            format!("block description {} does not exist", base_file.display()),
        ));
    }
    let base_table = read_table(&base_file)?;
    if base_table.contains_key("block") {
        return Err(Error::design(
            file,
            "block",
            format!("{} is itself a size file", base_file.display()),
        ));
    }
    let mut block = Block::from_table(&base_table, &base_file)?;
    if table.contains_key("kit") {
        block.kit = kit_name(table, file)?;
    }
    let sizes = match table.get("size") {
        Some(toml::Value::Table(sizes)) => sizes.clone(),
        Some(_) => return Err(Error::design(file, "size", "must be a table of instances")),
        None => toml::Table::new(),
    };
    for (name, values) in &sizes {
        let Some(instance) = block.instances.iter_mut().find(|item| &item.name == name) else {
            return Err(Error::design(
                file,
                &format!("size.{}", name),
                format!("there is no instance '{}' in {}", name, base_file.display()),
            ));
        };
        let toml::Value::Table(values) = values else {
            return Err(Error::design(
                file,
                &format!("size.{}", name),
                "must be a table of primitive values",
            ));
        };
        for (key, value) in values {
            if !instance.params.contains_key(key) {
                return Err(Error::design(
                    file,
                    &format!("size.{}.{}", name, key),
                    format!(
                        "the {} of instance '{}' has no value '{}' to change",
                        instance.kind, name, key
                    ),
                ));
            }
            instance.params.insert(key.clone(), value.clone());
        }

        // A changed instance is a primitive of this file, so its errors name it
        instance.file = file.to_path_buf();
        instance.cell = None;
    }
    block.cell = cell;
    block.file = file.to_path_buf();
    Ok(block)
}
