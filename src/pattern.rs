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
    if !m.is_multiple_of(2) {
        bail!("--m {m} is odd, and a one-row pair shares a centroid only with an even number of units per side");
    }
    Ok(order.iter().cycle().take(2 * m).copied().collect())
}

/// The rows of a pair, bottom first: `m` units per side split evenly over `rows` rows. Each row above the first is
/// written from the complement of the row below it (BAAB over ABBA), so a row that misses the centre is never
/// mended by a mirrored row above it.
pub fn pair_rows(pattern: &str, m: usize, rows: usize) -> Result<Vec<Vec<char>>> {
    if rows == 0 {
        bail!("--rows 0 places no unit");
    }
    if !m.is_multiple_of(rows) {
        bail!("--m {m} units per side do not split evenly into {rows} rows");
    }
    let per_row = m / rows;
    if rows > 1 && !per_row.is_multiple_of(2) {
        bail!("--m {m} in {rows} rows puts {per_row} units per side in each row, an odd number, so no row shares a centroid");
    }
    let complement = match pattern {
        "ABBA" => "BAAB",
        "BAAB" => "ABBA",
        other => other,
    };
    (0..rows).map(|row| pair_row(if row % 2 == 0 { pattern } else { complement }, per_row)).collect()
}

/// Centroid of a group over the rows, in unit pitches (column, row), None when the group is absent.
pub fn centroid_2d(rows: &[Vec<char>], group: char) -> Option<(f64, f64)> {
    let cells: Vec<(usize, usize)> = rows
        .iter()
        .enumerate()
        .flat_map(|(r, row)| row.iter().enumerate().filter(|(_, c)| **c == group).map(move |(column, _)| (column, r)))
        .collect();
    let n = cells.len() as f64;
    (!cells.is_empty())
        .then(|| (cells.iter().map(|c| c.0).sum::<usize>() as f64 / n, cells.iter().map(|c| c.1).sum::<usize>() as f64 / n))
}

/// Centroid of a group in unit positions, None when the group is absent.
pub fn centroid(row: &[char], group: char) -> Option<f64> {
    let positions: Vec<usize> = row.iter().enumerate().filter(|(_, c)| **c == group).map(|(i, _)| i).collect();
    (!positions.is_empty()).then(|| positions.iter().sum::<usize>() as f64 / positions.len() as f64)
}

// AUTO PATTERN

/// Largest array that `--pattern auto` places.
pub const MAX_UNITS: usize = 1024;

/// Unit counts of a ratio such as "1:2:4:8:16".
pub fn parse_ratio(text: &str) -> Result<Vec<usize>> {
    let mut counts = Vec::new();
    for part in text.split(':') {
        let count: usize = match part.trim().parse() {
            Ok(n) if !part.trim().starts_with('+') => n,
            _ => bail!("ratio '{text}' has '{part}', which is not a whole number of units"),
        };
        counts.push(count);
    }
    Ok(counts)
}

/// Units in rows and columns: each cell holds a group's index, or None for a filler dummy. Row 0 is at the bottom.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Grid {
    pub rows: usize,
    pub columns: usize,
    pub cells: Vec<Option<usize>>,
}

impl Grid {
    pub fn at(&self, row: usize, column: usize) -> Option<usize> {
        self.cells[row * self.columns + column]
    }

    /// Offset of a group's centroid from the array centre, in unit pitches (x, y).
    pub fn offset(&self, group: usize) -> Option<(f64, f64)> {
        let (mut x, mut y, mut n) = (0.0, 0.0, 0usize);
        for row in 0..self.rows {
            for column in 0..self.columns {
                if self.at(row, column) == Some(group) {
                    x += column as f64 - (self.columns as f64 - 1.0) / 2.0;
                    y += row as f64 - (self.rows as f64 - 1.0) / 2.0;
                    n += 1;
                }
            }
        }
        (n > 0).then(|| (x / n as f64, y / n as f64))
    }

    pub fn count(&self, group: usize) -> usize {
        self.cells.iter().filter(|c| **c == Some(group)).count()
    }

