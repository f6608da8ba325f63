//! Babka, a layout compiler for analog primitives on IHP SG13G2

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
    let draw = || -> Result<Drawn> {
        let design = design::Design::load(file)?;
        let tech = Tech::load(&design.kit)?;
        let cell = design.layout(&tech)?;
        Ok(Drawn {
            file: file.to_path_buf(),
            cell,
            tech,
        })
    };
    draw().map_err(|err| err.in_file(file))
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
