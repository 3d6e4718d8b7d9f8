use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::{Error, Point};
use crate::design::{Design, Kind, TUNE_HIGH, TUNE_LOW, TUNE_MISMATCH};
use crate::netlist::{self, number};

pub const LENGTH: f64 = 0.15; // um, every fitted device
pub const FIT_WIDTH: f64 = 2.0; // um, conductance and capacitance decks
pub const MISMATCH_WIDTH: f64 = 1.0; // um
pub const MISMATCH_COUNT: usize = 200;
pub const BODY_BIAS: [f64; 5] = [0.0, 0.25, 0.5, 0.75, 1.0]; // V_SB
pub const GATE_STEP: f64 = 0.01; // V
pub const GATE_OVERDRIVE: f64 = 0.2; // sweep ends at VDD + 0.2 V
pub const JUNCTION_AREA: f64 = 1.0; // um2 added for cj_area
pub const JUNCTION_PERIMETER: f64 = 4.0; // um added for cj_perimeter
pub const LATCH_TUNE: f64 = TUNE_MISMATCH; // V
pub const LATCH_STEP: f64 = 0.01; // V
pub const INNER_TUNES: [f64; 2] = [1.0, 1.4]; // V, fit points inside the spec's range
pub const TUNES: [f64; 5] = [
    TUNE_LOW,
    INNER_TUNES[0],
    TUNE_MISMATCH,
    INNER_TUNES[1],
    TUNE_HIGH,
];
pub const RESET_END: f64 = 1e-9; // s
pub const RAMP: f64 = 50e-12; // s
pub const FIRST_SWAP: f64 = 3e-9; // s
pub const SECOND_SWAP: f64 = 6e-9; // s
pub const STOP: f64 = 9e-9; // s
pub const MAX_STEP: f64 = 2e-12; // s

pub const DECK: &str = "deck.sp";
pub const STAGE_FILE: &str = "vcro_stage.spice";
pub const CONDUCTANCE_FILE: &str = "conductance.dat";
pub const CAPACITANCE_FILE: &str = "capacitance.txt";
pub const MISMATCH_FILE: &str = "mismatch.txt";

/// Output file, forcing source, follower net and whether the sweep starts at VDD
pub const LATCH_SWEEPS: [(&str, &str, &str, bool); 4] = [
    ("latch_p_outn.dat", "vfn", "outp_a", true),
    ("latch_n_outn.dat", "vfn", "outp_a", false),
    ("latch_p_outp.dat", "vfp", "outn_b", true),
    ("latch_n_outp.dat", "vfp", "outn_b", false),
];

/// One deck and the extra files it includes, all written to its run folder
#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub files: Vec<(String, String)>,
}

pub fn delay_file(index: usize) -> String {
    format!("delay_{index}.dat")
}

// MODEL FILES
#[derive(Debug, Clone)]
pub struct Models {
    pub includes: Vec<PathBuf>,
}

impl Models {
    pub fn find(pdk_root: &Path, point: &Point) -> Result<Models, Error> {
        let combined = pdk_root.join("sky130A/libs.tech/combined");
        let continuous = combined.join("continuous");
        let corner = &point.process;
        let rescap = format!("res_{}__cap_{}", rescap(&point.res), rescap(&point.cap));
        let includes = vec![
            continuous.join(format!("parameters_fet_{corner}.spice")),
            continuous.join(format!("parameters_res_{}.spice", point.res)),
            continuous.join(format!("parameters_cap_{}.spice", point.cap)),
            continuous.join("models_global.spice"),
            continuous.join("models_fet.spice"),
            continuous.join("models_bjt.spice"),
            continuous.join("models_diodes.spice"),
            continuous.join("models_resistors.spice"),
            continuous.join("models_capacitors.spice"),
            combined.join(format!("corners/{corner}.spice")),
            combined.join(format!("corners/{corner}/specialized_cells.spice")),
            combined.join(format!("rescap/{rescap}.spice")),
            combined.join(format!("rescap/{rescap}__lin.spice")),
        ];
        if let Some(missing) = includes.iter().find(|path| !path.is_file()) {
            return Err(Error::new(missing, "missing kit file"));
        }
        Ok(Models { includes })
    }
}

fn rescap(setting: &str) -> &str {
    match setting {
        "nom" => "typical",
        other => other,
    }
}