    pub fn fillers(&self) -> usize {
        self.cells.iter().filter(|c| c.is_none()).count()
    }

    pub fn has_centre(&self) -> bool {
        self.rows % 2 == 1 && self.columns % 2 == 1
    }

    pub fn centre(&self) -> Option<usize> {
        self.has_centre().then(|| self.at(self.rows / 2, self.columns / 2)).flatten()
    }
}

pub fn check_counts(counts: &[usize]) -> Result<usize> {
    if counts.len() < 2 {
        bail!("a mirror needs at least two groups to match, and got {}", counts.len());
    }
    if counts.contains(&0) {
        bail!("a group of zero units has nothing to place");
    }
    if counts.iter().filter(|c| **c == 1).count() > 1 {
        bail!("only one one-unit group can sit on the centre, and this ratio has several");
    }
    let total: usize = counts.iter().sum();
    if total > MAX_UNITS {
        bail!("{total} units is more than the {MAX_UNITS} that one array takes");
    }
    Ok(total)
}

/// A two-dimensional common-centroid order for the given unit counts. Every group's centroid lies on the array
/// centre and a one-unit group sits on the centre position. `pitch_x` and `pitch_y` are the unit pitches and
/// `end_columns` the dummy columns at both row ends, which weigh in the choice of shape.
pub fn auto_grid(counts: &[usize], pitch_x: i64, pitch_y: i64, end_columns: usize) -> Result<Grid> {
    let total = check_counts(counts)?;
    let odd = counts.iter().any(|c| c % 2 == 1);

    let first_columns = |rows: usize| {
        let columns = total.div_ceil(rows);
        if odd && columns % 2 == 0 { columns + 1 } else { columns }
    };
    let rows_allowed = |rows: usize| !odd || rows % 2 == 1;
    ranked_shapes(total, rows_allowed, first_columns, if odd { 2 } else { 1 }, pitch_x, pitch_y, end_columns)
        .into_iter()
        .find_map(|(rows, columns)| assign(counts, rows, columns, pitch_x, pitch_y))
        .ok_or_else(|| anyhow::anyhow!("no common-centroid array holds the ratio {counts:?}"))
}

/// A common-centroid order that is also its own mirror image about the vertical axis, with every group that has a
/// partner swapped for it. Groups come in 4-orbits ((x, y), (-x, y), (x, -y), (-x, -y)): a group with a partner
/// takes two opposite corners of each of its orbits and the partner the other two, and a group of its own takes
/// whole orbits, or pairs (x, 0) and (-x, 0) where the row count is odd. The column count is even, so no unit
/// sits on the axis. Groups of their own take the innermost orbits in their order.
pub fn mirrored_grid(
    counts: &[usize],
    partner: &[Option<usize>],
    pitch_x: i64,
    pitch_y: i64,
    end_columns: usize,
) -> Result<Grid> {
    let total = check_counts(counts)?;
    if partner.len() != counts.len() {
        bail!("{} partners for {} groups", partner.len(), counts.len());
    }
    for (group, other) in partner.iter().enumerate() {
        match other {
            Some(o) if partner.get(*o).copied().flatten() != Some(group) || *o == group => {
                bail!("group {group} and group {o} are not each other's partner")
            }
            Some(o) if counts[*o] != counts[group] => {
                bail!("group {group} has {} units and its partner {}", counts[group], counts[*o])
            }
            _ => {}
        }
        if !counts[group].is_multiple_of(2) {
            bail!("group {group} has {} units, an odd count, which has no place in a mirrored array", counts[group]);
        }
    }

    let first_columns = |rows: usize| total.div_ceil(rows).next_multiple_of(2);
    ranked_shapes(total, |_| true, first_columns, 2, pitch_x, pitch_y, end_columns)
        .into_iter()
        .find_map(|(rows, columns)| assign_mirrored(counts, partner, rows, columns, pitch_x, pitch_y))
        .ok_or_else(|| anyhow::anyhow!("no mirrored common-centroid array holds the counts {counts:?}"))
}

