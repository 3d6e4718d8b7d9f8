use std::fs;
use std::path::Path;

use alytune::design::Design;
use alytune::params;

#[test]
fn design_sizes_reach_the_tcl() {
    let design = Design::load(Path::new("designs/vcro.toml")).unwrap();
    let text = params::tcl(&design);
    let lines: Vec<&str> = text.lines().collect();

    assert_eq!(
        lines[0],
        "# written by alytune params from designs/vcro.toml"
    );
    for expected in [
        "set input_p_w 3.5",
        "set input_p_l 0.15",
        "set input_p_nf 1",
        "set input_p_m 1",
        "set enable_p_w 21.0",
        "set enable_p_nf 6",
        "set tune_p_w 1.2",
        "set tune_floor_n_l 1.2",
        "set latch_inv_n_w 0.42",
        "set latch_inv_n_l 0.3",
        "set stages 4",
        "set ports_vcro_stage {INP INN OUTP OUTN EN ENB R TUNE VDD VSS}",
        "set ports_vcro_tune {A Y TUNE VDD VSS}",
        "set ports_vcro_enable {EN ENI ENB VDD VSS}",
        "set ports_vcro {TUNE EN R PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS}",
        "set enb_driver_p_w 6.0",
        "set enb_driver_n_w 3.0",
        "set en_driver_p_w 3.0",
        "set en_driver_n_w 1.5",
        "set en_driver_n_l 0.15",
        "set stage_devices {input_p enable_p input_n enable_n tune_n tune_p tune_floor_n \
         nand_data_p nand_reset_p nand_data_n nand_reset_n latch_inv_p latch_inv_n}",
        "set latch_devices {nand_data_p nand_reset_p nand_data_n nand_reset_n latch_inv_p latch_inv_n}",
    ] {
        assert!(lines.contains(&expected), "missing line: {expected}");
    }
}

#[test]
fn write_creates_parent_folders() {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("params_write");
    let _ = fs::remove_dir_all(&dir);
    let design = Design::load(Path::new("tests/cases/design/good.toml")).unwrap();
    let file = dir.join("layout/params.tcl");
    params::write(&design, &file).unwrap();
    assert_eq!(fs::read_to_string(file).unwrap(), params::tcl(&design));
}
