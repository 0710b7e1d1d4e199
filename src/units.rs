//! Sizes on the command line: "8u", "0.45u", "500n", always with their unit.

use anyhow::{Result, bail};

pub const GRID: i32 = 5; // nm

/// A length in nanometres, from a number with the suffix u or n.
pub fn parse_length(text: &str) -> Result<i32> {
    let trimmed = text.trim();
    let (number, scale) = match trimmed.chars().last() {
        Some('u') => (&trimmed[..trimmed.len() - 1], 1000.0),
        Some('n') => (&trimmed[..trimmed.len() - 1], 1.0),
        _ => bail!("size '{text}' needs a unit, u or n (as in 8u)"),
    };
    let value: f64 = match number.parse() {
        Ok(v) if number.chars().all(|c| c.is_ascii_digit() || c == '.') => v,
        _ => bail!("size '{text}' is not a number with a unit (as in 8u)"),
    };
    let nm = value * scale;
    if !(nm > 0.0 && nm < 1.0e6) {
        bail!("size '{text}' is out of range");
    }
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || rounded as i32 % GRID != 0 {
        bail!("size '{text}' is off the {GRID} nm grid");
    }
    Ok(rounded as i32)
}

/// A length as the kit's PCells and SPICE take it: "8u", "0.45u".
pub fn format_length(nm: i32) -> String {
    let whole = nm / 1000;
    let rest = nm % 1000;
    if rest == 0 {
        format!("{whole}u")
    } else {
        let digits = format!("{rest:03}");
        format!("{whole}.{}u", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_parse() {
        assert_eq!(parse_length("8u").unwrap(), 8000);
        assert_eq!(parse_length("0.45u").unwrap(), 450);
        assert_eq!(parse_length("500n").unwrap(), 500);
    }

    #[test]
    fn bad_lengths_are_refused() {
        for bad in ["8q", "8", "u", "-1u", "1e3u", "0u", "0.4512u", "x8u", ""] {
            assert!(parse_length(bad).is_err(), "{bad} was taken");
        }
    }

    #[test]
    fn lengths_format_back() {
        for text in ["8u", "0.45u", "2u", "1.5u", "0.005u"] {
            assert_eq!(format_length(parse_length(text).unwrap()), text);
        }
    }
}