/// Title line, models and point of a deck that `alytune PROGRAM` writes
pub fn header(
    title: &str,
    program: &str,
    models: &Models,
    point: &Point,
    mismatch: bool,
) -> String {
    let mut text = format!(
        "* {title} at {}, written by alytune {program}\n",
        point.name()
    );
    writeln!(text, ".param MC_MM_SWITCH={}", u8::from(mismatch)).unwrap();
    text += ".param MC_PR_SWITCH=0\n";
    text += ".param corner_factor=1\n";
    text += ".param process_mc_factor=1\n";
    text += ".param mismatch_factor=1\n";
    for include in &models.includes {
        writeln!(text, ".include {}", include.display()).unwrap();
    }
    text += ".option seed=1\n";
    writeln!(text, ".temp {}", number(point.temp)).unwrap();
    writeln!(text, ".param vdd={}", number(point.vdd)).unwrap();
    text
}

// Pfet decks mirror every voltage, so one deck shape serves both kinds.
fn polarity(kind: Kind) -> f64 {
    match kind {
        Kind::Nfet01v8 => 1.0,
        Kind::Pfet01v8 => -1.0,
    }
}

fn deck_name(kind: Kind, what: &str) -> String {
    format!("{}_{what}", kind.name().trim_end_matches("_01v8"))
}

/// Path of one inner BSIM4 output, such as @m.xg.msky130_fd_pr__nfet_01v8[cgg]
pub fn probe(instance: &str, subckt: &str, quantity: &str) -> String {
    format!("@m.{}.m{subckt}[{quantity}]", instance.to_lowercase())
}

