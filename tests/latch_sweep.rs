use std::env;
use std::fs;
use std::os::unix::fs::symlink;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alytune::design::LATCH_DEVICES;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn find(tool: &str) -> PathBuf {
    let search = env::var_os("PATH").unwrap();
    env::split_paths(&search)
        .map(|folder| folder.join(tool))
        .find(|path| path.is_file())
        .unwrap_or_else(|| panic!("no {tool} on PATH"))
}

fn script() -> Command {
    let mut command = Command::new(find("bash"));
    command
        .arg(root().join("scripts/latch_sweep.sh"))
        .env("ALYTUNE", env!("CARGO_BIN_EXE_alytune"));
    command
}

fn run(args: &[&str]) -> Output {
    script().args(args).output().unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

// Widths of every latch device at one factor, in the design reader's order
fn widths(factor: &str) -> Vec<String> {
    let output = run(&["--widths", factor]);
    assert!(
        output.status.success(),
        "factor {factor}: {}",
        stderr(&output)
    );
    let text = String::from_utf8(output.stdout).unwrap();
    let mut names = Vec::new();
    let mut widths = Vec::new();
    for line in text.lines() {
        let (name, width) = line
            .split_once(' ')
            .unwrap_or_else(|| panic!("factor {factor}: bad line '{line}'"));
        names.push(name.to_string());
        widths.push(width.to_string());
    }
    assert_eq!(names, LATCH_DEVICES, "factor {factor}");
    widths
}

fn assert_widths(factor: &str, expected: &str) {
    for (name, width) in LATCH_DEVICES.iter().zip(widths(factor)) {
        assert_eq!(width, expected, "{name} at factor {factor}");
    }
}

// Directory holding only the tools that the argument checks need, so that a
// factor the checks let through finds no cargo or ngspice to start a sweep with
fn bare_path(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("latch_sweep")
        .join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    for tool in ["awk", "dirname"] {
        symlink(find(tool), dir.join(tool)).unwrap();
    }
    dir
}

// ROUNDING
#[test]
fn factor_one_keeps_the_sized_latch() {
    assert_widths("1", "0.42");
}

#[test]
fn fault_factor_gives_the_patch_width() {
    assert_widths("3.25", "1.37");

    let patch = fs::read_to_string(root().join("tests/faults/oversized_latch.patch")).unwrap();
    let widened: Vec<&str> = patch
        .lines()
        .filter_map(|line| line.strip_prefix("+w = "))
        .collect();
    assert_eq!(widened.len(), LATCH_DEVICES.len());
    assert_eq!(widened, widths("3.25"));
}

// 42 hundredths times 1.25 is 52.5 and times 1.75 is 73.5, exactly in binary, and
// a width halfway between two steps goes to the wider one.
#[test]
fn halfway_rounds_up() {
    assert_widths("1.25", "0.53");
    assert_widths("1.75", "0.74");

    assert_widths("1.24", "0.52");
    assert_widths("1.26", "0.53");
    assert_widths("1.74", "0.73");
    assert_widths("1.76", "0.74");
}

#[test]
fn small_and_large_factors() {
    assert_widths("0.5", "0.21");
    assert_widths("10", "4.20");
}

// BAD FACTORS
#[test]
fn missing_factor_is_a_usage_error() {
    for args in [&["--widths"][..], &[], &["--widths", "1", "2"]] {
        let output = run(args);
        assert_eq!(output.status.code(), Some(2), "{args:?}");
        assert!(stderr(&output).starts_with("usage: "), "{args:?}");
        assert!(output.stdout.is_empty(), "{args:?}");
    }
}

#[test]
fn garbled_factor_fails() {
    for factor in [
        "", "abc", "1.2.3", "3,25", "1e0", ".5", "1.", "-1", "0", "0.0",
    ] {
        let output = run(&["--widths", factor]);
        assert_eq!(output.status.code(), Some(1), "'{factor}'");
        assert!(
            stderr(&output).contains(&format!("factor '{factor}' is not a positive number")),
            "'{factor}': {}",
            stderr(&output)
        );
        assert!(output.stdout.is_empty(), "'{factor}'");
    }
}

#[test]
fn garbled_factor_stops_the_sweep_before_it_starts() {
    let path = bare_path("garbled");
    let output = script()
        .args(["1", "abc"])
        .env("PATH", &path)
        .env("SWEEP_DIR", path.join("sweep"))
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(1));
    assert!(
        stderr(&output).contains("factor 'abc' is not a positive number"),
        "{}",
        stderr(&output)
    );
    assert!(!path.join("sweep").exists());
}
