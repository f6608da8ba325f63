//! Design files and folders

use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

fn refuse(path: &Path, message: impl Into<String>) -> Error {
    Error::File {
        file: path.to_path_buf(),
        message: message.into(),
    }
}

/// True for a name that ends in .toml, which always names one design file
fn design_name(path: &Path) -> bool {
    path.extension().is_some_and(|ext| ext == "toml")
}

/// Design files that one path of the command line stands for. A folder gives
/// every *.toml directly inside it in sorted order; anything else is one file.
pub fn design_files(path: &Path) -> Result<Vec<PathBuf>> {
    if design_name(path) || path.is_file() {
        return Ok(vec![path.to_path_buf()]);
    }
    if !path.is_dir() {
        return Err(refuse(path, "no such design file or folder"));
    }
    let entries = fs::read_dir(path)
        .map_err(|err| refuse(path, format!("cannot read the folder: {}", err)))?;

    // Pass over hidden names, as the shell's *.toml would, since an editor's
    // lock file such as .#name.toml is a link to nothing
    let mut files = Vec::new();
    for entry in entries {
        let entry =
            entry.map_err(|err| refuse(path, format!("cannot read the folder: {}", err)))?;
        let name = entry.file_name();
        let name = name.to_string_lossy();
        if name.ends_with(".toml") && !name.starts_with('.') {
            files.push(entry.path());
        }
    }
    if files.is_empty() {
        return Err(refuse(path, "holds no design file (*.toml)"));
    }
    files.sort();
    Ok(files)
}

/// Text of a design file, refused with a plain reason when it cannot be read
pub fn read_text(file: &Path) -> Result<String> {
    if file.is_dir() {
        return Err(refuse(file, "is a folder, not a design file"));
    }
    let bytes = fs::read(file).map_err(|err| match err.kind() {
        ErrorKind::NotFound => refuse(file, "no such design file"),
        _ => refuse(file, format!("cannot read: {}", err)),
    })?;

    // Name the first byte that is not UTF-8 and its line
    String::from_utf8(bytes).map_err(|err| {
        let bytes = err.as_bytes();
        let valid = err.utf8_error().valid_up_to();
        let line = 1 + bytes[..valid].iter().filter(|&&byte| byte == b'\n').count();
        refuse(
            file,
            format!(
                "not UTF-8 text (byte 0x{:02x} on line {})",
                bytes[valid], line
            ),
        )
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bytes_past_utf8_are_named_with_their_line() {
        let folder = tempfile::tempdir().unwrap();
        let file = folder.path().join("latin.toml");
        fs::write(&file, b"cell = \"a\"\n\n# caf\xe9\n").unwrap();
        let err = read_text(&file).unwrap_err().to_string();
        assert!(
            err.ends_with("not UTF-8 text (byte 0xe9 on line 3)"),
            "{}",
            err
        );
        fs::write(&file, b"\xff").unwrap();
        let err = read_text(&file).unwrap_err().to_string();
        assert!(err.ends_with("(byte 0xff on line 1)"), "{}", err);
        fs::write(&file, "cell = \"caf\u{e9}\"\n").unwrap();
        assert!(read_text(&file).is_ok());
    }
}