fn control(body: &str) -> String {
    format!(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{body}.endc\n.end\n")
}

// DEVICE DECKS
pub fn conductance(design: &Design, models: &Models, point: &Point, kind: Kind) -> Deck {
    let name = deck_name(kind, "iv");
    let sign = polarity(kind);
    let subckt = kind.subckt(design.kit);
    let mut text = header(&name, "fit", models, point, false);
    text += "VG g 0 0\n";
    for (index, bias) in BODY_BIAS.iter().enumerate() {
        writeln!(
            text,
            "VD{index} d{index} 0 {}",
            number(sign * point.vdd / 2.0)
        )
        .unwrap();
        writeln!(text, "VB{index} b{index} 0 {}", number(-sign * bias)).unwrap();
        writeln!(
            text,
            "X{index} d{index} g 0 b{index} {subckt} w={} l={} nf=1 m=1",
            number(FIT_WIDTH),
            number(LENGTH)
        )
        .unwrap();
    }
    let currents: Vec<String> = (0..BODY_BIAS.len())
        .map(|index| format!("i(vd{index})"))
        .collect();
    text += &control(&format!(
        "dc VG 0 {} {}\nwrdata {CONDUCTANCE_FILE} {}\n",
        number(sign * (point.vdd + GATE_OVERDRIVE)),
        number(sign * GATE_STEP),
        currents.join(" ")
    ));
    Deck {
        name,
        text,
        files: Vec::new(),
    }
}

/// Instances of the capacitance deck and the output each one gives
pub const CAPACITANCE_PROBES: [(&str, &str); 8] = [
    ("xg", "cgg"),
    ("xg", "cgso"),
    ("xg", "cgdo"),
    ("xg", "cgbo"),
    ("xo", "cgdo"),
    ("xj", "capbd"),
    ("xja", "capbd"),
    ("xjp", "capbd"),
];

pub fn capacitance(design: &Design, models: &Models, point: &Point, kind: Kind) -> Deck {
    let name = deck_name(kind, "cap");
    let sign = polarity(kind);
    let subckt = kind.subckt(design.kit);
    let device = format!(
        "{subckt} w={} l={} nf=1 m=1",
        number(FIT_WIDTH),
        number(LENGTH)
    );
    let mut text = header(&name, "fit", models, point, false);
    writeln!(text, "VON on 0 {}", number(sign * point.vdd)).unwrap();
    writeln!(text, "VMID mid 0 {}", number(sign * point.vdd / 2.0)).unwrap();

    text += "* INVERSION AND OFF\n";
    writeln!(text, "XG 0 on 0 0 {device}").unwrap();
    writeln!(text, "XO on 0 0 0 {device}").unwrap();

    // The base junction keeps pd at W, because BSIM4 with permod = 1 counts
    // only pd - W as field edge and a smaller pd would be clamped.
    text += "* DRAIN JUNCTION\n";
    let base = FIT_WIDTH;
    writeln!(text, "XJ mid 0 0 0 {device} ad=0 pd={}", number(base)).unwrap();
    writeln!(
        text,
        "XJA mid 0 0 0 {device} ad={} pd={}",
        number(JUNCTION_AREA),
        number(base)
    )
    .unwrap();
    writeln!(
        text,
        "XJP mid 0 0 0 {device} ad=0 pd={}",
        number(base + JUNCTION_PERIMETER)
    )
    .unwrap();

    let probes: Vec<String> = CAPACITANCE_PROBES
        .iter()
        .map(|(instance, quantity)| probe(instance, subckt, quantity))
        .collect();
    text += &control(&format!(
        "op\nprint {} > {CAPACITANCE_FILE}\n",
        probes.join(" ")
    ));
    Deck {
        name,
        text,
        files: Vec::new(),
    }
}

pub fn mismatch(design: &Design, models: &Models, point: &Point, kind: Kind) -> Deck {
    let name = deck_name(kind, "mismatch");
    let sign = polarity(kind);
    let subckt = kind.subckt(design.kit);
    let mut text = header(&name, "fit", models, point, true);
    writeln!(text, "VG g 0 {}", number(sign * point.vdd)).unwrap();
    writeln!(text, "VD d 0 {}", number(sign * point.vdd / 2.0)).unwrap();
    let mut prints = String::from("op\n");
    for index in 1..=MISMATCH_COUNT {
        writeln!(
            text,
            "X{index} d g 0 0 {subckt} w={} l={} nf=1 m=1",
            number(MISMATCH_WIDTH),
            number(LENGTH)
        )
        .unwrap();
        let instance = format!("x{index}");
        writeln!(
            prints,
            "print {} {} >> {MISMATCH_FILE}",
            probe(&instance, subckt, "vth"),
            probe(&instance, subckt, "id")
        )
        .unwrap();
    }
    text += &control(&prints);
    Deck {
        name,
        text,
        files: Vec::new(),
    }
}

// CELL DECKS
fn stage_instance(design: &Design, instance: &str, nets: &[(&str, &str)]) -> String {
    let mapped: Vec<&str> = design
        .ports
        .vcro_stage
        .iter()
        .map(|port| {
            nets.iter()
                .find(|(name, _)| name == port)
                .map(|(_, net)| *net)
                .unwrap_or_else(|| panic!("no net for vcro_stage port {port}"))
        })
        .collect();
    format!("{instance} {} vcro_stage\n", mapped.join(" "))
}

fn stage_file(design: &Design) -> Vec<(String, String)> {
    vec![(STAGE_FILE.to_string(), netlist::vcro_stage(design))]
}

/// Nets of one cell of a test chain, with the shared controls and supplies
fn stage_nets<'a>(
    inp: &'a str,
    inn: &'a str,
    outp: &'a str,
    outn: &'a str,
) -> [(&'static str, &'a str); 10] {
    [
        ("INP", inp),
        ("INN", inn),
        ("OUTP", outp),
        ("OUTN", outn),
        ("EN", "en"),
        ("ENB", "enb"),
        ("R", "r"),
        ("TUNE", "tune"),
        ("VDD", "vdd"),
        ("VSS", "0"),
    ]
}

pub fn latch(design: &Design, models: &Models, point: &Point) -> Deck {
    let vdd = point.vdd;
    let mut text = header("latch", "fit", models, point, false);
    writeln!(text, ".include {STAGE_FILE}").unwrap();
    text += "VDD vdd 0 {vdd}\n";
    writeln!(text, "VTUNE tune 0 {}", number(LATCH_TUNE)).unwrap();
    text += "VR r 0 {vdd}\n";
    text += "VEN en 0 0\n";
    text += "VENB enb 0 {vdd}\n";
    text += "VIN in 0 0\n";
    for (instance, outp, outn) in [("XA", "outp_a", "outn_a"), ("XB", "outp_b", "outn_b")] {
        text += &stage_instance(design, instance, &stage_nets("in", "in", outp, outn));
    }
    text += "VFN outn_a 0 {vdd}\n";
    text += "VFP outp_b 0 {vdd}\n";

    let half = number(vdd / 2.0);
    let mut body = String::new();
    for (file, source, follower, from_vdd) in LATCH_SWEEPS {
        let (start, step) = if from_vdd {
            (number(vdd), number(-LATCH_STEP))
        } else {
            ("0".to_string(), number(LATCH_STEP))
        };
        writeln!(body, "dc {source} {start} {half} {step}").unwrap();
        writeln!(body, "wrdata {file} i({source}) v({follower})").unwrap();
    }
    text += &control(&body);
    Deck {
        name: "latch".to_string(),
        text,
        files: stage_file(design),
    }
}

