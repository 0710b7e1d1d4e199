//! Closed tie rings: the body ring that a pair draws around its row and the guard ring of the ring command.

use anyhow::{Result, bail};

use crate::device::Polarity;
use crate::draw::Drawing;
use crate::geom::Rect;
use crate::layers;
use crate::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Psub,  // p+ Activ under pSD, on the substrate
    Nwell, // n+ Activ in an NWell
}

impl Kind {
    pub fn parse(text: &str) -> Result<Kind> {
        match text {
            "psub" => Ok(Kind::Psub),
            "nwell" => Ok(Kind::Nwell),
            _ => bail!("unknown ring kind '{text}'; use psub or nwell"),
        }
    }

    /// The ring that ties the body of a device of this polarity.
    pub fn body_of(polarity: Polarity) -> Kind {
        match polarity {
            Polarity::N => Kind::Psub,
            Polarity::P => Kind::Nwell,
        }
    }

    pub fn net(&self) -> &'static str {
        match self {
            Kind::Psub => "vss",
            Kind::Nwell => "vdd",
        }
    }

    pub fn default_gap(&self) -> i32 {
        match self {
            Kind::Psub => GUARD_GAP_PSUB,
            Kind::Nwell => GUARD_GAP_NWELL,
        }
    }
}

/// The four strips of a ring whose inner edge is `inner`: bottom and top across the whole width, then left and right
/// between them.
pub fn sides(inner: Rect, width: i32) -> [Rect; 4] {
    let outer = inner.enlarged(width, width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// Draws a closed ring of tie strips on `net` and gives its outer edge. The contacts of the left and right strips
/// keep clear of the corners, where the bottom and top strips have theirs. NWell is left to the caller.
pub fn draw(drawing: &mut Drawing, inner: Rect, width: i32, kind: Kind, net: &str) -> Rect {
    for (index, side) in sides(inner, width).iter().enumerate() {
        let margin = if index < 2 { 0 } else { CONT_SPACE };
        drawing.tie(*side, margin, kind == Kind::Psub, net);
    }
    inner.enlarged(width, width)
}

/// An NWell band under the ring alone, for an n+ guard ring around a cell.
pub fn nwell_band(drawing: &mut Drawing, inner: Rect, width: i32) {
    for side in sides(inner, width) {
        drawing.add(layers::NWELL, side.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE), None);
    }
}

/// What the ring must keep clear of in the cell that it surrounds, as distances from the ring's Activ.
pub struct Surroundings {
    pub cell: String,
    pub nwell_gap: Option<i32>, // nearest NWell of the cell, None without NWell
}

/// Refuses a gap at which the ring would break a spacing rule against the cell inside it.
pub fn check_gap(kind: Kind, gap: i32, around: &Surroundings) -> Result<()> {
    let um = |nm: i32| nm as f64 / 1000.0;
    match (kind, around.nwell_gap) {
        (Kind::Psub, Some(apart)) if apart < NW_TO_PTAP => bail!(
            "the NWell of {} would touch the p+ ring: {:.2} um apart where NW.f asks {:.2} um; give a --gap of at least {:.2}u",
            around.cell,
            um(apart),
            um(NW_TO_PTAP),
            um(GUARD_LEAST_GAP.max(gap + NW_TO_PTAP - apart))
        ),
        (Kind::Nwell, nwell) => {
            let (least, rule) = match nwell {
                Some(_) => (NWELL_OVER_TIE + NW_TO_OTHER_NW, "NW.b1 from the NWell of the cell"),
                None => (NWELL_OVER_TIE + NW_TO_NACTIV, "NW.d1 from the N+ Activ of the cell"),
            };
            if gap < least {
                bail!(
                    "a --gap of {:.2}u puts the ring's NWell too near {}: {rule} needs a --gap of at least {:.2}u",
                    um(gap),
                    around.cell,
                    um(least)
                );
            }
            Ok(())
        }
        _ if gap < GUARD_LEAST_GAP => bail!(
            "a --gap of {:.2}u puts the p+ ring too near {}: TGO.b needs a --gap of at least {:.2}u",
            um(gap),
            around.cell,
            um(GUARD_LEAST_GAP)
        ),
        _ => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(nwell_gap: Option<i32>) -> Surroundings {
        Surroundings { cell: "inner".into(), nwell_gap }
    }

    #[test]
    fn sides_close_the_loop() {
        let inner = Rect::new(0, 0, 10_000, 4_000);
        let [bottom, top, left, right] = sides(inner, 500);
        assert_eq!(bottom, Rect::new(-500, -500, 10_500, 0));
        assert_eq!(top, Rect::new(-500, 4_000, 10_500, 4_500));
        assert_eq!(left, Rect::new(-500, 0, 0, 4_000));
        assert_eq!(right, Rect::new(10_000, 0, 10_500, 4_000));
    }

    #[test]
    fn every_side_is_contacted() {
        let mut drawing = Drawing::new();
        let inner = Rect::new(0, 0, 10_000, 4_000);
        draw(&mut drawing, inner, 500, Kind::Psub, "vss");
        for side in sides(inner, 500) {
            let contacts = drawing.shapes.iter().filter(|s| s.layer == "Cont" && side.contains(&s.rect)).count();
            assert!(contacts >= 9, "{side:?} has {contacts} contacts");
        }
        assert_eq!(drawing.shapes.iter().filter(|s| s.layer == "pSD").count(), 4);
        let mut nwell = Drawing::new();
        draw(&mut nwell, inner, 500, Kind::Nwell, "vdd");
        assert!(nwell.shapes.iter().all(|s| s.layer != "pSD"));
    }

    #[test]
    fn unknown_kind_is_named() {
        assert!(Kind::parse("nokit").unwrap_err().to_string().contains("'nokit'"));
        assert_eq!(Kind::parse("nwell").unwrap().net(), "vdd");
    }

    #[test]
    fn p_ring_near_an_nwell() {
        assert!(check_gap(Kind::Psub, 1000, &cell(Some(1000))).is_ok());
        assert!(check_gap(Kind::Psub, 240, &cell(Some(240))).is_err(), "TGO.b still asks 0.3 um");
        let error = check_gap(Kind::Psub, 235, &cell(Some(235))).unwrap_err().to_string();
        assert!(error.contains("NWell of inner would touch the p+ ring"), "{error}");
        assert!(check_gap(Kind::Psub, 300, &cell(None)).is_ok());
        assert!(check_gap(Kind::Psub, 295, &cell(None)).is_err());
    }

    #[test]
    fn n_ring_keeps_its_well_apart() {
        assert!(check_gap(Kind::Nwell, 2420, &cell(Some(2420))).is_ok());
        assert!(check_gap(Kind::Nwell, 2415, &cell(Some(2415))).unwrap_err().to_string().contains("NW.b1"));
        assert!(check_gap(Kind::Nwell, 1240, &cell(None)).is_ok());
        assert!(check_gap(Kind::Nwell, 1235, &cell(None)).unwrap_err().to_string().contains("NW.d1"));
    }
}
