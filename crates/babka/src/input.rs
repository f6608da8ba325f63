//! Design-file values and their bounds

use std::path::Path;

use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::Tech;

/// Largest length any key may give, in nanometres. No primitive is wider or
/// taller than 1 mm, so that bound also holds the drawn outline.
pub const MOST_LENGTH: i64 = 1_000_000;

/// Widest guard-ring band, in nanometres. A band is filled with contact rows,
/// so its width sets the ring's contact count.
pub const MOST_BAND: i64 = 10_000;

/// Largest value of any count key
pub const MOST_COUNT: i64 = 1000;

/// Most fingers in one transistor row, dummies included
pub const MOST_FINGERS: usize = 1000;

/// Most segments in one resistor row, dummies included
pub const MOST_SEGMENTS: usize = 1000;

/// Most MIM units in a capacitor array, dummies included
pub const MOST_UNITS: usize = 1000;

/// Refuse a key of a primitive's table that is not among its keys
pub fn check_keys(table: &toml::Table, section: &str, keys: &[&str], file: &Path) -> Result<()> {
    for key in table.keys() {
        if !keys.contains(&key.as_str()) {
            return Err(Error::design(
                file,
                &format!("{}.{}", section, key),
                "unknown key",
            ));
        }
    }
    Ok(())
}

/// A text value of a primitive's table
pub fn text(table: &toml::Table, section: &str, key: &str, file: &Path) -> Result<String> {
    match table.get(key) {
        Some(toml::Value::String(text)) => Ok(text.clone()),
        Some(_) => Err(Error::design(
            file,
            &format!("{}.{}", section, key),
            "must be text",
        )),
        None => Err(Error::design(
            file,
            &format!("{}.{}", section, key),
            "missing",
        )),
    }
}

/// A positive length in micrometres of at most MOST_LENGTH, returned in nanometres
pub fn length_nm(table: &toml::Table, section: &str, key: &str, file: &Path) -> Result<i64> {
    bounded_length_nm(table, section, key, MOST_LENGTH, file)
}

/// A positive length in micrometres of at most most nanometres, returned in
/// nanometres. A value that is not a whole number of nanometres is refused
/// rather than rounded, so that nothing off the grid is ever drawn.
pub fn bounded_length_nm(
    table: &toml::Table,
    section: &str,
    key: &str,
    most: i64,
    file: &Path,
) -> Result<i64> {
    let name = format!("{}.{}", section, key);
    let value = match table.get(key) {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        Some(_) => {
            return Err(Error::design(
                file,
                &name,
                "must be a number in micrometres",
            ))
        }
        None => return Err(Error::design(file, &name, "missing")),
    };
    if !(value.is_finite() && value > 0.0) {
        return Err(Error::design(
            file,
            &name,
            "must be a positive length in micrometres",
        ));
    }
    if value * 1000.0 > most as f64 {
        return Err(Error::design(
            file,
            &name,
            format!(
                "{} um is beyond the bound of {} um",
                number_text(value),
                nm_text(most)
            ),
        ));
    }
    let nm = (value * 1000.0).round();
    if nm / 1000.0 != value {
        return Err(Error::Rule {
            file: file.to_path_buf(),
            key: name,
            rule: "grid".into(),
            message: format!(
                "{} um is not a whole number of nanometres, so it is off the manufacturing grid",
                number_text(value)
            ),
        });
    }
    Ok(nm as i64)
}

/// A whole number from least to MOST_COUNT
pub fn count(
    table: &toml::Table,
    section: &str,
    key: &str,
    least: i64,
    file: &Path,
) -> Result<usize> {
    let name = format!("{}.{}", section, key);
    match table.get(key) {
        Some(toml::Value::Integer(value)) => bounded(*value, least, &name, file),
        Some(_) => Err(Error::design(
            file,
            &name,
            format!("must be a whole number of {} or more", least),
        )),
        None => Err(Error::design(file, &name, "missing")),
    }
}

