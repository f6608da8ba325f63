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

use error::Result;

/// Read a design file, draw it and write its views into a folder
pub fn build(design_file: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let design = design::Design::load(design_file)?;
    let tech = tech::Tech::load(&design.kit)?;
    let cell = design.layout(&tech)?;
    views::write_views(&cell, &tech, out)
}