fn pwl(points: &[(f64, &str)]) -> String {
    let pairs: Vec<String> = points
        .iter()
        .map(|(time, level)| format!("{} {level}", seconds(*time)))
        .collect();
    format!("PWL({})", pairs.join(" "))
}

fn seconds(time: f64) -> String {
    let picoseconds = (time * 1e12).round();
    if picoseconds == 0.0 {
        "0".to_string()
    } else {
        format!("{picoseconds}p")
    }
}

pub fn delay(design: &Design, models: &Models, point: &Point) -> Deck {
    let mut text = header("delay", "fit", models, point, false);
    writeln!(text, ".include {STAGE_FILE}").unwrap();
    writeln!(text, ".param tune={}", number(TUNES[0])).unwrap();
    text += "VDD vdd 0 {vdd}\n";
    text += "VTUNE tune 0 {tune}\n";

    let high = "{vdd}";
    let low = "0";
    let release = RESET_END + RAMP;
    writeln!(
        text,
        "VR r 0 {}",
        pwl(&[(0.0, low), (RESET_END, low), (release, high)])
    )
    .unwrap();
    writeln!(
        text,
        "VEN en 0 {}",
        pwl(&[(0.0, low), (RESET_END, low), (release, high)])
    )
    .unwrap();
    writeln!(
        text,
        "VENB enb 0 {}",
        pwl(&[(0.0, high), (RESET_END, high), (release, low)])
    )
    .unwrap();
    let swap = |from: &'static str, to: &'static str| {
        pwl(&[
            (0.0, from),
            (FIRST_SWAP, from),
            (FIRST_SWAP + RAMP, to),
            (SECOND_SWAP, to),
            (SECOND_SWAP + RAMP, from),
        ])
    };
    writeln!(text, "VINP inp0 0 {}", swap(low, high)).unwrap();
    writeln!(text, "VINN inn0 0 {}", swap(high, low)).unwrap();

    // The sources drive a spare stage first, so that S1 sees inputs shaped by two
    // real stages, as it would in the ring
    text += "* CHAIN, S1 MEASURED\n";
    let stages = [
        ("XSD", "inp0", "inn0", "outpd", "outnd"),
        ("XS0", "outpd", "outnd", "outp0", "outn0"),
        ("XS1", "outp0", "outn0", "outp1", "outn1"),
        ("XS2", "outp1", "outn1", "outp2", "outn2"),
    ];
    for (instance, inp, inn, outp, outn) in stages {
        text += &stage_instance(design, instance, &stage_nets(inp, inn, outp, outn));
    }
    // Load and allowance as in the benches
    let load = number(design.load.phase_ff + design.allowance.phase_ff);
    for net in ["outp0", "outn0", "outp1", "outn1", "outp2", "outn2"] {
        writeln!(text, "C{} {net} 0 {load}f", net.to_uppercase()).unwrap();
    }
    let inner = number(design.allowance.inverter_ff);
    for (instance, ..) in stages {
        for net in netlist::INVERTER_OUTPUTS {
            writeln!(text, "C{instance}_{net} {instance}.{net} 0 {inner}f").unwrap();
        }
    }

    let mut body = String::new();
    for (index, tune) in TUNES.iter().enumerate() {
        if index > 0 {
            writeln!(body, "alterparam tune={}", number(*tune)).unwrap();
            body += "reset\n";
        }
        writeln!(
            body,
            "tran {} {} 0 {}",
            seconds(MAX_STEP),
            seconds(STOP),
            seconds(MAX_STEP)
        )
        .unwrap();
        writeln!(
            body,
            "wrdata {} v(outp0) v(outn0) v(outp1) v(outn1)",
            delay_file(index)
        )
        .unwrap();
    }
    text += &control(&body);
    Deck {
        name: "delay".to_string(),
        text,
        files: stage_file(design),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seconds_in_picoseconds() {
        assert_eq!(seconds(3.05e-9), "3050p");
        assert_eq!(seconds(0.0), "0");
    }

    #[test]
    fn probe_names_inner_instance() {
        assert_eq!(
            probe("XG", "sky130_fd_pr__nfet_01v8", "cgg"),
            "@m.xg.msky130_fd_pr__nfet_01v8[cgg]"
        );
    }
}
