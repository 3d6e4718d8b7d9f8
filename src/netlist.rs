use std::fmt::Write as _;
use std::fs;
use std::io;
use std::path::{Path, PathBuf};

use crate::design::{
    phase, Design, Kind, DUMMY_GATES, DUMMY_PORTS, TUNE_HIGH, TUNE_LOW, TUNE_MISMATCH,
};

pub const TUNE_FILE: &str = "vcro_tune.spice";
pub const STAGE_FILE: &str = "vcro_stage.spice";
pub const ENABLE_FILE: &str = "vcro_enable.spice";
pub const DUMMY_FILE: &str = "vcro_dummy.spice";
pub const RING_FILE: &str = "vcro.spice";
pub const BENCH_FILE: &str = "vcro_bench.spice";

// Ring instance of every bench
pub const BENCH_RING: &str = "XRING";

// DIFFUSION GEOMETRY
pub const DIFFUSION_LENGTH: f64 = 0.29; // um, contacted diffusion past the gate edge
const SHARED_PART: f64 = 0.5; // of a diffusion between two stacked gates

#[derive(Debug, Clone, Copy, PartialEq)]
enum Diffusion {
    Outer,
    Shared,
}

use Diffusion::{Outer, Shared};

/// Inverter outputs of the two halves of a stage, inside vcro_stage
pub const INVERTER_OUTPUTS: [&str; 2] = ["AP", "AN"];

// Nets of each clocked inverter half
struct Half {
    suffix: &'static str,
    input: &'static str,
    pull_up: &'static str,
    inner: &'static str,
    pull_down: &'static str,
    output: &'static str,
    tune: &'static str,
}

const HALVES: [Half; 2] = [
    Half {
        suffix: "P",
        input: "INP",
        pull_up: "PUP",
        inner: INVERTER_OUTPUTS[0],
        pull_down: "PDP",
        output: "OUTN",
        tune: "XTP",
    },
    Half {
        suffix: "N",
        input: "INN",
        pull_up: "PUN",
        inner: INVERTER_OUTPUTS[1],
        pull_down: "PDN",
        output: "OUTP",
        tune: "XTN",
    },
];

// FILES
pub fn vcro_tune(design: &Design) -> String {
    file("vcro_tune", design, &[tune_subckt])
}

pub fn vcro_stage(design: &Design) -> String {
    file("vcro_stage", design, &[tune_subckt, stage_subckt])
}

pub fn vcro_enable(design: &Design) -> String {
    file("vcro_enable", design, &[enable_subckt])
}

pub fn vcro_dummy(design: &Design) -> String {
    file("vcro_dummy", design, &[dummy_subckt])
}

pub fn vcro(design: &Design) -> String {
    file(
        "vcro",
        design,
        &[tune_subckt, stage_subckt, enable_subckt, ring_subckt],
    )
}

pub fn write(design: &Design, dir: &Path) -> io::Result<Vec<PathBuf>> {
    fs::create_dir_all(dir)?;
    let mut written = Vec::new();
    for (name, text) in [
        (TUNE_FILE, vcro_tune(design)),
        (STAGE_FILE, vcro_stage(design)),
        (ENABLE_FILE, vcro_enable(design)),
        (DUMMY_FILE, vcro_dummy(design)),
        (RING_FILE, vcro(design)),
        (BENCH_FILE, vcro_bench(design)),
    ] {
        let path = dir.join(name);
        fs::write(&path, text)?;
        written.push(path);
    }
    Ok(written)
}