/// Shapes (rows, columns) for `total` units, least area first with a penalty for an elongated array. Each allowed
/// row count starts at `first_columns` and tries two more widths `step` apart; `end_columns` dummy columns at both
/// row ends weigh in.
fn ranked_shapes(
    total: usize,
    rows_allowed: impl Fn(usize) -> bool,
    first_columns: impl Fn(usize) -> usize,
    step: usize,
    pitch_x: i64,
    pitch_y: i64,
    end_columns: usize,
) -> Vec<(usize, usize)> {
    let mut shapes: Vec<(f64, usize, usize)> = Vec::new();
    for rows in (1..=total).filter(|r| rows_allowed(*r)) {
        for extra in 0..3 {
            let columns = first_columns(rows) + extra * step;
            let width = ((columns + 2 * end_columns) as i64 * pitch_x) as f64;
            let height = (rows as i64 * pitch_y) as f64;
            let (long, short) = (width.max(height), width.min(height));
            shapes.push((width * height * (1.0 + (long - short) / (2.0 * short)), rows, columns));
        }
    }
    shapes.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
    shapes.into_iter().map(|(_, rows, columns)| (rows, columns)).collect()
}

fn assign_mirrored(counts: &[usize], partner: &[Option<usize>], rows: usize, columns: usize, px: i64, py: i64) -> Option<Grid> {
    // ORBITS, innermost first, each given by its corner with x > 0 and y >= 0 in doubled offsets
    let mut orbits: Vec<(i64, i64)> = Vec::new();
    for column in columns / 2..columns {
        for row in 0..rows {
            let (x, y) = (2 * column as i64 - (columns as i64 - 1), 2 * row as i64 - (rows as i64 - 1));
            if y >= 0 {
                orbits.push((x, y));
            }
        }
    }
    orbits.sort_by_key(|&(x, y)| ((x * px).pow(2) + (y * py).pow(2), y, x));
    let size = |&(_, y): &(i64, i64)| if y == 0 { 2 } else { 4 };
    let mut free = vec![true; orbits.len()];
    let mut cells: Vec<Option<usize>> = vec![None; rows * columns];
    let mut put = |x: i64, y: i64, group: usize| {
        let column = ((x + columns as i64 - 1) / 2) as usize;
        let row = ((y + rows as i64 - 1) / 2) as usize;
        cells[row * columns + column] = Some(group);
    };

    // GROUPS OF THEIR OWN
    for group in (0..counts.len()).filter(|g| partner[*g].is_none()) {
        let mut need = counts[group];
        for (index, orbit) in orbits.iter().enumerate() {
            if need == 0 {
                break;
            }
            if free[index] && size(orbit) <= need && (need - size(orbit)) % 2 == 0 {
                free[index] = false;
                need -= size(orbit);
                let (x, y) = *orbit;
                for (sx, sy) in [(1, 1), (-1, 1), (1, -1), (-1, -1)] {
                    if y != 0 || sy == 1 {
                        put(sx * x, sy * y, group);
                    }
                }
            }
        }
        if need > 0 {
            return None;
        }
    }

    // PARTNERS, on whole orbits, each pair spread over every radius and turned at every other orbit
    let pairs: Vec<(usize, usize)> = (0..counts.len()).filter_map(|g| partner[g].filter(|o| g < *o).map(|o| (g, o))).collect();
    let open: Vec<usize> = (0..orbits.len()).filter(|i| free[*i] && size(&orbits[*i]) == 4).collect();
    let wanted: Vec<usize> = pairs.iter().map(|(p, _)| counts[*p] / 2).collect();
    let sum: usize = wanted.iter().sum();
    if sum > open.len() {
        return None;
    }
    let mut given = vec![0usize; pairs.len()];
    for (step, index) in open.iter().take(sum).enumerate() {
        let due = |k: usize| wanted[k] as i64 * (step as i64 + 1) - given[k] as i64 * sum as i64;
        let k = (0..pairs.len()).filter(|k| given[*k] < wanted[*k]).max_by_key(|k| (due(*k), std::cmp::Reverse(*k)))?;
        let (p, n) = if given[k] % 2 == 0 { pairs[k] } else { (pairs[k].1, pairs[k].0) };
        given[k] += 1;
        let (x, y) = orbits[*index];
        put(x, y, p);
        put(-x, -y, p);
        put(-x, y, n);
        put(x, -y, n);
    }
    Some(Grid { rows, columns, cells })
}

