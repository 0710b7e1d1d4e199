use crate::geom::{Rect, snap};
use crate::layers::{self, Layer};
use crate::leaf::Leaf;
use crate::placement::{Port, PortUse, Shape, Unit};
use crate::rules::*;
use crate::units::GRID;

pub struct Drawing {
    pub shapes: Vec<Shape>,
}

impl Drawing {
    pub fn new() -> Drawing {
        Drawing { shapes: Vec::new() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer: layer.name.to_string(), rect, net: net.map(str::to_string) });
    }

    pub fn via1(&mut self, x: i32, y: i32, net: &str) {
        self.add(layers::VIA1, Rect::around(x, y, VIA1, VIA1), Some(net));
        self.add(layers::METAL1, Rect::around(x, y, VIA_PAD, VIA_PAD), Some(net));
        self.add(layers::METAL2, Rect::around(x, y, VIA_PAD, VIA_PAD), Some(net));
    }

    pub fn via2(&mut self, x: i32, y: i32, net: &str) {
        self.add(layers::VIA2, Rect::around(x, y, VIA2, VIA2), Some(net));
        self.add(layers::METAL2, Rect::around(x, y, VIA2_PAD, VIA2_PAD), Some(net));
        self.add(layers::METAL3, Rect::around(x, y, VIA2_PAD, VIA2_PAD), Some(net));
    }

    /// Via2, Via3 and Via4 stacked at (x, y) with their pads, from Metal2 up to Metal5.
    pub fn stack_to_metal5(&mut self, x: i32, y: i32, net: &str) {
        for (via, metal) in [(layers::VIA2, layers::METAL2), (layers::VIA3, layers::METAL3), (layers::VIA4, layers::METAL4)] {
            self.add(via, Rect::around(x, y, VIA_N, VIA_N), Some(net));
            self.add(metal, Rect::around(x, y, VIA_N_PAD, VIA_N_PAD), Some(net));
        }
        self.add(layers::METAL5, Rect::around(x, y, VIA_N_PAD, VIA_N_PAD), Some(net));
    }

    /// A TopVia1 at (x, y) on a Metal5 island, under a TopMetal1 pad.
    pub fn topvia1(&mut self, x: i32, y: i32, net: &str) {
        self.add(layers::TOPVIA1, Rect::around(x, y, TOPVIA1, TOPVIA1), Some(net));
        self.add(layers::METAL5, Rect::around(x, y, TOPVIA1_PAD, TOPVIA1_PAD), Some(net));
        self.add(layers::TOPMETAL1, Rect::around(x, y, TOPMETAL1_WIDTH, TOPMETAL1_WIDTH), Some(net));
    }

    /// A body tie strip: Activ and Metal1 with one row of contacts along its length, `margin` kept clear at both
    /// ends. NMOS arrays take pSD over their ties, and the ties of PMOS arrays are n+ by leaving pSD out.
    pub fn tie(&mut self, strip: Rect, margin: i32, psd: bool, net: &str) {
        self.add(layers::ACTIV, strip, Some(net));
        if psd {
            self.add(layers::PSD, strip.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV), None);
        }
        self.add(layers::METAL1, strip, Some(net));
        for contact in tie_contacts(&strip, margin) {
            self.add(layers::CONT, contact, Some(net));
        }
    }
}

impl Default for Drawing {
    fn default() -> Drawing {
        Drawing::new()
    }
}

/// Metal2 straps along tracks, each from the leftmost to the rightmost via that its net drops on its track.
#[derive(Default)]
pub struct Straps {
    spans: Vec<(String, i32, i32, Rect)>, // net, leftmost via x, rightmost via x, track
}

impl Straps {
    pub fn new() -> Straps {
        Straps::default()
    }

    pub fn note(&mut self, net: &str, x: i32, track: Rect) {
        match self.spans.iter_mut().find(|t| t.0 == net) {
            Some(span) => {
                span.1 = span.1.min(x);
                span.2 = span.2.max(x);
            }
            None => self.spans.push((net.to_string(), x, x, track)),
        }
    }

    /// Draws every strap and gives each as a signal port, in the order that the nets were first noted.
    pub fn draw(&self, drawing: &mut Drawing) -> Vec<Port> {
        let mut ports = Vec::new();
        for (net, left, right, track) in &self.spans {
            let strap = Rect::new(left - VIA_PAD / 2 - METAL_EXTEND, track.y0, right + VIA_PAD / 2 + METAL_EXTEND, track.y1);
            drawing.add(layers::METAL2, strap, Some(net));
            ports.push(Port { name: net.clone(), layer: layers::METAL2.name.to_string(), rect: strap, usage: PortUse::Signal });
        }
        ports
    }
}