/// What every bench includes beside the ring: the load outside the ring on each
/// phase, the wiring allowance until the ring is laid out, the TUNE sweep and the
/// bench windows, and the transistors of a stage and of the enable cell by kind
pub fn vcro_bench(design: &Design) -> String {
    let mut text = format!(
        "* vcro_bench, written by alytune netlist from {}\n",
        design.path
    );
    let femto = |value: f64| format!("{}f", number(value));
    let phases = 2 * design.stages;

    text += "\n* LOAD OUTSIDE THE RING\n";
    for index in 0..phases {
        let load = if index == 0 {
            design.load.ph0_ff
        } else {
            design.load.phase_ff
        };
        let net = phase(index);
        writeln!(text, "CLOAD_{net} {} 0 {}", net.to_lowercase(), femto(load)).unwrap();
    }

    text += "\n* WIRING ALLOWANCE\n";
    for index in 0..phases {
        let net = phase(index);
        writeln!(
            text,
            "CWIRE_{net} {} 0 {}",
            net.to_lowercase(),
            femto(design.allowance.phase_ff)
        )
        .unwrap();
    }
    for k in 1..=design.stages {
        for half in &HALVES {
            writeln!(
                text,
                "CWIRE_{}{k} {}.xstage{k}.{} 0 {}",
                half.inner,
                BENCH_RING.to_lowercase(),
                half.inner.to_lowercase(),
                femto(design.allowance.inverter_ff)
            )
            .unwrap();
        }
    }

    text += "\n* SWEEP\n";
    let sweep = &design.sweep;
    let tunes = sweep.tune_points();
    writeln!(
        text,
        ".param tune_low={} tune_high={} tune_step={} tune_count={} tune_mismatch={}",
        number(TUNE_LOW),
        number(TUNE_HIGH),
        number(sweep.tune_step),
        tunes.len(),
        number(TUNE_MISMATCH)
    )
    .unwrap();
    writeln!(
        text,
        ".param slowest_0v8={}e6 slowest_1v7={}e6",
        number(sweep.slowest_0v8_mhz),
        number(sweep.slowest_1v7_mhz)
    )
    .unwrap();
    text += ".param slowest_slope={(slowest_1v7 - slowest_0v8)/(tune_high - tune_low)}\n";

    text += "\n* WINDOWS\n";
    writeln!(
        text,
        ".param settle_periods={SETTLE_PERIODS} count_periods={COUNT_PERIODS}"
    )
    .unwrap();
    text += ".func slowest(tune) {slowest_0v8 + slowest_slope*(tune - tune_low)}\n";

    text += "\n* COPIES FOR .CONTROL\n";
    for name in SWEEP_PARAMS {
        writeln!(text, ".csparam {name}={{{name}}}").unwrap();
    }
    text += "* Evaluated again at every reset, at the deck's own tune\n";
    text += ".csparam slowest_now={slowest(tune)}\n";

    text += "\n* TRANSISTORS BY KIND\n.control\n";
    for (name, cell, kind) in [
        (
            "stage_nfets",
            stage_subckt as fn(&Design) -> String,
            Kind::Nfet01v8,
        ),
        ("stage_pfets", stage_subckt, Kind::Pfet01v8),
        ("enable_nfets", enable_subckt, Kind::Nfet01v8),
        ("enable_pfets", enable_subckt, Kind::Pfet01v8),
    ] {
        let paths = transistors(design, &cell(design), kind);
        writeln!(text, "set {name} = ( {} )", paths.join(" ")).unwrap();
    }
    text += ".endc\n";
    text
}

/// Parameters of the sweep and the windows that the benches read in .control
pub const SWEEP_PARAMS: [&str; 10] = [
    "tune_low",
    "tune_high",
    "tune_step",
    "tune_count",
    "tune_mismatch",
    "slowest_0v8",
    "slowest_1v7",
    "slowest_slope",
    "settle_periods",
    "count_periods",
];

// BENCH WINDOWS
pub const SETTLE_PERIODS: u32 = 3; // of the slowest expected ring, skipped after EN rises
pub const COUNT_PERIODS: u32 = 8; // counted after those

/// Paths of the transistors of one kind inside a subcircuit, in lower case, with
/// those of each vcro_tune instance below it
pub fn transistors(design: &Design, subckt: &str, kind: Kind) -> Vec<String> {
    let model = kind.subckt(design.kit);
    let tune = tune_subckt(design);
    let mut paths = Vec::new();
    for line in subckt.lines().filter(|line| line.starts_with('X')) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let instance = fields[0].to_lowercase();
        if fields.contains(&model) {
            paths.push(instance);
        } else if fields.last() == Some(&"vcro_tune") {
            paths.extend(
                transistors(design, &tune, kind)
                    .into_iter()
                    .map(|inner| format!("{instance}.{inner}")),
            );
        }
    }
    paths
}

