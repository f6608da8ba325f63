//! GDS, LEF and ngspice views of a cell

use std::fs;
use std::path::{Path, PathBuf};

use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPoint, LefPort, LefShape,
};

use crate::error::{Error, Result};
use crate::geom::{Cell, Orientation, Placed, Rect, Shape};
use crate::tech::Tech;

/// Build a GDS library holding a cell and every cell placed in it, each
/// structure once and before the structures that place it
pub fn gds_library(cell: &Cell, tech: &Tech) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new(format!("{}_lib", cell.name));
    lib.units = GdsUnits::new(1e-3, 1e-9);
    let mut written: Vec<(String, *const Cell)> = Vec::new();
    add_structure(&mut lib, &mut written, cell, tech)?;
    Ok(lib)
}

fn add_structure(
    lib: &mut GdsLibrary,
    written: &mut Vec<(String, *const Cell)>,
    cell: &Cell,
    tech: &Tech,
) -> Result<()> {
    if let Some((_, drawn)) = written.iter().find(|(name, _)| *name == cell.name) {
        if std::ptr::eq(*drawn, cell) {
            return Ok(());
        }
        return Err(Error::Layout(format!(
            "two different cells are named {}",
            cell.name
        )));
    }
    written.push((cell.name.clone(), cell as *const Cell));
    for placed in &cell.placed {
        add_structure(lib, written, &placed.cell, tech)?;
    }
    let mut structure = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        let layer = tech.layer(shape.layer)?;
        structure
            .elems
            .push(boundary(shape.rect, layer.layer, layer.datatype)?);
    }
    for placed in &cell.placed {
        structure.elems.push(reference(placed)?);
    }
    for pin in &cell.pins {
        let drawn = tech.layer(&format!("{}.pin", pin.metal))?;
        structure
            .elems
            .push(boundary(pin.rect, drawn.layer, drawn.datatype)?);
        let text = tech.layer(&format!("{}.text", pin.metal))?;
        let (x, y) = pin.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: text.layer,
            texttype: text.datatype,
            xy: GdsPoint::new(coordinate(x)?, coordinate(y)?),
            ..Default::default()
        }));
    }
    lib.structs.push(structure);
    Ok(())
}

/// Structure reference of a placed cell. GDS reflects about the x axis
/// before it turns, so a mirror about the y axis is a reflection and a half turn.
fn reference(placed: &Placed) -> Result<GdsElement> {
    let outline = placed.cell.outline;
    let (width, height) = (outline.width(), outline.height());
    let (dx, dy, reflected, angle) = match placed.orientation {
        Orientation::R0 => (0, 0, false, None),
        Orientation::MX => (0, height, true, None),
        Orientation::MY => (width, 0, true, Some(180.0)),
        Orientation::R180 => (width, height, false, Some(180.0)),
    };
    let strans = (reflected || angle.is_some()).then_some(GdsStrans {
        reflected,
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle,
    });
    Ok(GdsElement::GdsStructRef(GdsStructRef {
        name: placed.cell.name.clone(),
        xy: GdsPoint::new(coordinate(placed.x + dx)?, coordinate(placed.y + dy)?),
        strans,
        ..Default::default()
    }))
}

/// A coordinate in the 32-bit range of a GDS record, refused rather than wrapped
pub fn coordinate(nm: i64) -> Result<i32> {
    i32::try_from(nm).map_err(|_| {
        Error::Layout(format!(
            "coordinate {} nm lies outside the GDS range of {} to {} nm",
            nm,
            i32::MIN,
            i32::MAX
        ))
    })
}

fn boundary(rect: Rect, layer: i16, datatype: i16) -> Result<GdsElement> {
    let (x0, y0, x1, y1) = (
        coordinate(rect.x0)?,
        coordinate(rect.y0)?,
        coordinate(rect.x1)?,
        coordinate(rect.y1)?,
    );
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn lef_rect(rect: Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(rect.x0), um(rect.y0)),
        LefPoint::new(um(rect.x1), um(rect.y1)),
    ))
}

