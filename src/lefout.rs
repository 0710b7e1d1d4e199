//! The LEF abstract of a cell: its ports as pins and the rest of its metal as obstructions.

use std::collections::BTreeMap;

use anyhow::{Result, anyhow};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

use crate::geom::{Rect, bounding};
use crate::layers;
use crate::placement::{Placement, Port, PortUse, Shape};

fn um(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn on_layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.to_string(), geometries: rects.iter().map(rect).collect(), ..Default::default() }
}

pub fn abstract_text(placement: &Placement) -> Result<String> {
    abstract_with(placement, &[])
}

/// The abstract, with `hidden` metal that the placement does not draw itself (the leaves' plates) among the
/// obstructions.
pub fn abstract_with(placement: &Placement, hidden: &[Shape]) -> Result<String> {
    let mut cell = LefMacro::new(placement.cell.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(placement.bbox.width()), um(placement.bbox.height())));

    // One pin per port name, with every piece of it
    for name in placement.port_names() {
        let pieces: Vec<&Port> = placement.ports.iter().filter(|p| p.name == name).collect();
        let mut by_layer: Vec<(&str, Vec<Rect>)> = Vec::new();
        for piece in &pieces {
            let layer = layers::by_name(&piece.layer)?.lef.ok_or_else(|| anyhow!("port {name} is not on a metal"))?;
            match by_layer.iter_mut().find(|(l, _)| *l == layer) {
                Some((_, rects)) => rects.push(piece.rect),
                None => by_layer.push((layer, vec![piece.rect])),
            }
        }
        let mut pin = LefPin { name: name.clone(), ..Default::default() };
        pin.direction = Some(LefPinDirection::Inout);
        pin.use_ = Some(match pieces[0].usage {
            PortUse::Signal => LefPinUse::Signal,
            PortUse::Ground => LefPinUse::Ground,
            PortUse::Power => LefPinUse::Power,
        });
        let geometries = by_layer.iter().map(|(layer, rects)| on_layer(layer, rects)).collect();
        pin.ports = vec![LefPort { layers: geometries, ..Default::default() }];
        cell.pins.push(pin);
    }

    // One obstruction per metal over the extent of its shapes that are not pins
    let mut inner: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for shape in placement.shapes.iter().chain(hidden) {
        let layer = layers::by_name(&shape.layer)?;
        let Some(metal) = layer.lef else { continue };
        if !placement.ports.iter().any(|p| p.layer == shape.layer && p.rect.contains(&shape.rect)) {
            inner.entry(metal).or_default().push(shape.rect);
        }
    }
    for (metal, rects) in &inner {
        if let Some(extent) = bounding(rects) {
            cell.obs.push(on_layer(metal, &[extent]));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell);
    let text = library.to_string().map_err(|e| anyhow!("writing the LEF: {e:?}"))?;
    Ok(mended(&text, &placement.cell))
}

/// lef21 0.2 ends the MACRO line with a semicolon, which LEF does not have and lef21's own reader refuses.
/// Its lines also carry trailing blanks, which are dropped here.
fn mended(text: &str, cell: &str) -> String {
    let wrong = format!("MACRO {cell} ;");
    text.lines()
        .map(|line| if line.trim_end() == wrong { format!("MACRO {cell}") } else { line.trim_end().to_string() } + "\n")
        .collect()
}

#[cfg(test)]
mod tests {
    #[test]
    fn macro_line_has_no_semicolon() {
        let text = super::mended("VERSION 5.8 ; \nMACRO pair_in ; \n    CLASS BLOCK  ;\nEND pair_in \n", "pair_in");
        assert_eq!(text, "VERSION 5.8 ;\nMACRO pair_in\n    CLASS BLOCK  ;\nEND pair_in\n");
    }
}
