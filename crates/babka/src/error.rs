//! Babka errors

use std::fmt;
use std::path::{Path, PathBuf};

/// Everything that can stop a build. Input and kit errors exit with status 2.
#[derive(Debug)]
pub enum Error {
    /// A design file or folder that is missing or cannot be read, or a
    /// kit or layout error of a design, named after its file
    File { file: PathBuf, message: String },
    /// A design file that holds a bad value
    Design {
        file: PathBuf,
        key: String,
        message: String,
    },
    /// A missing or unreadable kit, or a kit Babka does not know
    Kit(String),
    /// A parameter below a kit rule
    Rule {
        file: PathBuf,
        key: String,
        rule: String,
        message: String,
    },
    /// A layout file that cannot be read or checked
    Layout(String),
    /// Writing a view failed
    Io(String),
}

impl Error {
    pub fn design(file: &Path, key: &str, message: impl Into<String>) -> Self {
        Error::Design {
            file: file.to_path_buf(),
            key: key.to_string(),
            message: message.into(),
        }
    }

    /// Name the design file in an error that does not name it yet
    pub fn in_file(self, file: &Path) -> Self {
        match self {
            Error::Kit(_) | Error::Layout(_) => Error::File {
                file: file.to_path_buf(),
                message: self.to_string(),
            },
            other => other,
        }
    }

    pub fn exit_code(&self) -> i32 {
        match self {
            Error::Io(_) => 1,
            _ => 2,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::File { file, message } => write!(f, "{}: {}", file.display(), message),
            Error::Design { file, key, message } => {
                write!(f, "{}: key '{}': {}", file.display(), key, message)
            }
            Error::Kit(message) => write!(f, "kit: {}", message),
            Error::Rule {
                file,
                key,
                rule,
                message,
            } => write!(
                f,
                "{}: key '{}': breaks kit rule {}: {}",
                file.display(),
                key,
                rule,
                message
            ),
            Error::Layout(message) => write!(f, "layout: {}", message),
            Error::Io(message) => write!(f, "write: {}", message),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
