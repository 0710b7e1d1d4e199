//! Unit orders for matched pairs.

use anyhow::{Result, bail};

/// The row of a pair: m units per side in the given order, repeated. Only orders with a common centroid pass.
pub fn pair_row(pattern: &str, m: usize) -> Result<Vec<char>> {
    let order: Vec<char> = match pattern {
        "ABBA" | "BAAB" => pattern.chars().collect(),
        "ABAB" | "BABA" => bail!("pattern {pattern} has no common centroid; use ABBA or BAAB"),
        _ => bail!("unknown pattern '{pattern}'; use ABBA or BAAB"),
    };
    if m == 0 {
        bail!("--m 0 places no unit; give an even number of units per side, at least 2");
    }
    if m % 2 != 0 {
        bail!("--m {m} is odd, and a one-row pair shares a centroid only with an even number of units per side");
    }
    Ok(order.iter().cycle().take(2 * m).copied().collect())
}

/// Centroid of a group in unit positions, None when the group is absent.
pub fn centroid(row: &[char], group: char) -> Option<f64> {
    let positions: Vec<usize> = row.iter().enumerate().filter(|(_, c)| **c == group).map(|(i, _)| i).collect();
    (!positions.is_empty()).then(|| positions.iter().sum::<usize>() as f64 / positions.len() as f64)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn abba_repeats() {
        let row: String = pair_row("ABBA", 4).unwrap().into_iter().collect();
        assert_eq!(row, "ABBAABBA");
        let row: String = pair_row("BAAB", 2).unwrap().into_iter().collect();
        assert_eq!(row, "BAAB");
    }

    #[test]
    fn every_accepted_row_shares_its_centroid() {
        for pattern in ["ABBA", "BAAB"] {
            for m in (2..=64).step_by(2) {
                let row = pair_row(pattern, m).unwrap();
                assert_eq!(centroid(&row, 'A'), centroid(&row, 'B'), "{pattern} m={m}");
                assert_eq!(row.iter().filter(|c| **c == 'A').count(), m);
            }
        }
    }

    #[test]
    fn interdigitated_and_unknown_orders_are_refused() {
        assert!(pair_row("ABAB", 4).unwrap_err().to_string().contains("common centroid"));
        assert!(pair_row("AABB", 4).unwrap_err().to_string().contains("unknown pattern"));
        assert!(pair_row("abba", 4).is_err());
        assert!(pair_row("", 4).is_err());
    }

    #[test]
    fn zero_and_odd_counts_are_refused() {
        assert!(pair_row("ABBA", 0).is_err());
        assert!(pair_row("ABBA", 3).is_err());
    }
}
