use std::fmt;
use std::fs;
use std::path::Path;

use toml::{Table, Value};

// KITS
#[derive(Debug)]
pub struct Kit {
    pub name: &'static str,
    pub min_w: f64, // um, per finger
    pub min_l: f64, // um
    pub nfet: &'static str,
    pub pfet: &'static str,
}

pub const SKY130: Kit = Kit {
    name: "sky130",
    min_w: 0.42,
    min_l: 0.15,
    nfet: "sky130_fd_pr__nfet_01v8",
    pfet: "sky130_fd_pr__pfet_01v8",
};

pub const KITS: [&Kit; 1] = [&SKY130];

pub fn find_kit(name: &str) -> Option<&'static Kit> {
    KITS.iter().copied().find(|kit| kit.name == name)
}

// DESIGN RULES
// Drawn limits of the leaves
pub const DRAWN_M: u32 = 1; // every device, the cells draw one copy of each
pub const DRAWN_NF: u32 = 1; // every device but the FINGERED_DEVICES
pub const FINGERED_DEVICES: [&str; 2] = ["enable_p", "enable_n"]; // the stage's only fingers
pub const DRAWN_MAX_FINGERS: u32 = 16; // nf of each FINGERED_DEVICES entry
pub const DRAWN_MAX_FINGER_W: f64 = 6.0; // um, w / nf
pub const DRAWN_MAX_L: f64 = 2.0; // um
pub const DRAWN_GRID: f64 = 0.01; // um, w / nf and l, so that half of each is on the 5 nm grid
const GRID_SLACK: f64 = 1e-6; // in DRAWN_GRID steps

pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

pub const STAGE_PORTS: [&str; 10] = [
    "INP", "INN", "OUTP", "OUTN", "EN", "ENB", "R", "TUNE", "VDD", "VSS",
];

pub const TUNE_PORTS: [&str; 5] = ["A", "Y", "TUNE", "VDD", "VSS"];

pub const ENABLE_PORTS: [&str; 5] = ["EN", "ENI", "ENB", "VDD", "VSS"];

// End dummy ports and gates per row
pub const DUMMY_PORTS: [&str; 2] = ["VDD", "VSS"];
pub const DUMMY_GATES: u32 = 2;

// The ring also has one port per phase, PH0 to PH(2M - 1).
pub const RING_PORTS: [&str; 5] = ["TUNE", "EN", "R", "VDD", "VSS"];

pub const DEVICES: [&str; 17] = [
    "input_p",
    "enable_p",
    "input_n",
    "enable_n",
    "tune_n",
    "tune_p",
    "tune_floor_n",
    "nand_data_p",
    "nand_reset_p",
    "nand_data_n",
    "nand_reset_n",
    "latch_inv_p",
    "latch_inv_n",
    "enb_driver_p",
    "enb_driver_n",
    "en_driver_p",
    "en_driver_n",
];

pub const ENABLE_DEVICES: [&str; 4] =
    ["enb_driver_p", "enb_driver_n", "en_driver_p", "en_driver_n"];

// Devices of the stage's nfet and pfet rows, whose widest finger sets each
// row's height (the floor nfet lies between the rows)
pub const STAGE_ROW_N: [&str; 6] = [
    "enable_n",
    "input_n",
    "tune_n",
    "nand_data_n",
    "nand_reset_n",
    "latch_inv_n",
];
pub const STAGE_ROW_P: [&str; 6] = [
    "enable_p",
    "input_p",
    "tune_p",
    "nand_data_p",
    "nand_reset_p",
    "latch_inv_p",
];

/// Fingers and finger width of an enable-cell device of width w in a row of
/// the given height, as layout/vcro_enable.tcl draws it
pub fn enable_split(w: f64, height: f64, min_w: f64) -> Option<(u32, f64)> {
    let mut fingers = 1;
    while w / f64::from(fingers) >= min_w - WIDTH_SLACK {
        let finger = w / f64::from(fingers);
        let steps = finger * 200.0;
        if finger <= height + WIDTH_SLACK && (steps - steps.round()).abs() < 1e-6 {
            return Some((fingers, steps.round() / 200.0));
        }
        fingers += 1;
    }
    None
}

// One of each per stage, where the other stage devices come once in each half
pub const LATCH_DEVICES: &[&str] = DEVICES.split_at(7).1.split_at(6).0;

// TUNE range of the specification
pub const TUNE_LOW: f64 = 0.8; // V
pub const TUNE_HIGH: f64 = 1.7; // V
pub const TUNE_MISMATCH: f64 = 1.2; // V, of the mismatch row

// A least-squares line through two points has no deviation to measure.
pub const MIN_TUNE_POINTS: usize = 3;

pub const MIN_STAGES: i64 = 2;

const TOP_KEYS: [&str; 8] = [
    "kit",
    "stages",
    "load",
    "allowance",
    "sweep",
    "corners",
    "ports",
    "device",
];
const LOAD_KEYS: [&str; 2] = ["phase_ff", "ph0_ff"];
const ALLOWANCE_KEYS: [&str; 2] = ["phase_ff", "inverter_ff"];
const SWEEP_KEYS: [&str; 3] = ["tune_step", "slowest_0v8_mhz", "slowest_1v7_mhz"];
const PORT_KEYS: [&str; 4] = ["vcro_stage", "vcro_tune", "vcro_enable", "vcro"];
const DEVICE_KEYS: [&str; 5] = ["kind", "w", "l", "nf", "m"];

// A sliver that keeps w = 3 * 0.42 from failing the finger checks through rounding.
const WIDTH_SLACK: f64 = 1e-9;

pub fn phase(index: u32) -> String {
    format!("PH{index}")
}

/// Every port of a ring of this many stages, in no particular order
pub fn ring_ports(stages: u32) -> Vec<String> {
    let mut ports: Vec<String> = RING_PORTS.iter().map(|port| port.to_string()).collect();
    ports.extend((0..2 * stages).map(phase));
    ports
}

// ERRORS
#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub path: String,
    pub key: String,
    pub message: String,
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.key.is_empty() {
            write!(f, "{}: {}", self.path, self.message)
        } else {
            write!(f, "{}: {}: {}", self.path, self.key, self.message)
        }
    }
}

impl std::error::Error for Error {}

// DESIGN
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Nfet01v8,
    Pfet01v8,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Nfet01v8 => "nfet_01v8",
            Kind::Pfet01v8 => "pfet_01v8",
        }
    }

    pub fn from_name(name: &str) -> Option<Kind> {
        match name {
            "nfet_01v8" => Some(Kind::Nfet01v8),
            "pfet_01v8" => Some(Kind::Pfet01v8),
            _ => None,
        }
    }

    pub fn subckt(self, kit: &Kit) -> &'static str {
        match self {
            Kind::Nfet01v8 => kit.nfet,
            Kind::Pfet01v8 => kit.pfet,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub w: f64, // um, total over all fingers
    pub l: f64, // um
    pub nf: u32,
    pub m: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Ports {
    pub vcro_stage: Vec<String>,
    pub vcro_tune: Vec<String>,
    pub vcro_enable: Vec<String>,
    pub vcro: Vec<String>,
}

/// Capacitance that every bench hangs on the ring's phases from outside it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Load {
    pub phase_ff: f64, // every phase
    pub ph0_ff: f64,   // PH0, in place of phase_ff
}

/// Wiring per node that the benches carry until the ring is laid out
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Allowance {
    pub phase_ff: f64,
    pub inverter_ff: f64, // each inverter output inside a stage
}

