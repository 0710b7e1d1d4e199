//! Mirror symmetry of a cell's LEF abstract about its vertical axis, for blocks that route one half and mirror it.

use std::collections::{BTreeMap, BTreeSet};
use std::fs::{self, OpenOptions};
use std::io::Write;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, anyhow, bail};
use lef21::{LefDecimal, LefError, LefGeometry, LefLayerGeometries, LefLibrary, LefShape};

use crate::geom::Rect;

/// Rectangles in nm by layer name.
pub type Layers = BTreeMap<String, Vec<Rect>>;

/// One LEF macro with every length in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Abstract {
    pub name: String,
    pub width: i32,
    pub height: i32,
    pub pins: BTreeMap<String, Layers>,
    pub obs: Layers,
}

// READING

/// Reads the one macro of a LEF text. Only RECT geometry is read, and every value must be a whole number of nm.
pub fn read_lef(text: &str) -> Result<Abstract> {
    let library = parse(text)?;
    let [cell] = library.macros.as_slice() else {
        bail!("the LEF holds {} macros, not one", library.macros.len());
    };
    let name = &cell.name;

    let (width, height) = cell.size.as_ref().ok_or_else(|| anyhow!("macro {name} has no SIZE"))?;
    let width = nm(width).with_context(|| format!("the SIZE of {name}"))?;
    let height = nm(height).with_context(|| format!("the SIZE of {name}"))?;
    if width <= 0 || height <= 0 {
        bail!("macro {name} has an empty SIZE");
    }
    if let Some(origin) = &cell.origin
        && !(origin.x.is_zero() && origin.y.is_zero())
    {
        bail!("macro {name} has its ORIGIN at {origin}, and only 0 0 is read");
    }

    let mut pins = BTreeMap::new();
    for pin in &cell.pins {
        let owner = format!("pin {}", pin.name);
        let mut layers = Layers::new();
        for port in &pin.ports {
            rectangles(&port.layers, &owner, &mut layers)?;
        }
        if layers.is_empty() {
            bail!("{owner} of {name} has no RECT");
        }
        if pins.insert(pin.name.clone(), layers).is_some() {
            bail!("{owner} is defined twice in {name}");
        }
    }

    let mut obs = Layers::new();
    rectangles(&cell.obs, "the OBS", &mut obs).with_context(|| format!("macro {name}"))?;

    Ok(Abstract { name: name.clone(), width, height, pins, obs })
}

/// lef21 0.2 reads LEF from a file only, so the text is written to a scratch file in the temporary folder first.
fn parse(text: &str) -> Result<LefLibrary> {
    let last = text.lines().map(str::trim).rfind(|line| !line.is_empty() && !line.starts_with('#'));
    if last.map(|line| line.split_whitespace().collect::<Vec<_>>()) != Some(vec!["END", "LIBRARY"]) {
        bail!("the LEF does not end with END LIBRARY");
    }

    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let number = COUNT.fetch_add(1, Ordering::Relaxed);
    let path = std::env::temp_dir().join(format!("pattern-tiler-pins-{}-{number}.lef", std::process::id()));
    let mut file =
        OpenOptions::new().write(true).create_new(true).open(&path).with_context(|| format!("creating {}", path.display()))?;
    let scratch = Scratch(path);
    file.write_all(text.as_bytes()).with_context(|| format!("writing {}", scratch.0.display()))?;
    drop(file);

    LefLibrary::open(&scratch.0).map_err(described)
}

struct Scratch(PathBuf);

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_file(&self.0);
    }
}

fn described(error: LefError) -> anyhow::Error {
    match error {
        LefError::Parse { tp, token, line_num, .. } => {
            anyhow!("the LEF cannot be read near line {line_num}: {tp:?} at '{token}'")
        }
        LefError::Lex { next_char, line, .. } => anyhow!("the LEF cannot be read near line {line}: unexpected {next_char:?}"),
        other => anyhow!("the LEF cannot be read: {other:?}"),
    }
}

