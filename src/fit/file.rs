use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use toml::{Table, Value};

use super::{CellFit, Delay, DeviceFit, Error, Point, PointFit};

pub const STOPPED: &str = "stopped"; // a delay whose crossing never happened

const TOP_KEYS: [&str; 4] = ["point", "nfet", "pfet", "cell"];
const POINT_KEYS: [&str; 6] = ["name", "process", "vdd", "temp", "res", "cap"];
const DEVICE_KEYS: [&str; 11] = [
    "beta",
    "exponent",
    "vt0",
    "gamma",
    "phi",
    "cgate",
    "coverlap",
    "cj_area",
    "cj_perimeter",
    "avt",
    "abeta",
];
const CELL_KEYS: [&str; 5] = [
    "latch_p_outn",
    "latch_n_outn",
    "latch_p_outp",
    "latch_n_outp",
    "delay",
];
const DELAY_KEYS: [&str; 5] = ["tune", "outn_fall", "outp_rise", "outn_rise", "outp_fall"];

// WRITING
// Debug formatting of f64 is the shortest text that reads back exactly, and
// it is valid TOML as long as the value is finite.
fn float(value: f64) -> String {
    format!("{value:?}")
}

pub fn format(fit: &PointFit, design: &str) -> Result<String, String> {
    let mut text = format!("# written by alytune fit from {design}\n\n");
    let point = &fit.point;
    text += "[point]\n";
    writeln!(text, "name = \"{}\"", point.name()).unwrap();
    writeln!(text, "process = \"{}\"", point.process).unwrap();
    writeln!(text, "vdd = {}", float(point.vdd)).unwrap();
    writeln!(text, "temp = {}", float(point.temp)).unwrap();
    writeln!(text, "res = \"{}\"", point.res).unwrap();
    writeln!(text, "cap = \"{}\"", point.cap).unwrap();

    for (name, device) in [("nfet", &fit.nfet), ("pfet", &fit.pfet)] {
        writeln!(text, "\n[{name}]").unwrap();
        let values = [
            device.beta,
            device.exponent,
            device.vt0,
            device.gamma,
            device.phi,
            device.cgate,
            device.coverlap,
            device.cj_area,
            device.cj_perimeter,
            device.avt,
            device.abeta,
        ];
        for (key, value) in DEVICE_KEYS.iter().zip(values) {
            if !value.is_finite() {
                return Err(format!("{name}.{key} is {value}"));
            }
            if *key == "abeta" && value == 0.0 {
                text += "# measured as zero, the V_t shifts explain all of the current spread\n";
            }
            writeln!(text, "{key} = {}", float(value)).unwrap();
        }
    }

    let cell = &fit.cell;
    text += "\n[cell]\n";
    for (key, value) in CELL_KEYS.iter().zip([
        cell.latch_p_outn,
        cell.latch_n_outn,
        cell.latch_p_outp,
        cell.latch_n_outp,
    ]) {
        if !value.is_finite() {
            return Err(format!("cell.{key} is {value}"));
        }
        writeln!(text, "{key} = {}", float(value)).unwrap();
    }
    for delay in &cell.delays {
        text += "\n[[cell.delay]]\n";
        writeln!(text, "tune = {}", float(delay.tune)).unwrap();
        for (key, value) in DELAY_KEYS[1..].iter().zip([
            delay.outn_fall,
            delay.outp_rise,
            delay.outn_rise,
            delay.outp_fall,
        ]) {
            match value {
                Some(seconds) if seconds.is_finite() => {
                    writeln!(text, "{key} = {}", float(seconds)).unwrap()
                }
                Some(seconds) => return Err(format!("cell.delay.{key} is {seconds}")),
                None => writeln!(text, "{key} = \"{STOPPED}\"").unwrap(),
            }
        }
    }
    Ok(text)
}

pub fn write(fit: &PointFit, path: &Path, design: &str) -> Result<(), Error> {
    let text = format(fit, design).map_err(|message| Error::new(path, message))?;
    fs::write(path, text).map_err(|error| Error::new(path, format!("cannot write: {error}")))
}

// READING
pub fn load(path: &Path) -> Result<PointFit, Error> {
    let fail = |message: String| Error::new(path, message);
    let text = fs::read_to_string(path).map_err(|error| fail(format!("cannot read: {error}")))?;
    let table: Table = text.parse().map_err(|error: toml::de::Error| {
        fail(format!("not valid TOML: {}", error.message().trim_end()))
    })?;
    parse(&table).map_err(fail)
}

