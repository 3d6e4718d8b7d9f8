use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use alytune::design::{Design, STAGE_PORTS, TUNE_PORTS};
use alytune::netlist;

const DESIGN: &str = "designs/vcro.toml";
const NFET: &str = "sky130_fd_pr__nfet_01v8";
const PFET: &str = "sky130_fd_pr__pfet_01v8";

// SPICE READER
struct Subckt {
    ports: Vec<String>,
    lines: Vec<Vec<String>>,
}

#[derive(Debug)]
struct Leaf {
    path: String,
    model: String,
    nets: Vec<String>, // d g s b
}

fn read_subckts(text: &str) -> BTreeMap<String, Subckt> {
    let mut subckts = BTreeMap::new();
    let mut open: Option<(String, Subckt)> = None;
    for line in text.lines().skip(1) {
        let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        match words.first().map(String::as_str) {
            None => {}
            Some(word) if word.starts_with('*') => {}
            Some(".subckt") => {
                assert!(open.is_none(), "nested .subckt: {line}");
                let subckt = Subckt {
                    ports: words[2..].to_vec(),
                    lines: Vec::new(),
                };
                open = Some((words[1].clone(), subckt));
            }
            Some(".ends") => {
                let (name, subckt) = open.take().expect(".ends without .subckt");
                assert_eq!(words.get(1), Some(&name));
                subckts.insert(name, subckt);
            }
            Some(_) => open
                .as_mut()
                .expect("line outside a .subckt")
                .1
                .lines
                .push(words),
        }
    }
    assert!(open.is_none(), "unclosed .subckt");
    subckts
}

fn flatten(
    subckts: &BTreeMap<String, Subckt>,
    cell: &str,
    prefix: &str,
    nets: &BTreeMap<String, String>,
    leaves: &mut Vec<Leaf>,
) {
    let subckt = &subckts[cell];
    let net = |name: &String| {
        nets.get(name)
            .cloned()
            .unwrap_or_else(|| format!("{prefix}{name}"))
    };
    for words in &subckt.lines {
        assert!(words[0].starts_with('X'), "not an instance: {words:?}");
        let fields = words
            .iter()
            .position(|word| word.contains('='))
            .unwrap_or(words.len());
        let model = &words[fields - 1];
        let pins: Vec<String> = words[1..fields - 1].iter().map(net).collect();
        if let Some(child) = subckts.get(model) {
            assert_eq!(pins.len(), child.ports.len(), "{words:?}");
            let inner: BTreeMap<String, String> = child.ports.iter().cloned().zip(pins).collect();
            flatten(
                subckts,
                model,
                &format!("{prefix}{}.", words[0]),
                &inner,
                leaves,
            );
        } else {
            assert_eq!(pins.len(), 4, "{words:?}");
            leaves.push(Leaf {
                path: format!("{prefix}{}", words[0]),
                model: model.clone(),
                nets: pins,
            });
        }
    }
}

fn flat_stage() -> Vec<Leaf> {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let subckts = read_subckts(&netlist::vcro_stage(&design));
    let ports: BTreeMap<String, String> = subckts["vcro_stage"]
        .ports
        .iter()
        .map(|port| (port.clone(), port.clone()))
        .collect();
    let mut leaves = Vec::new();
    flatten(&subckts, "vcro_stage", "", &ports, &mut leaves);
    leaves
}

fn leaf<'a>(leaves: &'a [Leaf], path: &str) -> &'a Leaf {
    leaves
        .iter()
        .find(|leaf| leaf.path == path)
        .unwrap_or_else(|| panic!("no device {path}"))
}

// EXPECTED FILES
#[test]
fn output_matches_expected_files() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    for (name, written) in [
        ("vcro_stage.spice", netlist::vcro_stage(&design)),
        ("vcro_tune.spice", netlist::vcro_tune(&design)),
    ] {
        let expected = fs::read_to_string(Path::new("tests/cases").join(name)).unwrap();
        assert!(
            written == expected,
            "{name} differs from tests/cases/{name}; after a deliberate change run \
             `cargo run -- netlist {DESIGN} --out tests/cases` and review the diff"
        );
    }
}