/// A value in um as a whole number of nm, refusing anything finer.
fn nm(value: &LefDecimal) -> Result<i32> {
    let mantissa = value.mantissa();
    let whole = match value.scale() {
        scale @ 0..=3 => mantissa.checked_mul(10i128.pow(3 - scale)),
        scale => {
            let step = 10i128.pow(scale - 3);
            (mantissa % step == 0).then(|| mantissa / step)
        }
    };
    let whole = whole.ok_or_else(|| anyhow!("{value} um is not a whole number of nm"))?;
    i32::try_from(whole).map_err(|_| anyhow!("{value} um is out of range"))
}

fn rectangles(layers: &[LefLayerGeometries], owner: &str, into: &mut Layers) -> Result<()> {
    for layer in layers {
        let name = &layer.layer_name;
        if !layer.vias.is_empty() {
            bail!("{owner} has a VIA on {name}, and only RECT is read");
        }
        if layer.geometries.is_empty() {
            bail!("{owner} has no RECT on {name}");
        }
        for geometry in &layer.geometries {
            let (a, b) = match geometry {
                LefGeometry::Shape(LefShape::Rect(a, b)) => (a, b),
                LefGeometry::Shape(LefShape::Polygon(_)) => bail!("{owner} has a POLYGON on {name}, and only RECT is read"),
                LefGeometry::Shape(LefShape::Path(_)) => bail!("{owner} has a PATH on {name}, and only RECT is read"),
                LefGeometry::Iterate { .. } => bail!("{owner} has an ITERATE on {name}, and only RECT is read"),
            };
            let corner = |value| nm(value).with_context(|| format!("a RECT of {owner} on {name}"));
            let rect = Rect::new(corner(&a.x)?, corner(&a.y)?, corner(&b.x)?, corner(&b.y)?);
            if rect.width() == 0 || rect.height() == 0 {
                bail!("{owner} has an empty RECT on {name} at {a} {b}");
            }
            into.entry(name.clone()).or_default().push(rect);
        }
    }
    Ok(())
}

// MIRROR RULES

/// Corners (x0, y0, x1, y1) in nm, wide enough that mirroring cannot overflow.
type Corners = (i64, i64, i64, i64);

/// Every way in which the abstract breaks mirror symmetry about x = width / 2, one line each. Each (p, n) pair must
/// be a mirror image with p left of the axis, and every other pin and the OBS must be its own mirror image. An
/// empty list means the abstract is symmetric.
pub fn mirror_findings(lef: &Abstract, pairs: &[(&str, &str)]) -> Vec<String> {
    let width = i64::from(lef.width);
    let mut findings = Vec::new();

    // Pair list
    let mut paired: BTreeMap<&str, usize> = BTreeMap::new();
    let mut checked = Vec::new();
    for (index, &(p, n)) in pairs.iter().enumerate() {
        if pairs[..index].contains(&(p, n)) {
            findings.push(format!("the pair ({p}, {n}) is given twice"));
            continue;
        }

        // A pin named twice stays with the shared pins, which hold it to its own mirror image
        if p == n {
            findings.push(format!("the pair ({p}, {n}) names {p} twice"));
            continue;
        }
        checked.push((p, n));
        for pin in [p, n] {
            match paired.get(pin) {
                Some(&first) => {
                    let (a, b) = pairs[first];
                    findings.push(format!("{pin} is in two pairs, ({a}, {b}) and ({p}, {n})"));
                }
                None => {
                    paired.insert(pin, index);
                }
            }
        }
    }

    for (pin, layers) in &lef.pins {
        if layers.values().all(Vec::is_empty) {
            findings.push(format!("{pin} has no rectangle"));
        }
    }

    // Pairs
    for (p, n) in checked {
        let (Some(left), Some(right)) = (lef.pins.get(p), lef.pins.get(n)) else {
            for pin in [p, n].into_iter().filter(|pin| !lef.pins.contains_key(*pin)) {
                findings.push(format!("{pin} of the pair ({p}, {n}) is missing"));
            }
            continue;
        };
        mirror_pair(p, n, left, right, width, &mut findings);
    }

    // Shared pins and obstructions
    for (pin, layers) in lef.pins.iter().filter(|(pin, _)| !paired.contains_key(pin.as_str())) {
        self_mirror(pin, layers, width, &mut findings);
    }
    self_mirror("OBS", &lef.obs, width, &mut findings);

    findings
}

