use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const BAD_DESIGNS: [(&str, &str); 9] = [
    ("garbled.toml", "not valid TOML: line 46"),
    ("nokit.toml", "kit: unknown kit nokit"),
    ("unknown_key.toml", "device.tune_p.width: unknown key"),
    ("missing_device.toml", "device.latch_inv_n: missing device"),
    (
        "narrow_input_p.toml",
        "device.input_p.w: 0.41 um is under the kit's minimum of 0.42 um",
    ),
    ("extra_port.toml", "ports.vcro_tune: unknown port VPB"),
    (
        "missing_phase.toml",
        "ports.vcro: missing port PH7 (4 stages have phases PH0 to PH7)",
    ),
    (
        "narrow_en_driver_n.toml",
        "device.en_driver_n.w: 0.41 um is under the kit's minimum of 0.42 um",
    ),
    (
        "fingered_input_p.toml",
        "device.input_p.nf: nf = 2 cannot be drawn",
    ),
];

const NETLISTS: [&str; 6] = [
    "vcro_tune.spice",
    "vcro_stage.spice",
    "vcro_enable.spice",
    "vcro_dummy.spice",
    "vcro.spice",
    "vcro_bench.spice",
];

fn alytune(args: &[&str], dir: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alytune"))
        .args(args)
        .current_dir(dir)
        .output()
        .unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("cli")
        .join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn case(name: &str) -> String {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/design")
        .join(name)
        .display()
        .to_string()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn listing(dir: &Path) -> Vec<PathBuf> {
    fs::read_dir(dir)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .collect()
}

// HELP AND USAGE
#[test]
fn help_prints_usage() {
    let output = alytune(&["--help"], Path::new("."));
    assert!(output.status.success());
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("alytune netlist DESIGN [--out DIR]"));
    assert!(text.contains("alytune params DESIGN [--out FILE]"));
}

#[test]
fn usage_errors_exit_non_zero() {
    let dir = scratch("usage");
    for args in [
        &[][..],
        &["sizes", "d.toml"],
        &["netlist"],
        &["params", "d.toml", "--out"],
    ] {
        let output = alytune(args, &dir);
        assert_eq!(output.status.code(), Some(2), "{args:?}");
        assert!(stderr(&output).starts_with("alytune: "), "{args:?}");
    }
    assert!(listing(&dir).is_empty());
}

// GOOD DESIGN
#[test]
fn default_outputs_land_under_build() {
    let dir = scratch("defaults");
    let design = case("good.toml");

    let output = alytune(&["netlist", &design], &dir);
    assert!(output.status.success(), "{}", stderr(&output));
    let output = alytune(&["params", &design], &dir);
    assert!(output.status.success(), "{}", stderr(&output));

    for name in NETLISTS {
        let text = fs::read_to_string(dir.join("build/spice").join(name)).unwrap();
        let cell = name.trim_end_matches(".spice");
        assert_eq!(
            text.lines().next().unwrap(),
            format!("* {cell}, written by alytune netlist from {design}")
        );
    }
    let params = fs::read_to_string(dir.join("build/layout/params.tcl")).unwrap();
    assert_eq!(
        params.lines().next().unwrap(),
        format!("# written by alytune params from {design}")
    );
}

#[test]
fn out_option_sets_the_paths() {
    let dir = scratch("out");
    let design = case("good.toml");

    let output = alytune(&["netlist", &design, "--out", "deep/spice"], &dir);
    assert!(output.status.success(), "{}", stderr(&output));
    let output = alytune(&["params", "--out=deep/layout/sizes.tcl", &design], &dir);
    assert!(output.status.success(), "{}", stderr(&output));

    for name in NETLISTS {
        assert!(dir.join("deep/spice").join(name).is_file(), "{name}");
    }
    assert!(dir.join("deep/layout/sizes.tcl").is_file());
    assert!(!dir.join("build").exists());
}

#[test]
fn netlist_reports_every_file() {
    let dir = scratch("report");
    let output = alytune(&["netlist", &case("good.toml")], &dir);
    assert!(output.status.success(), "{}", stderr(&output));
    let text = String::from_utf8_lossy(&output.stdout);
    let written: Vec<&str> = text.lines().collect();
    let expected: Vec<String> = NETLISTS
        .iter()
        .map(|name| format!("wrote build/spice/{name}"))
        .collect();
    assert_eq!(written, expected);
}

#[test]
fn table_counts_the_ring() {
    let output = alytune(&["table", &case("good.toml")], Path::new("."));
    assert!(output.status.success(), "{}", stderr(&output));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("| Per cell | Per ring |"), "{text}");
    assert!(
        text.contains("| en_driver_n | nfet_01v8 | 0.5 | 0.15 | 1 | 1 | - | 1 |"),
        "{text}"
    );
    assert!(text.contains("once per ring"), "{text}");
}

#[test]
fn unwritable_output_fails() {
    let dir = scratch("unwritable");
    fs::write(dir.join("taken"), "").unwrap();
    let output = alytune(
        &["netlist", &case("good.toml"), "--out", "taken/spice"],
        &dir,
    );
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("cannot write the netlists to taken/spice"));
}

// BAD DESIGNS
#[test]
fn bad_designs_write_nothing() {
    for (name, expected) in BAD_DESIGNS {
        let dir = scratch(&format!("bad_{name}"));
        let design = case(name);

        for command in ["netlist", "params"] {
            let output = alytune(&[command, &design], &dir);
            assert_eq!(output.status.code(), Some(1), "{command} {name}");
            let message = stderr(&output);
            assert!(message.contains(&format!("{design}: ")), "{message}");
            assert!(message.contains(expected), "{message}");
        }

        let output = alytune(&["netlist", &design, "--out", "out/spice"], &dir);
        assert_eq!(output.status.code(), Some(1));
        let output = alytune(&["params", &design, "--out", "out/layout/params.tcl"], &dir);
        assert_eq!(output.status.code(), Some(1));

        assert!(listing(&dir).is_empty(), "{name} left {:?}", listing(&dir));
    }
}

#[test]
fn missing_design_writes_nothing() {
    let dir = scratch("missing");
    let output = alytune(&["netlist", "no_such_design.toml"], &dir);
    assert_eq!(output.status.code(), Some(1));
    let message = stderr(&output);
    assert!(
        message.starts_with("alytune: no_such_design.toml: cannot read the design"),
        "{message}"
    );
    assert!(listing(&dir).is_empty());
}