#[test]
fn expected_files_name_their_generator() {
    for name in ["vcro_stage", "vcro_tune"] {
        let text = fs::read_to_string(format!("tests/cases/{name}.spice")).unwrap();
        let title = text.lines().next().unwrap();
        assert_eq!(
            title,
            format!("* {name}, written by alytune netlist from {DESIGN}")
        );
    }
}

// HIERARCHY
#[test]
fn tune_file_stands_alone() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let subckts = read_subckts(&netlist::vcro_tune(&design));
    assert_eq!(subckts.keys().collect::<Vec<_>>(), ["vcro_tune"]);
    assert_eq!(subckts["vcro_tune"].ports, TUNE_PORTS);
    assert_eq!(subckts["vcro_tune"].lines.len(), 2);
}

#[test]
fn stage_flattens_to_eighteen_devices() {
    let leaves = flat_stage();
    assert_eq!(leaves.len(), 18);
    assert_eq!(leaves.iter().filter(|leaf| leaf.model == NFET).count(), 9);
    assert_eq!(leaves.iter().filter(|leaf| leaf.model == PFET).count(), 9);

    let tune_devices = leaves
        .iter()
        .filter(|leaf| leaf.path.starts_with("XTP.") || leaf.path.starts_with("XTN."))
        .count();
    assert_eq!(tune_devices, 4);

    let mut paths: Vec<&str> = leaves.iter().map(|leaf| leaf.path.as_str()).collect();
    paths.sort();
    paths.dedup();
    assert_eq!(paths.len(), 18, "instance names repeat");
}

#[test]
fn every_port_is_declared_and_connected() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let subckts = read_subckts(&netlist::vcro_stage(&design));
    assert_eq!(subckts["vcro_stage"].ports, STAGE_PORTS);
    assert_eq!(subckts["vcro_tune"].ports, TUNE_PORTS);

    let leaves = flat_stage();
    for port in STAGE_PORTS {
        assert!(
            leaves
                .iter()
                .any(|leaf| leaf.nets.iter().any(|net| net == port)),
            "{port} reaches no device"
        );
    }
}

#[test]
fn bodies_sit_on_the_rails() {
    for leaf in flat_stage() {
        let rail = if leaf.model == PFET { "VDD" } else { "VSS" };
        assert_eq!(leaf.nets[3], rail, "{}", leaf.path);
    }
}

#[test]
fn tune_elements_join_inverters_to_outputs() {
    let leaves = flat_stage();
    for (instance, inner, output) in [("XTP", "AP", "OUTN"), ("XTN", "AN", "OUTP")] {
        let tune_n = leaf(&leaves, &format!("{instance}.XTUNE_N"));
        let tune_p = leaf(&leaves, &format!("{instance}.XTUNE_P"));
        assert_eq!(tune_n.nets, [inner, "TUNE", output, "VSS"]);
        assert_eq!(tune_p.nets, [inner, "VSS", output, "VDD"]);
    }
}

#[test]
fn latch_closes_on_the_outputs() {
    let leaves = flat_stage();
    assert_eq!(
        leaf(&leaves, "XNAND_DATA_N").nets,
        ["OUTN", "OUTP", "NAND_MID", "VSS"]
    );
    assert_eq!(
        leaf(&leaves, "XNAND_RESET_N").nets,
        ["NAND_MID", "R", "VSS", "VSS"]
    );
    assert_eq!(
        leaf(&leaves, "XLATCH_INV_P").nets,
        ["OUTP", "OUTN", "VDD", "VDD"]
    );
}

// FILES ON DISK
#[test]
fn write_creates_both_files() {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("netlist_write");
    let _ = fs::remove_dir_all(&dir);
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let written = netlist::write(&design, &dir.join("spice")).unwrap();
    assert_eq!(
        written,
        [
            dir.join("spice/vcro_tune.spice"),
            dir.join("spice/vcro_stage.spice")
        ]
    );
    assert_eq!(
        fs::read_to_string(&written[1]).unwrap(),
        netlist::vcro_stage(&design)
    );
}
