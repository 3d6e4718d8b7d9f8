use std::fs;
use std::io;
use std::path::Path;

use crate::design::{Design, DEVICES, DUMMY_GATES, DUMMY_PORTS, ENABLE_DEVICES, LATCH_DEVICES};

pub fn tcl(design: &Design) -> String {
    let mut text = format!("# written by alytune params from {}\n", design.path);

    for device in &design.devices {
        let name = &device.name;
        text += &format!("set {name}_w {}\n", decimal(device.w));
        text += &format!("set {name}_l {}\n", decimal(device.l));
        text += &format!("set {name}_nf {}\n", device.nf);
        text += &format!("set {name}_m {}\n", device.m);
    }

    text += &format!("set stages {}\n", design.stages);
    let stage: Vec<&str> = DEVICES
        .iter()
        .copied()
        .filter(|name| !ENABLE_DEVICES.contains(name))
        .collect();
    text += &format!("set stage_devices {{{}}}\n", stage.join(" "));
    text += &format!("set latch_devices {{{}}}\n", LATCH_DEVICES.join(" "));
    text += &format!(
        "set ports_vcro_stage {{{}}}\n",
        design.ports.vcro_stage.join(" ")
    );
    text += &format!(
        "set ports_vcro_tune {{{}}}\n",
        design.ports.vcro_tune.join(" ")
    );
    text += &format!(
        "set ports_vcro_enable {{{}}}\n",
        design.ports.vcro_enable.join(" ")
    );
    text += &format!("set ports_vcro {{{}}}\n", design.ports.vcro.join(" "));
    text += &format!("set ports_vcro_dummy {{{}}}\n", DUMMY_PORTS.join(" "));
    text += &format!("set dummy_gates {DUMMY_GATES}\n");
    text
}

pub fn write(design: &Design, file: &Path) -> io::Result<()> {
    if let Some(dir) = file.parent() {
        fs::create_dir_all(dir)?;
    }
    fs::write(file, tcl(design))
}

// Sizes keep a decimal point (4.0, not 4) because Tcl's expr divides integers
// as integers, and the layout scripts divide w by nf.
fn decimal(value: f64) -> String {
    let text = value.to_string();
    if text.contains('.') {
        text
    } else {
        format!("{text}.0")
    }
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

    #[test]
    fn first_line_names_generator_and_design() {
        let text = tcl(&design());
        assert_eq!(
            text.lines().next(),
            Some("# written by alytune params from cases/good.toml")
        );
    }

    #[test]
    fn every_device_has_four_sizes() {
        let text = tcl(&design());
        for device in crate::design::DEVICES {
            for field in ["w", "l", "nf", "m"] {
                let start = format!("set {device}_{field} ");
                assert_eq!(
                    text.lines().filter(|line| line.starts_with(&start)).count(),
                    1,
                    "{start}"
                );
            }
        }
        assert_eq!(text.lines().count(), 1 + 17 * 4 + 9);
    }

    #[test]
    fn sizes_keep_a_decimal_point() {
        let text = tcl(&design());
        assert!(text.contains("set input_p_w 4.0\n"));
        assert!(text.contains("set tune_p_w 1.5\n"));
        assert!(text.contains("set latch_inv_n_w 0.42\n"));
        assert!(text.contains("set enb_driver_p_w 2.0\n"));
        assert!(text.contains("set en_driver_n_w 0.5\n"));
        assert!(text.contains("set input_p_l 0.15\n"));
        assert!(text.contains("set input_p_nf 1\n"));
        assert!(text.contains("set input_p_m 1\n"));
    }

    #[test]
    fn decimal_forms() {
        assert_eq!(decimal(4.0), "4.0");
        assert_eq!(decimal(0.42), "0.42");
        assert_eq!(decimal(12.5), "12.5");
    }

    #[test]
    fn stages_and_ports_in_design_order() {
        let mut design = design();
        design.ports.vcro_tune = ["Y", "A", "VSS", "VDD", "TUNE"].map(String::from).to_vec();
        let text = tcl(&design);
        assert!(text.contains("set stages 4\n"));
        assert!(text.contains("set ports_vcro_stage {INP INN OUTP OUTN EN ENB R TUNE VDD VSS}\n"));
        assert!(text.contains("set ports_vcro_tune {Y A VSS VDD TUNE}\n"));
        assert!(text.contains("set ports_vcro_enable {EN ENI ENB VDD VSS}\n"));
        assert!(text.contains("set ports_vcro_dummy {VDD VSS}\n"));
        assert!(text.contains("set dummy_gates 2\n"));
        assert!(
            text.contains("set ports_vcro {TUNE EN R PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS}\n")
        );
    }
}
