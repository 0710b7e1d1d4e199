use serde::{Deserialize, Serialize};

/// Axis-aligned rectangle in database units (1 nm).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn around(x: i32, y: i32, width: i32, height: i32) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn center_x(&self) -> i32 {
        (self.x0 + self.x1) / 2
    }

    pub fn center_y(&self) -> i32 {
        (self.y0 + self.y1) / 2
    }

    pub fn enlarged(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shifted(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn area(&self) -> i64 {
        self.width() as i64 * self.height() as i64
    }
}

/// Bounding box of a set of rectangles, None when there are none.
pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
}

/// Rounds down to the manufacturing grid.
pub fn snap(value: i32, grid: i32) -> i32 {
    value.div_euclid(grid) * grid
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn around_keeps_odd_sizes() {
        let r = Rect::around(100, 100, 190, 190);
        assert_eq!(r.width(), 190);
        assert_eq!((r.x0, r.y0), (5, 5));
    }

    #[test]
    fn bounding_of_none_is_none() {
        assert_eq!(bounding(&[]), None);
        let b = bounding(&[Rect::new(0, 0, 1, 1), Rect::new(-2, 3, 0, 5)]).unwrap();
        assert_eq!(b, Rect::new(-2, 0, 1, 5));
    }

    #[test]
    fn snap_goes_down_for_negatives() {
        assert_eq!(snap(-7, 5), -10);
        assert_eq!(snap(7, 5), 5);
    }
}