/// Contacts centred across a strip and spread along it at the ring pitch.
pub fn tie_contacts(strip: &Rect, margin: i32) -> Vec<Rect> {
    let horizontal = strip.width() >= strip.height();
    let across = if horizontal { strip.height() } else { strip.width() };
    let inset = (across - CONT) / 2;
    let (start, end) = if horizontal {
        (strip.x0 + inset + margin, strip.x1 - inset - margin)
    } else {
        (strip.y0 + inset + margin, strip.y1 - inset - margin)
    };
    if end - start < CONT {
        return Vec::new();
    }
    let count = (end - start - CONT) / CONT_PITCH_RING + 1;
    let used = (count - 1) * CONT_PITCH_RING + CONT;
    let first = snap(start + (end - start - used) / 2, GRID);
    (0..count)
        .map(|i| {
            let along = first + i * CONT_PITCH_RING;
            if horizontal {
                Rect::new(along, strip.y0 + inset, along + CONT, strip.y0 + inset + CONT)
            } else {
                Rect::new(strip.x0 + inset, along, strip.x0 + inset + CONT, along + CONT)
            }
        })
        .collect()
}

/// Gate contacts over the poly above Activ, in the leaf's coordinates: the contacts and their Metal1 pad.
pub fn gate_contacts(leaf: &Leaf) -> (Vec<Rect>, Rect, Rect) {
    let gate = leaf.gate;
    let count = ((gate.width() - 2 * CONT_IN_POLY + CONT_SPACE) / (CONT + CONT_SPACE)).max(1);
    let span = count * CONT + (count - 1) * CONT_SPACE;
    let x0 = snap(gate.center_x() - span / 2, GRID);
    let y0 = leaf.activ.y1 + GATE_CONT_FROM_ACTIV;
    let contacts: Vec<Rect> =
        (0..count).map(|i| Rect::new(x0 + i * (CONT + CONT_SPACE), y0, x0 + i * (CONT + CONT_SPACE) + CONT, y0 + CONT)).collect();
    let poly = Rect::new(gate.x0, leaf.activ.y1, gate.x1, y0 + CONT + CONT_IN_POLY);
    let pad = Rect::new(x0 - M1_ENDCAP, y0 - M1_ENDCAP, x0 + span + M1_ENDCAP, y0 + CONT + M1_ENDCAP);
    (contacts, poly, pad)
}

/// Draws a placed unit's gate extension and contacts and gives its Metal1 pad, which the caller draws.
pub fn draw_gate(drawing: &mut Drawing, unit: &Unit, leaf: &Leaf) -> Rect {
    let (contacts, poly, pad) = gate_contacts(leaf);
    let (dx, dy) = (unit.x, unit.y);
    drawing.add(layers::GATPOLY, poly.shifted(dx, dy), Some(&unit.nets.g));
    for contact in &contacts {
        drawing.add(layers::CONT, contact.shifted(dx, dy), Some(&unit.nets.g));
    }
    pad.shifted(dx, dy)
}

/// The Metal1 that joins a dummy's source and drain stripes to its gate pad.
pub fn dummy_join(source: Rect, drain: Rect, pad: Rect) -> Rect {
    Rect::new(source.x0.min(drain.x0), source.y0, source.x1.max(drain.x1), pad.y1)
}

/// Draws one unit's gate contacts and its Metal1 and Via1 down or up to its tracks. `right` swaps the source and
/// drain stripes, so that a unit right of an axis mirrors its partner. `track` gives the track of a net in the cell,
/// the gate's when its flag is set. A dummy's stripes and gate pad are joined on Metal1, on the rail.
pub fn draw_unit(
    drawing: &mut Drawing,
    unit: &Unit,
    leaf: &Leaf,
    right: bool,
    rail: &str,
    track: &mut dyn FnMut(&str, bool) -> Rect,
) {
    let pad = draw_gate(drawing, unit, leaf);
    let (dx, dy) = (unit.x, unit.y);
    let (source, drain) = if right { (leaf.drain, leaf.source) } else { (leaf.source, leaf.drain) };
    let (source, drain) = (source.shifted(dx, dy), drain.shifted(dx, dy));
    if unit.group == "dummy" {
        drawing.add(layers::METAL1, dummy_join(source, drain, pad), Some(rail));
    } else {
        let gate = track(&unit.nets.g, true);
        drawing.add(layers::METAL1, Rect::new(pad.x0, pad.y0, pad.x1, gate.y1), Some(&unit.nets.g));
        drawing.via1(pad.center_x(), gate.center_y(), &unit.nets.g);
    }
    for (stripe, net) in [(source, &unit.nets.s), (drain, &unit.nets.d)] {
        let strap = track(net, false);
        drawing.add(layers::METAL1, Rect::new(stripe.x0, strap.center_y() - VIA_PAD / 2, stripe.x1, stripe.y0), Some(net));
        drawing.via1(stripe.center_x(), strap.center_y(), net);
    }
}

/// Track `index` of a stack that grows down from `top` (index counts away from the row).
pub fn track_below(top: i32, index: i32) -> Rect {
    let y1 = top - index * (TRACK_WIDTH + TRACK_SPACE);
    Rect::new(0, y1 - TRACK_WIDTH, 0, y1)
}

pub fn track_above(bottom: i32, index: i32) -> Rect {
    let y0 = bottom + index * (TRACK_WIDTH + TRACK_SPACE);
    Rect::new(0, y0, 0, y0 + TRACK_WIDTH)
}