/// TUNE points of the tune bench and the model, and the slowest ring that the bench
/// windows allow for, on a line between its values at the two ends of TUNE
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sweep {
    pub tune_step: f64,       // V
    pub slowest_0v8_mhz: f64, // at TUNE_LOW
    pub slowest_1v7_mhz: f64, // at TUNE_HIGH
}

impl Sweep {
    /// From TUNE_LOW to TUNE_HIGH, both ends included
    pub fn tune_points(&self) -> Vec<f64> {
        let steps = ((TUNE_HIGH - TUNE_LOW) / self.tune_step).round() as usize;
        (0..=steps)
            .map(|index| {
                let tune = TUNE_LOW + index as f64 * self.tune_step;
                (tune * 1e9).round() / 1e9
            })
            .collect()
    }

    /// Hz at one TUNE value, for the tests. The benches read the same line as
    /// slowest(tune) from the bench include, and tests/benches.rs holds the two equal.
    pub fn slowest(&self, tune: f64) -> f64 {
        let slope = (self.slowest_1v7_mhz - self.slowest_0v8_mhz) / (TUNE_HIGH - TUNE_LOW);
        1e6 * (self.slowest_0v8_mhz + slope * (tune - TUNE_LOW))
    }
}

#[derive(Debug)]
pub struct Design {
    pub path: String,
    pub kit: &'static Kit,
    pub stages: u32,
    pub load: Load,
    pub allowance: Allowance,
    pub sweep: Sweep,
    pub corners: Vec<String>,
    pub ports: Ports,
    pub devices: Vec<Device>, // in DEVICES order
}

impl Design {
    pub fn load(path: &Path) -> Result<Design, Error> {
        let shown = path.display().to_string();
        let text = fs::read_to_string(path).map_err(|error| Error {
            path: shown.clone(),
            key: String::new(),
            message: format!("cannot read the design: {error}"),
        })?;
        Design::parse(&text, &shown)
    }

    pub fn parse(text: &str, path: &str) -> Result<Design, Error> {
        let table: Table = text.parse().map_err(|error: toml::de::Error| {
            let place = match error.span() {
                Some(span) => {
                    let (line, column) = line_and_column(text, span.start);
                    format!("line {line}, column {column}: ")
                }
                None => String::new(),
            };
            Error {
                path: path.to_string(),
                key: String::new(),
                message: format!("not valid TOML: {place}{}", error.message().trim_end()),
            }
        })?;
        Design::from_table(&table, path)
    }

    pub fn from_table(table: &Table, path: &str) -> Result<Design, Error> {
        Checker { path }.design(table)
    }

    /// Markdown table of every device, with its count in one delay cell and in the whole ring
    pub fn table(&self) -> String {
        let mut text = format!(
            "{}: {} stages, {} fF load on each phase and {} fF on PH0, wiring allowance {} fF per phase and {} fF per inverter output\n\n",
            self.path,
            self.stages,
            self.load.phase_ff,
            self.load.ph0_ff,
            self.allowance.phase_ff,
            self.allowance.inverter_ff
        );
        text.push_str("| Device | Kind | W (um) | L (um) | nf | m | Per cell | Per ring |\n");
        text.push_str("| --- | --- | --- | --- | --- | --- | --- | --- |\n");
        for device in &self.devices {
            let (per_cell, per_ring) = match per_stage(&device.name) {
                Some(count) => (count.to_string(), count * self.stages),
                None => ("-".to_string(), 1),
            };
            text.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {} | {} |\n",
                device.name,
                device.kind.name(),
                device.w,
                device.l,
                device.nf,
                device.m,
                per_cell,
                per_ring
            ));
        }
        text.push_str(
            "\nPer cell counts one vcro_stage. The enable buffer is placed once per ring.\n",
        );
        text
    }

    pub fn device(&self, name: &str) -> &Device {
        self.devices
            .iter()
            .find(|device| device.name == name)
            .unwrap_or_else(|| panic!("device {name} is not part of the design"))
    }
}

// Devices per stage
fn per_stage(name: &str) -> Option<u32> {
    if ENABLE_DEVICES.contains(&name) {
        None
    } else if LATCH_DEVICES.contains(&name) {
        Some(1)
    } else {
        Some(2)
    }
}

fn line_and_column(text: &str, offset: usize) -> (usize, usize) {
    let before = text.get(..offset).unwrap_or(text);
    let line = before.matches('\n').count() + 1;
    let column = before.chars().rev().take_while(|&c| c != '\n').count() + 1;
    (line, column)
}

// CHECKS
struct Checker<'a> {
    path: &'a str,
}

