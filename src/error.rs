use std::fmt;

/// One clear message for the user. `field` names the part of the description at fault.
#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub field: String,
    pub message: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(field: impl Into<String>, message: impl Into<String>) -> Self {
        Error { field: field.into(), message: message.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.field.is_empty() {
            write!(f, "{}", self.message)
        } else {
            write!(f, "{}: {}", self.field, self.message)
        }
    }
}

impl std::error::Error for Error {}
