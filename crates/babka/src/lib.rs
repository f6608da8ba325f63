//! Babka, a layout compiler for analog primitives on IHP SG13G2

pub mod block;
pub mod cap;
pub mod design;
pub mod draw;
pub mod error;
pub mod files;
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

use error::{Error, Result};
use geom::Cell;
use tech::Tech;

/// A design's cell, drawn on the kit the design names
pub struct Drawn {
    pub file: PathBuf,
    pub cell: Cell,
    pub tech: Tech,
}

/// Read one design file and draw its cell, naming the file in any error
pub fn load_and_draw(file: &Path) -> Result<Drawn> {
    let (cell, tech) = draw(file).map_err(|err| err.in_file(file))?;
    Ok(Drawn {
        file: file.to_path_buf(),
        cell,
        tech,
    })
}

/// Read a primitive design file or a block description and draw it
pub fn draw(file: &Path) -> Result<(Cell, Tech)> {
    let text = files::read_text(file)?;
    if let Ok(table) = text.parse::<toml::Table>() {
        if block::is_block(&table) {
            let block = block::Block::from_table(&table, file)?;
            let tech = Tech::load(&block.kit)?;
            let cell = tiler::tile(&block, &tech)?;
            return Ok((cell, tech));
        }
    }
    let design = design::Design::parse(&text, file)?;
    let tech = Tech::load(&design.kit)?;
    let cell = design.layout(&tech)?;
    Ok((cell, tech))
}

/// Draw every design that the paths stand for, in order, then write all
/// their views into a folder. A design that fails stops the build before
/// any view is written.
pub fn build(paths: &[PathBuf], out: &Path) -> Result<Vec<PathBuf>> {
    let mut drawn: Vec<Drawn> = Vec::new();
    for path in paths {
        for file in files::design_files(path)? {
            let next = load_and_draw(&file)?;

            // Refuse a second design of one cell, whose views would overwrite the first's
            if let Some(earlier) = drawn.iter().find(|done| done.cell.name == next.cell.name) {
                return Err(Error::File {
                    file,
                    message: format!(
                        "cell '{}' is already drawn by {}",
                        next.cell.name,
                        earlier.file.display()
                    ),
                });
            }
            drawn.push(next);
        }
    }
    let views = drawn
        .iter()
        .map(|done| views::render(&done.cell, &done.tech).map_err(|err| err.in_file(&done.file)))
        .collect::<Result<Vec<_>>>()?;
    views::write_views(&views, out)
}
