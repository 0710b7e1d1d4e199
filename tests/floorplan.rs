//! The placed block: its floorplan refused when edited into overlaps, pins off the edge or on metal of another net, or
//! NMOS in the NWell band; its via stacks clear of pins, the latch-up reach of its ties, its labels in the top cell
//! alone and the critical nets' lengths.

use std::path::Path;
use std::sync::OnceLock;

mod common;
use common::build_block;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use pattern_tiler::fdota::block::BlockPlacement;
use pattern_tiler::fdota::floorplan::{self, Floorplan, Item, ItemKind, Pin, Side, Well};
use pattern_tiler::geom::Rect;
use pattern_tiler::layers::{self, Layer};
use pattern_tiler::leaf::extent;

/// The block built once from the committed inputs into a scratch folder.
fn built() -> &'static Path {
    static FOLDER: OnceLock<tempfile::TempDir> = OnceLock::new();
    FOLDER
        .get_or_init(|| {
            let folder = tempfile::tempdir().unwrap();
            build_block(folder.path());
            folder
        })
        .path()
}

fn placed() -> (BlockPlacement, Floorplan) {
    let text = std::fs::read_to_string(built().join("fdota/placement.json")).unwrap();
    let description: BlockPlacement = serde_json::from_str(&text).unwrap();
    let floorplan = description.floorplan.clone().expect("the block is placed");
    (description, floorplan)
}

fn refused(floorplan: &Floorplan, ports: &[String], words: &str) {
    let error = format!("{:#}", floorplan::check(floorplan, ports).unwrap_err());
    assert_eq!(error.lines().count(), 1, "{error}");
    assert!(error.contains(words), "'{words}' is not in: {error}");
}

fn item<'a>(floorplan: &'a mut Floorplan, name: &str) -> &'a mut Item {
    floorplan.items.iter_mut().find(|i| i.name == name).unwrap()
}

// BAD INPUT

#[test]
fn the_placed_floorplan_passes_its_own_check() {
    let (description, floorplan) = placed();
    floorplan::check(&floorplan, &description.ports).unwrap();
}

#[test]
fn two_items_that_overlap_are_named() {
    let (description, mut floorplan) = placed();
    let above = item(&mut floorplan, "Xsrc_p").bbox;
    let moved = item(&mut floorplan, "Xcasc_p");
    moved.bbox = moved.bbox.shifted(0, above.y0 - moved.bbox.y1 + 5);
    refused(&floorplan, &description.ports, "Xsrc_p and Xcasc_p overlap");
}

#[test]
fn a_pin_off_the_edge_is_named() {
    let (description, mut floorplan) = placed();
    let pin = floorplan.pins.iter_mut().find(|p| p.name == "inp").unwrap();
    pin.rect = pin.rect.shifted(5, 0);
    refused(&floorplan, &description.ports, "pin inp lies off the block's left edge");
    let (_, mut floorplan) = placed();
    let pin = floorplan.pins.iter_mut().find(|p| p.name == "trim[0]").unwrap();
    pin.rect = pin.rect.shifted(0, -5);
    refused(&floorplan, &description.ports, "pin trim[0] lies off the block's bottom edge");
}

#[test]
fn a_port_without_a_pin_is_named() {
    let (description, mut floorplan) = placed();
    floorplan.pins.retain(|p| p.name != "vcm");
    refused(&floorplan, &description.ports, "port vcm has no pin");
}

#[test]
fn nmos_in_the_nwell_band_is_named() {
    let (description, mut floorplan) = placed();
    item(&mut floorplan, "Xpair_in").band = true;
    refused(&floorplan, &description.ports, "Xpair_in holds NMOS devices and cannot sit in the NWell band");
    let (_, mut floorplan) = placed();
    let pair = item(&mut floorplan, "Xpair_in").bbox;
    floorplan.nwell[0].y0 = pair.y1 - 5;
    refused(&floorplan, &description.ports, "Xpair_in holds NMOS devices and lies in the NWell band");
}

