use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

use alytune::design::{Design, ENABLE_PORTS, STAGE_PORTS, TUNE_PORTS};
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

fn flat(text: &str, cell: &str) -> Vec<Leaf> {
    let subckts = read_subckts(text);
    let ports: BTreeMap<String, String> = subckts[cell]
        .ports
        .iter()
        .map(|port| (port.clone(), port.clone()))
        .collect();
    let mut leaves = Vec::new();
    flatten(&subckts, cell, "", &ports, &mut leaves);
    leaves
}

fn flat_stage() -> Vec<Leaf> {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    flat(&netlist::vcro_stage(&design), "vcro_stage")
}

fn flat_ring() -> Vec<Leaf> {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    flat(&netlist::vcro(&design), "vcro")
}

// Nets on each port of one instance in a subcircuit
fn pins(
    subckts: &BTreeMap<String, Subckt>,
    cell: &str,
    instance: &str,
) -> BTreeMap<String, String> {
    let words = subckts[cell]
        .lines
        .iter()
        .find(|words| words[0] == instance)
        .unwrap_or_else(|| panic!("no instance {instance} in {cell}"));
    let model = words.last().unwrap();
    subckts[model]
        .ports
        .iter()
        .cloned()
        .zip(words[1..words.len() - 1].iter().cloned())
        .collect()
}

fn phase(index: u32) -> String {
    format!("PH{index}")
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
        ("vcro_enable.spice", netlist::vcro_enable(&design)),
        ("vcro.spice", netlist::vcro(&design)),
        ("vcro_bench.spice", netlist::vcro_bench(&design)),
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
    for name in [
        "vcro_stage",
        "vcro_tune",
        "vcro_enable",
        "vcro",
        "vcro_bench",
    ] {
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
    assert_eq!(subckts["vcro_tune"].lines.len(), 3);
}

#[test]
fn stage_flattens_to_twenty_devices() {
    let leaves = flat_stage();
    assert_eq!(leaves.len(), 20);
    assert_eq!(leaves.iter().filter(|leaf| leaf.model == NFET).count(), 11);
    assert_eq!(leaves.iter().filter(|leaf| leaf.model == PFET).count(), 9);

    let tune_devices = leaves
        .iter()
        .filter(|leaf| leaf.path.starts_with("XTP.") || leaf.path.starts_with("XTN."))
        .count();
    assert_eq!(tune_devices, 6);

    let mut paths: Vec<&str> = leaves.iter().map(|leaf| leaf.path.as_str()).collect();
    paths.sort();
    paths.dedup();
    assert_eq!(paths.len(), 20, "instance names repeat");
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
        let floor = leaf(&leaves, &format!("{instance}.XTUNE_FLOOR"));
        assert_eq!(tune_n.nets, [inner, "TUNE", output, "VSS"]);
        assert_eq!(tune_p.nets, [inner, "VSS", output, "VDD"]);
        assert_eq!(floor.nets, [inner, "VDD", output, "VSS"]);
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

#[test]
fn device_lines_carry_diffusion() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let text = netlist::vcro(&design);
    for line in text.lines().filter(|line| line.contains(" sky130_fd_pr__")) {
        let fields: Vec<&str> = line
            .split_whitespace()
            .filter(|word| word.contains('='))
            .map(|word| word.split('=').next().unwrap())
            .collect();
        assert_eq!(
            fields,
            ["w", "l", "nf", "m", "ad", "as", "pd", "ps"],
            "{line}"
        );
    }
}

// ENABLE BUFFER
#[test]
fn enable_file_stands_alone() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let subckts = read_subckts(&netlist::vcro_enable(&design));
    assert_eq!(subckts.keys().collect::<Vec<_>>(), ["vcro_enable"]);
    assert_eq!(subckts["vcro_enable"].ports, ENABLE_PORTS);
}

#[test]
fn enable_buffer_inverts_twice() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let leaves = flat(&netlist::vcro_enable(&design), "vcro_enable");
    assert_eq!(leaves.len(), 4);
    for (path, model, nets) in [
        ("XENB_DRIVER_P", PFET, ["ENB", "EN", "VDD", "VDD"]),
        ("XENB_DRIVER_N", NFET, ["ENB", "EN", "VSS", "VSS"]),
        ("XEN_DRIVER_P", PFET, ["ENI", "ENB", "VDD", "VDD"]),
        ("XEN_DRIVER_N", NFET, ["ENI", "ENB", "VSS", "VSS"]),
    ] {
        let device = leaf(&leaves, path);
        assert_eq!(device.model, model, "{path}");
        assert_eq!(device.nets, nets, "{path}");
    }
}

// RING
#[test]
fn ring_file_stands_alone() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let text = netlist::vcro(&design);
    assert!(!text.to_lowercase().contains(".include"));
    let subckts = read_subckts(&text);
    assert_eq!(
        subckts.keys().collect::<Vec<_>>(),
        ["vcro", "vcro_enable", "vcro_stage", "vcro_tune"]
    );
    assert_eq!(subckts["vcro"].ports, design.ports.vcro);
    assert_eq!(subckts["vcro_stage"].ports, STAGE_PORTS);
}

