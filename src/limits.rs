use std::fs;
use std::path::Path;

use toml::{Table, Value};

use crate::fit::{Error, Point};

/// Bounds of the binding rows that the model is held to
#[derive(Debug, Clone, PartialEq)]
pub struct Bounds {
    pub f_max: f64,          // MHz, at least
    pub tuning_ratio: f64,   // at least
    pub linearity: f64,      // percent of span, at most
    pub duty_low: f64,       // percent, at least
    pub duty_high: f64,      // percent, at most
    pub supply_current: f64, // uA, at most
    pub mismatch: f64,       // sigma/mean, at most
}

/// The limits file as alytune uses it
#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub corners: Vec<Point>, // each corner at its own supply and temperature
    pub points: Vec<Point>,  // each corner at every supply and temperature of f_max
    pub bounds: Bounds,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits, Error> {
        let text = fs::read_to_string(path)
            .map_err(|error| Error::new(path, format!("cannot read the limits: {error}")))?;
        let table: Table = text.parse().map_err(|error: toml::de::Error| {
            Error::new(
                path,
                format!("not valid TOML: {}", error.message().trim_end()),
            )
        })?;
        let fail = |message: String| Error::new(path, message);
        let rows = table
            .get("spec")
            .and_then(Value::as_array)
            .ok_or_else(|| fail("no [[spec]] rows".to_string()))?;
        let corners = corners(&table).map_err(fail)?;
        let points = points(rows, &corners).map_err(fail)?;
        let bounds = bounds(rows).map_err(fail)?;
        Ok(Limits {
            corners,
            points,
            bounds,
        })
    }

    /// A point of the limits with its corner's res and cap, which signoff's names leave out
    pub fn point(&self, process: &str, vdd: f64, temp: f64) -> Option<Point> {
        self.points
            .iter()
            .chain(&self.corners)
            .find(|p| p.process == process && p.vdd == vdd && p.temp == temp)
            .cloned()
    }
}

fn row<'t>(rows: &'t [Value], name: &str) -> Result<&'t Value, String> {
    rows.iter()
        .find(|row| row.get("name").and_then(Value::as_str) == Some(name))
        .ok_or(format!("no {name} [[spec]] row"))
}

fn bounds(rows: &[Value]) -> Result<Bounds, String> {
    let bound = |name: &str, key: &str| -> Result<f64, String> {
        match row(rows, name)?.get(key) {
            Some(Value::Float(number)) if number.is_finite() => Ok(*number),
            Some(Value::Integer(number)) => Ok(*number as f64),
            _ => Err(format!("spec {name} has no number {key}")),
        }
    };
    Ok(Bounds {
        f_max: bound("f_max", "min")?,
        tuning_ratio: bound("tuning_ratio", "min")?,
        linearity: bound("linearity", "max")?,
        duty_low: bound("duty_low", "min")?,
        duty_high: bound("duty_high", "max")?,
        supply_current: bound("supply_current", "max")?,
        mismatch: bound("mismatch", "max")?,
    })
}

// Every corner at each supply and temperature of the f_max row, the 20 points of a
// binding row
fn points(rows: &[Value], corners: &[Point]) -> Result<Vec<Point>, String> {
    let at = row(rows, "f_max")?
        .get("at")
        .and_then(Value::as_table)
        .ok_or("spec f_max: missing at table")?;
    let vdds = number_list(at.get("vdd"), "spec f_max: at.vdd")?;
    let temps = number_list(at.get("temp"), "spec f_max: at.temp")?;

    let mut points = Vec::new();
    for corner in corners {
        for &vdd in &vdds {
            for &temp in &temps {
                points.push(Point {
                    vdd,
                    temp,
                    ..corner.clone()
                });
            }
        }
    }
    Ok(points)
}

fn corners(table: &Table) -> Result<Vec<Point>, String> {
    let corners = table
        .get("corner")
        .and_then(Value::as_array)
        .filter(|rows| !rows.is_empty())
        .ok_or("no [[corner]] rows")?;
    let mut points = Vec::new();
    for (index, corner) in corners.iter().enumerate() {
        let label = format!("corner {}", index + 1);
        let process = corner
            .get("process")
            .and_then(Value::as_str)
            .ok_or(format!("{label}: missing process"))?;
        if !crate::design::CORNERS.contains(&process) {
            return Err(format!("{label}: unknown process {process}"));
        }
        let number = |key: &str| match corner.get(key) {
            Some(Value::Float(number)) if number.is_finite() => Ok(*number),
            Some(Value::Integer(number)) => Ok(*number as f64),
            _ => Err(format!("{label}: {key} is not a number")),
        };
        points.push(Point {
            process: process.to_string(),
            vdd: number("vdd")?,
            temp: number("temp")?,
            res: setting(corner.get("res"), &format!("{label}: res"))?,
            cap: setting(corner.get("cap"), &format!("{label}: cap"))?,
        });
    }
    Ok(points)
}