/// LEF abstract: outline, pins on their metal and every other metal of the
/// cell and the cells placed in it as obstruction
pub fn lef_text(cell: &Cell) -> Result<String> {
    let shapes: Vec<Shape> = cell.flat_shapes();
    let mut mac = LefMacro::new(cell.name.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(cell.outline.width()), um(cell.outline.height())));
    for port in &cell.ports {
        let shapes: Vec<&crate::geom::Pin> =
            cell.pins.iter().filter(|pin| &pin.name == port).collect();
        if shapes.is_empty() {
            return Err(Error::Layout(format!("port '{}' has no pin shape", port)));
        }
        let mut pin = LefPin {
            name: port.clone(),
            ..Default::default()
        };
        pin.direction = Some(LefPinDirection::Inout);
        let layers = shapes
            .iter()
            .map(|shape| LefLayerGeometries {
                layer_name: shape.metal.to_string(),
                geometries: vec![lef_rect(shape.rect)],
                ..Default::default()
            })
            .collect();
        pin.ports.push(LefPort {
            layers,
            ..Default::default()
        });
        mac.pins.push(pin);
    }
    for (layer, metal) in [
        ("Metal1.drawing", "Metal1"),
        ("Metal2.drawing", "Metal2"),
        ("Metal3.drawing", "Metal3"),
        ("Metal4.drawing", "Metal4"),
        ("Metal5.drawing", "Metal5"),
        ("TopMetal1.drawing", "TopMetal1"),
        ("TopMetal2.drawing", "TopMetal2"),
    ] {
        let geometries: Vec<LefGeometry> = shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .filter(|rect| {
                !cell
                    .pins
                    .iter()
                    .any(|pin| pin.metal == metal && pin.rect == *rect)
            })
            .map(lef_rect)
            .collect();
        if !geometries.is_empty() {
            mac.obs.push(LefLayerGeometries {
                layer_name: metal.to_string(),
                geometries,
                ..Default::default()
            });
        }
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    let text = lib
        .to_string()
        .map_err(|err| Error::Io(format!("LEF of {}: {}", cell.name, err)))?;

    // lef21 ends the MACRO line with a semicolon, which LEF readers refuse
    let header = format!("MACRO {} ;", cell.name);
    Ok(text
        .lines()
        .map(|line| {
            if line.trim_end() == header {
                format!("MACRO {}", cell.name)
            } else {
                line.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

/// The GDS, subcircuit and LEF of one cell, ready to be written
pub struct Views {
    pub cell: String,
    pub gds: Vec<u8>,
    pub spice: String,
    pub lef: String,
}

/// Render the three views of a cell without writing them
pub fn render(cell: &Cell, tech: &Tech) -> Result<Views> {
    let mut gds = Vec::new();
    gds_library(cell, tech)?
        .write(&mut gds)
        .map_err(|err| Error::Io(format!("GDS of {}: {:?}", cell.name, err)))?;
    Ok(Views {
        cell: cell.name.clone(),
        gds,
        spice: cell.netlist.clone(),
        lef: lef_text(cell)?,
    })
}

/// Write CELL.gds, CELL.spice and CELL.lef of every cell into a folder, every
/// view or none. Views go to temporary names first and are renamed once all
/// are written. A rename that fails removes the views already renamed.
pub fn write_views(views: &[Views], out: &Path) -> Result<Vec<PathBuf>> {
    fs::create_dir_all(out)
        .map_err(|err| Error::Io(format!("cannot make {}: {}", out.display(), err)))?;
    let mut finals = Vec::new();
    let mut contents: Vec<&[u8]> = Vec::new();
    for view in views {
        for (ext, data) in [
            ("gds", view.gds.as_slice()),
            ("spice", view.spice.as_bytes()),
            ("lef", view.lef.as_bytes()),
        ] {
            finals.push(out.join(format!("{}.{}", view.cell, ext)));
            contents.push(data);
        }
    }
    let temps: Vec<PathBuf> = finals
        .iter()
        .map(|path| {
            path.with_extension(format!(
                "{}.part",
                path.extension().unwrap().to_string_lossy()
            ))
        })
        .collect();
    // Refuse a view whose place holds anything but a file before writing any
    for path in &finals {
        if let Ok(meta) = fs::symlink_metadata(path) {
            if !meta.is_file() {
                return Err(Error::Io(format!(
                    "cannot write {}: something other than a file is in its place",
                    path.display()
                )));
            }
        }
    }
    let written = (|| -> Result<()> {
        for (path, data) in temps.iter().zip(&contents) {
            fs::write(path, data)
                .map_err(|err| Error::Io(format!("cannot write {}: {}", path.display(), err)))?;
        }
        for (index, (temp, path)) in temps.iter().zip(&finals).enumerate() {
            if let Err(err) = fs::rename(temp, path) {
                for renamed in &finals[..index] {
                    let _ = fs::remove_file(renamed);
                }
                return Err(Error::Io(format!(
                    "cannot write {}: {}",
                    path.display(),
                    err
                )));
            }
        }
        Ok(())
    })();
    if let Err(err) = written {
        for path in temps.iter() {
            let _ = fs::remove_file(path);
        }
        return Err(err);
    }
    Ok(finals)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn coordinates_at_the_edge_of_the_gds_range() {
        assert_eq!(coordinate(2_147_483_647).unwrap(), i32::MAX);
        assert_eq!(coordinate(-2_147_483_648).unwrap(), i32::MIN);
        for outside in [2_147_483_648, -2_147_483_649, 2_200_002_000_000] {
            let err = coordinate(outside).unwrap_err().to_string();
            assert!(err.contains("outside the GDS range"), "{}", err);
        }
        let rect = Rect::new(0, 0, 2_147_483_648, 10);
        assert!(boundary(rect, 8, 0).is_err());
    }
}