/// A cell that the block centres on its axis needs a centre on the manufacturing grid, so its width must be an even
/// number of grid steps. One line when it is not.
pub fn centre_findings(lef: &Abstract) -> Vec<String> {
    let step = crate::units::GRID;
    if lef.width % (2 * step) == 0 {
        return Vec::new();
    }
    let steps = if lef.width % step == 0 { format!("{} grid steps", lef.width / step) } else { "no whole grid steps".into() };
    vec![format!(
        "{} is {} um wide, {steps}, so its centre at x = {} um is off the grid",
        lef.name,
        um(i64::from(lef.width)),
        axis(i64::from(lef.width))
    )]
}

fn mirror_pair(p: &str, n: &str, left: &Layers, right: &Layers, width: i64, findings: &mut Vec<String>) {
    let names: BTreeSet<&String> = left.keys().chain(right.keys()).collect();
    for layer in names {
        let expected: BTreeSet<Corners> = corners(on(left, layer)).iter().map(|c| mirrored(c, width)).collect();
        let actual = corners(on(right, layer));
        let stray: Vec<&Corners> = actual.difference(&expected).collect();
        let missing: Vec<&Corners> = expected.difference(&actual).collect();

        // Stray and missing rectangles are matched up in order, so a moved rectangle gives one line
        for index in 0..stray.len().max(missing.len()) {
            findings.push(match (stray.get(index), missing.get(index)) {
                (Some(found), Some(wanted)) => format!(
                    "{n} on {layer} at {} um is not the mirror image of {p} (expected {} um)",
                    shown(found),
                    shown(wanted)
                ),
                (Some(found), None) => {
                    format!("{n} on {layer} at {} um is not the mirror image of any rectangle of {p}", shown(found))
                }
                (None, Some(wanted)) => format!(
                    "{n} has no rectangle on {layer} at {} um, the mirror image of {p} at {} um",
                    shown(wanted),
                    shown(&mirrored(wanted, width))
                ),
                (None, None) => unreachable!(),
            });
        }
    }

    // Sides, in doubled coordinates for an axis on a half nm
    for (layer, rects) in left {
        for c in corners(rects).iter().filter(|c| 2 * c.2 > width) {
            findings.push(format!("{p} on {layer} at {} um is not left of the axis at x = {} um", shown(c), axis(width)));
        }
    }
    for (layer, rects) in right {
        for c in corners(rects).iter().filter(|c| 2 * c.0 < width) {
            findings.push(format!("{n} on {layer} at {} um is not right of the axis at x = {} um", shown(c), axis(width)));
        }
    }
}

fn self_mirror(owner: &str, layers: &Layers, width: i64, findings: &mut Vec<String>) {
    for (layer, rects) in layers {
        let actual = corners(rects);
        for c in &actual {
            let image = mirrored(c, width);
            if !actual.contains(&image) {
                findings.push(format!(
                    "{owner} on {layer} at {} um is not its own mirror image, and {owner} has nothing at {} um",
                    shown(c),
                    shown(&image)
                ));
            }
        }
    }
}

fn on<'a>(layers: &'a Layers, layer: &str) -> &'a [Rect] {
    layers.get(layer).map_or(&[], Vec::as_slice)
}

fn corners(rects: &[Rect]) -> BTreeSet<Corners> {
    rects.iter().map(|r| (r.x0.into(), r.y0.into(), r.x1.into(), r.y1.into())).collect()
}

fn mirrored(&(x0, y0, x1, y1): &Corners, width: i64) -> Corners {
    (width - x1, y0, width - x0, y1)
}

