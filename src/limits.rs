use std::fs;
use std::path::Path;

use toml::{Table, Value};

use crate::fit::{Error, Point};

/// The sense of a row's bound, as the limits file states it with `min =` or `max =`
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Min, // the figure is held at or above the bound, so its least value is the worst
    Max, // the figure is held at or below the bound, so its greatest value is the worst
}

impl Sense {
    /// Whether `value` is worse than `than` in this sense. A value that does not
    /// compare with it (NaN) counts as worse.
    pub fn worse(self, value: f64, than: f64) -> bool {
        !match self {
            Sense::Min => value >= than,
            Sense::Max => value <= than,
        }
    }
}

/// One [[spec]] row as the limits file states it
#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub name: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub corners: Option<Vec<String>>, // processes of the row's corners, None for every corner
}

impl Spec {
    /// The row's one bound in its sense. A row with both min and max holds its figure
    /// between two bounds, which has no one worst side, and a row with neither holds
    /// nothing, so both are refused here.
    pub fn bound(&self) -> Result<Bound, String> {
        let (value, sense) = match (self.min, self.max) {
            (Some(min), None) => (min, Sense::Min),
            (None, Some(max)) => (max, Sense::Max),
            (Some(_), Some(_)) => {
                return Err(format!(
                    "spec {} has both min and max, and alytune holds a row to one bound",
                    self.name
                ))
            }
            (None, None) => return Err(format!("spec {} has no min or max", self.name)),
        };
        Ok(Bound {
            name: self.name.clone(),
            value,
            sense,
            corners: self.corners.clone(),
        })
    }
}

/// A row with one bound, its sense and the corners it holds at
#[derive(Debug, Clone, PartialEq)]
pub struct Bound {
    pub name: String,
    pub value: f64,
    pub sense: Sense,
    pub corners: Option<Vec<String>>, // processes, None for every corner
}

impl Bound {
    /// Relative distance of a figure inside the bound, negative past it
    pub fn margin(&self, figure: f64) -> f64 {
        match self.sense {
            Sense::Min => (figure - self.value) / self.value,
            Sense::Max => (self.value - figure) / self.value,
        }
    }

    /// The figure `fraction` of the bound past it in the row's sense, or inside it
    /// where `fraction` is negative
    pub fn beyond(&self, fraction: f64) -> f64 {
        match self.sense {
            Sense::Min => self.value * (1.0 - fraction),
            Sense::Max => self.value * (1.0 + fraction),
        }
    }

    /// Whether the row holds at a point of this process. A row that names corners
    /// holds at every supply and temperature of their processes.
    pub fn holds_at(&self, process: &str) -> bool {
        self.corners
            .as_ref()
            .is_none_or(|corners| corners.iter().any(|corner| corner == process))
    }
}

/// Bounds of the binding rows that the model is held to, each with its sense and
/// corners from the limits file
#[derive(Debug, Clone, PartialEq)]
pub struct Bounds {
    pub f_max: Bound,          // MHz
    pub tuning_ratio: Bound,   //
    pub linearity: Bound,      // percent of span
    pub duty_low: Bound,       // percent
    pub duty_high: Bound,      // percent
    pub supply_current: Bound, // uA
    pub mismatch: Bound,       // sigma/mean
}

/// The limits file as alytune uses it
#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub corners: Vec<Point>, // each corner at its own supply and temperature
    pub points: Vec<Point>,  // each corner at every supply and temperature of f_max
    pub specs: Vec<Spec>,    // every [[spec]] row, in the order of the file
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
        let specs = specs(&table, rows).map_err(fail)?;
        let bounds = bounds(&specs).map_err(fail)?;
        Ok(Limits {
            corners,
            points,
            specs,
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

    /// The one bound of a row, with its sense and corners
    pub fn bound(&self, name: &str) -> Result<Bound, String> {
        spec(&self.specs, name)?.bound()
    }
}

fn row<'t>(rows: &'t [Value], name: &str) -> Result<&'t Value, String> {
    rows.iter()
        .find(|row| row.get("name").and_then(Value::as_str) == Some(name))
        .ok_or(format!("no {name} [[spec]] row"))
}

