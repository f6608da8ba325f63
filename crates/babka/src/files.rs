//! Design files

use std::fs;
use std::io::ErrorKind;
use std::path::Path;

use crate::error::{Error, Result};

fn refuse(path: &Path, message: impl Into<String>) -> Error {
    Error::File {
        file: path.to_path_buf(),
        message: message.into(),
    }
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