fn number_list(value: Option<&Value>, key: &str) -> Result<Vec<f64>, String> {
    let items = value
        .and_then(Value::as_array)
        .filter(|items| !items.is_empty())
        .ok_or_else(|| format!("{key}: expected a list of numbers"))?;
    items
        .iter()
        .map(|item| match item {
            Value::Float(number) if number.is_finite() => Ok(*number),
            Value::Integer(number) => Ok(*number as f64),
            _ => Err(format!("{key}: {item} is not a number")),
        })
        .collect()
}

// A corner without res or cap runs the nominal resistors and capacitors.
fn setting(value: Option<&Value>, key: &str) -> Result<String, String> {
    match value {
        None => Ok("nom".to_string()),
        Some(Value::String(name)) if ["nom", "high", "low"].contains(&name.as_str()) => {
            Ok(name.clone())
        }
        Some(other) => Err(format!("{key}: {other} is not nom, high or low")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::tests::point;

    const LIMITS: &str = "signoff/vcro.limits.toml";

    fn scratch(name: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("alytune_{name}_{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn bounds_come_from_the_specification() {
        let bounds = Limits::read(Path::new(LIMITS)).unwrap().bounds;
        assert_eq!(bounds.f_max, 600.0);
        assert_eq!(bounds.tuning_ratio, 1.5);
        assert_eq!(bounds.linearity, 6.0);
        assert_eq!((bounds.duty_low, bounds.duty_high), (45.0, 55.0));
        assert_eq!(bounds.supply_current, 700.0);
        assert_eq!(bounds.mismatch, 0.03);
    }

    #[test]
    fn corners_at_their_own_supply() {
        let limits = Limits::read(Path::new(LIMITS)).unwrap();
        assert_eq!(limits.corners[0], point("tt", 1.8, 27.0));
        let slow = limits.corners.iter().find(|p| p.process == "ss").unwrap();
        assert_eq!((slow.vdd, slow.temp), (1.62, 125.0));
        assert_eq!((slow.res.as_str(), slow.cap.as_str()), ("high", "high"));
    }

    #[test]
    fn point_takes_its_corner_settings() {
        let limits = Limits::read(Path::new(LIMITS)).unwrap();
        let fast = limits.point("ff", 1.62, 125.0).unwrap();
        assert_eq!((fast.res.as_str(), fast.cap.as_str()), ("low", "low"));
        assert_eq!(limits.point("tt", 1.8, 27.0), Some(point("tt", 1.8, 27.0)));
        assert_eq!(limits.point("tt", 1.7, 27.0), None);
    }

    #[test]
    fn broken_limits_fail() {
        let dir = scratch("limits");
        let good = fs::read_to_string(LIMITS).unwrap();
        let cases = [
            ("[[spec]\nname = ".to_string(), "not valid TOML"),
            (
                "[[spec]]\nname = \"f_max\"\nmin = 600\n".to_string(),
                "no [[corner]]",
            ),
            (
                "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\n[[spec]]\nname = \"f_max\"\n"
                    .to_string(),
                "temp is not a number",
            ),
            (
                good.replacen("max = 6\n", "max = \"six\"\n", 1),
                "spec linearity has no number max",
            ),
            (
                good.replacen("name = \"tuning_ratio\"", "name = \"ratio\"", 1),
                "no tuning_ratio",
            ),
            ("kind = \"analog\"\n".to_string(), "no [[spec]]"),
        ];
        for (text, message) in cases {
            let path = dir.join("limits.toml");
            fs::write(&path, text).unwrap();
            let error = Limits::read(&path).unwrap_err();
            assert!(error.message.contains(message), "{message}: {error}");
            assert_eq!(error.path, path.display().to_string());
        }
        assert!(Limits::read(&dir.join("missing.toml"))
            .unwrap_err()
            .message
            .contains("cannot read the limits"));
        fs::remove_dir_all(&dir).unwrap();
    }
}
