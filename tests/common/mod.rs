#![allow(dead_code)] // each test crate uses a part

use std::path::PathBuf;
use std::process::Output;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// What a check script printed, and whether it passed.
pub struct Verdict {
    pub passed: bool,
    pub text: String,
}

impl Verdict {
    pub fn of(output: &Output) -> Verdict {
        let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        Verdict { passed: output.status.success(), text }
    }

    pub fn has(&self, words: &str) -> &Self {
        assert!(self.text.contains(words), "'{words}' is not in:\n{}", self.text);
        self
    }

    pub fn lacks(&self, words: &str) -> &Self {
        assert!(!self.text.contains(words), "'{words}' is in:\n{}", self.text);
        self
    }

    pub fn ends_with(&self, line: &str) -> &Self {
        let last = self.text.lines().last().unwrap_or("");
        assert!(last.starts_with(line), "the last line is not '{line}...':\n{}", self.text);
        self
    }

    pub fn passes(&self) -> &Self {
        assert!(self.passed, "failed:\n{}", self.text);
        self
    }

    pub fn fails(&self) -> &Self {
        assert!(!self.passed, "passed:\n{}", self.text);
        self
    }
}