/// vcm moved onto Metal5 with the bottom vss strap cut back to start at the pin's top: abutting joins the two,
/// 5 nm apart does not.
#[test]
fn a_pin_on_metal_of_another_net_is_named() {
    let (description, mut floorplan) = placed();
    let bottom = floorplan.taps.len() - 1;
    let pin = floorplan.pins.iter_mut().find(|p| p.name == "vcm").unwrap();
    pin.layer = "Metal5".into();
    let top = pin.rect.y1;
    floorplan.straps[bottom].rect.y0 = top;
    let strap = floorplan.straps[bottom].rect;
    refused(&floorplan, &description.ports, &format!("pin vcm lies on vss Metal5 at {strap:?}"));
    floorplan.straps[bottom].rect.y0 = top + 5;
    floorplan::check(&floorplan, &description.ports).unwrap();
    floorplan.pins.iter_mut().find(|p| p.name == "vcm").unwrap().layer = "Metal 5".into();
    let error = format!("{:#}", floorplan::check(&floorplan, &description.ports).unwrap_err());
    assert_eq!(error, "pin vcm: unknown layer 'Metal 5'");
}

/// The bottom strip's stacks at the axis and at 10 um right of it, with trim[2] (centred 8 um right of the axis)
/// moved right until its edge lies STACK_CLEAR (0.4 um) from the second stack's pads, and 5 nm nearer.
#[test]
fn a_stack_keeps_clear_of_a_pin_of_another_net() {
    let (_, floorplan) = placed();
    let y = floorplan.taps.last().unwrap().rect.center_y();
    let axis = floorplan.axis;
    let has = |floorplan: &Floorplan, x: i32| floorplan::stacks(floorplan).iter().any(|s| s.0 == x && s.1 == y);
    assert!(!has(&floorplan, axis), "the bottom strip has a stack on vcm");
    assert!(has(&floorplan, axis + 10_000) && has(&floorplan, axis - 10_000));
    let above = floorplan.taps[floorplan.taps.len() - 2].rect.center_y();
    assert!(floorplan::stacks(&floorplan).iter().any(|s| s.0 == axis && s.1 == above), "the strip above lost its stack");
    let pads_left = axis + 10_000 - 200; // the stack's 0.4 um pads
    let with_pin_at = |x1: i32| {
        let mut floorplan = floorplan.clone();
        let pin = floorplan.pins.iter_mut().find(|p| p.name == "trim[2]").unwrap();
        pin.rect = pin.rect.shifted(x1 - pin.rect.x1, 0);
        floorplan
    };
    assert!(has(&with_pin_at(pads_left - 400), axis + 10_000), "a pin 0.4 um from the pads drops the stack");
    assert!(!has(&with_pin_at(pads_left - 395), axis + 10_000), "a pin 0.395 um from the pads leaves the stack in");
}

// LATCH-UP

fn boundary(layer: i16, r: Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype: 0,
        xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
        ..Default::default()
    })
}

/// A p+ tie at the origin and N+ Activ whose far edge lies `reach` nm from it, in x.
fn ties_and_activ(reaches: &[i32]) -> GdsLibrary {
    let mut top = GdsStruct::new("top");
    top.elems.push(boundary(1, Rect::new(0, 0, 500, 500)));
    top.elems.push(boundary(14, Rect::new(-30, -30, 530, 530)));
    for reach in reaches {
        top.elems.push(boundary(1, Rect::new(500 + reach - 1000, 0, 500 + reach, 500)));
    }
    let mut library = GdsLibrary::new("case");
    library.structs.push(top);
    library
}

#[test]
fn the_placed_block_keeps_every_n_activ_within_reach_of_a_tie() {
    let library = GdsLibrary::load(built().join("fdota/fdota.gds")).unwrap();
    let (worst, at) = floorplan::latch_up(&library, "fdota").unwrap();
    assert!(worst <= floorplan::LATCH_UP_REACH, "{worst} nm at {at}");
    assert!(worst > 1_000, "the N+ Activ of the block was not found: {worst} nm");
}

#[test]
fn the_reach_is_the_farthest_point_of_the_farthest_activ() {
    let (worst, _) = floorplan::latch_up(&ties_and_activ(&[20_000]), "top").unwrap();
    assert_eq!(worst, 20_000);
    let (worst, _) = floorplan::latch_up(&ties_and_activ(&[20_005]), "top").unwrap();
    assert_eq!(worst, 20_005, "just past LU.b's reach");
    for order in [[5_000, 12_000], [12_000, 5_000]] {
        let (worst, at) = floorplan::latch_up(&ties_and_activ(&order), "top").unwrap();
        assert_eq!(worst, 12_000, "{order:?}");
        assert_eq!(at, "(12.50, 0.00) um");
    }
}