fn spec<'s>(specs: &'s [Spec], name: &str) -> Result<&'s Spec, String> {
    specs
        .iter()
        .find(|spec| spec.name == name)
        .ok_or(format!("no {name} [[spec]] row"))
}

fn bounds(specs: &[Spec]) -> Result<Bounds, String> {
    let bound = |name: &str| spec(specs, name)?.bound();
    Ok(Bounds {
        f_max: bound("f_max")?,
        tuning_ratio: bound("tuning_ratio")?,
        linearity: bound("linearity")?,
        duty_low: bound("duty_low")?,
        duty_high: bound("duty_high")?,
        supply_current: bound("supply_current")?,
        mismatch: bound("mismatch")?,
    })
}

/// Name, min, max and corners of every [[spec]] row, the corners kept as the
/// processes of the [[corner]] rows they name
fn specs(table: &Table, rows: &[Value]) -> Result<Vec<Spec>, String> {
    let named: Vec<&Value> = table
        .get("corner")
        .and_then(Value::as_array)
        .map_or(Vec::new(), |rows| rows.iter().collect());
    let mut specs = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        let name = row
            .get("name")
            .and_then(Value::as_str)
            .ok_or(format!("spec {}: missing name", index + 1))?;
        let number = |key: &str| match row.get(key) {
            None => Ok(None),
            Some(Value::Float(number)) if number.is_finite() => Ok(Some(*number)),
            Some(Value::Integer(number)) => Ok(Some(*number as f64)),
            _ => Err(format!("spec {name} has no number {key}")),
        };
        let corners = match row.get("corners") {
            None => None,
            Some(value) => {
                let items = value
                    .as_array()
                    .filter(|items| !items.is_empty())
                    .ok_or(format!("spec {name}: corners is not a list of corners"))?;
                let mut processes = Vec::new();
                for item in items {
                    let process = item
                        .as_str()
                        .and_then(|corner| {
                            named
                                .iter()
                                .find(|row| row.get("name").and_then(Value::as_str) == Some(corner))
                        })
                        .and_then(|row| row.get("process"))
                        .and_then(Value::as_str)
                        .ok_or(format!("spec {name}: {item} is not a [[corner]] name"))?;
                    processes.push(process.to_string());
                }
                Some(processes)
            }
        };
        specs.push(Spec {
            name: name.to_string(),
            min: number("min")?,
            max: number("max")?,
            corners,
        });
    }
    Ok(specs)
}

/// Every corner at each supply and temperature of the f_max row, the 20 points of
/// a binding row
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

