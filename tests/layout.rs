use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use toml::{Table, Value};

const CELLS: [&str; 3] = ["vcro_stage", "vcro_enable", "vcro_dummy"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn magicrc() -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Path::new(&pdk).join("sky130A/libs.tech/magic/sky130A.magicrc")
}

// Sizes are given as (device, key, value), where device "all" means every
// device and "stage" every device of vcro_stage
fn variant(changes: &[(&str, &str, Value)]) -> String {
    let text = fs::read_to_string(root().join("designs/vcro.toml")).unwrap();
    let mut table: Table = text.parse().unwrap();
    let devices = table["device"].as_table_mut().unwrap();
    for (name, device) in devices.iter_mut() {
        let device = device.as_table_mut().unwrap();
        let buffer = name.starts_with("en_") || name.starts_with("enb_");
        for (target, key, value) in changes {
            let hit = match *target {
                "all" => true,
                "stage" => !buffer,
                other => other == name,
            };
            if hit {
                device.insert(key.to_string(), value.clone());
            }
        }
    }
    toml::to_string(&table).unwrap()
}

fn fault_design(patch: &str, dir: &Path) -> String {
    fs::create_dir_all(dir.join("designs")).unwrap();
    fs::copy(
        root().join("designs/vcro.toml"),
        dir.join("designs/vcro.toml"),
    )
    .unwrap();
    let status = Command::new("patch")
        .args(["-p1", "-s", "-i"])
        .arg(root().join("tests/faults").join(patch))
        .current_dir(dir)
        .status()
        .expect("patch must be installed");
    assert!(status.success(), "{patch} does not apply");
    fs::read_to_string(dir.join("designs/vcro.toml")).unwrap()
}

// Writes params.tcl for the design, draws every leaf in Magic and returns each
// cell's count of Magic DRC errors. A script that stops or a log without the
// count fails the test.
fn draw(name: &str, design: &str) -> Vec<(String, usize)> {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("layout")
        .join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(dir.join("layout")).unwrap();
    fs::write(dir.join("design.toml"), design).unwrap();
    for entry in fs::read_dir(root().join("layout")).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(&path, dir.join("layout").join(path.file_name().unwrap())).unwrap();
    }

    let output = Command::new(env!("CARGO_BIN_EXE_alytune"))
        .args(["params", "design.toml", "--out", "build/layout/params.tcl"])
        .current_dir(&dir)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{name}: {}",
        String::from_utf8_lossy(&output.stderr)
    );

    let mut counts = Vec::new();
    for cell in CELLS {
        let output = Command::new("magic")
            .args(["-dnull", "-noconsole", "-rcfile"])
            .arg(magicrc())
            .arg(format!("layout/{cell}.tcl"))
            .current_dir(&dir)
            .output()
            .expect("magic must be on PATH");
        let log = String::from_utf8_lossy(&output.stdout).into_owned();
        let line = log
            .lines()
            .find(|line| {
                line.starts_with(&format!("{cell}: ")) && line.ends_with("magic DRC errors")
            })
            .unwrap_or_else(|| panic!("{name}: {cell} did not finish:\n{log}"));
        let count = line.split_whitespace().nth(1).unwrap().parse().unwrap();
        assert!(
            dir.join(format!("build/gds/{cell}.gds")).is_file(),
            "{name}: {cell}"
        );
        counts.push((cell.to_string(), count));
    }
    counts
}

fn clean(name: &str, design: &str) {
    for (cell, count) in draw(name, design) {
        assert_eq!(count, 0, "{name}: {cell} has {count} Magic DRC errors");
    }
}

fn float(value: f64) -> Value {
    Value::Float(value)
}

fn integer(value: i64) -> Value {
    Value::Integer(value)
}

// SIZES OF THE DESIGN AND ITS FAULTS
#[test]
fn design_draws_clean() {
    clean("design", &variant(&[]));
}

// The tiler places the leaves just drawn, and PH[k] and PH[k + 4] get the same
// length of ring wire, within the 10 nm that the stage's rounded width leaves
#[test]
fn tiled_pairs_are_equally_long() {
    let design = variant(&[]);
    clean("tiled", &design);
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("layout")
        .join("tiled");
    let output = Command::new(env!("CARGO_BIN_EXE_alytune"))
        .args(["tile", "design.toml", "--out", "build/gds/vcro.gds"])
        .current_dir(&dir)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(dir.join("build/gds/vcro.gds").is_file());
    let length = |phase: u32| -> f64 {
        let start = format!("PH{phase}: ");
        let line = text
            .lines()
            .find(|line| line.starts_with(&start))
            .unwrap_or_else(|| panic!("no length for PH{phase}:\n{text}"));
        line[start.len()..]
            .split_whitespace()
            .next()
            .unwrap()
            .parse()
            .unwrap()
    };
    for k in 0..4 {
        let (a, b) = (length(k), length(k + 4));
        assert!(a > 5.0, "PH{k} is {a} um");
        assert!(
            (a - b).abs() <= 0.0101,
            "PH{k} {a} um against PH{} {b} um",
            k + 4
        );
    }
}