/// A whole number of a key checked against least and MOST_COUNT
pub fn bounded(value: i64, least: i64, key: &str, file: &Path) -> Result<usize> {
    if value < least {
        return Err(Error::design(
            file,
            key,
            format!("must be a whole number of {} or more", least),
        ));
    }
    if value > MOST_COUNT {
        return Err(Error::design(
            file,
            key,
            format!("{} is beyond the bound of {}", value, MOST_COUNT),
        ));
    }
    Ok(value as usize)
}

/// Refuse a total that several keys make together, naming every one of them
pub fn check_total(
    total: usize,
    most: usize,
    what: &str,
    keys: &[&str],
    file: &Path,
) -> Result<()> {
    if total <= most {
        return Ok(());
    }
    Err(Error::design(
        file,
        &keys.join(", "),
        format!("give {} {}, beyond the bound of {}", total, what, most),
    ))
}

/// Refuse a transistor row past the finger bound, or one whose gates alone
/// span past the length bound; counts are the keys that set the fingers
pub fn check_row(
    fingers: usize,
    length: i64,
    section: &str,
    counts: &[&str],
    file: &Path,
) -> Result<()> {
    let mut keys: Vec<String> = counts
        .iter()
        .map(|key| format!("{}.{}", section, key))
        .collect();
    let names: Vec<&str> = keys.iter().map(String::as_str).collect();
    check_total(fingers, MOST_FINGERS, "fingers in a row", &names, file)?;
    keys.push(format!("{}.length", section));
    let names: Vec<&str> = keys.iter().map(String::as_str).collect();
    check_span(fingers as i64 * length, "a row of gates", &names, file)
}

/// Refuse a span that several keys make together, in nanometres
pub fn check_span(span: i64, what: &str, keys: &[&str], file: &Path) -> Result<()> {
    if span <= MOST_LENGTH {
        return Ok(());
    }
    Err(Error::design(
        file,
        &keys.join(", "),
        format!(
            "give {} of at least {} um, beyond the bound of {} um",
            what,
            nm_text(span),
            nm_text(MOST_LENGTH)
        ),
    ))
}

/// Refuse a drawn outline wider or taller than MOST_LENGTH, naming the keys
/// that set its width or its height
pub fn check_outline(
    outline: Rect,
    width_keys: &[&str],
    height_keys: &[&str],
    file: &Path,
) -> Result<()> {
    for (span, keys, what) in [
        (outline.width(), width_keys, "wide"),
        (outline.height(), height_keys, "tall"),
    ] {
        if span > MOST_LENGTH {
            return Err(Error::design(
                file,
                &keys.join(", "),
                format!(
                    "give a drawn outline {} um {}, beyond the bound of {} um",
                    nm_text(span),
                    what,
                    nm_text(MOST_LENGTH)
                ),
            ));
        }
    }
    Ok(())
}

/// Refuse a length off the kit's manufacturing grid
pub fn check_grid(tech: &Tech, file: &Path, key: &str, value: i64) -> Result<()> {
    if value % tech.mfg_grid == 0 {
        return Ok(());
    }
    Err(Error::Rule {
        file: file.to_path_buf(),
        key: key.to_string(),
        rule: "grid".into(),
        message: format!(
            "{} nm is off the {} nm manufacturing grid",
            value, tech.mfg_grid
        ),
    })
}

/// Nanometres as micrometres, without trailing zeros
pub fn nm_text(nm: i64) -> String {
    let text = format!("{}.{:03}", nm / 1000, (nm % 1000).abs());
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if nm < 0 && nm > -1000 {
        format!("-{}", text)
    } else {
        text.to_string()
    }
}