fn file(cell: &str, design: &Design, subckts: &[fn(&Design) -> String]) -> String {
    let mut text = format!(
        "* {cell}, written by alytune netlist from {}\n",
        design.path
    );
    for subckt in subckts {
        text.push('\n');
        text.push_str(&subckt(design));
    }
    text
}

// SUBCIRCUITS
fn tune_subckt(design: &Design) -> String {
    let mut text = format!(".subckt vcro_tune {}\n", design.ports.vcro_tune.join(" "));
    text += &device_line(
        design,
        "XTUNE_N",
        "tune_n",
        ["A", "TUNE", "Y", "VSS"],
        [Outer, Outer],
    );
    text += &device_line(
        design,
        "XTUNE_P",
        "tune_p",
        ["A", "VSS", "Y", "VDD"],
        [Outer, Outer],
    );
    text += &device_line(
        design,
        "XTUNE_FLOOR",
        "tune_floor_n",
        ["A", "VDD", "Y", "VSS"],
        [Outer, Outer],
    );
    text += ".ends vcro_tune\n";
    text
}

// Shared diffusions are those of the stage that the sizing was done on: each
// input device shares one with its enable device, and the two NAND devices of
// a row share theirs. The painted stage also shares AP between the input
// device and the tune element, and each output between the tune element and
// the latch, which only its extraction carries.
fn stage_subckt(design: &Design) -> String {
    let mut text = format!(".subckt vcro_stage {}\n", design.ports.vcro_stage.join(" "));

    for half in &HALVES {
        let name = |device: &str| format!("X{}_{}", device.to_uppercase(), half.suffix);
        writeln!(text, "* HALF {}", half.suffix).unwrap();
        text += &device_line(
            design,
            &name("enable_p"),
            "enable_p",
            [half.pull_up, "ENB", "VDD", "VDD"],
            [Shared, Outer],
        );
        text += &device_line(
            design,
            &name("input_p"),
            "input_p",
            [half.inner, half.input, half.pull_up, "VDD"],
            [Outer, Shared],
        );
        text += &device_line(
            design,
            &name("input_n"),
            "input_n",
            [half.inner, half.input, half.pull_down, "VSS"],
            [Outer, Shared],
        );
        text += &device_line(
            design,
            &name("enable_n"),
            "enable_n",
            [half.pull_down, "EN", "VSS", "VSS"],
            [Shared, Outer],
        );
        text += &tune_instance(design, half.tune, half.inner, half.output);
    }

    text += "* LATCH\n";
    let name = |device: &str| format!("X{}", device.to_uppercase());
    text += &device_line(
        design,
        &name("nand_data_p"),
        "nand_data_p",
        ["OUTN", "OUTP", "VDD", "VDD"],
        [Outer, Shared],
    );
    text += &device_line(
        design,
        &name("nand_reset_p"),
        "nand_reset_p",
        ["OUTN", "R", "VDD", "VDD"],
        [Outer, Shared],
    );
    text += &device_line(
        design,
        &name("nand_data_n"),
        "nand_data_n",
        ["OUTN", "OUTP", "NAND_MID", "VSS"],
        [Outer, Shared],
    );
    text += &device_line(
        design,
        &name("nand_reset_n"),
        "nand_reset_n",
        ["NAND_MID", "R", "VSS", "VSS"],
        [Shared, Outer],
    );
    text += &device_line(
        design,
        &name("latch_inv_p"),
        "latch_inv_p",
        ["OUTP", "OUTN", "VDD", "VDD"],
        [Outer, Outer],
    );
    text += &device_line(
        design,
        &name("latch_inv_n"),
        "latch_inv_n",
        ["OUTP", "OUTN", "VSS", "VSS"],
        [Outer, Outer],
    );

    text += ".ends vcro_stage\n";
    text
}