type Point = (i64, i64); // doubled offsets from the centre

fn assign(counts: &[usize], rows: usize, columns: usize, pitch_x: i64, pitch_y: i64) -> Option<Grid> {
    let total: usize = counts.iter().sum();
    if rows * columns < total {
        return None;
    }
    let point =
        |row: usize, column: usize| -> Point { (2 * column as i64 - (columns as i64 - 1), 2 * row as i64 - (rows as i64 - 1)) };
    let index = |p: Point| -> Option<usize> {
        let column = p.0 + columns as i64 - 1;
        let row = p.1 + rows as i64 - 1;
        let inside = column >= 0 && row >= 0 && column % 2 == 0 && row % 2 == 0;
        let (column, row) = ((column / 2) as usize, (row / 2) as usize);
        (inside && column < columns && row < rows).then_some(row * columns + column)
    };
    let radius = |p: &Point| (p.0 * pitch_x).pow(2) + (p.1 * pitch_y).pow(2);

    let mut cells: Vec<Option<usize>> = vec![None; rows * columns];
    let mut free: Vec<bool> = vec![true; rows * columns];
    let mut needed: Vec<usize> = counts.to_vec();

    // CENTRE: the one-unit group, else the largest odd group
    let mut odd: Vec<usize> = (0..counts.len()).filter(|g| counts[*g] % 2 == 1).collect();
    odd.sort_by_key(|g| (counts[*g], std::cmp::Reverse(*g)));
    if let Some(&taker) = odd.first().filter(|g| counts[**g] == 1).or(odd.last()) {
        if rows.is_multiple_of(2) || columns.is_multiple_of(2) {
            return None;
        }
        let centre = index((0, 0))?;
        cells[centre] = Some(taker);
        free[centre] = false;
        needed[taker] -= 1;
        odd.retain(|g| *g != taker);
    } else if rows % 2 == 1 && columns % 2 == 1 {
        free[index((0, 0))?] = false;
    }

    // TRIPLES: every other odd group takes three units around the centre, and the mirrored three go to the next
    let mut by_radius: Vec<Point> = (0..rows).flat_map(|r| (0..columns).map(move |c| (r, c))).map(|(r, c)| point(r, c)).collect();
    by_radius.sort_by_key(|p| (radius(p), p.1, p.0));
    let mut triple_takers = odd.into_iter();
    while let Some(first) = triple_takers.next() {
        let triple = find_triple(&by_radius, &free, &index)?;
        for p in &triple {
            let (here, there) = (index(*p)?, index((-p.0, -p.1))?);
            free[here] = false;
            free[there] = false;
            cells[here] = Some(first);
        }
        needed[first] -= 3;
        if let Some(second) = triple_takers.next() {
            for p in &triple {
                cells[index((-p.0, -p.1))?] = Some(second);
            }
            needed[second] -= 3;
        }
    }

    // PAIRS: the rest in mirrored pairs, innermost first, each group spread over every radius
    let pairs: Vec<Point> = by_radius.iter().copied().filter(|p| (p.0, p.1) > (0, 0) && free[index(*p).unwrap()]).collect();
    let halves: Vec<usize> = needed.iter().map(|n| n / 2).collect();
    let wanted: usize = halves.iter().sum();
    if wanted > pairs.len() {
        return None;
    }
    let mut given = vec![0usize; counts.len()];
    for (step, p) in pairs.iter().take(wanted).enumerate() {
        let due = |g: usize| halves[g] as i64 * (step as i64 + 1) - given[g] as i64 * wanted as i64;
        let group =
            (0..counts.len()).filter(|g| given[*g] < halves[*g]).max_by_key(|g| (due(*g), halves[*g], std::cmp::Reverse(*g)))?;
        given[group] += 1;
        cells[index(*p)?] = Some(group);
        cells[index((-p.0, -p.1))?] = Some(group);
    }
    Some(Grid { rows, columns, cells })
}