fn parse(table: &Table) -> Result<PointFit, String> {
    exact_keys(table, "", &TOP_KEYS)?;

    let point_table = section(table, "point")?;
    exact_keys(point_table, "point", &POINT_KEYS)?;
    let point = Point {
        process: string(point_table, "point", "process")?,
        vdd: number(point_table, "point", "vdd")?,
        temp: number(point_table, "point", "temp")?,
        res: string(point_table, "point", "res")?,
        cap: string(point_table, "point", "cap")?,
    };
    let name = string(point_table, "point", "name")?;
    if name != point.name() {
        return Err(format!(
            "point.name: {name} does not match the point, which is {}",
            point.name()
        ));
    }

    let nfet = device(section(table, "nfet")?, "nfet")?;
    let pfet = device(section(table, "pfet")?, "pfet")?;

    let cell_table = section(table, "cell")?;
    exact_keys(cell_table, "cell", &CELL_KEYS)?;
    let rows = cell_table["delay"]
        .as_array()
        .filter(|rows| !rows.is_empty())
        .ok_or("cell.delay: expected [[cell.delay]] rows")?;
    let delays = rows
        .iter()
        .enumerate()
        .map(|(index, row)| {
            let prefix = format!("cell.delay[{index}]");
            let row = row
                .as_table()
                .ok_or(format!("{prefix}: expected a table"))?;
            exact_keys(row, &prefix, &DELAY_KEYS)?;
            Ok(Delay {
                tune: number(row, &prefix, "tune")?,
                outn_fall: optional(row, &prefix, "outn_fall")?,
                outp_rise: optional(row, &prefix, "outp_rise")?,
                outn_rise: optional(row, &prefix, "outn_rise")?,
                outp_fall: optional(row, &prefix, "outp_fall")?,
            })
        })
        .collect::<Result<Vec<Delay>, String>>()?;

    Ok(PointFit {
        point,
        nfet,
        pfet,
        cell: CellFit {
            latch_p_outn: number(cell_table, "cell", "latch_p_outn")?,
            latch_n_outn: number(cell_table, "cell", "latch_n_outn")?,
            latch_p_outp: number(cell_table, "cell", "latch_p_outp")?,
            latch_n_outp: number(cell_table, "cell", "latch_n_outp")?,
            delays,
        },
    })
}

fn device(table: &Table, prefix: &str) -> Result<DeviceFit, String> {
    exact_keys(table, prefix, &DEVICE_KEYS)?;
    let get = |key: &str| number(table, prefix, key);
    Ok(DeviceFit {
        beta: get("beta")?,
        exponent: get("exponent")?,
        vt0: get("vt0")?,
        gamma: get("gamma")?,
        phi: get("phi")?,
        cgate: get("cgate")?,
        coverlap: get("coverlap")?,
        cj_area: get("cj_area")?,
        cj_perimeter: get("cj_perimeter")?,
        avt: get("avt")?,
        abeta: get("abeta")?,
    })
}

// VALUE ACCESS
fn key_name(prefix: &str, key: &str) -> String {
    if prefix.is_empty() {
        key.to_string()
    } else {
        format!("{prefix}.{key}")
    }
}

fn exact_keys(table: &Table, prefix: &str, known: &[&str]) -> Result<(), String> {
    if let Some(unknown) = table.keys().find(|key| !known.contains(&key.as_str())) {
        return Err(format!("{}: unknown key", key_name(prefix, unknown)));
    }
    if let Some(missing) = known.iter().find(|key| !table.contains_key(**key)) {
        return Err(format!("{}: missing key", key_name(prefix, missing)));
    }
    Ok(())
}

fn section<'t>(table: &'t Table, key: &str) -> Result<&'t Table, String> {
    table
        .get(key)
        .and_then(Value::as_table)
        .ok_or(format!("{key}: expected a table"))
}

fn string(table: &Table, prefix: &str, key: &str) -> Result<String, String> {
    table[key]
        .as_str()
        .map(str::to_string)
        .ok_or(format!("{}: expected a string", key_name(prefix, key)))
}

fn number(table: &Table, prefix: &str, key: &str) -> Result<f64, String> {
    match &table[key] {
        Value::Float(value) if value.is_finite() => Ok(*value),
        Value::Integer(value) => Ok(*value as f64),
        other => Err(format!(
            "{}: expected a finite number, found {other}",
            key_name(prefix, key)
        )),
    }
}

fn optional(table: &Table, prefix: &str, key: &str) -> Result<Option<f64>, String> {
    match &table[key] {
        Value::String(text) if text == STOPPED => Ok(None),
        Value::String(text) => Err(format!(
            "{}: expected a number or \"{STOPPED}\", found \"{text}\"",
            key_name(prefix, key)
        )),
        _ => number(table, prefix, key).map(Some),
    }
}