fn enable_subckt(design: &Design) -> String {
    let mut text = format!(
        ".subckt vcro_enable {}\n",
        design.ports.vcro_enable.join(" ")
    );
    let name = |device: &str| format!("X{}", device.to_uppercase());
    for (driver, input, output) in [("enb_driver", "EN", "ENB"), ("en_driver", "ENB", "ENI")] {
        let pfet = format!("{driver}_p");
        let nfet = format!("{driver}_n");
        text += &device_line(
            design,
            &name(&pfet),
            &pfet,
            [output, input, "VDD", "VDD"],
            [Outer, Outer],
        );
        text += &device_line(
            design,
            &name(&nfet),
            &nfet,
            [output, input, "VSS", "VSS"],
            [Outer, Outer],
        );
    }
    text += ".ends vcro_enable\n";
    text
}

// Every gate, source, drain and body on its row's rail, so that LVS drops the
// devices as shorted dummies
fn dummy_subckt(design: &Design) -> String {
    let mut text = format!(".subckt vcro_dummy {}\n", DUMMY_PORTS.join(" "));
    for (row, device, rail) in [("N", "enable_n", "VSS"), ("P", "enable_p", "VDD")] {
        let device = design.device(device);
        let finger = device.w / f64::from(device.nf);
        for k in 1..=DUMMY_GATES {
            text += &format!(
                "XDUMMY_{row}{k} {rail} {rail} {rail} {rail} {} w={} l={} nf=1 m=1\n",
                device.kind.subckt(design.kit),
                number(finger),
                number(device.l)
            );
        }
    }
    text += ".ends vcro_dummy\n";
    text
}

// Stage k drives PH(k - 1) and PH(k - 1 + M) and takes the phases of stage
// k - 1. Stage 1 closes the ring with its inputs crossed.
fn ring_subckt(design: &Design) -> String {
    let stages = design.stages;
    let mut text = format!(".subckt vcro {}\n", design.ports.vcro.join(" "));

    text += &instance(
        "XENABLE",
        "vcro_enable",
        &design.ports.vcro_enable,
        |port| port.to_string(),
    );

    for k in 1..=stages {
        let (input_p, input_n) = if k == 1 {
            (phase(2 * stages - 1), phase(stages - 1))
        } else {
            (phase(k - 2), phase(k - 2 + stages))
        };
        let output_p = phase(k - 1);
        let output_n = phase(k - 1 + stages);
        text += &instance(
            &format!("XSTAGE{k}"),
            "vcro_stage",
            &design.ports.vcro_stage,
            |port| match port {
                "INP" => input_p.clone(),
                "INN" => input_n.clone(),
                "OUTP" => output_p.clone(),
                "OUTN" => output_n.clone(),
                "EN" => "ENI".to_string(),
                other => other.to_string(),
            },
        );
    }

    text += ".ends vcro\n";
    text
}

// LINES
fn device_line(
    design: &Design,
    instance: &str,
    device: &str,
    [drain, gate, source, body]: [&str; 4],
    [drain_side, source_side]: [Diffusion; 2],
) -> String {
    let device = design.device(device);
    let (drain_area, drain_perimeter) = diffusion(device.w, drain_side);
    let (source_area, source_perimeter) = diffusion(device.w, source_side);
    format!(
        "{instance} {drain} {gate} {source} {body} {} w={} l={} nf={} m={} \
         ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}\n",
        device.kind.subckt(design.kit),
        device.w,
        device.l,
        device.nf,
        device.m
    )
}

// Area (um2) and perimeter (um) of one terminal, the gate edge included. nf is
// not taken into account, so a device of several fingers (the enable devices)
// gets the diffusion of one finger of its whole width.
fn diffusion(w: f64, side: Diffusion) -> (f64, f64) {
    let part = match side {
        Outer => 1.0,
        Shared => SHARED_PART,
    };
    let area = part * DIFFUSION_LENGTH * w;
    let perimeter = part * 2.0 * (w + DIFFUSION_LENGTH);
    (rounded(area), rounded(perimeter))
}

/// Plain decimal for a deck, rounded to clear float noise such as 1.8200000000000003
pub fn number(value: f64) -> String {
    let rounded = (value * 1e9).round() / 1e9;
    if rounded == 0.0 {
        "0".to_string()
    } else {
        format!("{rounded}")
    }
}

fn rounded(value: f64) -> f64 {
    (value * 1e4).round() / 1e4
}

