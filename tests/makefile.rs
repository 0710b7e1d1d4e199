//! The Makefile rebuilds the tool after a change to any of its sources, so a planted fault in any module reaches
//! the fault copy's views.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::root;

fn sources(folder: &Path, found: &mut Vec<PathBuf>) {
    for entry in fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            sources(&path, found);
        } else if path.extension().is_some_and(|e| e == "rs") {
            found.push(path);
        }
    }
}

/// What `make -n` would run for a stand-in tool newer than every source, with `changed` taken as new.
fn dry_run(tool: &Path, changed: Option<&Path>) -> String {
    let mut command = Command::new("make");
    command.arg("-n").arg(format!("TILER={}", tool.display())).current_dir(root());
    if let Some(file) = changed {
        command.arg("-W").arg(file.strip_prefix(root()).unwrap());
    }
    let output = command.arg(tool).output().expect("make runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).to_string()
}

#[test]
fn every_source_file_rebuilds_the_tool() {
    let folder = tempfile::tempdir().unwrap();
    let tool = folder.path().join("pattern-tiler");
    fs::write(&tool, "").unwrap();
    assert!(!dry_run(&tool, None).contains("cargo build"), "the stand-in tool is not up to date");

    let mut found = Vec::new();
    sources(&root().join("src"), &mut found);
    assert!(found.iter().any(|p| p.ends_with("src/fdota/schematic.rs")), "no sources in folders were found");
    let missed: Vec<String> = found
        .iter()
        .filter(|file| !dry_run(&tool, Some(file)).contains("cargo build"))
        .map(|file| file.strip_prefix(root()).unwrap().display().to_string())
        .collect();
    assert!(missed.is_empty(), "a change to these does not rebuild the tool: {missed:?}");
}