// Nominal passives by default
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
        let of = |bound: &Bound| (bound.value, bound.sense);
        assert_eq!(of(&bounds.f_max), (600.0, Sense::Min));
        assert_eq!(of(&bounds.tuning_ratio), (1.5, Sense::Min));
        assert_eq!(of(&bounds.linearity), (6.0, Sense::Max));
        assert_eq!(of(&bounds.duty_low), (45.0, Sense::Min));
        assert_eq!(of(&bounds.duty_high), (55.0, Sense::Max));
        assert_eq!(of(&bounds.supply_current), (700.0, Sense::Max));
        assert_eq!(of(&bounds.mismatch), (0.03, Sense::Max));
        assert_eq!(bounds.f_max.name, "f_max");
        assert_eq!(bounds.f_max.corners, None);
        assert_eq!(bounds.mismatch.corners, Some(vec!["tt".to_string()]));
    }

    #[test]
    fn every_row_with_its_sense_and_corners() {
        let limits = Limits::read(Path::new(LIMITS)).unwrap();
        assert_eq!(limits.specs.len(), 14);
        let jitter = limits.bound("period_jitter").unwrap();
        assert_eq!((jitter.value, jitter.sense), (2.0, Sense::Max));
        assert!(jitter.holds_at("tt") && !jitter.holds_at("ss"));
        let start = limits.bound("start_mismatch").unwrap();
        assert_eq!(start.corners, Some(vec!["ss".to_string()]));
        assert!(limits.bound("ring_area").unwrap().holds_at("ff"));
        assert!(limits
            .bound("no_such_row")
            .unwrap_err()
            .contains("no no_such_row"));
    }

    #[test]
    fn sense_follows_the_file() {
        let dir = scratch("sense");
        let good = fs::read_to_string(LIMITS).unwrap();
        let path = dir.join("limits.toml");
        let read = |text: String| {
            fs::write(&path, text).unwrap();
            Limits::read(&path)
        };

        // linearity turned to a min row is held from below
        let turned = read(good.replacen("max = 6\n", "min = 6\n", 1)).unwrap();
        assert_eq!(turned.bounds.linearity.sense, Sense::Min);
        assert_eq!(turned.bounds.linearity.value, 6.0);

        // A row with both min and max has no one bound: refused where alytune holds
        // it, read where it does not
        let both = read(good.replacen("max = 6\n", "min = 1\nmax = 6\n", 1)).unwrap_err();
        assert!(
            both.message.contains("spec linearity has both min and max"),
            "{both}"
        );
        let ranged = good.replacen("max = 800\n", "min = 100\nmax = 800\n", 1);
        let limits = read(ranged).unwrap();
        let area = limits.specs.iter().find(|s| s.name == "ring_area").unwrap();
        assert_eq!((area.min, area.max), (Some(100.0), Some(800.0)));
        assert!(limits
            .bound("ring_area")
            .unwrap_err()
            .contains("both min and max"));
        let neither = read(good.replacen("max = 6\n", "", 1)).unwrap_err();
        assert!(
            neither.message.contains("spec linearity has no min or max"),
            "{neither}"
        );

        // Corners are names of [[corner]] rows, kept as their processes
        let renamed = good.replacen("name = \"tt\"", "name = \"typical\"", 1);
        let limits =
            read(renamed.replace("corners = [\"tt\"]", "corners = [\"typical\"]")).unwrap();
        assert_eq!(limits.bounds.mismatch.corners, Some(vec!["tt".to_string()]));
        let error = read(renamed).unwrap_err();
        assert!(
            error
                .message
                .contains("spec mismatch: \"tt\" is not a [[corner]] name"),
            "{error}"
        );
        let error = read(good.replacen("corners = [\"tt\"]", "corners = \"tt\"", 1)).unwrap_err();
        assert!(error.message.contains("corners is not a list"), "{error}");
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn margin_worse_and_beyond_in_either_sense() {
        let bound = |value: f64, sense: Sense| Bound {
            name: "row".to_string(),
            value,
            sense,
            corners: None,
        };
        let least = bound(600.0, Sense::Min);
        let most = bound(0.03, Sense::Max);
        assert_eq!(least.margin(660.0), 0.1);
        assert_eq!(least.margin(540.0), -0.1);
        assert!((most.margin(0.027) - 0.1).abs() < 1e-12);
        assert!((most.margin(0.033) + 0.1).abs() < 1e-12);
        for bound in [&least, &most] {
            assert!(bound.margin(bound.beyond(1e-3)) < 0.0);
            assert!(bound.margin(bound.beyond(-1e-3)) > 0.0);
            assert!((bound.margin(bound.beyond(1e-3)) + 1e-3).abs() < 1e-12);
        }
        assert!(Sense::Min.worse(1.0, 2.0) && !Sense::Min.worse(2.0, 1.0));
        assert!(Sense::Max.worse(2.0, 1.0) && !Sense::Max.worse(1.0, 2.0));
        for sense in [Sense::Min, Sense::Max] {
            assert!(!sense.worse(1.0, 1.0));
            assert!(sense.worse(f64::NAN, 1.0));
        }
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