#[test]
fn activ_with_no_tie_at_all_fails() {
    let mut library = ties_and_activ(&[5_000]);
    library.structs[0].elems.remove(1);
    let error = floorplan::latch_up(&library, "top").unwrap_err().to_string();
    assert!(error.contains("no pSD tie"), "{error}");
    assert!(floorplan::latch_up(&library, "nokit").is_err());
}

// LABELS

fn labelled(name: &str, net_at: i32) -> GdsStruct {
    let mut cell = GdsStruct::new(name);
    cell.elems.push(boundary(10, Rect::new(net_at, 0, net_at + 1_000, 400)));
    cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
        string: "g".into(),
        layer: 10,
        texttype: 2,
        xy: GdsPoint::new(net_at + 500, 200),
        ..Default::default()
    }));
    cell
}

/// Texts on a label datatype in every structure but the top cell.
fn labels_below(library: &GdsLibrary, top: &str) -> Vec<String> {
    let mut found = Vec::new();
    for cell in library.structs.iter().filter(|s| s.name != top) {
        for element in &cell.elems {
            if let GdsElement::GdsTextElem(t) = element
                && (t.texttype == 2 || t.texttype == 25)
            {
                found.push(format!("{} in {}", t.string, cell.name));
            }
        }
    }
    found
}

#[test]
fn two_cells_whose_labels_share_a_name_keep_them_out_of_the_block() {
    // g of cell_a and g of cell_b are different nets, which labels in the block would join
    let mut library = GdsLibrary::new("cells");
    library.structs.push(labelled("cell_a", 0));
    library.structs.push(labelled("cell_b", 2_000));
    assert_eq!(labels_below(&library, "none").len(), 2);
    let structs = floorplan::label_free(&library);
    let item = |name: &str, y: i32| Item {
        name: format!("X{name}"),
        kind: ItemKind::Cell,
        gds: name.into(),
        x: 0,
        y,
        bbox: Rect::new(0, y, 3_000, y + 400),
        well: Well::P,
        band: false,
        on_axis: false,
    };
    let small = Floorplan {
        axis: 1_500,
        bbox: Rect::new(0, 0, 3_000, 2_000),
        items: vec![item("cell_a", 0), item("cell_b", 1_000)],
        rows: Vec::new(),
        mirrored: Vec::new(),
        pins: vec![Pin {
            name: "g".into(),
            layer: "Metal3".into(),
            rect: Rect::new(0, 1_500, 500, 2_000),
            side: Some(Side::Left),
        }],
        pin_pairs: Vec::new(),
        labels: Vec::new(),
        nwell: Vec::new(),
        rings: Vec::new(),
        taps: Vec::new(),
        straps: Vec::new(),
    };
    let block = floorplan::draw("small", &small, structs).unwrap();
    assert_eq!(labels_below(&block, "small"), Vec::<String>::new());
    let top = block.structs.iter().find(|s| s.name == "small").unwrap();
    assert!(top.elems.iter().any(|e| matches!(e, GdsElement::GdsTextElem(t) if t.string == "g")), "the top cell keeps its pin");
    let placed: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| if let GdsElement::GdsStructRef(GdsStructRef { name, .. }) = e { Some(name.as_str()) } else { None })
        .collect();
    assert_eq!(placed, ["cell_a", "cell_b"]);
}

#[test]
fn the_placed_block_has_labels_in_its_top_cell_alone() {
    let library = GdsLibrary::load(built().join("fdota/fdota.gds")).unwrap();
    assert_eq!(labels_below(&library, "fdota"), Vec::<String>::new());
    let top = library.structs.iter().find(|s| s.name == "fdota").unwrap();
    let texts: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| if let GdsElement::GdsTextElem(t) = e { Some(t.string.as_str()) } else { None })
        .collect();
    for net in [
        "inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi2", "trim[0]", "trim[4]", "vdd", "vss", "cmc", "xp", "xn",
        "vbn_ref",
    ] {
        assert!(texts.contains(&net), "{net} is not labelled in the top cell: {texts:?}");
    }
}

// CRITICAL NETS

#[test]
fn the_half_perimeter_spans_the_gaps_between_pins() {
    // Pins 10 um apart in x, 4 um in y at their nearest edges: 14 um, in either order
    let a = Rect::new(0, 0, 2_000, 1_000);
    let b = Rect::new(12_000, 5_000, 13_000, 6_000);
    assert_eq!(floorplan::half_perimeter(&[a, b]), 14_000);
    assert_eq!(floorplan::half_perimeter(&[b, a]), 14_000);
    assert_eq!(floorplan::half_perimeter(&[a, Rect::new(1_000, 500, 3_000, 800)]), 0, "pins that touch need no wire");
    assert_eq!(floorplan::half_perimeter(&[]), 0);
}