fn tune_instance(design: &Design, instance: &str, a: &str, y: &str) -> String {
    self::instance(
        instance,
        "vcro_tune",
        &design.ports.vcro_tune,
        |port| match port {
            "A" => a.to_string(),
            "Y" => y.to_string(),
            other => other.to_string(),
        },
    )
}

// Subcircuit call with its nets in the cell's port order
fn instance(name: &str, cell: &str, ports: &[String], net: impl Fn(&str) -> String) -> String {
    let nets: Vec<String> = ports.iter().map(|port| net(port)).collect();
    format!("{name} {} {cell}\n", nets.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn design() -> Design {
        Design::parse(
            include_str!("../tests/cases/design/good.toml"),
            "cases/good.toml",
        )
        .unwrap()
    }

    fn line<'t>(text: &'t str, instance: &str) -> &'t str {
        text.lines()
            .find(|line| line.split_whitespace().next() == Some(instance))
            .unwrap_or_else(|| panic!("no line for {instance}"))
    }

    #[test]
    fn title_names_generator_and_design() {
        let design = design();
        assert_eq!(
            vcro(&design).lines().next(),
            Some("* vcro, written by alytune netlist from cases/good.toml")
        );
        assert_eq!(
            vcro_enable(&design).lines().next(),
            Some("* vcro_enable, written by alytune netlist from cases/good.toml")
        );
        assert_eq!(
            vcro_stage(&design).lines().next(),
            Some("* vcro_stage, written by alytune netlist from cases/good.toml")
        );
        assert_eq!(
            vcro_tune(&design).lines().next(),
            Some("* vcro_tune, written by alytune netlist from cases/good.toml")
        );
    }

    #[test]
    fn device_lines_use_kit_names_and_plain_numbers() {
        let text = vcro_stage(&design());
        assert_eq!(
            line(&text, "XINPUT_N_P"),
            "XINPUT_N_P AP INP PDP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 \
             ad=0.58 as=0.29 pd=4.58 ps=2.29"
        );
        assert_eq!(
            line(&text, "XENABLE_P_N"),
            "XENABLE_P_N PUN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1 \
             ad=0.58 as=1.16 pd=4.29 ps=8.58"
        );
        assert_eq!(
            line(&text, "XNAND_RESET_N"),
            "XNAND_RESET_N NAND_MID R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 \
             ad=0.0609 as=0.1218 pd=0.71 ps=1.42"
        );
        assert_eq!(
            line(&text, "XTUNE_P"),
            "XTUNE_P A VSS Y VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 m=1 \
             ad=0.435 as=0.435 pd=3.58 ps=3.58"
        );
    }

    #[test]
    fn tune_instances_follow_port_order() {
        let mut design = design();
        assert_eq!(
            line(&vcro_stage(&design), "XTP"),
            "XTP AP OUTN TUNE VDD VSS vcro_tune"
        );

        design.ports.vcro_tune = ["VSS", "Y", "TUNE", "A", "VDD"].map(String::from).to_vec();
        let text = vcro_stage(&design);
        assert_eq!(line(&text, ".subckt"), ".subckt vcro_tune VSS Y TUNE A VDD");
        assert_eq!(line(&text, "XTN"), "XTN VSS OUTP TUNE AN VDD vcro_tune");
    }

    #[test]
    fn fingers_and_multiplier_reach_the_line() {
        let mut design = design();
        let tune_n = design
            .devices
            .iter_mut()
            .find(|device| device.name == "tune_n")
            .unwrap();
        tune_n.nf = 2;
        tune_n.m = 3;
        assert!(vcro_tune(&design)
            .contains("XTUNE_N A TUNE Y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 m=3 ad="));
    }

    #[test]
    fn stage_file_holds_tune_cell_first() {
        let text = vcro_stage(&design());
        let tune = text.find(".subckt vcro_tune").unwrap();
        let stage = text.find(".subckt vcro_stage").unwrap();
        assert!(tune < stage);
        assert_eq!(text.matches(".ends").count(), 2);
        assert!(!vcro_tune(&design()).contains("vcro_stage"));
    }

    #[test]
    fn numbers_lose_float_noise() {
        assert_eq!(number(1.62 + 0.2), "1.82");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(-1.98 / 2.0), "-0.99");
        assert_eq!(number(-40.0), "-40");
    }

    // BENCH INCLUDE
    #[test]
    fn bench_include_states_the_window_once() {
        let text = vcro_bench(&design());
        for line in [
            ".param settle_periods=3 count_periods=8",
            ".func slowest(tune) {slowest_0v8 + slowest_slope*(tune - tune_low)}",
            ".csparam slowest_now={slowest(tune)}",
        ] {
            let count = text.lines().filter(|written| *written == line).count();
            assert_eq!(count, 1, "{line}");
        }
        assert_eq!(text.matches("slowest_slope*").count(), 1, "{text}");
    }

    // DIFFUSION
    #[test]
    fn outer_diffusion() {
        assert_eq!(diffusion(3.0, Outer), (0.87, 6.58));
        assert_eq!(diffusion(0.42, Outer), (0.1218, 1.42));
        assert_eq!(diffusion(0.5, Outer), (0.145, 1.58));
    }

    #[test]
    fn shared_diffusion_is_split_evenly() {
        assert_eq!(diffusion(4.0, Shared), (0.58, 4.29));
        assert_eq!(diffusion(0.42, Shared), (0.0609, 0.71));
        for w in [0.42, 1.0, 2.0, 4.0] {
            let (outer_area, outer_perimeter) = diffusion(w, Outer);
            let (shared_area, shared_perimeter) = diffusion(w, Shared);
            assert!((2.0 * shared_area - outer_area).abs() < 1e-4, "{w}");
            assert!(
                (2.0 * shared_perimeter - outer_perimeter).abs() < 1e-4,
                "{w}"
            );
        }
    }

    #[test]
    fn diffusion_is_rounded_to_four_places() {
        let (area, perimeter) = diffusion(0.433, Outer);
        assert_eq!(area, 0.1256);
        assert_eq!(perimeter, 1.446);
        assert_eq!(diffusion(0.43, Shared).0, 0.0624);
    }

    #[test]
    fn every_device_line_has_diffusion() {
        let text = vcro(&design());
        let devices: Vec<&str> = text
            .lines()
            .filter(|line| line.contains("sky130_fd_pr__"))
            .collect();
        assert_eq!(devices.len(), 3 + 14 + 4);
        for line in devices {
            for field in [" ad=", " as=", " pd=", " ps="] {
                assert_eq!(line.matches(field).count(), 1, "{field} in {line}");
            }
        }
    }

    #[test]
    fn stacked_devices_share_their_middle_diffusion() {
        let text = vcro_stage(&design());
        for (instance, ending) in [
            ("XINPUT_P_P", "ad=1.16 as=0.58 pd=8.58 ps=4.29"),
            ("XENABLE_P_P", "ad=0.58 as=1.16 pd=4.29 ps=8.58"),
            ("XENABLE_N_N", "ad=0.29 as=0.58 pd=2.29 ps=4.58"),
            ("XINPUT_N_N", "ad=0.58 as=0.29 pd=4.58 ps=2.29"),
            ("XNAND_DATA_P", "ad=0.1218 as=0.0609 pd=1.42 ps=0.71"),
            ("XNAND_RESET_P", "ad=0.1218 as=0.0609 pd=1.42 ps=0.71"),
            ("XNAND_DATA_N", "ad=0.1218 as=0.0609 pd=1.42 ps=0.71"),
            ("XNAND_RESET_N", "ad=0.0609 as=0.1218 pd=0.71 ps=1.42"),
            ("XLATCH_INV_P", "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"),
        ] {
            assert!(line(&text, instance).ends_with(ending), "{instance}");
        }
    }

    #[test]
    fn dummy_ties_every_terminal_to_its_rail() {
        let design = design();
        let text = vcro_dummy(&design);
        assert_eq!(text.lines().nth(2), Some(".subckt vcro_dummy VDD VSS"));
        let finger_n = design.device("enable_n").w / f64::from(design.device("enable_n").nf);
        let finger_p = design.device("enable_p").w / f64::from(design.device("enable_p").nf);
        for (row, rail, subckt, width, device) in [
            ("N", "VSS", "nfet_01v8", finger_n, "enable_n"),
            ("P", "VDD", "pfet_01v8", finger_p, "enable_p"),
        ] {
            let lines: Vec<&str> = text
                .lines()
                .filter(|line| line.starts_with(&format!("XDUMMY_{row}")))
                .collect();
            assert_eq!(lines.len(), DUMMY_GATES as usize, "{row}");
            for line in lines {
                let fields: Vec<&str> = line.split_whitespace().collect();
                assert_eq!(fields[1..5], [rail; 4], "{line}");
                assert!(fields[5].ends_with(subckt), "{line}");
                assert_eq!(fields[6], format!("w={}", number(width)), "{line}");
                assert_eq!(
                    fields[7],
                    format!("l={}", number(design.device(device).l)),
                    "{line}"
                );
            }
        }
        assert_eq!(text.lines().last(), Some(".ends vcro_dummy"));
    }

    // RING
    #[test]
    fn enable_cell_is_two_inverters() {
        let text = vcro_enable(&design());
        assert_eq!(
            line(&text, ".subckt"),
            ".subckt vcro_enable EN ENI ENB VDD VSS"
        );
        assert!(line(&text, "XENB_DRIVER_P").starts_with("XENB_DRIVER_P ENB EN VDD VDD "));
        assert!(line(&text, "XENB_DRIVER_N").starts_with("XENB_DRIVER_N ENB EN VSS VSS "));
        assert!(line(&text, "XEN_DRIVER_P").starts_with("XEN_DRIVER_P ENI ENB VDD VDD "));
        assert!(line(&text, "XEN_DRIVER_N").starts_with("XEN_DRIVER_N ENI ENB VSS VSS "));
        assert!(line(&text, "XENB_DRIVER_P").contains(" w=2 l=0.15 "));
        assert!(line(&text, "XEN_DRIVER_N").contains(" w=0.5 l=0.15 "));
    }

    #[test]
    fn ring_file_holds_every_cell_once() {
        let text = vcro(&design());
        let starts: Vec<usize> = ["vcro_tune", "vcro_stage", "vcro_enable", "vcro"]
            .iter()
            .map(|cell| text.find(&format!(".subckt {cell} ")).unwrap())
            .collect();
        assert!(
            starts.windows(2).all(|pair| pair[0] < pair[1]),
            "{starts:?}"
        );
        assert_eq!(text.matches(".subckt").count(), 4);
        assert_eq!(text.matches(".ends").count(), 4);
        assert!(!text.contains(".include"));
    }

    #[test]
    fn ring_instances_follow_port_order() {
        let mut design = design();
        assert_eq!(
            line(&vcro(&design), "XSTAGE1"),
            "XSTAGE1 PH7 PH3 PH0 PH4 ENI ENB R TUNE VDD VSS vcro_stage"
        );

        design.ports.vcro_stage = [
            "VSS", "VDD", "TUNE", "R", "ENB", "EN", "OUTN", "OUTP", "INN", "INP",
        ]
        .map(String::from)
        .to_vec();
        design.ports.vcro_enable = ["VSS", "VDD", "ENB", "ENI", "EN"]
            .map(String::from)
            .to_vec();
        let text = vcro(&design);
        assert_eq!(
            line(&text, "XSTAGE3"),
            "XSTAGE3 VSS VDD TUNE R ENB ENI PH6 PH2 PH5 PH1 vcro_stage"
        );
        assert_eq!(
            line(&text, "XENABLE"),
            "XENABLE VSS VDD ENB ENI EN vcro_enable"
        );
    }

    #[test]
    fn ring_closes_with_crossed_inputs_for_any_stage_count() {
        let mut design = design();
        design.stages = 3;
        let text = vcro(&design);
        assert_eq!(
            line(&text, "XSTAGE1"),
            "XSTAGE1 PH5 PH2 PH0 PH3 ENI ENB R TUNE VDD VSS vcro_stage"
        );
        assert_eq!(
            line(&text, "XSTAGE3"),
            "XSTAGE3 PH1 PH4 PH2 PH5 ENI ENB R TUNE VDD VSS vcro_stage"
        );
        assert!(!text.contains("XSTAGE4"));
    }
}