/// A number as the user wrote it, in exponent form when it is very large or small
fn number_text(value: f64) -> String {
    if value.abs() >= 1e6 || (value != 0.0 && value.abs() < 1e-4) {
        format!("{:e}", value)
    } else {
        format!("{}", value)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn length(text: &str) -> Result<i64> {
        let table: toml::Table = format!("size = {}", text).parse().unwrap();
        length_nm(&table, "part", "size", Path::new("cut.toml"))
    }

    #[test]
    fn lengths_in_whole_nanometres_pass() {
        assert_eq!(length("0.13").unwrap(), 130);
        assert_eq!(length("0.005").unwrap(), 5);
        assert_eq!(length("1000").unwrap(), 1_000_000);
        assert_eq!(length("999.999").unwrap(), 999_999);
        assert_eq!(length("5.5").unwrap(), 5500);
    }

    #[test]
    fn a_fraction_of_a_nanometre_is_refused() {
        for text in ["0.5001", "1.0001", "5.5001", "0.0001", "4.0001", "0.1304"] {
            let err = length(text).unwrap_err().to_string();
            assert!(err.contains("part.size"), "{}", err);
            assert!(err.contains("whole number of nanometres"), "{}", err);
        }
    }

    #[test]
    fn lengths_past_the_bound_are_refused() {
        let err = length("1000.001").unwrap_err().to_string();
        assert!(
            err.contains("1000.001 um is beyond the bound of 1000 um"),
            "{}",
            err
        );
        let err = length("1e300").unwrap_err().to_string();
        assert!(err.contains("1e300 um is beyond"), "{}", err);
        assert!(!err.contains("-9223372036854775"), "{}", err);
        let err = length("2.2e6").unwrap_err().to_string();
        assert!(err.contains("2.2e6 um is beyond"), "{}", err);
    }

    #[test]
    fn band_bound_holds_its_own_limit() {
        let table: toml::Table = "width = 10.005".parse().unwrap();
        let err = bounded_length_nm(&table, "ring", "width", MOST_BAND, Path::new("cut.toml"))
            .unwrap_err()
            .to_string();
        assert!(err.contains("beyond the bound of 10 um"), "{}", err);
        let table: toml::Table = "width = 10".parse().unwrap();
        assert_eq!(
            bounded_length_nm(&table, "ring", "width", MOST_BAND, Path::new("cut.toml")).unwrap(),
            10_000
        );
    }

    #[test]
    fn counts_are_bounded_both_ways() {
        let file = Path::new("cut.toml");
        assert_eq!(bounded(1000, 0, "part.dummies", file).unwrap(), 1000);
        let err = bounded(1001, 0, "part.dummies", file)
            .unwrap_err()
            .to_string();
        assert!(err.contains("1001 is beyond the bound of 1000"), "{}", err);
        let err = bounded(i64::MAX, 1, "part.ratio", file)
            .unwrap_err()
            .to_string();
        assert!(err.contains("9223372036854775807 is beyond"), "{}", err);
        assert!(bounded(-1, 0, "part.dummies", file).is_err());
    }

    #[test]
    fn totals_and_spans_name_every_key() {
        let file = Path::new("cut.toml");
        assert!(check_total(1000, 1000, "fingers", &["a.x"], file).is_ok());
        let err = check_total(1001, 1000, "fingers", &["a.x", "a.y"], file)
            .unwrap_err()
            .to_string();
        assert!(err.contains("key 'a.x, a.y'"), "{}", err);
        assert!(err.contains("1001 fingers"), "{}", err);
        assert!(check_span(MOST_LENGTH, "a row", &["a.x"], file).is_ok());
        assert!(check_span(MOST_LENGTH + 5, "a row", &["a.x"], file).is_err());
    }

    #[test]
    fn outline_bound_each_way() {
        let file = Path::new("cut.toml");
        let check = |width, height| {
            check_outline(Rect::new(0, 0, width, height), &["r.w"], &["r.h"], file)
                .map_err(|err| err.to_string())
        };
        assert!(check(MOST_LENGTH, MOST_LENGTH).is_ok());
        let err = check(MOST_LENGTH + 5, 10).unwrap_err();
        assert!(
            err.contains("key 'r.w'") && err.contains("1000.005 um wide"),
            "{}",
            err
        );
        let err = check(10, MOST_LENGTH + 5).unwrap_err();
        assert!(
            err.contains("key 'r.h'") && err.contains("1000.005 um tall"),
            "{}",
            err
        );
    }

    #[test]
    fn micrometre_text() {
        assert_eq!(nm_text(1_000_000), "1000");
        assert_eq!(nm_text(1_000_005), "1000.005");
        assert_eq!(nm_text(130), "0.13");
        assert_eq!(nm_text(-130), "-0.13");
    }
}
