// -----------------------------------------------------------------------------
// lib.rs : studies of the library beside the kit
// -----------------------------------------------------------------------------

pub mod butterfly;
pub mod compare;
pub mod leakage;
pub mod liberty;
pub mod margin;
pub mod netlist;
pub mod storage;
pub mod table;

use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

impl From<characterize::Error> for Error {
    fn from(error: characterize::Error) -> Error {
        Error(error.0)
    }
}

pub type Result<T> = std::result::Result<T, Error>;

// Every refusal names its source and the rule that it breaks, as in
// "lib/x.lib:120: rule shape: ...". line 0 leaves the line out.
pub fn refuse<T>(file: &str, line: usize, rule: &str, detail: impl AsRef<str>) -> Result<T> {
    Err(refusal(file, line, rule, detail))
}

pub fn refusal(file: &str, line: usize, rule: &str, detail: impl AsRef<str>) -> Error {
    match line {
        0 => Error(format!("{file}: rule {rule}: {}", detail.as_ref())),
        _ => Error(format!("{file}:{line}: rule {rule}: {}", detail.as_ref())),
    }
}

// A report is written under a hidden name and renamed, so a failed run
// leaves no part of it.
pub fn write_whole(folder: &Path, name: &str, text: &str) -> Result<()> {
    let named = |path: &Path, e: std::io::Error| Error(format!("{}: {e}", path.display()));
    std::fs::create_dir_all(folder).map_err(|e| named(folder, e))?;
    let partial = folder.join(format!(".{name}.partial"));
    std::fs::write(&partial, text).map_err(|e| named(&partial, e))?;
    let path = folder.join(name);
    std::fs::rename(&partial, &path).map_err(|e| named(&path, e))
}

// The largest of a list, which must not be empty or hold a NaN.
pub fn largest(values: &[f64]) -> Option<f64> {
    if values.iter().any(|v| v.is_nan()) {
        return None;
    }
    values.iter().copied().reduce(f64::max)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_in_either_order() {
        assert_eq!(largest(&[0.2, 0.3]), Some(0.3));
        assert_eq!(largest(&[0.3, 0.2]), Some(0.3));
        assert_eq!(largest(&[-0.3, -0.2]), Some(-0.2));
        assert_eq!(largest(&[-0.2, -0.3]), Some(-0.2));
        assert_eq!(largest(&[]), None);
        assert_eq!(largest(&[0.1, f64::NAN]), None);
    }

    #[test]
    fn a_refusal_names_file_line_and_rule() {
        assert_eq!(refusal("a.lib", 3, "shape", "x").0, "a.lib:3: rule shape: x");
        assert_eq!(refusal("a.lib", 0, "cell", "y").0, "a.lib: rule cell: y");
    }
}
