use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

const STAGE_PINS: [&str; 10] = [
    "INP", "INN", "OUTP", "OUTN", "EN", "ENB", "R", "TUNE", "VDD", "VSS",
];

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("tile")
        .join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn tile(dir: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alytune"))
        .arg("tile")
        .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/vcro.toml"))
        .arg("--out")
        .arg(dir.join("vcro.gds"))
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn fails_naming(dir: &Path, cell: &str, words: &str) {
    let output = tile(dir);
    assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
    let message = stderr(&output);
    assert!(message.contains(&format!("{cell}: ")), "{message}");
    assert!(message.contains(words), "{message}");
    assert!(!dir.join("vcro.gds").exists());
}

fn rect(x0: i32, y0: i32, x1: i32, y1: i32) -> Vec<GdsPoint> {
    vec![
        GdsPoint::new(x0, y0),
        GdsPoint::new(x1, y0),
        GdsPoint::new(x1, y1),
        GdsPoint::new(x0, y1),
        GdsPoint::new(x0, y0),
    ]
}

// A leaf with a pin shape and label for each name: the rails on metal1 at the
// stage's heights, every other pin a metal2 pad
fn write_leaf(dir: &Path, file: &str, cell: &str, pins: &[&str], vdd_y: i32) {
    let mut structure = GdsStruct::new(cell);
    let mut pad_x = 1000;
    for pin in pins {
        let (layer, shape) = match *pin {
            "VSS" => (68, rect(0, 0, 10000, 480)),
            "VDD" => (68, rect(0, vdd_y - 240, 10000, vdd_y + 240)),
            _ => {
                pad_x += 1000;
                (69, rect(pad_x, 5000, pad_x + 320, 5320))
            }
        };
        let centre = GdsPoint::new((shape[0].x + shape[2].x) / 2, (shape[0].y + shape[2].y) / 2);
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype: 16,
            xy: shape,
            ..Default::default()
        }));
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.to_string(),
            layer,
            texttype: 5,
            xy: centre,
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell);
    library.structs.push(structure);
    library.save(dir.join(file)).unwrap();
}

#[test]
fn missing_leaf_names_the_cell() {
    let dir = scratch("missing");
    fails_naming(&dir, "vcro_stage", "cannot read");
}

#[test]
fn unreadable_leaf_names_the_cell() {
    let dir = scratch("unreadable");
    fs::write(dir.join("vcro_stage.gds"), "not a GDS file").unwrap();
    fails_naming(&dir, "vcro_stage", "cannot read");
}

#[test]
fn leaf_without_its_cell_names_the_cell() {
    let dir = scratch("no_cell");
    write_leaf(&dir, "vcro_stage.gds", "other", &STAGE_PINS, 10115);
    fails_naming(&dir, "vcro_stage", "holds no cell vcro_stage");
}

#[test]
fn leaf_without_a_pin_label_names_the_pin() {
    let dir = scratch("no_label");
    let pins: Vec<&str> = STAGE_PINS
        .iter()
        .copied()
        .filter(|pin| *pin != "TUNE")
        .collect();
    write_leaf(&dir, "vcro_stage.gds", "vcro_stage", &pins, 10115);
    fails_naming(&dir, "vcro_stage", "no label TUNE");

    write_leaf(&dir, "vcro_stage.gds", "vcro_stage", &STAGE_PINS, 10115);
    write_leaf(
        &dir,
        "vcro_enable.gds",
        "vcro_enable",
        &["EN", "ENB", "VDD", "VSS"],
        10115,
    );
    fails_naming(&dir, "vcro_enable", "no label ENI");
}

#[test]
fn leaf_rails_off_the_stage_rows_name_the_cell() {
    let dir = scratch("rails");
    write_leaf(&dir, "vcro_stage.gds", "vcro_stage", &STAGE_PINS, 10115);
    write_leaf(
        &dir,
        "vcro_enable.gds",
        "vcro_enable",
        &["EN", "ENI", "ENB", "VDD", "VSS"],
        11300,
    );
    write_leaf(&dir, "vcro_dummy.gds", "vcro_dummy", &["VDD", "VSS"], 10115);
    fails_naming(&dir, "vcro_enable", "do not line up with the stage's");
}