#[test]
fn fault_sizes_draw_clean() {
    for patch in ["tg_nfet_min.patch", "oversized_latch.patch"] {
        let name = patch.trim_end_matches(".patch");
        let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
            .join("layout_faults")
            .join(name);
        let _ = fs::remove_dir_all(&dir);
        let design = fault_design(patch, &dir);
        clean(name, &design);
    }
}

// LIMITS OF THE DESIGN READER
#[test]
fn smallest_devices_draw_clean() {
    clean(
        "smallest",
        &variant(&[
            ("all", "w", float(0.42)),
            ("all", "l", float(0.15)),
            ("enable_p", "nf", integer(1)),
            ("enable_n", "nf", integer(1)),
        ]),
    );
}

#[test]
fn widest_fingers_draw_clean() {
    clean(
        "widest",
        &variant(&[
            ("all", "w", float(6.0)),
            ("enable_p", "nf", integer(1)),
            ("enable_n", "nf", integer(1)),
        ]),
    );
}

#[test]
fn most_fingers_draw_clean() {
    clean(
        "most_fingers",
        &variant(&[
            ("enable_p", "nf", integer(16)),
            ("enable_p", "w", float(6.72)),
            ("enable_n", "nf", integer(16)),
            ("enable_n", "w", float(6.72)),
        ]),
    );
}

#[test]
fn longest_gates_draw_clean() {
    clean("longest", &variant(&[("all", "l", float(2.0))]));
    clean(
        "long_narrow",
        &variant(&[
            ("all", "l", float(1.0)),
            ("all", "w", float(0.42)),
            ("enable_p", "nf", integer(1)),
            ("enable_n", "nf", integer(1)),
        ]),
    );
}

// Unequal widths and lengths in the nfet and pfet rows, with the wider gate on
// either side of each shared contact
#[test]
fn unequal_rows_draw_clean() {
    clean(
        "unequal",
        &variant(&[
            ("input_p", "w", float(6.0)),
            ("tune_p", "w", float(0.42)),
            ("nand_data_p", "w", float(2.0)),
            ("nand_reset_p", "w", float(0.5)),
            ("latch_inv_n", "l", float(2.0)),
            ("latch_inv_p", "l", float(0.15)),
            ("input_n", "l", float(0.5)),
            ("nand_data_n", "l", float(0.3)),
            ("nand_reset_n", "w", float(1.2)),
            ("tune_n", "l", float(0.5)),
            ("tune_floor_n", "w", float(1.0)),
            ("tune_floor_n", "l", float(0.5)),
        ]),
    );
    clean(
        "unequal_swapped",
        &variant(&[
            ("input_n", "w", float(6.0)),
            ("tune_n", "w", float(0.42)),
            ("nand_data_n", "w", float(2.0)),
            ("latch_inv_p", "l", float(2.0)),
            ("input_p", "l", float(0.5)),
            ("nand_reset_p", "w", float(1.2)),
            ("tune_p", "l", float(0.5)),
        ]),
    );
}

// A resized candidate of the sizing study: input_p 4.0, input_n 1.2, tune_n
// 1.8, floor nfet 0.42/1.5, NAND nfets 0.42/0.2, latch inverter nfet 0.42/0.45
// and latch pfets 0.6/0.15
#[test]
fn resized_candidate_draws_clean() {
    clean(
        "resized",
        &variant(&[
            ("input_p", "w", float(4.0)),
            ("input_n", "w", float(1.2)),
            ("tune_n", "w", float(1.8)),
            ("tune_floor_n", "l", float(1.5)),
            ("nand_data_n", "l", float(0.2)),
            ("nand_reset_n", "l", float(0.2)),
            ("latch_inv_n", "l", float(0.45)),
            ("nand_data_p", "w", float(0.6)),
            ("nand_reset_p", "w", float(0.6)),
            ("latch_inv_p", "w", float(0.6)),
        ]),
    );
}

// A params.tcl written for a size the reader refuses stops the stage script
// with the device named, and the log says so
#[test]
fn stage_script_stops_on_a_multiplier() {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("layout")
        .join("multiplier");
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(dir.join("layout")).unwrap();
    fs::create_dir_all(dir.join("build/layout")).unwrap();
    for entry in fs::read_dir(root().join("layout")).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(&path, dir.join("layout").join(path.file_name().unwrap())).unwrap();
    }
    let output = Command::new(env!("CARGO_BIN_EXE_alytune"))
        .args(["params"])
        .arg(root().join("designs/vcro.toml"))
        .args(["--out", "build/layout/params.tcl"])
        .current_dir(&dir)
        .output()
        .unwrap();
    assert!(output.status.success());
    let params = dir.join("build/layout/params.tcl");
    let text = fs::read_to_string(&params)
        .unwrap()
        .replace("set tune_n_m 1", "set tune_n_m 2");
    fs::write(&params, text).unwrap();

    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(magicrc())
        .arg("layout/vcro_stage.tcl")
        .current_dir(&dir)
        .output()
        .expect("magic must be on PATH");
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(
        log.contains("vcro_stage: tune_n is drawn with m = 1"),
        "{log}"
    );
    assert!(!log.contains("magic DRC errors"), "{log}");
    assert!(!dir.join("build/gds/vcro_stage.gds").exists());
}
