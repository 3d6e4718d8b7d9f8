use std::collections::HashMap;
use std::fs;
use std::path::Path;
use std::process::Command;

use super::deck::{Deck, DECK};
use super::Error;

pub const LOG: &str = "ngspice.log";

// Lines that mark a failed ngspice run even when it exits with status 0
const ERROR_MARKS: [&str; 11] = [
    "error",
    "not available",
    "abort",
    "too small",
    "singular",
    "undefined",
    "cannot",
    "could not",
    "not found",
    "no such",
    "fatal",
];

// RUN
/// Runs one deck with `ngspice -b` in a fresh run folder
pub fn run(dir: &Path, deck: &Deck) -> Result<(), Error> {
    let deck_path = dir.join(DECK);
    if dir.exists() {
        fs::remove_dir_all(dir)
            .map_err(|error| Error::new(dir, format!("cannot clear: {error}")))?;
    }
    fs::create_dir_all(dir).map_err(|error| Error::new(dir, format!("cannot create: {error}")))?;
    for (name, text) in &deck.files {
        fs::write(dir.join(name), text)
            .map_err(|error| Error::new(dir.join(name), format!("cannot write: {error}")))?;
    }
    fs::write(&deck_path, &deck.text)
        .map_err(|error| Error::new(&deck_path, format!("cannot write: {error}")))?;

    let output = Command::new("ngspice")
        .arg("-b")
        .arg(DECK)
        .current_dir(dir)
        .output()
        .map_err(|error| Error::new(&deck_path, format!("cannot start ngspice: {error}")))?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log += &String::from_utf8_lossy(&output.stderr);
    let log_path = dir.join(LOG);
    fs::write(&log_path, &log)
        .map_err(|error| Error::new(&log_path, format!("cannot write: {error}")))?;

    if !output.status.success() {
        let detail = error_line(&log)
            .map(|line| format!(", first error: {line}"))
            .unwrap_or_default();
        return Err(Error::new(
            &deck_path,
            format!(
                "ngspice {}{detail} (run folder {})",
                output.status,
                dir.display()
            ),
        ));
    }
    if let Some(line) = error_line(&log) {
        return Err(Error::new(
            &deck_path,
            format!("ngspice error: {line} (run folder {})", dir.display()),
        ));
    }
    Ok(())
}

pub fn error_line(log: &str) -> Option<&str> {
    log.lines().map(str::trim).find(|line| {
        let lower = line.to_lowercase();
        ERROR_MARKS.iter().any(|mark| lower.contains(mark))
    })
}

// OUTPUT FILES
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub columns: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn column(&self, index: usize) -> Vec<f64> {
        self.rows.iter().map(|row| row[index]).collect()
    }
}

fn read(path: &Path) -> Result<String, Error> {
    fs::read_to_string(path).map_err(|error| Error::new(path, format!("missing output: {error}")))
}

// Test fixtures open with `*` lines naming their generator. ngspice never writes
// them, so only the leading ones are skipped and any later one fails to parse.
fn data_lines(text: &str) -> impl Iterator<Item = (usize, &str)> {
    text.lines()
        .enumerate()
        .skip_while(|(_, line)| line.starts_with('*') || line.trim().is_empty())
        .filter(|(_, line)| !line.trim().is_empty())
}