// FORMATTING

fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    format!("{sign}{}.{:03}", nm.abs() / 1000, nm.abs() % 1000)
}

fn shown(&(x0, y0, x1, y1): &Corners) -> String {
    format!("({}, {})-({}, {})", um(x0), um(y0), um(x1), um(y1))
}

/// The axis in um, with a fourth decimal when it falls on a half nm.
fn axis(width: i64) -> String {
    if width % 2 == 0 { um(width / 2) } else { format!("{}5", um(width / 2)) }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A 25 um wide cell in the form that lefout writes: the pair xp and xn, a centred tail and rail, and a
    /// symmetric obstruction.
    const SYMMETRIC: &str = "VERSION 5.8 ;
MACRO unit_pair
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 25 BY 14.87 ;
    PIN tail
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.585 2.73 21.415 3.13 ;
        END
    END tail
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0.03 24.97 0.53 ;
        END
    END vss
    PIN xn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.1 2 24.3 2.4 ;
        END
    END xn
    PIN xp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.7 2 11.9 2.4 ;
        END
    END xp
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.28 24.97 14.84 ;
    END
END unit_pair
END LIBRARY
";

    const PAIRS: &[(&str, &str)] = &[("xp", "xn")];

    const XN: &str = "                RECT 13.1 2 24.3 2.4 ;";

    /// The symmetric cell with one piece of text replaced, which must be there.
    fn changed(from: &str, to: &str) -> String {
        assert!(SYMMETRIC.contains(from), "'{from}' is not in the cell");
        SYMMETRIC.replacen(from, to, 1)
    }

    fn findings(text: &str, pairs: &[(&str, &str)]) -> Vec<String> {
        mirror_findings(&read_lef(text).unwrap(), pairs)
    }

    fn refused(text: &str, words: &str) {
        let error = format!("{:#}", read_lef(text).expect_err("the LEF was read"));
        assert!(error.contains(words), "'{words}' is not in the error: {error}");
    }

    // READING

    #[test]
    fn symmetric_cell_is_read_in_nm() {
        let lef = read_lef(SYMMETRIC).unwrap();
        assert_eq!(lef.name, "unit_pair");
        assert_eq!((lef.width, lef.height), (25000, 14870));
        assert_eq!(lef.pins.keys().collect::<Vec<_>>(), ["tail", "vss", "xn", "xp"]);
        assert_eq!(lef.pins["xp"]["Metal2"], [Rect::new(700, 2000, 11900, 2400)]);
        assert_eq!(lef.pins["vss"]["Metal1"], [Rect::new(30, 30, 24970, 530)]);
        assert_eq!(lef.obs["Metal1"], [Rect::new(30, 280, 24970, 14840)]);
    }

    #[test]
    fn pieces_of_a_pin_are_kept_by_layer() {
        let text = changed(
            XN,
            &format!("{XN}\n            LAYER Metal3 ;\n                RECT 20 5 24 6 ;\n                RECT 13 5 14 6 ;"),
        );
        let lef = read_lef(&text).unwrap();
        assert_eq!(lef.pins["xn"]["Metal2"], [Rect::new(13100, 2000, 24300, 2400)]);
        assert_eq!(lef.pins["xn"]["Metal3"], [Rect::new(20000, 5000, 24000, 6000), Rect::new(13000, 5000, 14000, 6000)]);
    }

    #[test]
    fn garbled_text_is_refused() {
        refused("this is not a LEF\n", "END LIBRARY");
        refused("", "END LIBRARY");
        refused(&changed(XN, "                RECT 13.1 2 24.3 ;"), "cannot be read");
        refused(&changed("    END xn\n", "    END xp\n"), "cannot be read");
        refused(&changed("    CLASS BLOCK  ;", "    CLASS BLOCK"), "cannot be read");
        refused(
            &changed("LAYER Metal2 ;\n                RECT 13.1", "LAYR Metal2 ;\n                RECT 13.1"),
            "cannot be read",
        );
        refused(&SYMMETRIC[..SYMMETRIC.len() / 2], "END LIBRARY");
        refused(&format!("{SYMMETRIC}MACRO stray\n"), "END LIBRARY");
    }

    #[test]
    fn value_finer_than_a_nm_is_refused() {
        refused(&changed("RECT 0.7 2 11.9 2.4", "RECT 0.7 2 11.9 1.0005"), "1.0005 um is not a whole number of nm");
        refused(&changed("SIZE 25 BY", "SIZE 25.0001 BY"), "25.0001 um is not a whole number of nm");
    }

    #[test]
    fn macro_without_size_is_refused() {
        refused(&changed("    SIZE 25 BY 14.87 ;\n", ""), "macro unit_pair has no SIZE");
    }

    #[test]
    fn library_without_macro_is_refused() {
        refused("VERSION 5.8 ;\nEND LIBRARY\n", "holds 0 macros");
    }

    #[test]
    fn pin_without_rectangle_is_refused() {
        refused(&changed(&format!("            LAYER Metal2 ;\n{XN}\n"), ""), "pin xn of unit_pair has no RECT");
        refused(&changed(XN, ""), "pin xn has no RECT on Metal2");
    }

    #[test]
    fn polygon_is_refused() {
        let polygon = "                POLYGON 13.1 2 24.3 2 24.3 2.4 13.1 2.4 ;";
        refused(&changed(XN, polygon), "pin xn has a POLYGON on Metal2");
        refused(&changed("            RECT 0.03 0.28 24.97 14.84 ;", polygon), "the OBS has a POLYGON on Metal1");
    }

    #[test]
    fn shifted_origin_is_refused() {
        refused(&changed("ORIGIN 0 0", "ORIGIN 0.5 0"), "ORIGIN");
    }

    // MIRROR RULES

    #[test]
    fn symmetric_cell_passes() {
        assert_eq!(findings(SYMMETRIC, PAIRS), Vec::<String>::new());
    }

    #[test]
    fn n_pin_moved_by_one_grid_step_in_x_fails() {
        let text = changed(XN, "                RECT 13.105 2 24.305 2.4 ;");
        assert_eq!(
            findings(&text, PAIRS),
            [
                "xn on Metal2 at (13.105, 2.000)-(24.305, 2.400) um is not the mirror image of xp (expected (13.100, 2.000)-(24.300, 2.400) um)"
            ]
        );
    }

    #[test]
    fn n_pin_moved_in_y_fails() {
        let text = changed(XN, "                RECT 13.1 2.005 24.3 2.405 ;");
        assert_eq!(
            findings(&text, PAIRS),
            [
                "xn on Metal2 at (13.100, 2.005)-(24.300, 2.405) um is not the mirror image of xp (expected (13.100, 2.000)-(24.300, 2.400) um)"
            ]
        );
    }

    #[test]
    fn wider_n_pin_fails() {
        let text = changed(XN, "                RECT 13.1 2 24.305 2.4 ;");
        assert_eq!(
            findings(&text, PAIRS),
            [
                "xn on Metal2 at (13.100, 2.000)-(24.305, 2.400) um is not the mirror image of xp (expected (13.100, 2.000)-(24.300, 2.400) um)"
            ]
        );
    }

    #[test]
    fn n_pin_on_another_layer_fails() {
        let text = changed(&format!("            LAYER Metal2 ;\n{XN}"), &format!("            LAYER Metal3 ;\n{XN}"));
        assert_eq!(
            findings(&text, PAIRS),
            [
                "xn has no rectangle on Metal2 at (13.100, 2.000)-(24.300, 2.400) um, the mirror image of xp at (0.700, 2.000)-(11.900, 2.400) um",
                "xn on Metal3 at (13.100, 2.000)-(24.300, 2.400) um is not the mirror image of any rectangle of xp",
            ]
        );
    }

    #[test]
    fn missing_n_pin_fails() {
        let start = SYMMETRIC.find("    PIN xn\n").unwrap();
        let end = SYMMETRIC.find("    END xn\n").unwrap() + "    END xn\n".len();
        let text = changed(&SYMMETRIC[start..end], "");
        assert_eq!(findings(&text, PAIRS), ["xn of the pair (xp, xn) is missing"]);
    }

    #[test]
    fn extra_piece_on_n_pin_fails() {
        let text = changed(XN, &format!("{XN}\n                RECT 20 5 24 6 ;"));
        assert_eq!(
            findings(&text, PAIRS),
            ["xn on Metal2 at (20.000, 5.000)-(24.000, 6.000) um is not the mirror image of any rectangle of xp"]
        );
    }

    #[test]
    fn swapped_pair_fails() {
        assert_eq!(
            findings(SYMMETRIC, &[("xn", "xp")]),
            [
                "xn on Metal2 at (13.100, 2.000)-(24.300, 2.400) um is not left of the axis at x = 12.500 um",
                "xp on Metal2 at (0.700, 2.000)-(11.900, 2.400) um is not right of the axis at x = 12.500 um",
            ]
        );
    }

    #[test]
    fn pair_crossing_the_axis_fails() {
        let text =
            changed("RECT 0.7 2 11.9 2.4", "RECT 0.7 2 12.505 2.4").replacen(XN, "                RECT 12.495 2 24.3 2.4 ;", 1);
        assert_eq!(
            findings(&text, PAIRS),
            [
                "xp on Metal2 at (0.700, 2.000)-(12.505, 2.400) um is not left of the axis at x = 12.500 um",
                "xn on Metal2 at (12.495, 2.000)-(24.300, 2.400) um is not right of the axis at x = 12.500 um",
            ]
        );
    }

    #[test]
    fn pair_touching_the_axis_passes() {
        let text =
            changed("RECT 0.7 2 11.9 2.4", "RECT 0.7 2 12.5 2.4").replacen(XN, "                RECT 12.5 2 24.3 2.4 ;", 1);
        assert_eq!(findings(&text, PAIRS), Vec::<String>::new());
    }

    #[test]
    fn shared_pin_off_the_axis_fails() {
        let text = changed("RECT 3.585 2.73 21.415 3.13", "RECT 3.59 2.73 21.42 3.13");
        assert_eq!(
            findings(&text, PAIRS),
            [
                "tail on Metal2 at (3.590, 2.730)-(21.420, 3.130) um is not its own mirror image, and tail has nothing at (3.580, 2.730)-(21.410, 3.130) um"
            ]
        );
    }

    #[test]
    fn shared_pin_in_two_mirrored_pieces_passes() {
        let text =
            changed("RECT 3.585 2.73 21.415 3.13 ;", "RECT 3.585 2.73 5 3.13 ;\n                RECT 20 2.73 21.415 3.13 ;");
        assert_eq!(findings(&text, PAIRS), Vec::<String>::new());
    }

    #[test]
    fn asymmetric_obstruction_fails() {
        let text = changed("RECT 0.03 0.28 24.97 14.84", "RECT 0.03 0.28 24.965 14.84");
        assert_eq!(
            findings(&text, PAIRS),
            [
                "OBS on Metal1 at (0.030, 0.280)-(24.965, 14.840) um is not its own mirror image, and OBS has nothing at (0.035, 0.280)-(24.970, 14.840) um"
            ]
        );
    }

    /// A width of 25.001 um puts the axis at 12500.5 nm.
    fn odd_width(xn: &str) -> String {
        changed("SIZE 25 BY", "SIZE 25.001 BY")
            .replacen("RECT 3.585 2.73 21.415 3.13", "RECT 3.585 2.73 21.416 3.13", 1)
            .replacen("RECT 0.03 0.03 24.97 0.53", "RECT 0.03 0.03 24.971 0.53", 1)
            .replacen("RECT 0.03 0.28 24.97 14.84", "RECT 0.03 0.28 24.971 14.84", 1)
            .replacen(XN, xn, 1)
    }

    #[test]
    fn odd_width_with_a_correct_pair_passes() {
        let text = odd_width("                RECT 13.101 2 24.301 2.4 ;");
        assert_eq!(read_lef(&text).unwrap().width, 25001);
        assert_eq!(findings(&text, PAIRS), Vec::<String>::new());
    }

    #[test]
    fn odd_width_with_a_pair_one_nm_off_fails() {
        let text = odd_width(XN);
        assert_eq!(
            findings(&text, PAIRS),
            [
                "xn on Metal2 at (13.100, 2.000)-(24.300, 2.400) um is not the mirror image of xp (expected (13.101, 2.000)-(24.301, 2.400) um)"
            ]
        );
    }

    #[test]
    fn odd_width_axis_is_on_a_half_nm() {
        let text = odd_width("                RECT 12.5 2 24.301 2.4 ;");
        let text = text.replacen("RECT 0.7 2 11.9 2.4", "RECT 0.7 2 12.501 2.4", 1);
        assert_eq!(
            findings(&text, PAIRS),
            [
                "xp on Metal2 at (0.700, 2.000)-(12.501, 2.400) um is not left of the axis at x = 12.5005 um",
                "xn on Metal2 at (12.500, 2.000)-(24.301, 2.400) um is not right of the axis at x = 12.5005 um",
            ]
        );
    }

    #[test]
    fn a_width_of_an_even_count_of_grid_steps_has_an_on_grid_centre() {
        assert_eq!(centre_findings(&read_lef(SYMMETRIC).unwrap()), Vec::<String>::new());
        let odd = changed("SIZE 25 BY", "SIZE 25.005 BY");
        assert_eq!(
            centre_findings(&read_lef(&odd).unwrap()),
            ["unit_pair is 25.005 um wide, 5001 grid steps, so its centre at x = 12.5025 um is off the grid"]
        );
        let off_grid = odd_width(XN);
        assert_eq!(
            centre_findings(&read_lef(&off_grid).unwrap()),
            ["unit_pair is 25.001 um wide, no whole grid steps, so its centre at x = 12.5005 um is off the grid"]
        );
        let even = changed("SIZE 25 BY", "SIZE 25.01 BY");
        assert_eq!(centre_findings(&read_lef(&even).unwrap()), Vec::<String>::new());
    }

    #[test]
    fn pin_in_two_pairs_fails() {
        let found = findings(SYMMETRIC, &[("xp", "xn"), ("xp", "tail")]);
        assert!(found.contains(&"xp is in two pairs, (xp, xn) and (xp, tail)".to_string()), "{found:#?}");
    }

    #[test]
    fn pair_naming_a_pin_twice_fails() {
        let found = findings(SYMMETRIC, &[("xp", "xn"), ("tail", "tail")]);
        assert_eq!(found, ["the pair (tail, tail) names tail twice"]);

        let text = changed("RECT 3.585 2.73 21.415 3.13", "RECT 3.59 2.73 21.42 3.13");
        let found = findings(&text, &[("xp", "xn"), ("tail", "tail")]);
        assert_eq!(found.len(), 2, "{found:#?}");
        assert!(found[1].starts_with("tail on Metal2 at (3.590, 2.730)-(21.420, 3.130) um is not its own mirror image"));
    }

    #[test]
    fn pair_given_twice_fails() {
        let found = findings(SYMMETRIC, &[("xp", "xn"), ("xp", "xn")]);
        assert_eq!(found, ["the pair (xp, xn) is given twice"]);
    }

    #[test]
    fn hand_built_pin_without_rectangles_fails() {
        let mut lef = read_lef(SYMMETRIC).unwrap();
        lef.pins.get_mut("xn").unwrap().clear();
        lef.pins.get_mut("xp").unwrap().clear();
        let found = mirror_findings(&lef, PAIRS);
        assert_eq!(found, ["xn has no rectangle", "xp has no rectangle"]);
    }
}