#[test]
fn ring_flattens_to_four_stages_and_the_buffer() {
    let leaves = flat_ring();
    assert_eq!(leaves.len(), 4 * 20 + 4);
    assert_eq!(
        leaves
            .iter()
            .filter(|leaf| leaf.path.starts_with("XENABLE."))
            .count(),
        4
    );
    for k in 1..=4 {
        let prefix = format!("XSTAGE{k}.");
        let count = leaves
            .iter()
            .filter(|leaf| leaf.path.starts_with(&prefix))
            .count();
        assert_eq!(count, 20, "{prefix}");
    }
}

#[test]
fn every_phase_has_one_tune_element_driving_it() {
    let leaves = flat_ring();
    for index in 0..8 {
        let net = phase(index);
        for device in ["XTUNE_N", "XTUNE_P"] {
            let drivers: Vec<&str> = leaves
                .iter()
                .filter(|leaf| leaf.path.ends_with(&format!(".{device}")))
                .filter(|leaf| leaf.nets[2] == net)
                .map(|leaf| leaf.path.as_str())
                .collect();
            assert_eq!(drivers.len(), 1, "{net} from {device}: {drivers:?}");
        }
    }

    // The A side stays inside its own stage.
    for leaf in leaves.iter().filter(|leaf| leaf.path.contains(".XTUNE_")) {
        assert!(!leaf.nets[0].starts_with("PH"), "{}", leaf.path);
    }
}

#[test]
fn stage_one_closes_the_ring_crossed() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let subckts = read_subckts(&netlist::vcro(&design));
    let stage = pins(&subckts, "vcro", "XSTAGE1");
    assert_eq!(stage["OUTP"], "PH0");
    assert_eq!(stage["OUTN"], "PH4");
    assert_eq!(stage["INP"], "PH7");
    assert_eq!(stage["INN"], "PH3");

    let leaves = flat_ring();
    assert_eq!(leaf(&leaves, "XSTAGE1.XTN.XTUNE_N").nets[2], "PH0");
    assert_eq!(leaf(&leaves, "XSTAGE1.XTP.XTUNE_N").nets[2], "PH4");
    assert_eq!(leaf(&leaves, "XSTAGE1.XINPUT_N_P").nets[1], "PH7");
    assert_eq!(leaf(&leaves, "XSTAGE1.XINPUT_N_N").nets[1], "PH3");
}

#[test]
fn later_stages_take_the_previous_phases() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let subckts = read_subckts(&netlist::vcro(&design));
    for k in 2..=4 {
        let stage = pins(&subckts, "vcro", &format!("XSTAGE{k}"));
        let before = pins(&subckts, "vcro", &format!("XSTAGE{}", k - 1));
        assert_eq!(stage["OUTP"], phase(k - 1));
        assert_eq!(stage["OUTN"], phase(k + 3));
        assert_eq!(stage["INP"], before["OUTP"], "stage {k}");
        assert_eq!(stage["INN"], before["OUTN"], "stage {k}");
    }
}

#[test]
fn every_stage_takes_the_buffered_enable() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let subckts = read_subckts(&netlist::vcro(&design));
    let buffer = pins(&subckts, "vcro", "XENABLE");
    assert_eq!(buffer["EN"], "EN");
    assert_eq!(buffer["ENI"], "ENI");
    assert_eq!(buffer["ENB"], "ENB");

    for k in 1..=4 {
        let stage = pins(&subckts, "vcro", &format!("XSTAGE{k}"));
        assert_eq!(stage["EN"], "ENI", "stage {k}");
        assert_eq!(stage["ENB"], "ENB", "stage {k}");
        for port in ["R", "TUNE", "VDD", "VSS"] {
            assert_eq!(stage[port], port, "stage {k}");
        }
    }

    let leaves = flat_ring();
    for leaf in leaves
        .iter()
        .filter(|leaf| leaf.path.contains(".XENABLE_N_"))
    {
        assert_eq!(leaf.nets[1], "ENI", "{}", leaf.path);
    }
    for leaf in leaves
        .iter()
        .filter(|leaf| leaf.path.contains(".XENABLE_P_"))
    {
        assert_eq!(leaf.nets[1], "ENB", "{}", leaf.path);
    }
    assert!(leaves
        .iter()
        .filter(|leaf| leaf.path.starts_with("XSTAGE"))
        .all(|leaf| !leaf.nets.iter().any(|net| net == "EN")));
}

#[test]
fn ring_bodies_sit_on_the_rails() {
    for leaf in flat_ring() {
        let rail = if leaf.model == PFET { "VDD" } else { "VSS" };
        assert_eq!(leaf.nets[3], rail, "{}", leaf.path);
    }
}

#[test]
fn ring_top_nets_are_ports_and_enables() {
    let leaves = flat_ring();
    let top: BTreeSet<&str> = leaves
        .iter()
        .flat_map(|leaf| leaf.nets.iter().map(String::as_str))
        .filter(|net| !net.contains('.'))
        .collect();
    let mut expected: BTreeSet<&str> = ["TUNE", "EN", "R", "VDD", "VSS", "ENI", "ENB"]
        .into_iter()
        .collect();
    let phases: Vec<String> = (0..8).map(phase).collect();
    expected.extend(phases.iter().map(String::as_str));
    assert_eq!(top, expected);
}

