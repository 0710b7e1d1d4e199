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

/// A capacitance in fF, from a number with the suffix f or p.
pub fn parse_capacitance(text: &str) -> Result<f64> {
    let trimmed = text.trim();
    let (number, scale) = match trimmed.chars().last() {
        Some('f') => (&trimmed[..trimmed.len() - 1], 1.0),
        Some('p') => (&trimmed[..trimmed.len() - 1], 1000.0),
        _ => bail!("capacitance '{text}' needs a unit, f or p (as in 400f)"),
    };
    match number.parse::<f64>() {
        Ok(value) if number.chars().all(|c| c.is_ascii_digit() || c == '.') && value > 0.0 => Ok(value * scale),
        _ => bail!("capacitance '{text}' is not a positive number with a unit (as in 400f)"),
    }
}

/// A capacitance as the command line takes it: "400f", "12.5f".
pub fn format_capacitance(ff: f64) -> String {
    format!("{ff}f")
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
    fn capacitances_parse() {
        assert_eq!(parse_capacitance("400f").unwrap(), 400.0);
        assert_eq!(parse_capacitance("1.5p").unwrap(), 1500.0);
        for bad in ["400", "f", "-4f", "0f", "4e2f", "400F", "x4f", ""] {
            assert!(parse_capacitance(bad).is_err(), "{bad} was taken");
        }
        assert_eq!(format_capacitance(400.0), "400f");
        assert_eq!(format_capacitance(12.5), "12.5f");
    }

    #[test]
    fn lengths_format_back() {
        for text in ["8u", "0.45u", "2u", "1.5u", "0.005u"] {
            assert_eq!(format_length(parse_length(text).unwrap()), text);
        }
    }
}