impl Checker<'_> {
    fn error(&self, key: &str, message: String) -> Error {
        Error {
            path: self.path.to_string(),
            key: key.to_string(),
            message,
        }
    }

    fn design(&self, table: &Table) -> Result<Design, Error> {
        self.known_keys(table, "", &TOP_KEYS)?;

        let kit_name = self.string(self.required(table, "", "kit")?, "kit")?;
        let kit = find_kit(kit_name).ok_or_else(|| {
            let known: Vec<&str> = KITS.iter().map(|kit| kit.name).collect();
            self.error(
                "kit",
                format!(
                    "unknown kit {kit_name}, known kits are {}",
                    known.join(", ")
                ),
            )
        })?;

        let stages = self.integer(self.required(table, "", "stages")?, "stages")?;
        if stages < MIN_STAGES {
            return Err(self.error(
                "stages",
                format!("{stages} is under the minimum of {MIN_STAGES}"),
            ));
        }
        let stages = u32::try_from(stages)
            .map_err(|_| self.error("stages", format!("{stages} is too large")))?;

        let load = self.capacitances(table, "load", &LOAD_KEYS)?;
        let load = Load {
            phase_ff: load[0],
            ph0_ff: load[1],
        };
        let allowance = self.capacitances(table, "allowance", &ALLOWANCE_KEYS)?;
        let allowance = Allowance {
            phase_ff: allowance[0],
            inverter_ff: allowance[1],
        };

        let sweep = self.sweep(self.required(table, "", "sweep")?)?;
        let corners = self.corners(self.required(table, "", "corners")?)?;
        let ports = self.ports(self.required(table, "", "ports")?, stages)?;
        let devices = self.devices(self.required(table, "", "device")?, kit)?;
        self.enable_fingers(&devices, kit)?;

        Ok(Design {
            path: self.path.to_string(),
            kit,
            stages,
            load,
            allowance,
            sweep,
            corners,
            ports,
            devices,
        })
    }

    // The step must cut the TUNE range into whole steps, and give at least
    // MIN_TUNE_POINTS points.
    fn sweep(&self, value: &Value) -> Result<Sweep, Error> {
        let section = self.table(value, "sweep")?;
        self.known_keys(section, "sweep", &SWEEP_KEYS)?;
        let positive = |key: &str| -> Result<f64, Error> {
            let full = format!("sweep.{key}");
            let value = self.number(self.required(section, "sweep", key)?, &full)?;
            if value <= 0.0 {
                return Err(self.error(&full, format!("{value} is not above zero")));
            }
            Ok(value)
        };
        let tune_step = positive("tune_step")?;
        let steps = (TUNE_HIGH - TUNE_LOW) / tune_step;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err(self.error(
                "sweep.tune_step",
                format!(
                    "{tune_step} V does not divide {TUNE_LOW} to {TUNE_HIGH} V into whole steps"
                ),
            ));
        }
        if (steps.round() as usize) + 1 < MIN_TUNE_POINTS {
            return Err(self.error(
                "sweep.tune_step",
                format!(
                    "{tune_step} V gives {} TUNE points, under the minimum of {MIN_TUNE_POINTS}",
                    steps.round() as usize + 1
                ),
            ));
        }
        Ok(Sweep {
            tune_step,
            slowest_0v8_mhz: positive("slowest_0v8_mhz")?,
            slowest_1v7_mhz: positive("slowest_1v7_mhz")?,
        })
    }

    /// A table of capacitances in fF, every key present and none negative
    fn capacitances(&self, table: &Table, name: &str, keys: &[&str]) -> Result<Vec<f64>, Error> {
        let section = self.table(self.required(table, "", name)?, name)?;
        self.known_keys(section, name, keys)?;
        keys.iter()
            .map(|key| {
                let full = format!("{name}.{key}");
                let value = self.number(self.required(section, name, key)?, &full)?;
                if value < 0.0 {
                    return Err(self.error(&full, format!("{value} fF is negative")));
                }
                Ok(value)
            })
            .collect()
    }

    fn corners(&self, value: &Value) -> Result<Vec<String>, Error> {
        let names = self.string_list(value, "corners")?;
        if names.is_empty() {
            return Err(self.error("corners", "the list is empty".to_string()));
        }
        for (index, name) in names.iter().enumerate() {
            if !CORNERS.contains(&name.as_str()) {
                return Err(self.error(
                    "corners",
                    format!(
                        "unknown corner {name}, expected one of {}",
                        CORNERS.join(" ")
                    ),
                ));
            }
            if names[..index].contains(name) {
                return Err(self.error("corners", format!("corner {name} is listed twice")));
            }
        }
        Ok(names)
    }

    fn ports(&self, value: &Value, stages: u32) -> Result<Ports, Error> {
        let table = self.table(value, "ports")?;
        self.known_keys(table, "ports", &PORT_KEYS)?;
        let list = |name: &str, expected: &[String], hint: &str| {
            let value = self.required(table, "ports", name)?;
            self.port_list(value, &format!("ports.{name}"), expected, hint)
        };
        let owned =
            |names: &[&str]| -> Vec<String> { names.iter().map(|name| name.to_string()).collect() };
        let phases = format!(
            " ({stages} stages have phases {} to {})",
            phase(0),
            phase(2 * stages - 1)
        );

        let vcro_stage = list("vcro_stage", &owned(&STAGE_PORTS), "")?;
        let vcro_tune = list("vcro_tune", &owned(&TUNE_PORTS), "")?;
        let vcro_enable = list("vcro_enable", &owned(&ENABLE_PORTS), "")?;
        let vcro = list("vcro", &ring_ports(stages), &phases)?;
        Ok(Ports {
            vcro_stage,
            vcro_tune,
            vcro_enable,
            vcro,
        })
    }

    fn port_list(
        &self,
        value: &Value,
        key: &str,
        expected: &[String],
        hint: &str,
    ) -> Result<Vec<String>, Error> {
        let names = self.string_list(value, key)?;
        for (index, name) in names.iter().enumerate() {
            if !expected.contains(name) {
                return Err(self.error(key, format!("unknown port {name}{hint}")));
            }
            if names[..index].contains(name) {
                return Err(self.error(key, format!("port {name} is listed twice")));
            }
        }
        if let Some(missing) = expected.iter().find(|port| !names.contains(port)) {
            return Err(self.error(key, format!("missing port {missing}{hint}")));
        }
        Ok(names)
    }

    // The enable cell shares the stage's rows, so each of its devices is drawn
    // as the fewest equal fingers that fit the row of its kind and fall on the
    // 5 nm grid. A width with no such split cannot be drawn.
    fn enable_fingers(&self, devices: &[Device], kit: &Kit) -> Result<(), Error> {
        let width = |name: &str| {
            let device = devices.iter().find(|device| device.name == name).unwrap();
            device.w / f64::from(device.nf)
        };
        for (kind, row) in [("n", &STAGE_ROW_N), ("p", &STAGE_ROW_P)] {
            let height = row.iter().map(|name| width(name)).fold(0.0, f64::max);
            for name in ENABLE_DEVICES.iter().filter(|name| name.ends_with(kind)) {
                let w = width(name);
                if enable_split(w, height, kit.min_w).is_none() {
                    return Err(self.error(
                        &format!("device.{name}.w"),
                        format!(
                            "{w} um has no split into equal fingers of {} um or more on the 5 nm grid \
                             that fit the stage's {height} um {kind}fet row",
                            kit.min_w
                        ),
                    ));
                }
            }
        }
        Ok(())
    }

    fn devices(&self, value: &Value, kit: &Kit) -> Result<Vec<Device>, Error> {
        let table = self.table(value, "device")?;
        if let Some(unknown) = table.keys().find(|name| !DEVICES.contains(&name.as_str())) {
            return Err(self.error(&format!("device.{unknown}"), "unknown device".to_string()));
        }
        DEVICES
            .iter()
            .map(|name| {
                let value = table.get(*name).ok_or_else(|| {
                    self.error(&format!("device.{name}"), "missing device".to_string())
                })?;
                self.device(name, value, kit)
            })
            .collect()
    }

    fn device(&self, name: &str, value: &Value, kit: &Kit) -> Result<Device, Error> {
        let prefix = format!("device.{name}");
        let key = |field: &str| format!("{prefix}.{field}");
        let table = self.table(value, &prefix)?;
        self.known_keys(table, &prefix, &DEVICE_KEYS)?;

        let kind_name = self.string(self.required(table, &prefix, "kind")?, &key("kind"))?;
        let kind = Kind::from_name(kind_name).ok_or_else(|| {
            self.error(
                &key("kind"),
                format!("unknown kind {kind_name}, expected nfet_01v8 or pfet_01v8"),
            )
        })?;
        let (suffix, wanted) = if name.ends_with("_p") {
            ("_p", Kind::Pfet01v8)
        } else {
            ("_n", Kind::Nfet01v8)
        };
        if kind != wanted {
            return Err(self.error(
                &key("kind"),
                format!(
                    "{kind_name} does not fit a name ending in {suffix}, which needs {}",
                    wanted.name()
                ),
            ));
        }

        let w = self.number(self.required(table, &prefix, "w")?, &key("w"))?;
        if w < kit.min_w {
            return Err(self.error(
                &key("w"),
                format!("{w} um is under the kit's minimum of {} um", kit.min_w),
            ));
        }

        let l = self.number(self.required(table, &prefix, "l")?, &key("l"))?;
        if l < kit.min_l {
            return Err(self.error(
                &key("l"),
                format!("{l} um is under the kit's minimum of {} um", kit.min_l),
            ));
        }

        let nf = self.count(table.get("nf"), &key("nf"))?;
        let m = self.count(table.get("m"), &key("m"))?;

        let finger = w / f64::from(nf);
        if finger < kit.min_w - WIDTH_SLACK {
            return Err(self.error(
                &key("w"),
                format!(
                    "{w} um over {nf} fingers is {finger} um a finger, under the kit's minimum of {} um",
                    kit.min_w
                ),
            ));
        }

        self.drawable(name, w, l, nf, m)?;

        Ok(Device {
            name: name.to_string(),
            kind,
            w,
            l,
            nf,
            m,
        })
    }

    // Drawn limits
    fn drawable(&self, name: &str, w: f64, l: f64, nf: u32, m: u32) -> Result<(), Error> {
        let key = |field: &str| format!("device.{name}.{field}");
        if m != DRAWN_M {
            return Err(self.error(
                &key("m"),
                format!("m = {m} cannot be drawn, the layout draws m = {DRAWN_M}"),
            ));
        }
        if FINGERED_DEVICES.contains(&name) {
            if nf > DRAWN_MAX_FINGERS {
                return Err(self.error(
                    &key("nf"),
                    format!(
                        "nf = {nf} cannot be drawn, the layout draws at most {DRAWN_MAX_FINGERS} fingers"
                    ),
                ));
            }
        } else if nf != DRAWN_NF {
            return Err(self.error(
                &key("nf"),
                format!(
                    "nf = {nf} cannot be drawn, the layout draws nf = {DRAWN_NF} for every device but {}",
                    FINGERED_DEVICES.join(" and ")
                ),
            ));
        }

        let finger = w / f64::from(nf);
        let width = if nf == 1 {
            format!("{w} um")
        } else {
            format!("{w} um over {nf} fingers is {finger} um a finger, which")
        };
        if finger > DRAWN_MAX_FINGER_W + WIDTH_SLACK {
            return Err(self.error(
                &key("w"),
                format!("{width} is over the layout's maximum of {DRAWN_MAX_FINGER_W} um a finger"),
            ));
        }
        if !on_grid(finger) {
            return Err(self.error(
                &key("w"),
                format!("{width} is not on the layout's {DRAWN_GRID} um grid"),
            ));
        }

        if l > DRAWN_MAX_L {
            return Err(self.error(
                &key("l"),
                format!("{l} um is over the layout's maximum of {DRAWN_MAX_L} um"),
            ));
        }
        if !on_grid(l) {
            return Err(self.error(
                &key("l"),
                format!("{l} um is not on the layout's {DRAWN_GRID} um grid"),
            ));
        }
        Ok(())
    }

    // nf and m default to 1
    fn count(&self, value: Option<&Value>, key: &str) -> Result<u32, Error> {
        let Some(value) = value else {
            return Ok(1);
        };
        let count = self.integer(value, key)?;
        if count < 1 {
            return Err(self.error(key, format!("{count} is under the minimum of 1")));
        }
        u32::try_from(count).map_err(|_| self.error(key, format!("{count} is too large")))
    }

    // VALUE ACCESS
    fn known_keys(&self, table: &Table, prefix: &str, known: &[&str]) -> Result<(), Error> {
        match table.keys().find(|key| !known.contains(&key.as_str())) {
            Some(unknown) => Err(self.error(&join(prefix, unknown), "unknown key".to_string())),
            None => Ok(()),
        }
    }

    fn required<'t>(&self, table: &'t Table, prefix: &str, key: &str) -> Result<&'t Value, Error> {
        table
            .get(key)
            .ok_or_else(|| self.error(&join(prefix, key), "missing key".to_string()))
    }

    fn table<'v>(&self, value: &'v Value, key: &str) -> Result<&'v Table, Error> {
        value
            .as_table()
            .ok_or_else(|| self.wrong_type(value, key, "a table"))
    }

    fn string<'v>(&self, value: &'v Value, key: &str) -> Result<&'v str, Error> {
        value
            .as_str()
            .ok_or_else(|| self.wrong_type(value, key, "a string"))
    }

    fn integer(&self, value: &Value, key: &str) -> Result<i64, Error> {
        value
            .as_integer()
            .ok_or_else(|| self.wrong_type(value, key, "an integer"))
    }

    // Integers read as numbers
    fn number(&self, value: &Value, key: &str) -> Result<f64, Error> {
        let number = match value {
            Value::Float(number) => *number,
            Value::Integer(number) => *number as f64,
            _ => return Err(self.wrong_type(value, key, "a number")),
        };
        if !number.is_finite() {
            return Err(self.error(key, format!("{number} is not a finite number")));
        }
        Ok(number)
    }

    fn string_list(&self, value: &Value, key: &str) -> Result<Vec<String>, Error> {
        let items = value
            .as_array()
            .ok_or_else(|| self.wrong_type(value, key, "a list of strings"))?;
        items
            .iter()
            .map(|item| {
                item.as_str()
                    .map(str::to_string)
                    .ok_or_else(|| self.wrong_type(item, key, "a list of strings"))
            })
            .collect()
    }

    fn wrong_type(&self, value: &Value, key: &str, expected: &str) -> Error {
        self.error(
            key,
            format!("expected {expected}, found {}", value.type_str()),
        )
    }
}

