//! Babka, a layout compiler for analog primitives on IHP SG13G2

pub mod block;
pub mod cap;
pub mod design;
pub mod draw;
pub mod error;
pub mod gds_read;
pub mod geom;
pub mod input;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod res;
pub mod ring;
pub mod ring_check;
pub mod tech;
pub mod tiler;
pub mod views;

use std::path::{Path, PathBuf};

use error::Result;

/// Read a design file, draw it and write its views into a folder
pub fn build(design_file: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let (cell, tech) = draw(design_file)?;
    views::write_views(&cell, &tech, out)
}

/// Read a primitive design file or a block description and draw it
pub fn draw(design_file: &Path) -> Result<(geom::Cell, tech::Tech)> {
    let text = std::fs::read_to_string(design_file)
        .map_err(|err| error::Error::design(design_file, "-", format!("cannot read: {}", err)))?;
    if let Ok(table) = text.parse::<toml::Table>() {
        if block::is_block(&table) {
            let block = block::Block::from_table(&table, design_file)?;
            let tech = tech::Tech::load(&block.kit)?;
            let cell = tiler::tile(&block, &tech)?;
            return Ok((cell, tech));
        }
    }
    let design = design::Design::load(design_file)?;
    let tech = tech::Tech::load(&design.kit)?;
    let cell = design.layout(&tech)?;
    Ok((cell, tech))
}