/// Reads a wrdata file written with wr_singlescale and wr_vecnames
pub fn read_table(path: &Path, columns: &[&str]) -> Result<Table, Error> {
    let text = read(path)?;
    let mut lines = data_lines(&text);
    let (_, header) = lines
        .next()
        .ok_or_else(|| Error::new(path, "empty output"))?;
    let found: Vec<String> = header.split_whitespace().map(str::to_lowercase).collect();
    let wanted: Vec<String> = columns.iter().map(|name| name.to_lowercase()).collect();
    if found != wanted {
        return Err(Error::new(
            path,
            format!(
                "columns are {}, expected {}",
                found.join(" "),
                wanted.join(" ")
            ),
        ));
    }

    let mut rows = Vec::new();
    for (index, line) in lines {
        let row: Option<Vec<f64>> = line
            .split_whitespace()
            .map(|field| field.parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect();
        match row {
            Some(row) if row.len() == columns.len() => rows.push(row),
            _ => {
                return Err(Error::new(
                    path,
                    format!("line {} does not parse: {}", index + 1, line.trim()),
                ))
            }
        }
    }
    if rows.len() < 2 {
        return Err(Error::new(path, format!("only {} rows", rows.len())));
    }
    Ok(Table {
        columns: wanted,
        rows,
    })
}

/// Reads `name = value` lines of print output, returning values in the order asked
pub fn read_values(path: &Path, names: &[String]) -> Result<Vec<f64>, Error> {
    let text = read(path)?;
    let mut values = HashMap::new();
    for (index, line) in data_lines(&text) {
        let parsed = line
            .split_once('=')
            .filter(|_| !line.starts_with('*'))
            .and_then(|(name, value)| {
                let value = value
                    .trim()
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())?;
                Some((name.trim().to_lowercase(), value))
            });
        let Some((name, value)) = parsed else {
            return Err(Error::new(
                path,
                format!("line {} does not parse: {}", index + 1, line.trim()),
            ));
        };
        if values.insert(name.clone(), value).is_some() {
            return Err(Error::new(path, format!("{name} is printed twice")));
        }
    }
    let result = names
        .iter()
        .map(|name| {
            values
                .remove(&name.to_lowercase())
                .ok_or_else(|| Error::new(path, format!("missing value {name}")))
        })
        .collect::<Result<Vec<f64>, Error>>()?;
    if let Some(extra) = values.keys().next() {
        return Err(Error::new(path, format!("unexpected value {extra}")));
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const STAMP: &str = "* written by tests/cases/fit/fixtures.py\n";
    const TABLE: &str = " time  v(a)\n 0.0  1.0\n 1.0e-9  0.5\n";
    const VALUES: &str = "v(a) = 1.0\n@m.x1.m1[vth] = 7.1e-01\n";
    const COLUMNS: [&str; 2] = ["time", "v(a)"];

    fn scratch(test: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("alytune_{test}_{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn names() -> Vec<String> {
        vec!["v(a)".to_string(), "@m.x1.m1[vth]".to_string()]
    }

    // COMMENT LINES
    #[test]
    fn leading_comments_are_skipped() {
        let dir = scratch("stamped");
        let path = dir.join("table.dat");
        fs::write(&path, format!("{STAMP}* second note\n\n{TABLE}")).unwrap();
        let table = read_table(&path, &COLUMNS).unwrap();
        assert_eq!(table.rows, [vec![0.0, 1.0], vec![1.0e-9, 0.5]]);

        let path = dir.join("values.txt");
        fs::write(&path, format!("{STAMP}{VALUES}")).unwrap();
        assert_eq!(read_values(&path, &names()).unwrap(), [1.0, 0.71]);
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn later_comments_and_garbled_lines_fail() {
        let dir = scratch("garbled");
        let path = dir.join("table.dat");
        let cases = [
            (format!("{TABLE}{STAMP}"), "line 4 does not parse"),
            (
                format!("{STAMP} time  v(a)\n* inside\n 0.0  1.0\n 1.0e-9  0.5\n"),
                "line 3 does not parse",
            ),
            (
                format!("{STAMP}{}", TABLE.replace("0.5", "0.5x")),
                "line 4 does not parse",
            ),
            (format!(" *\n{TABLE}"), "columns are *, expected time v(a)"),
        ];
        for (text, message) in cases {
            fs::write(&path, text).unwrap();
            let error = read_table(&path, &COLUMNS).unwrap_err();
            assert!(error.message.contains(message), "{error}");
        }

        let path = dir.join("values.txt");
        let cases = [
            (format!("{VALUES}{STAMP}"), "line 3 does not parse"),
            (
                "v(a) = 1.0\n* v(b) = 2.0\n@m.x1.m1[vth] = 7.1e-01\n".to_string(),
                "line 2 does not parse",
            ),
            (
                format!("{STAMP}{}", VALUES.replace("7.1e-01", "7.1e-0.1")),
                "line 3 does not parse",
            ),
        ];
        for (text, message) in cases {
            fs::write(&path, text).unwrap();
            let error = read_values(&path, &names()).unwrap_err();
            assert!(error.message.contains(message), "{error}");
        }
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn missing_output_fails() {
        let dir = scratch("missing");
        let path = dir.join("absent.dat");
        let error = read_table(&path, &COLUMNS).unwrap_err();
        assert!(error.message.contains("missing output"), "{error}");
        let error = read_values(&path, &names()).unwrap_err();
        assert!(error.message.contains("missing output"), "{error}");
        fs::remove_dir_all(&dir).unwrap();
    }

    // ERROR LINES
    #[test]
    fn normal_log_has_no_error_line() {
        let log = "Warning: Eta0 = -0.0286127 is negative.\n\
                   Note: No compatibility mode selected!\n\
                   Checking parameters for BSIM 4.5 model xs2.xlatch_inv_n:nshort_model.48\n\
                   Note: Simulation executed from .control section\n";
        assert_eq!(error_line(log), None);
    }

    #[test]
    fn error_lines_are_found() {
        for line in [
            "Error: no such vector v(outp9)",
            "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09",
            "Undefined parameter [vdd]",
            "ERROR: fatal error in ngspice, exit(1)",
            "run simulation(s) aborted",
            "Warning from checkvalid: vector b is not available or has zero length.",
        ] {
            assert_eq!(
                error_line(&format!("Note: fine\n{line}\n")),
                Some(line),
                "{line}"
            );
        }
    }
}