fn on_grid(size: f64) -> bool {
    let steps = size / DRAWN_GRID;
    (steps - steps.round()).abs() <= GRID_SLACK
}

fn join(prefix: &str, key: &str) -> String {
    if prefix.is_empty() {
        key.to_string()
    } else {
        format!("{prefix}.{key}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = include_str!("../tests/cases/design/good.toml");
    const PATH: &str = "cases/vcro.toml";

    fn good() -> Table {
        GOOD.parse().unwrap()
    }

    fn check(table: &Table) -> Result<Design, Error> {
        Design::from_table(table, PATH)
    }

    fn fails(table: &Table, key: &str, words: &str) {
        let error = match check(table) {
            Ok(_) => panic!("expected an error at {key}"),
            Err(error) => error,
        };
        assert_eq!(error.path, PATH);
        assert_eq!(error.key, key, "{error}");
        assert!(error.message.contains(words), "{error}");
        let shown = error.to_string();
        assert!(shown.starts_with(&format!("{PATH}: {key}: ")), "{shown}");
    }

    fn device_mut<'t>(table: &'t mut Table, name: &str) -> &'t mut Table {
        table["device"][name].as_table_mut().unwrap()
    }

    fn set_device(table: &mut Table, name: &str, key: &str, value: Value) {
        device_mut(table, name).insert(key.to_string(), value);
    }

    fn ports_mut<'t>(table: &'t mut Table, list: &str) -> &'t mut Vec<Value> {
        table["ports"][list].as_array_mut().unwrap()
    }

    // Stage count with a matching ring port list
    fn set_stages(table: &mut Table, stages: u32) {
        table.insert("stages".to_string(), Value::from(stages));
        let mut ports = vec![Value::from("TUNE"), Value::from("EN"), Value::from("R")];
        ports.extend((0..2 * stages).map(|index| Value::from(phase(index))));
        ports.extend([Value::from("VDD"), Value::from("VSS")]);
        table["ports"]
            .as_table_mut()
            .unwrap()
            .insert("vcro".to_string(), Value::Array(ports));
    }

    fn strings(names: &[&str]) -> Value {
        Value::Array(names.iter().map(|name| Value::from(*name)).collect())
    }

    // GOOD DESIGN
    fn table_rows(table: &str) -> Vec<Vec<&str>> {
        table
            .lines()
            .filter(|line| {
                line.starts_with("| ") && !line.starts_with("| Device") && !line.contains("---")
            })
            .map(|line| {
                line.trim_start_matches("| ")
                    .trim_end_matches(" |")
                    .split(" | ")
                    .collect()
            })
            .collect()
    }

    #[test]
    fn table_lists_each_device_once() {
        let design = Design::from_table(&good(), "d.toml").unwrap();
        let table = design.table();
        for name in DEVICES {
            assert_eq!(table.matches(&format!("| {name} |")).count(), 1, "{name}");
        }
        assert!(
            table.contains("| input_p | pfet_01v8 | 4 | 0.15 | 1 | 1 | 2 | 8 |"),
            "{table}"
        );
        assert!(
            table.contains("| latch_inv_n | nfet_01v8 | 0.42 | 0.15 | 1 | 1 | 1 | 4 |"),
            "{table}"
        );
        assert!(
            table.contains("| enb_driver_p | pfet_01v8 | 2 | 0.15 | 1 | 1 | - | 1 |"),
            "{table}"
        );
        assert!(table.contains("once per ring"), "{table}");

        let rows = table_rows(&table);
        assert_eq!(rows.len(), DEVICES.len());
        let per_cell: u32 = rows
            .iter()
            .filter_map(|row| row[6].parse::<u32>().ok())
            .sum();
        let per_ring: u32 = rows.iter().map(|row| row[7].parse::<u32>().unwrap()).sum();
        assert_eq!(per_cell, 20);
        assert_eq!(per_ring, 4 * 20 + 4);
    }

    #[test]
    fn table_counts_follow_stages() {
        let mut table = good();
        set_stages(&mut table, 3);
        let text = check(&table).unwrap().table();
        let per_ring: u32 = table_rows(&text)
            .iter()
            .map(|row| row[7].parse::<u32>().unwrap())
            .sum();
        assert_eq!(per_ring, 3 * 20 + 4);
    }

    #[test]
    fn good_design_reads() {
        let design = check(&good()).unwrap();
        assert_eq!(design.kit.name, "sky130");
        assert_eq!(design.stages, 4);
        assert_eq!(
            design.load,
            Load {
                phase_ff: 3.0,
                ph0_ff: 6.0
            }
        );
        assert_eq!(
            design.allowance,
            Allowance {
                phase_ff: 5.0,
                inverter_ff: 2.7
            }
        );
        assert_eq!(design.corners, ["tt", "ss", "ff", "sf", "fs"]);
        assert_eq!(design.ports.vcro_stage, STAGE_PORTS);
        assert_eq!(design.ports.vcro_tune, TUNE_PORTS);
        assert_eq!(design.ports.vcro_enable, ENABLE_PORTS);
        assert_eq!(
            design.ports.vcro,
            [
                "TUNE", "EN", "R", "PH0", "PH1", "PH2", "PH3", "PH4", "PH5", "PH6", "PH7", "VDD",
                "VSS"
            ]
        );
        let names: Vec<&str> = design
            .devices
            .iter()
            .map(|device| device.name.as_str())
            .collect();
        assert_eq!(names, DEVICES);

        let input_p = design.device("input_p");
        assert_eq!(input_p.kind, Kind::Pfet01v8);
        assert_eq!(
            (input_p.w, input_p.l, input_p.nf, input_p.m),
            (4.0, 0.15, 1, 1)
        );
        assert_eq!(design.device("tune_n").kind, Kind::Nfet01v8);

        let enb_driver_p = design.device("enb_driver_p");
        assert_eq!(enb_driver_p.kind, Kind::Pfet01v8);
        assert_eq!((enb_driver_p.w, enb_driver_p.l), (2.0, 0.15));
        assert_eq!(design.device("en_driver_n").w, 0.5);
    }

    #[test]
    fn enable_devices_are_part_of_the_design() {
        for name in ENABLE_DEVICES {
            assert!(DEVICES.contains(&name), "{name}");
        }
    }

    #[test]
    fn ring_ports_cover_every_phase() {
        let ports = ring_ports(2);
        assert_eq!(
            ports,
            ["TUNE", "EN", "R", "VDD", "VSS", "PH0", "PH1", "PH2", "PH3"]
        );
    }

    #[test]
    fn integer_width_reads_as_number() {
        let mut table = good();
        set_device(&mut table, "input_n", "w", Value::Integer(2));
        assert_eq!(check(&table).unwrap().device("input_n").w, 2.0);
    }

    #[test]
    fn fingers_and_multiplier_are_read() {
        // The layout draws fingers only on the enable devices, and m = 1 everywhere
        let mut table = good();
        set_device(&mut table, "enable_p", "nf", Value::Integer(2));
        set_device(&mut table, "enable_p", "m", Value::Integer(1));
        let design = check(&table).unwrap();
        assert_eq!(
            (design.device("enable_p").nf, design.device("enable_p").m),
            (2, 1)
        );
    }

    // PARSING
    #[test]
    fn garbled_toml_names_file_and_line() {
        let error = Design::parse("kit = \"sky130\"\nstages = = 4\n", PATH)
            .err()
            .unwrap();
        assert_eq!(error.path, PATH);
        assert!(error.message.contains("not valid TOML: line 2"), "{error}");
        assert!(error.to_string().starts_with(PATH));
    }

    #[test]
    fn duplicate_key_is_a_parse_error() {
        let error = Design::parse("kit = \"sky130\"\nkit = \"sky130\"\n", PATH)
            .err()
            .unwrap();
        assert!(error.message.contains("not valid TOML"), "{error}");
    }

    #[test]
    fn missing_file_names_file() {
        let path = Path::new("tests/cases/design/no_such_design.toml");
        let error = Design::load(path).err().unwrap();
        assert_eq!(error.path, "tests/cases/design/no_such_design.toml");
        assert!(error.message.contains("cannot read"), "{error}");
    }

    // UNKNOWN AND MISSING KEYS
    #[test]
    fn unknown_top_key() {
        let mut table = good();
        table.insert("stage".to_string(), Value::Integer(4));
        fails(&table, "stage", "unknown key");
    }

    #[test]
    fn unknown_ports_key() {
        let mut table = good();
        table["ports"]
            .as_table_mut()
            .unwrap()
            .insert("vcro_top".to_string(), strings(&["A"]));
        fails(&table, "ports.vcro_top", "unknown key");
    }

    #[test]
    fn unknown_device_key() {
        let mut table = good();
        set_device(&mut table, "tune_p", "width", Value::Float(1.5));
        fails(&table, "device.tune_p.width", "unknown key");
    }

    #[test]
    fn missing_top_keys() {
        for key in TOP_KEYS {
            let mut table = good();
            table.remove(key);
            fails(&table, key, "missing key");
        }
    }

    #[test]
    fn missing_device_keys() {
        for key in ["kind", "w", "l"] {
            let mut table = good();
            device_mut(&mut table, "latch_inv_n").remove(key);
            fails(&table, &format!("device.latch_inv_n.{key}"), "missing key");
        }
    }

    #[test]
    fn missing_port_list() {
        for list in PORT_KEYS {
            let mut table = good();
            table["ports"].as_table_mut().unwrap().remove(list);
            fails(&table, &format!("ports.{list}"), "missing key");
        }
    }

    #[test]
    fn wrong_types() {
        let mut table = good();
        table.insert("stages".to_string(), Value::from("4"));
        fails(&table, "stages", "expected an integer, found string");

        let mut table = good();
        table.insert("kit".to_string(), Value::Integer(130));
        fails(&table, "kit", "expected a string");

        let mut table = good();
        table.insert("ports".to_string(), strings(&["A"]));
        fails(&table, "ports", "expected a table");

        let mut table = good();
        set_device(&mut table, "input_p", "w", Value::from("4.0"));
        fails(&table, "device.input_p.w", "expected a number");

        let mut table = good();
        set_device(&mut table, "input_p", "nf", Value::Float(1.0));
        fails(&table, "device.input_p.nf", "expected an integer");

        let mut table = good();
        table["device"]
            .as_table_mut()
            .unwrap()
            .insert("input_p".to_string(), Value::Integer(1));
        fails(&table, "device.input_p", "expected a table");
    }

    // KIT
    #[test]
    fn unknown_kit() {
        let mut table = good();
        table.insert("kit".to_string(), Value::from("nokit"));
        fails(&table, "kit", "unknown kit nokit");
    }

    // DEVICES
    #[test]
    fn every_required_device_is_checked() {
        for name in DEVICES {
            let mut table = good();
            table["device"].as_table_mut().unwrap().remove(name);
            fails(&table, &format!("device.{name}"), "missing device");
        }
    }

    #[test]
    fn unknown_device() {
        let mut table = good();
        let copy = table["device"]["input_p"].clone();
        table["device"]
            .as_table_mut()
            .unwrap()
            .insert("input_x".to_string(), copy);
        fails(&table, "device.input_x", "unknown device");
    }

    #[test]
    fn kind_must_match_polarity() {
        let mut table = good();
        set_device(&mut table, "enable_p", "kind", Value::from("nfet_01v8"));
        fails(&table, "device.enable_p.kind", "needs pfet_01v8");

        let mut table = good();
        set_device(&mut table, "nand_reset_n", "kind", Value::from("pfet_01v8"));
        fails(&table, "device.nand_reset_n.kind", "needs nfet_01v8");

        let mut table = good();
        set_device(&mut table, "enb_driver_p", "kind", Value::from("nfet_01v8"));
        fails(&table, "device.enb_driver_p.kind", "needs pfet_01v8");

        let mut table = good();
        set_device(&mut table, "en_driver_n", "kind", Value::from("pfet_01v8"));
        fails(&table, "device.en_driver_n.kind", "needs nfet_01v8");
    }

    #[test]
    fn unknown_enable_device_key() {
        let mut table = good();
        set_device(&mut table, "en_driver_p", "nfingers", Value::Integer(2));
        fails(&table, "device.en_driver_p.nfingers", "unknown key");
    }

    #[test]
    fn unknown_kind() {
        let mut table = good();
        set_device(&mut table, "input_n", "kind", Value::from("xfet_01v8"));
        fails(&table, "device.input_n.kind", "unknown kind xfet_01v8");
    }

    // LIMITS
    #[test]
    fn width_limit() {
        let mut table = good();
        set_device(&mut table, "input_p", "w", Value::Float(0.41));
        fails(
            &table,
            "device.input_p.w",
            "0.41 um is under the kit's minimum of 0.42 um",
        );

        set_device(&mut table, "input_p", "w", Value::Float(0.42));
        assert_eq!(check(&table).unwrap().device("input_p").w, 0.42);
    }

    #[test]
    fn enable_buffer_width_limit() {
        for name in ENABLE_DEVICES {
            let mut table = good();
            set_device(&mut table, name, "w", Value::Float(0.41));
            fails(
                &table,
                &format!("device.{name}.w"),
                "0.41 um is under the kit's minimum of 0.42 um",
            );

            set_device(&mut table, name, "w", Value::Float(0.42));
            assert_eq!(check(&table).unwrap().device(name).w, 0.42);
        }
    }

    #[test]
    fn enable_buffer_length_limit() {
        let mut table = good();
        set_device(&mut table, "enb_driver_n", "l", Value::Float(0.14));
        fails(
            &table,
            "device.enb_driver_n.l",
            "0.14 um is under the kit's minimum of 0.15 um",
        );

        set_device(&mut table, "enb_driver_n", "l", Value::Float(0.15));
        assert!(check(&table).is_ok());
    }

    #[test]
    fn length_limit() {
        let mut table = good();
        set_device(&mut table, "tune_n", "l", Value::Float(0.14));
        fails(
            &table,
            "device.tune_n.l",
            "0.14 um is under the kit's minimum of 0.15 um",
        );

        set_device(&mut table, "tune_n", "l", Value::Float(0.15));
        assert!(check(&table).is_ok());
    }

    #[test]
    fn finger_width_limit() {
        // enable_n, as the layout draws fingers only on the enable devices
        let mut table = good();
        set_device(&mut table, "enable_n", "nf", Value::Integer(2));
        set_device(&mut table, "enable_n", "w", Value::Float(0.83));
        fails(&table, "device.enable_n.w", "over 2 fingers");

        set_device(&mut table, "enable_n", "w", Value::Float(0.84));
        assert!(check(&table).is_ok());

        set_device(&mut table, "enable_n", "nf", Value::Integer(3));
        set_device(&mut table, "enable_n", "w", Value::Float(1.26));
        assert!(check(&table).is_ok());
    }

    // DRAWABLE SIZES
    #[test]
    fn drawn_multiplier() {
        let mut table = good();
        set_device(&mut table, "input_p", "m", Value::Integer(2));
        fails(
            &table,
            "device.input_p.m",
            "m = 2 cannot be drawn, the layout draws m = 1",
        );

        set_device(&mut table, "input_p", "m", Value::Integer(1));
        assert_eq!(check(&table).unwrap().device("input_p").m, 1);

        for name in FINGERED_DEVICES {
            let mut table = good();
            set_device(&mut table, name, "m", Value::Integer(2));
            fails(&table, &format!("device.{name}.m"), "m = 2 cannot be drawn");
        }
    }

    #[test]
    fn enable_buffer_drawn_multiplier_and_fingers() {
        let mut table = good();
        set_device(&mut table, "en_driver_n", "m", Value::Integer(2));
        fails(&table, "device.en_driver_n.m", "m = 2 cannot be drawn");

        let mut table = good();
        set_device(&mut table, "en_driver_n", "nf", Value::Integer(2));
        set_device(&mut table, "en_driver_n", "w", Value::Float(1.0));
        fails(&table, "device.en_driver_n.nf", "nf = 2 cannot be drawn");

        set_device(&mut table, "en_driver_n", "nf", Value::Integer(1));
        assert_eq!(check(&table).unwrap().device("en_driver_n").nf, 1);
    }

    #[test]
    fn drawn_fingers() {
        let mut table = good();
        set_device(&mut table, "input_p", "nf", Value::Integer(2));
        fails(
            &table,
            "device.input_p.nf",
            "nf = 2 cannot be drawn, the layout draws nf = 1 for every device but enable_p and enable_n",
        );

        set_device(&mut table, "input_p", "nf", Value::Integer(1));
        assert!(check(&table).is_ok());
    }

    #[test]
    fn drawn_enable_finger_limit() {
        for name in FINGERED_DEVICES {
            let mut table = good();
            set_device(&mut table, name, "nf", Value::Integer(16));
            set_device(&mut table, name, "w", Value::Float(8.0));
            assert_eq!(check(&table).unwrap().device(name).nf, 16);

            set_device(&mut table, name, "nf", Value::Integer(17));
            set_device(&mut table, name, "w", Value::Float(8.5));
            fails(
                &table,
                &format!("device.{name}.nf"),
                "nf = 17 cannot be drawn, the layout draws at most 16 fingers",
            );
        }
    }

    #[test]
    fn drawn_finger_width_limit() {
        let mut table = good();
        set_device(&mut table, "enable_p", "nf", Value::Integer(2));
        set_device(&mut table, "enable_p", "w", Value::Float(12.0));
        assert_eq!(check(&table).unwrap().device("enable_p").w, 12.0);

        set_device(&mut table, "enable_p", "w", Value::Float(12.02));
        fails(
            &table,
            "device.enable_p.w",
            "12.02 um over 2 fingers is 6.01 um a finger, which is over the layout's maximum of 6 um a finger",
        );

        let mut table = good();
        set_device(&mut table, "tune_p", "w", Value::Float(6.0));
        assert_eq!(check(&table).unwrap().device("tune_p").w, 6.0);

        set_device(&mut table, "tune_p", "w", Value::Float(6.01));
        fails(
            &table,
            "device.tune_p.w",
            "6.01 um is over the layout's maximum of 6 um a finger",
        );
    }

    #[test]
    fn enable_devices_split_to_fit_the_rows() {
        assert_eq!(enable_split(3.0, 1.5, 0.42), Some((2, 1.5)));
        assert_eq!(enable_split(1.5, 1.5, 0.42), Some((1, 1.5)));
        assert_eq!(enable_split(6.0, 3.5, 0.42), Some((2, 3.0)));
        // 0.43 um fits no 0.42 um row as one finger, and two would be too narrow
        assert_eq!(enable_split(0.43, 0.42, 0.42), None);
        // 0.85 um in two fingers of 0.425 um, which a 0.42 um row cannot hold
        assert_eq!(enable_split(0.85, 0.43, 0.42), Some((2, 0.425)));
        assert_eq!(enable_split(0.85, 0.42, 0.42), None);
        // 1.01 um has no split on the 5 nm grid under 0.5 um
        assert_eq!(enable_split(1.01, 0.5, 0.42), None);
    }

    #[test]
    fn enable_device_that_fits_no_row_is_refused() {
        let mut table = good();
        for name in STAGE_ROW_N {
            set_device(&mut table, name, "w", Value::Float(0.42));
        }
        set_device(&mut table, "enable_n", "nf", Value::Integer(1));
        set_device(&mut table, "enb_driver_n", "w", Value::Float(0.84));
        set_device(&mut table, "en_driver_n", "w", Value::Float(0.42));
        assert!(check(&table).is_ok());
        set_device(&mut table, "en_driver_n", "w", Value::Float(0.43));
        fails(
            &table,
            "device.en_driver_n.w",
            "0.43 um has no split into equal fingers of 0.42 um or more",
        );
    }

    #[test]
    fn drawn_length_limit() {
        let mut table = good();
        set_device(&mut table, "tune_floor_n", "l", Value::Float(2.0));
        assert_eq!(check(&table).unwrap().device("tune_floor_n").l, 2.0);

        set_device(&mut table, "tune_floor_n", "l", Value::Float(2.01));
        fails(
            &table,
            "device.tune_floor_n.l",
            "2.01 um is over the layout's maximum of 2 um",
        );
    }

    #[test]
    fn drawn_grid() {
        let mut table = good();
        set_device(&mut table, "input_n", "w", Value::Float(1.505));
        fails(
            &table,
            "device.input_n.w",
            "1.505 um is not on the layout's 0.01 um grid",
        );

        set_device(&mut table, "input_n", "w", Value::Float(1.51));
        assert_eq!(check(&table).unwrap().device("input_n").w, 1.51);

        // 3.01 um is on the grid, but not its half on each finger
        let mut table = good();
        set_device(&mut table, "enable_n", "nf", Value::Integer(2));
        set_device(&mut table, "enable_n", "w", Value::Float(3.01));
        fails(
            &table,
            "device.enable_n.w",
            "is 1.505 um a finger, which is not on the layout's 0.01 um grid",
        );
        set_device(&mut table, "enable_n", "w", Value::Float(3.02));
        assert!(check(&table).is_ok());

        let mut table = good();
        set_device(&mut table, "latch_inv_p", "l", Value::Float(0.155));
        fails(
            &table,
            "device.latch_inv_p.l",
            "0.155 um is not on the layout's 0.01 um grid",
        );

        set_device(&mut table, "latch_inv_p", "l", Value::Float(0.16));
        assert_eq!(check(&table).unwrap().device("latch_inv_p").l, 0.16);
    }

    #[test]
    fn enable_buffer_drawn_sizes() {
        let mut table = good();
        set_device(&mut table, "enb_driver_p", "w", Value::Float(6.01));
        fails(&table, "device.enb_driver_p.w", "over the layout's maximum");

        let mut table = good();
        set_device(&mut table, "enb_driver_n", "l", Value::Float(0.155));
        fails(
            &table,
            "device.enb_driver_n.l",
            "not on the layout's 0.01 um grid",
        );
    }

    #[test]
    fn kit_minimum_comes_before_drawn_limits() {
        // The kit's finger check speaks first, also on a device drawn as one finger
        let mut table = good();
        set_device(&mut table, "input_n", "nf", Value::Integer(2));
        set_device(&mut table, "input_n", "w", Value::Float(0.83));
        fails(&table, "device.input_n.w", "over 2 fingers");

        let mut table = good();
        set_device(&mut table, "input_n", "w", Value::Float(0.415));
        fails(
            &table,
            "device.input_n.w",
            "under the kit's minimum of 0.42 um",
        );
    }

    #[test]
    fn finger_and_multiplier_limits() {
        for key in ["nf", "m"] {
            let mut table = good();
            set_device(&mut table, "latch_inv_p", key, Value::Integer(0));
            fails(
                &table,
                &format!("device.latch_inv_p.{key}"),
                "0 is under the minimum of 1",
            );

            set_device(&mut table, "latch_inv_p", key, Value::Integer(-1));
            fails(
                &table,
                &format!("device.latch_inv_p.{key}"),
                "under the minimum",
            );

            set_device(&mut table, "latch_inv_p", key, Value::Integer(1));
            assert!(check(&table).is_ok());
        }
    }

    #[test]
    fn stages_limit() {
        let mut table = good();
        table.insert("stages".to_string(), Value::Integer(1));
        fails(&table, "stages", "1 is under the minimum of 2");

        set_stages(&mut table, 2);
        assert_eq!(check(&table).unwrap().stages, 2);
        assert_eq!(check(&table).unwrap().ports.vcro.len(), 9);
    }

    fn set_capacitance(table: &mut Table, section: &str, key: &str, value: Value) {
        table[section]
            .as_table_mut()
            .unwrap()
            .insert(key.to_string(), value);
    }

    #[test]
    fn load_and_allowance_limits() {
        for (section, key) in [
            ("load", "phase_ff"),
            ("load", "ph0_ff"),
            ("allowance", "phase_ff"),
            ("allowance", "inverter_ff"),
        ] {
            let full = format!("{section}.{key}");
            let mut table = good();
            set_capacitance(&mut table, section, key, Value::Float(-0.01));
            fails(&table, &full, "-0.01 fF is negative");
            set_capacitance(&mut table, section, key, Value::Float(f64::INFINITY));
            fails(&table, &full, "not a finite number");
            set_capacitance(&mut table, section, key, Value::Float(0.0));
            assert!(check(&table).is_ok(), "{full}");

            let mut table = good();
            table[section].as_table_mut().unwrap().remove(key);
            fails(&table, &full, "missing");
        }

        let mut table = good();
        set_capacitance(&mut table, "load", "ph1_ff", Value::Float(3.0));
        fails(&table, "load.ph1_ff", "unknown key");
        let mut table = good();
        table.remove("allowance");
        fails(&table, "allowance", "missing");
    }

    #[test]
    fn sweep_limits() {
        let set = |table: &mut Table, key: &str, value: Value| {
            set_capacitance(table, "sweep", key, value);
        };

        // 0.45 V gives three points, just enough for a line with a deviation
        let mut table = good();
        set(&mut table, "tune_step", Value::Float(0.45));
        assert_eq!(check(&table).unwrap().sweep.tune_points(), [0.8, 1.25, 1.7]);
        set(&mut table, "tune_step", Value::Float(0.9));
        fails(
            &table,
            "sweep.tune_step",
            "gives 2 TUNE points, under the minimum of 3",
        );
        set(&mut table, "tune_step", Value::Float(0.16));
        fails(&table, "sweep.tune_step", "does not divide 0.8 to 1.7 V");
        set(&mut table, "tune_step", Value::Float(0.1500001));
        fails(&table, "sweep.tune_step", "does not divide");

        for key in SWEEP_KEYS {
            let full = format!("sweep.{key}");
            let mut table = good();
            set(&mut table, key, Value::Float(0.0));
            fails(&table, &full, "0 is not above zero");
            set(&mut table, key, Value::Float(-1.0));
            fails(&table, &full, "-1 is not above zero");
            set(&mut table, key, Value::from("fast"));
            fails(&table, &full, "expected a number");
            table["sweep"].as_table_mut().unwrap().remove(key);
            fails(&table, &full, "missing key");
        }

        let mut table = good();
        set(&mut table, "tune_points", Value::Integer(7));
        fails(&table, "sweep.tune_points", "unknown key");
    }

    #[test]
    fn sweep_points_and_slowest_ring() {
        let sweep = check(&good()).unwrap().sweep;
        assert_eq!(sweep.tune_points(), [0.8, 0.95, 1.1, 1.25, 1.4, 1.55, 1.7]);
        assert!((sweep.slowest(0.8) - 150e6).abs() < 1e-3);
        assert!((sweep.slowest(1.25) - 300e6).abs() < 1e-3);
        assert!((sweep.slowest(1.7) - 450e6).abs() < 1e-3);
        let fine = Sweep {
            tune_step: 0.1,
            ..sweep
        };
        assert_eq!(fine.tune_points().len(), 10);
        assert_eq!(fine.tune_points()[9], 1.7);
    }

    #[test]
    fn latch_devices_come_once_per_stage() {
        let design = check(&good()).unwrap();
        let table = design.table();
        assert_eq!(
            LATCH_DEVICES,
            [
                "nand_data_p",
                "nand_reset_p",
                "nand_data_n",
                "nand_reset_n",
                "latch_inv_p",
                "latch_inv_n"
            ]
        );
        for &name in LATCH_DEVICES {
            assert!(table.contains(&format!("| {name} |")), "{name}");
            assert_eq!(per_stage(name), Some(1), "{name}");
        }
        assert_eq!(per_stage("tune_floor_n"), Some(2));
        assert_eq!(per_stage("en_driver_p"), None);
    }

    #[test]
    fn non_finite_numbers() {
        let mut table = good();
        set_device(&mut table, "tune_p", "w", Value::Float(f64::NAN));
        fails(&table, "device.tune_p.w", "not a finite number");
    }

    // CORNERS
    #[test]
    fn corners() {
        let mut table = good();
        table.insert("corners".to_string(), strings(&["tt", "tf"]));
        fails(&table, "corners", "unknown corner tf");

        table.insert("corners".to_string(), strings(&["ss", "tt", "ss"]));
        fails(&table, "corners", "corner ss is listed twice");

        table.insert("corners".to_string(), strings(&[]));
        fails(&table, "corners", "the list is empty");

        table.insert("corners".to_string(), strings(&["ff", "tt"]));
        assert_eq!(check(&table).unwrap().corners, ["ff", "tt"]);
    }

    // PORTS
    #[test]
    fn port_order_is_kept() {
        let mut table = good();
        let order = ["VDD", "VSS", "TUNE", "Y", "A"];
        table["ports"]
            .as_table_mut()
            .unwrap()
            .insert("vcro_tune".to_string(), strings(&order));
        assert_eq!(check(&table).unwrap().ports.vcro_tune, order);
    }

    #[test]
    fn missing_port() {
        let mut table = good();
        ports_mut(&mut table, "vcro_stage").retain(|port| port.as_str() != Some("ENB"));
        fails(&table, "ports.vcro_stage", "missing port ENB");
    }

    #[test]
    fn extra_port() {
        let mut table = good();
        ports_mut(&mut table, "vcro_tune").push(Value::from("VPB"));
        fails(&table, "ports.vcro_tune", "unknown port VPB");
    }

    #[test]
    fn duplicate_port() {
        let mut table = good();
        ports_mut(&mut table, "vcro_stage").push(Value::from("R"));
        fails(&table, "ports.vcro_stage", "port R is listed twice");
    }

    #[test]
    fn port_names_are_case_sensitive() {
        let mut table = good();
        ports_mut(&mut table, "vcro_tune")[0] = Value::from("a");
        fails(&table, "ports.vcro_tune", "unknown port a");
    }

    #[test]
    fn port_entries_must_be_strings() {
        let mut table = good();
        ports_mut(&mut table, "vcro_tune")[0] = Value::Integer(1);
        fails(&table, "ports.vcro_tune", "expected a list of strings");
    }

    #[test]
    fn enable_ports() {
        let mut table = good();
        ports_mut(&mut table, "vcro_enable").retain(|port| port.as_str() != Some("ENI"));
        fails(&table, "ports.vcro_enable", "missing port ENI");

        let mut table = good();
        ports_mut(&mut table, "vcro_enable").push(Value::from("R"));
        fails(&table, "ports.vcro_enable", "unknown port R");

        let mut table = good();
        let order = ["VDD", "VSS", "ENB", "ENI", "EN"];
        table["ports"]
            .as_table_mut()
            .unwrap()
            .insert("vcro_enable".to_string(), strings(&order));
        assert_eq!(check(&table).unwrap().ports.vcro_enable, order);
    }

    #[test]
    fn ring_ports_missing_and_extra() {
        for port in ["TUNE", "EN", "R", "PH0", "PH7", "VDD", "VSS"] {
            let mut table = good();
            ports_mut(&mut table, "vcro").retain(|name| name.as_str() != Some(port));
            fails(&table, "ports.vcro", &format!("missing port {port}"));
        }

        for port in ["ENI", "ENB", "PH", "PH-1", "ph1"] {
            let mut table = good();
            ports_mut(&mut table, "vcro").push(Value::from(port));
            fails(&table, "ports.vcro", &format!("unknown port {port}"));
        }

        let mut table = good();
        ports_mut(&mut table, "vcro").push(Value::from("PH3"));
        fails(&table, "ports.vcro", "port PH3 is listed twice");
    }

    #[test]
    fn ring_phases_follow_stages() {
        let mut table = good();
        ports_mut(&mut table, "vcro").push(Value::from("PH8"));
        fails(
            &table,
            "ports.vcro",
            "unknown port PH8 (4 stages have phases PH0 to PH7)",
        );

        let mut table = good();
        table.insert("stages".to_string(), Value::Integer(5));
        fails(
            &table,
            "ports.vcro",
            "missing port PH8 (5 stages have phases PH0 to PH9)",
        );
        ports_mut(&mut table, "vcro").extend([Value::from("PH8"), Value::from("PH9")]);
        assert_eq!(check(&table).unwrap().ports.vcro.len(), 15);

        let mut table = good();
        table.insert("stages".to_string(), Value::Integer(3));
        fails(
            &table,
            "ports.vcro",
            "unknown port PH6 (3 stages have phases PH0 to PH5)",
        );
        ports_mut(&mut table, "vcro")
            .retain(|name| !matches!(name.as_str(), Some("PH6") | Some("PH7")));
        assert_eq!(check(&table).unwrap().ports.vcro.len(), 11);
    }

    #[test]
    fn ring_port_order_is_kept() {
        let mut table = good();
        ports_mut(&mut table, "vcro").reverse();
        let design = check(&table).unwrap();
        assert_eq!(design.ports.vcro.first().map(String::as_str), Some("VSS"));
        assert_eq!(design.ports.vcro.last().map(String::as_str), Some("TUNE"));
    }
}
