//! No deck that signoff runs may read a device by name: the extracted netlist renumbers its devices.

use std::path::{Path, PathBuf};

use pattern_tiler::decks::{device_lookups, signoff_decks};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn signoff_decks_read_no_device() {
    let decks = signoff_decks(root(), Path::new("signoff/fdota.toml")).unwrap();
    for bench in [
        "benches/op.sp",
        "benches/loop.sp",
        "benches/noise.sp",
        "benches/cmloop.py",
        "benches/cmloop.sp",
        "benches/trim.sp",
        "benches/dac.sp",
        "benches/step.sp",
    ] {
        assert!(decks.contains(&PathBuf::from(bench)), "{bench} is not among {decks:?}");
    }
    for bench in ["benches/xcheck.sp", "benches/xstep.sp", "benches/xcmstep.sp", "benches/xtrim.sp", "benches/xbudget.py"] {
        assert!(!decks.contains(&PathBuf::from(bench)), "no row uses {bench}, but it is among {decks:?}");
    }
    for deck in decks {
        let text = std::fs::read_to_string(root().join(&deck)).unwrap_or_else(|e| panic!("{}: {e}", deck.display()));
        let found = device_lookups(&text);
        assert!(found.is_empty(), "{} reads devices by name: {found:?}", deck.display());
    }
}

#[test]
fn a_deck_with_a_lookup_is_caught() {
    let text = std::fs::read_to_string(root().join("tests/cases/lookup_deck.sp")).unwrap();
    let found = device_lookups(&text);
    assert_eq!(found.len(), 1, "{found:?}");
    assert_eq!(found[0].0, 6);
}

#[test]
fn a_garbled_or_missing_configuration_fails() {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("bad.toml"), "[[bench]\nname = \"op\"\n").unwrap();
    assert!(signoff_decks(folder.path(), Path::new("bad.toml")).is_err());
    assert!(signoff_decks(folder.path(), Path::new("missing.toml")).is_err());
    let both = "[[bench]]\nname = \"op\"\ndeck = \"a.sp\"\ncommand = \"b\"\n[[spec]]\nname = \"x\"\nfigure = \"op.x\"\n";
    std::fs::write(folder.path().join("both.toml"), both).unwrap();
    assert!(signoff_decks(folder.path(), Path::new("both.toml")).is_err());
}