// FILES ON DISK
#[test]
fn write_creates_every_file() {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("netlist_write");
    let _ = fs::remove_dir_all(&dir);
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let written = netlist::write(&design, &dir.join("spice")).unwrap();
    assert_eq!(
        written,
        [
            dir.join("spice/vcro_tune.spice"),
            dir.join("spice/vcro_stage.spice"),
            dir.join("spice/vcro_enable.spice"),
            dir.join("spice/vcro_dummy.spice"),
            dir.join("spice/vcro.spice"),
            dir.join("spice/vcro_bench.spice"),
        ]
    );
    assert_eq!(
        fs::read_to_string(&written[1]).unwrap(),
        netlist::vcro_stage(&design)
    );
    assert_eq!(
        fs::read_to_string(&written[3]).unwrap(),
        netlist::vcro_dummy(&design)
    );
    assert_eq!(
        fs::read_to_string(&written[4]).unwrap(),
        netlist::vcro(&design)
    );
}

// BENCH LOAD
#[test]
fn bench_load_reaches_every_phase_and_inverter_output() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let text = netlist::vcro_bench(&design);
    let capacitors: Vec<Vec<&str>> = text
        .lines()
        .filter(|line| line.starts_with('C'))
        .map(|line| line.split_whitespace().collect())
        .collect();
    let on = |net: &str| -> Vec<&str> {
        capacitors
            .iter()
            .filter(|fields| fields[1] == net)
            .map(|fields| fields[3])
            .collect()
    };

    // Load outside the ring and the wiring allowance on each phase
    assert_eq!(on("ph0"), ["6f", "5f"]);
    for index in 1..8 {
        assert_eq!(on(&phase(index).to_lowercase()), ["3f", "5f"], "PH{index}");
    }

    // The allowance on the inverter outputs names nets that the ring and the stage
    // really have: stage instances of vcro, and the inner net of each tune element
    let ring = read_subckts(&netlist::vcro(&design));
    let stage = &ring["vcro_stage"];
    for k in 1..=4 {
        assert!(
            ring["vcro"]
                .lines
                .iter()
                .any(|line| line[0] == format!("XSTAGE{k}")),
            "XSTAGE{k}"
        );
        for inner in ["AP", "AN"] {
            let net = format!("xring.xstage{k}.{}", inner.to_lowercase());
            assert_eq!(on(&net), ["2.7f"], "{net}");
            assert!(
                stage
                    .lines
                    .iter()
                    .any(|line| line[0].starts_with("XT") && line[1] == inner),
                "no tune element on {inner}"
            );
        }
    }
    assert_eq!(capacitors.len(), 8 + 8 + 8);
}

// SWEEP AND TRANSISTOR LISTS
#[test]
fn bench_include_states_the_sweep_of_the_design() {
    let mut design = Design::load(Path::new(DESIGN)).unwrap();
    design.sweep.tune_step = 0.1;
    design.sweep.slowest_0v8_mhz = 120.0;
    let text = netlist::vcro_bench(&design);
    assert!(
        text.contains(
            ".param tune_low=0.8 tune_high=1.7 tune_step=0.1 tune_count=10 tune_mismatch=1.2\n"
        ),
        "{text}"
    );
    assert!(
        text.contains(".param slowest_0v8=120e6 slowest_1v7=450e6\n"),
        "{text}"
    );
    for name in netlist::SWEEP_PARAMS {
        assert_eq!(
            text.matches(&format!(".csparam {name}={{{name}}}\n"))
                .count(),
            1,
            "{name}"
        );
    }
}

// Each list must name every transistor of its cell once, with the kind that the
// flattened netlist gives it
#[test]
fn transistor_lists_cover_the_stage_and_the_enable_cell() {
    let design = Design::load(Path::new(DESIGN)).unwrap();
    let text = netlist::vcro_bench(&design);
    let list = |name: &str| -> Vec<String> {
        let line = text
            .lines()
            .find(|line| line.starts_with(&format!("set {name} = ( ")))
            .unwrap_or_else(|| panic!("no list {name}"));
        let inner = line.split_once("( ").unwrap().1.trim_end_matches(" )");
        inner.split(' ').map(str::to_string).collect()
    };
    let enable = flat(&netlist::vcro_enable(&design), "vcro_enable");
    for (cell, leaves) in [("stage", flat_stage()), ("enable", enable)] {
        for (kind, model) in [("nfets", NFET), ("pfets", PFET)] {
            let mut expected: Vec<String> = leaves
                .iter()
                .filter(|leaf| leaf.model == model)
                .map(|leaf| leaf.path.to_lowercase())
                .collect();
            let mut found = list(&format!("{cell}_{kind}"));
            expected.sort();
            found.sort();
            assert_eq!(found, expected, "{cell}_{kind}");
        }
    }
    assert_eq!(list("stage_nfets").len() + list("stage_pfets").len(), 20);
    assert!(list("stage_nfets").contains(&"xtp.xtune_floor".to_string()));
}
