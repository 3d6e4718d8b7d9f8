use std::fmt::Write as _;
use std::fs;
use std::io;
use std::path::{Path, PathBuf};

use crate::design::Design;

pub const TUNE_FILE: &str = "vcro_tune.spice";
pub const STAGE_FILE: &str = "vcro_stage.spice";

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
        inner: "AP",
        pull_down: "PDP",
        output: "OUTN",
        tune: "XTP",
    },
    Half {
        suffix: "N",
        input: "INN",
        pull_up: "PUN",
        inner: "AN",
        pull_down: "PDN",
        output: "OUTP",
        tune: "XTN",
    },
];

pub fn vcro_tune(design: &Design) -> String {
    let mut text = title("vcro_tune", design);
    text.push('\n');
    text.push_str(&tune_subckt(design));
    text
}

pub fn vcro_stage(design: &Design) -> String {
    let mut text = title("vcro_stage", design);
    text.push('\n');
    text.push_str(&tune_subckt(design));
    text.push('\n');
    text.push_str(&stage_subckt(design));
    text
}

pub fn write(design: &Design, dir: &Path) -> io::Result<Vec<PathBuf>> {
    fs::create_dir_all(dir)?;
    let mut written = Vec::new();
    for (name, text) in [
        (TUNE_FILE, vcro_tune(design)),
        (STAGE_FILE, vcro_stage(design)),
    ] {
        let path = dir.join(name);
        fs::write(&path, text)?;
        written.push(path);
    }
    Ok(written)
}

fn title(cell: &str, design: &Design) -> String {
    format!(
        "* {cell}, written by alytune netlist from {}\n",
        design.path
    )
}

// SUBCIRCUITS
fn tune_subckt(design: &Design) -> String {
    let mut text = format!(".subckt vcro_tune {}\n", design.ports.vcro_tune.join(" "));
    text += &device_line(design, "XTUNE_N", "tune_n", ["A", "TUNE", "Y", "VSS"]);
    text += &device_line(design, "XTUNE_P", "tune_p", ["A", "VSS", "Y", "VDD"]);
    text += ".ends vcro_tune\n";
    text
}

fn stage_subckt(design: &Design) -> String {
    let mut text = format!(".subckt vcro_stage {}\n", design.ports.vcro_stage.join(" "));

    for half in &HALVES {
        let name = |device: &str| format!("X{}_{}", device.to_uppercase(), half.suffix);
        writeln!(text, "* HALF {}", half.suffix).unwrap();
        text += &device_line(
            design,
            &name("input_p"),
            "input_p",
            [half.pull_up, half.input, "VDD", "VDD"],
        );
        text += &device_line(
            design,
            &name("enable_p"),
            "enable_p",
            [half.inner, "ENB", half.pull_up, "VDD"],
        );
        text += &device_line(
            design,
            &name("enable_n"),
            "enable_n",
            [half.inner, "EN", half.pull_down, "VSS"],
        );
        text += &device_line(
            design,
            &name("input_n"),
            "input_n",
            [half.pull_down, half.input, "VSS", "VSS"],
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
    );
    text += &device_line(
        design,
        &name("nand_reset_p"),
        "nand_reset_p",
        ["OUTN", "R", "VDD", "VDD"],
    );
    text += &device_line(
        design,
        &name("nand_data_n"),
        "nand_data_n",
        ["OUTN", "OUTP", "NAND_MID", "VSS"],
    );
    text += &device_line(
        design,
        &name("nand_reset_n"),
        "nand_reset_n",
        ["NAND_MID", "R", "VSS", "VSS"],
    );
    text += &device_line(
        design,
        &name("latch_inv_p"),
        "latch_inv_p",
        ["OUTP", "OUTN", "VDD", "VDD"],
    );
    text += &device_line(
        design,
        &name("latch_inv_n"),
        "latch_inv_n",
        ["OUTP", "OUTN", "VSS", "VSS"],
    );

    text += ".ends vcro_stage\n";
    text
}

// LINES
fn device_line(
    design: &Design,
    instance: &str,
    device: &str,
    [drain, gate, source, body]: [&str; 4],
) -> String {
    let device = design.device(device);
    format!(
        "{instance} {drain} {gate} {source} {body} {} w={} l={} nf={} m={}\n",
        device.kind.subckt(design.kit),
        device.w,
        device.l,
        device.nf,
        device.m
    )
}

fn tune_instance(design: &Design, instance: &str, a: &str, y: &str) -> String {
    let nets: Vec<&str> = design
        .ports
        .vcro_tune
        .iter()
        .map(|port| match port.as_str() {
            "A" => a,
            "Y" => y,
            other => other,
        })
        .collect();
    format!("{instance} {} vcro_tune\n", nets.join(" "))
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
            "XINPUT_N_P PDP INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1"
        );
        assert_eq!(
            line(&text, "XENABLE_P_N"),
            "XENABLE_P_N AN ENB PUN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1"
        );
        assert_eq!(
            line(&text, "XNAND_RESET_N"),
            "XNAND_RESET_N NAND_MID R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1"
        );
        assert_eq!(
            line(&text, "XTUNE_P"),
            "XTUNE_P A VSS Y VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 m=1"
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
            .contains("XTUNE_N A TUNE Y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 m=3\n"));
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
}