const TECH: &str = "LAYER Metal3\n  TYPE ROUTING ;\n  WIDTH\t\t0.20 ;\n  SPACINGTABLE\n  WIDTH 0.39 0.21 ;\n  \
                    CAPACITANCE  CPERSQDIST 1.20E-05 ;\n  EDGECAPACITANCE  4.48E-05 ;\nEND Metal3\n";

#[test]
fn wire_capacitance_by_hand() {
    // 1.2e-5 pF/um2 x 0.2 um + 2 x 4.48e-5 pF/um = 9.2e-5 pF/um
    let cap = floorplan::wire_cap(TECH, "Metal3").unwrap();
    assert!((cap.ff_per_um() - 0.092).abs() < 1e-9, "{cap:?}");
    assert!(floorplan::wire_cap(TECH, "Metal4").unwrap_err().to_string().contains("no layer Metal4"));
    let lacking = TECH.replace("  EDGECAPACITANCE  4.48E-05 ;\n", "");
    assert!(floorplan::wire_cap(&lacking, "Metal3").unwrap_err().to_string().contains("lacks"));
    let garbled = TECH.replace("1.20E-05", "1.2O-05");
    assert!(floorplan::wire_cap(&garbled, "Metal3").unwrap_err().to_string().contains("unreadable"));
}

#[test]
fn the_report_gives_each_critical_net_against_the_sizing() {
    let report = std::fs::read_to_string(built().join("fdota/floorplan.md")).unwrap();
    for net in floorplan::CRITICAL {
        assert!(report.lines().any(|l| l.starts_with(&format!("| {net} |"))), "{net} is not in the report");
    }
    assert!(report.contains("| outp |") && report.contains("| 100 |"), "{report}");
}

// SUPPLY

#[test]
fn no_metal5_of_the_top_cell_crosses_the_capacitor_array() {
    let (_, floorplan) = placed();
    let caps = floorplan.items.iter().find(|i| i.gds == "cmfb_caps").unwrap().bbox;
    let library = GdsLibrary::load(built().join("fdota/fdota.gds")).unwrap();
    let metal5 = top_boxes(&library, "fdota", layers::METAL5);
    for shape in &metal5 {
        let apart = shape.x1 <= caps.x0 || caps.x1 <= shape.x0 || shape.y1 <= caps.y0 || caps.y1 <= shape.y0;
        assert!(apart, "Metal5 {shape:?} crosses cmfb_caps at {caps:?}");
    }
    assert!(metal5.len() > 20, "the top cell draws {} Metal5 shapes", metal5.len());
    let rails: Vec<&str> = floorplan.straps.iter().map(|s| s.net.as_str()).collect();
    assert!(rails.contains(&"vdd") && rails.contains(&"vss"));
}

/// The bounding boxes of the top cell's boundaries on one layer.
fn top_boxes(library: &GdsLibrary, top: &str, layer: Layer) -> Vec<Rect> {
    let cell = library.structs.iter().find(|s| s.name == top).unwrap();
    cell.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if b.layer == layer.number && b.datatype == layer.datatype => extent(&b.xy),
            _ => None,
        })
        .collect()
}

/// Metal of the top cell on a signal pin's layer that touches the pin, other than the pin's own shape, joins the
/// pin to another net: the top cell draws only the rails' strips, stacks and straps and the internal nets' labels.
/// The bottom vss strip's stack on the axis lay on the vcm pin until the stacks kept clear of pins.
#[test]
fn no_signal_pin_touches_other_metal_of_the_top_cell() {
    let (_, floorplan) = placed();
    let library = GdsLibrary::load(built().join("fdota/fdota.gds")).unwrap();
    let mut seen = 0;
    for pin in floorplan.pins.iter().filter(|p| p.name != "vdd" && p.name != "vss") {
        let p = pin.rect;
        for shape in top_boxes(&library, "fdota", layers::by_name(&pin.layer).unwrap()) {
            if shape == p {
                seen += 1;
                continue;
            }
            let apart = shape.x1 < p.x0 || p.x1 < shape.x0 || shape.y1 < p.y0 || p.y1 < shape.y0;
            assert!(apart, "{} {shape:?} touches pin {} at {p:?}", pin.layer, pin.name);
        }
    }
    assert_eq!(seen, 13, "the top cell draws each signal pin's shape once");
}