/// Three free points that sum to the centre and whose mirror images are free as well.
fn find_triple(by_radius: &[Point], free: &[bool], index: &dyn Fn(Point) -> Option<usize>) -> Option<[Point; 3]> {
    let open = |p: Point| index(p).is_some_and(|i| free[i]) && index((-p.0, -p.1)).is_some_and(|i| free[i]);
    let candidates: Vec<Point> = by_radius.iter().copied().filter(|p| *p != (0, 0) && open(*p)).collect();
    for (i, a) in candidates.iter().enumerate() {
        for b in &candidates[i + 1..] {
            let c = (-a.0 - b.0, -a.1 - b.1);
            let distinct = c != *a && c != *b && c != (0, 0) && *b != (-a.0, -a.1) && c != (-a.0, -a.1) && c != (-b.0, -b.1);
            if distinct && open(c) {
                return Some([*a, *b, c]);
            }
        }
    }
    None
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

    #[test]
    fn second_row_is_the_complement() {
        let rows = pair_rows("ABBA", 4, 2).unwrap();
        let text: Vec<String> = rows.iter().map(|r| r.iter().collect()).collect();
        assert_eq!(text, ["ABBA", "BAAB"]);
        let rows = pair_rows("BAAB", 6, 3).unwrap();
        let text: Vec<String> = rows.iter().map(|r| r.iter().collect()).collect();
        assert_eq!(text, ["BAAB", "ABBA", "BAAB"]);
    }

    #[test]
    fn every_accepted_row_count_shares_the_centroid_and_every_refused_one_would_not() {
        for m in 1..=64 {
            for rows in 1..=8 {
                match pair_rows("ABBA", m, rows) {
                    Ok(placed) => {
                        assert_eq!(placed.len(), rows);
                        let a = centroid_2d(&placed, 'A').unwrap();
                        let b = centroid_2d(&placed, 'B').unwrap();
                        assert_eq!(a, b, "m={m} rows={rows}");
                        assert_eq!(placed.iter().flatten().filter(|c| **c == 'A').count(), m);
                    }
                    Err(_) if m % rows == 0 => {
                        // The same split written anyway: each row of m/rows units per side repeats ABBA to an odd
                        // count, which puts A off the row's centre.
                        let per_row = m / rows;
                        let row: Vec<char> = "ABBA".chars().cycle().take(2 * per_row).collect();
                        assert_ne!(centroid(&row, 'A'), centroid(&row, 'B'), "m={m} rows={rows} was refused");
                    }
                    Err(_) => {}
                }
            }
        }
    }

    #[test]
    fn row_counts_that_miss_the_centre_are_refused() {
        assert!(pair_rows("ABBA", 6, 2).unwrap_err().to_string().contains("odd number"));
        assert!(pair_rows("ABBA", 32, 3).unwrap_err().to_string().contains("do not split evenly"));
        assert!(pair_rows("ABBA", 32, 0).is_err());
        assert!(pair_rows("ABAB", 32, 2).is_err());
        assert_eq!(pair_rows("ABBA", 32, 2).unwrap()[1].len(), 32);
    }
    // AUTO PATTERN
    const PITCH_X: i64 = 5280;
    const PITCH_Y: i64 = 11000;

    fn common_centroid(counts: &[usize], grid: &Grid) -> Result<(), String> {
        if grid.cells.len() != grid.rows * grid.columns {
            return Err(format!("{} cells in {} x {}", grid.cells.len(), grid.rows, grid.columns));
        }
        for (group, count) in counts.iter().enumerate() {
            if grid.count(group) != *count {
                return Err(format!("group {group} has {} units, not {count}", grid.count(group)));
            }
            let (x, y) = grid.offset(group).unwrap();
            if x.abs() > 0.1 || y.abs() > 0.1 {
                return Err(format!("group {group} is off the centre by ({x:.3}, {y:.3})"));
            }
            if *count == 1 && grid.centre() != Some(group) {
                return Err(format!("the one-unit group {group} is not on the centre"));
            }
        }
        Ok(())
    }

    fn placed(ratio: &str) -> Grid {
        let counts = parse_ratio(ratio).unwrap();
        let grid = auto_grid(&counts, PITCH_X, PITCH_Y, 1).unwrap();
        common_centroid(&counts, &grid).unwrap_or_else(|e| panic!("{ratio}: {e}"));
        grid
    }

    #[test]
    fn binary_dac_has_its_lsb_on_the_centre() {
        let grid = placed("1:2:4:8:16");
        assert_eq!(grid.centre(), Some(0));
        assert!(grid.has_centre());
        let block = placed("16:1:2:4:8:16:2");
        assert_eq!(block.centre(), Some(1));
        assert_eq!(block.cells.len() - block.fillers(), 49);
    }

    #[test]
    fn the_listed_ratios_share_one_centroid() {
        for ratio in ["2:2", "1:3", "1:2:4:8:16:32", "1:2:4:8:16:16", "3:5:7", "1:2:4:8:16:32:64:128"] {
            placed(ratio);
        }
    }

    #[test]
    fn odd_groups_without_a_one_unit_group() {
        // The largest odd group takes the centre, and the others take mirrored triples.
        let grid = placed("3:5:7:9");
        assert_eq!(grid.centre(), Some(3));
    }

    /// Every partition of `total` into at most `parts` parts, largest first.
    fn partitions(total: usize, largest: usize, parts: usize, prefix: &mut Vec<usize>, found: &mut dyn FnMut(&[usize])) {
        if total == 0 {
            found(prefix);
            return;
        }
        if parts == 0 {
            return;
        }
        for part in (1..=largest.min(total)).rev() {
            prefix.push(part);
            partitions(total - part, part, parts - 1, prefix, found);
            prefix.pop();
        }
    }

    #[test]
    fn every_accepted_ratio_up_to_64_units_shares_one_centroid() {
        // The placement depends on the counts and not on their order, so one order of each multiset is enough:
        // every multiset up to 64 units with at most seven groups, and every one up to 24 units.
        let totals: Vec<usize> = (2..=64).collect();
        let results: Vec<(usize, usize, Vec<String>)> = std::thread::scope(|scope| {
            let workers: Vec<_> = (0..4)
                .map(|worker| {
                    let mine: Vec<usize> = totals.iter().copied().filter(|t| t % 4 == worker).collect();
                    scope.spawn(move || {
                        let (mut accepted, mut refused, mut misses) = (0usize, 0usize, Vec::new());
                        let mut test = |counts: &[usize]| {
                            if check_counts(counts).is_err() {
                                refused += 1;
                                return;
                            }
                            accepted += 1;
                            let verdict = auto_grid(counts, PITCH_X, PITCH_Y, 1)
                                .map_err(|e| e.to_string())
                                .and_then(|grid| common_centroid(counts, &grid));
                            if let Err(e) = verdict {
                                misses.push(format!("{counts:?}: {e}"));
                            }
                        };
                        for total in mine {
                            let parts = if total <= 24 { total } else { 7 };
                            partitions(total, total, parts, &mut Vec::new(), &mut test);
                        }
                        (accepted, refused, misses)
                    })
                })
                .collect();
            workers.into_iter().map(|w| w.join().unwrap()).collect()
        });
        let accepted: usize = results.iter().map(|r| r.0).sum();
        let refused: usize = results.iter().map(|r| r.1).sum();
        let misses: Vec<&String> = results.iter().flat_map(|r| &r.2).collect();
        assert!(misses.is_empty(), "{} of {accepted} missed, first {:?}", misses.len(), &misses[..misses.len().min(5)]);
        assert!(accepted > 300_000 && refused > 0, "{accepted} accepted, {refused} refused");
    }

    #[test]
    fn order_of_the_ratio_only_renames_groups() {
        let forward = placed("1:2:4:8:16");
        let backward = placed("16:8:4:2:1");
        let renamed: Vec<Option<usize>> = forward.cells.iter().map(|c| c.map(|g| 4 - g)).collect();
        assert_eq!((forward.rows, forward.columns), (backward.rows, backward.columns));
        assert_eq!(renamed, backward.cells);
    }

    /// The group at each cell's mirror image about the vertical axis, with partners swapped.
    fn mirrored_about_the_axis(grid: &Grid, partner: &[Option<usize>]) -> bool {
        (0..grid.rows).all(|row| {
            (0..grid.columns).all(|column| {
                let here = grid.at(row, column).map(|g| partner[g].unwrap_or(g));
                here == grid.at(row, grid.columns - 1 - column)
            })
        })
    }

    #[test]
    fn cascodes_with_their_replica_mirror_their_partners() {
        let partner = [Some(1), Some(0), None];
        let grid = mirrored_grid(&[8, 8, 4], &partner, 1800, 12000, 1).unwrap();
        common_centroid(&[8, 8, 4], &grid).unwrap();
        assert!(mirrored_about_the_axis(&grid, &partner));
        assert_eq!(grid.columns % 2, 0);
        // The replica takes the four units around the centre
        let (middle_row, middle_column) = ((grid.rows - 1) / 2, grid.columns / 2);
        for (row, column) in [(middle_row, middle_column - 1), (middle_row, middle_column)] {
            assert_eq!(grid.at(row, column), Some(2), "{grid:?}");
        }
    }

    #[test]
    fn mirrored_grids_hold_every_even_sizing() {
        for pair in [2, 4, 6, 8, 12, 16] {
            for own in [2, 4, 6, 8] {
                let partner = [Some(1), Some(0), None];
                let counts = [pair, pair, own];
                let grid = mirrored_grid(&counts, &partner, 1800, 12000, 1).unwrap_or_else(|e| panic!("{counts:?}: {e}"));
                common_centroid(&counts, &grid).unwrap_or_else(|e| panic!("{counts:?}: {e}"));
                assert!(mirrored_about_the_axis(&grid, &partner), "{counts:?}");
            }
        }
    }

    #[test]
    fn odd_or_unequal_partners_are_refused() {
        let partner = [Some(1), Some(0), None];
        assert!(mirrored_grid(&[8, 8, 3], &partner, 1800, 12000, 1).unwrap_err().to_string().contains("odd count"));
        assert!(mirrored_grid(&[8, 6, 4], &partner, 1800, 12000, 1).unwrap_err().to_string().contains("its partner"));
        assert!(mirrored_grid(&[8, 8, 4], &[Some(1), None, None], 1800, 12000, 1).is_err());
    }

    #[test]
    fn impossible_ratios_are_refused() {
        for (ratio, words) in [
            ("1:1", "one one-unit group"),
            ("1:2:1:4", "one one-unit group"),
            ("1:0:2", "zero units"),
            ("512:513", "more than the 1024"),
            ("8", "at least two groups"),
        ] {
            let counts = parse_ratio(ratio).unwrap();
            let err = auto_grid(&counts, PITCH_X, PITCH_Y, 1).unwrap_err().to_string();
            assert!(err.contains(words), "{ratio}: {err}");
        }
        assert!(auto_grid(&[512, 512], PITCH_X, PITCH_Y, 1).is_ok());
    }

    #[test]
    fn ratios_that_are_not_whole_numbers_are_refused() {
        for ratio in ["1.5:2", "1:a", "1::2", "", "1:2:", "-1:2", "+1:2", "1/2"] {
            assert!(parse_ratio(ratio).is_err(), "{ratio} was taken");
        }
        assert_eq!(parse_ratio("1:2:4").unwrap(), vec![1, 2, 4]);
    }
}
