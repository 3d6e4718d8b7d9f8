use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::thread;

use crate::design::Design;
use crate::fit::{self, Error, Point};
use crate::limits::{Limits, Sense};
use crate::size;

/// Rows the sizing is steered by, each with the row of the limits whose sense its
/// worst value takes. period_jitter_0v8 is the project's row in signoff/vcro.toml that
/// carries the locked period_jitter bound to TUNE = 0.8 V; the limits file does not
/// hold it, so it takes the sense of period_jitter.
pub const ROWS: [(&str, &str); 8] = [
    ("f_max", "f_max"),
    ("tuning_ratio", "tuning_ratio"),
    ("linearity", "linearity"),
    ("duty_low", "duty_low"),
    ("duty_high", "duty_high"),
    ("supply_current", "supply_current"),
    ("period_jitter", "period_jitter"),
    ("period_jitter_0v8", "period_jitter"),
];

/// Each steering row in the order of ROWS with the sense of its row in the limits
pub fn senses(limits: &Limits) -> Result<Vec<(&'static str, Sense)>, String> {
    ROWS.iter()
        .map(|&(row, of)| Ok((row, limits.bound(of)?.sense)))
        .collect()
}

/// One figure of signoff's spec/values.csv
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub row: String,
    pub point: Point,
    pub value: f64,
}

/// Reads the schematic figures of the steering rows from a values.csv that signoff
/// wrote. Rows of other names, mismatch samples and extracted netlists are left out.
/// A point named by its corner alone is that corner of `corners`.
pub fn read(path: &Path, corners: &[Point]) -> Result<Vec<Value>, Error> {
    let text = fs::read_to_string(path)
        .map_err(|error| Error::new(path, format!("cannot read: {error}")))?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, "row,where,value,unit,netlist")) => {}
        Some((_, other)) => {
            return Err(Error::new(path, format!("unexpected header: {other}")));
        }
        None => return Err(Error::new(path, "empty file")),
    }

    let mut values = Vec::new();
    for (index, line) in lines {
        let garbled = || Error::new(path, format!("line {} does not parse: {line}", index + 1));
        let fields = split_csv(line).ok_or_else(garbled)?;
        if fields.len() != 5 {
            return Err(garbled());
        }
        let steering = ROWS.iter().any(|(row, _)| *row == fields[0]);
        if !steering || fields[4] != "schematic" || fields[1].contains("sample") {
            continue;
        }
        let value: f64 = fields[2].parse().map_err(|_| garbled())?;
        let point = match corners.iter().find(|corner| corner.process == fields[1]) {
            Some(corner) => corner.clone(),
            None => parse_point(&fields[1]).ok_or_else(garbled)?,
        };
        values.push(Value {
            row: fields[0].clone(),
            point,
            value,
        });
    }
    Ok(values)
}

/// Fields of one CSV line. A field in double quotes may hold commas, and a doubled
/// quote inside it stands for one. An unclosed quote is an error.
pub fn split_csv(line: &str) -> Option<Vec<String>> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match (c, quoted) {
            ('"', false) if field.is_empty() => quoted = true,
            ('"', true) if chars.peek() == Some(&'"') => {
                field.push('"');
                chars.next();
            }
            ('"', true) => quoted = false,
            (',', false) => fields.push(std::mem::take(&mut field)),
            _ => field.push(c),
        }
    }
    if quoted {
        return None;
    }
    fields.push(field);
    Some(fields)
}

/// A point as signoff names it, for example "ss temp=-40 vdd=1.62"
pub fn parse_point(text: &str) -> Option<Point> {
    let mut words = text.split_whitespace();
    let process = words.next()?;
    if !crate::design::CORNERS.contains(&process) {
        return None;
    }
    let (mut temp, mut vdd) = (None, None);
    for word in words {
        let (key, value) = word.split_once('=')?;
        let value: f64 = value.parse().ok()?;
        match key {
            "temp" => temp = Some(value),
            "vdd" => vdd = Some(value),
            _ => return None,
        }
    }
    Some(Point {
        process: process.to_string(),
        vdd: vdd?,
        temp: temp?,
        res: "nom".to_string(),
        cap: "nom".to_string(),
    })
}

/// Worst value of each steering row in its sense, in the order of `senses`. A row with
/// no value is an error, since the bench that gives it did not run.
pub fn worst(values: &[Value], senses: &[(&str, Sense)]) -> Result<Vec<Value>, String> {
    senses
        .iter()
        .map(|&(row, sense)| {
            values
                .iter()
                .filter(|value| value.row == row)
                .fold(None::<&Value>, |best, value| match best {
                    Some(best) if !sense.worse(value.value, best.value) => Some(best),
                    _ => Some(value),
                })
                .cloned()
                .ok_or(format!("no value of {row}"))
        })
        .collect()
}

/// Fits the model at the worst point of each row and prints it beside the bench
pub fn run(design: &Design, limits: &Limits, values: &Path, out: &Path) -> Result<String, Error> {
    let senses = senses(limits)
        .map_err(|message| Error::new(values, format!("cannot steer by the limits: {message}")))?;
    let worst = worst(&read(values, &limits.corners)?, &senses)
        .map_err(|message| Error::new(values, message))?;
    let mut points: Vec<Point> = Vec::new();
    for value in &worst {
        let point = limits
            .point(&value.point.process, value.point.vdd, value.point.temp)
            .ok_or_else(|| {
                Error::new(
                    values,
                    format!("{} is not a point of the limits", value.point.name()),
                )
            })?;
        if !points.contains(&point) {
            points.push(point);
        }
    }

    let fits: Vec<Result<fit::PointFit, Error>> = thread::scope(|scope| {
        let handles: Vec<_> = points
            .iter()
            .map(|point| {
                scope.spawn(move || fit::run_point(design, point, &out.join(point.name())))
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().expect("fit thread"))
            .collect()
    });

    let rows: Vec<(Point, Result<size::Row, Error>)> = points
        .iter()
        .zip(fits)
        .map(|(point, fitted)| {
            let row = fitted.and_then(|fitted| {
                size::evaluate(&fitted, design)
                    .map(|(row, _, _)| row)
                    .map_err(|error| Error::new(out, error.to_string()))
            });
            (point.clone(), row)
        })
        .collect();
    table(&worst, &rows, out)
}

/// The table of each worst value beside the model's figure at its point, from the
/// model's row (or the reason it has none) at every worst point. A point whose fit
/// failed keeps its place in the table with "no fit", and the table is then an error
/// that gives the reasons.
pub fn table(
    worst: &[Value],
    rows: &[(Point, Result<size::Row, Error>)],
    out: &Path,
) -> Result<String, Error> {
    let failures: Vec<&str> = rows
        .iter()
        .filter_map(|(_, row)| row.as_ref().err())
        .map(|error| error.message.as_str())
        .collect();

    let mut text =
        String::from("| Row | Worst point | Bench | Model |\n| --- | --- | --- | --- |\n");
    for value in worst {
        let (_, row) = rows
            .iter()
            .find(|(point, _)| {
                point.process == value.point.process
                    && point.vdd == value.point.vdd
                    && point.temp == value.point.temp
            })
            .expect("every worst point was fitted");
        let model = match row {
            Ok(row) => {
                size::figure(row, &value.row).map_or("stops".to_string(), |v| format!("{v:.4}"))
            }
            Err(_) => "no fit".to_string(),
        };
        writeln!(
            text,
            "| {} | {} | {:.4} | {model} |",
            value.row,
            value.point.name(),
            value.value
        )
        .unwrap();
    }
    if failures.is_empty() {
        Ok(text)
    } else {
        Err(Error::new(
            out,
            format!("{text}\nthe model has no fit at {}", failures.join("; ")),
        ))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::size::tests::row;

    const LIMITS: &str = "signoff/vcro.limits.toml";

    fn limits() -> Limits {
        Limits::read(Path::new(LIMITS)).unwrap()
    }

    fn senses(limits: &Limits) -> Vec<(&'static str, Sense)> {
        super::senses(limits).unwrap()
    }

    fn value(row: &str, point: &str, number: f64) -> Value {
        Value {
            row: row.to_string(),
            point: parse_point(point).unwrap(),
            value: number,
        }
    }

    #[test]
    fn points_as_signoff_names_them() {
        let point = parse_point("ss temp=-40 vdd=1.62").unwrap();
        assert_eq!(point.name(), "ss_1v62_m40");
        assert_eq!(
            parse_point("ff vdd=1.98 temp=125").unwrap().name(),
            "ff_1v98_125"
        );
        for bad in [
            "xx temp=-40 vdd=1.62",
            "ss temp=-40",
            "ss temp=cold vdd=1.62",
            "ss seed=3 temp=1 vdd=1",
            "",
        ] {
            assert!(parse_point(bad).is_none(), "{bad}");
        }
    }

    #[test]
    fn worst_in_either_order() {
        let low = value("duty_low", "sf temp=-40 vdd=1.62", 43.1);
        let high = value("duty_low", "tt temp=27 vdd=1.8", 48.0);
        let slow = value("f_max", "ss temp=-40 vdd=1.62", 510.0);
        let fast = value("f_max", "ff temp=-40 vdd=1.98", 1061.0);
        let small = value("linearity", "tt temp=125 vdd=1.98", 2.2);
        let large = value("linearity", "ss temp=-40 vdd=1.62", 15.8);
        let rest = [
            value("tuning_ratio", "fs temp=125 vdd=1.98", 1.6),
            value("duty_high", "fs temp=-40 vdd=1.62", 55.4),
            value("supply_current", "ff temp=125 vdd=1.98", 691.7),
            value("period_jitter", "tt temp=27 vdd=1.8", 0.2),
            value("period_jitter", "ss temp=125 vdd=1.62", 0.3),
            value("period_jitter_0v8", "tt temp=27 vdd=1.8", 0.4),
        ];
        let senses = senses(&limits());
        for reverse in [false, true] {
            let mut values = vec![
                low.clone(),
                high.clone(),
                slow.clone(),
                fast.clone(),
                small.clone(),
                large.clone(),
            ];
            values.extend(rest.iter().cloned());
            if reverse {
                values.reverse();
            }
            let worst = worst(&values, &senses).unwrap();
            assert_eq!(worst[0], slow);
            assert_eq!(worst[2], large);
            assert_eq!(worst[3], low);
            assert_eq!(worst[6].value, 0.3);
        }

        // A row that the benches never gave is an error
        let error = worst(std::slice::from_ref(&slow), &senses).unwrap_err();
        assert!(error.contains("tuning_ratio"), "{error}");
    }

    #[test]
    fn values_file_reads_and_refuses_garbage() {
        let dir = std::env::temp_dir().join(format!("alytune_beside_{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let good = dir.join("values.csv");
        fs::write(
            &good,
            "row,where,value,unit,netlist\n\
             f_max,ss temp=-40 vdd=1.62,510.317,MHz,schematic\n\
             startup,tt temp=27 vdd=1.8,1,,schematic\n\
             f_max,tt temp=27 vdd=1.8,700,MHz,extracted\n\
             duty_low,ss temp=-40 vdd=1.62 sample 3,44,%,schematic\n\
             mismatch,\"tt, sigma/mean of 40 samples\",0.005,,schematic\n",
        )
        .unwrap();
        let values = read(&good, &[]).unwrap();
        assert_eq!(values, [value("f_max", "ss temp=-40 vdd=1.62", 510.317)]);

        let garbled = dir.join("garbled.csv");
        fs::write(
            &garbled,
            "row,where,value,unit,netlist\nf_max,ss temp=-40 vdd=1.62,fast,MHz,schematic\n",
        )
        .unwrap();
        assert!(read(&garbled, &[])
            .unwrap_err()
            .message
            .contains("line 2 does not parse"));
        let short = dir.join("short.csv");
        fs::write(
            &short,
            "row,where,value,unit,netlist\nf_max,ss temp=-40 vdd=1.62\n",
        )
        .unwrap();
        assert!(read(&short, &[]).is_err());
        let header = dir.join("header.csv");
        fs::write(&header, "row,value\n").unwrap();
        assert!(read(&header, &[])
            .unwrap_err()
            .message
            .contains("unexpected header"));
        assert!(read(&dir.join("missing.csv"), &[])
            .unwrap_err()
            .message
            .contains("cannot read"));

        // A row without an at table is named by its corner alone
        let bare = dir.join("bare.csv");
        fs::write(
            &bare,
            "row,where,value,unit,netlist
period_jitter,tt,0.1935,ps rms,schematic
",
        )
        .unwrap();
        let typical = parse_point("tt temp=27 vdd=1.8").unwrap();
        let values = read(&bare, std::slice::from_ref(&typical)).unwrap();
        assert_eq!(
            values,
            [value("period_jitter", "tt temp=27 vdd=1.8", 0.1935)]
        );
        let slow = parse_point("ss temp=125 vdd=1.62").unwrap();
        assert!(read(&bare, &[slow])
            .unwrap_err()
            .message
            .contains("line 2 does not parse"));
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn csv_fields_with_quotes() {
        let fields = |line: &str| split_csv(line).unwrap();
        assert_eq!(fields("a,b,,d"), ["a", "b", "", "d"]);
        assert_eq!(
            fields("mismatch,\"tt, sigma/mean of 40 samples\",0.005,,schematic"),
            [
                "mismatch",
                "tt, sigma/mean of 40 samples",
                "0.005",
                "",
                "schematic"
            ]
        );
        assert_eq!(fields("\"say \"\"hi\"\"\",1"), ["say \"hi\"", "1"]);
        assert!(split_csv("f_max,\"tt, open,1").is_none());
    }

    #[test]
    fn senses_come_from_the_limits() {
        let limits = limits();
        let found = senses(&limits);
        let names: Vec<&str> = found.iter().map(|(row, _)| *row).collect();
        assert_eq!(names, ROWS.map(|(row, _)| row));
        for (row, sense) in &found {
            let of = ROWS.iter().find(|(name, _)| name == row).unwrap().1;
            assert_eq!(*sense, limits.bound(of).unwrap().sense, "{row}");
        }
        assert_eq!(found[0].1, Sense::Min);
        assert_eq!(found[2].1, Sense::Max);
        assert_eq!(found[7], ("period_jitter_0v8", Sense::Max));

        // A row whose sense the file turns picks its worst on the other side
        let mut turned = limits.clone();
        let linearity = turned.specs.iter_mut().find(|s| s.name == "linearity");
        let linearity = linearity.unwrap();
        (linearity.min, linearity.max) = (linearity.max, None);
        let senses = senses(&turned);
        let mut values: Vec<Value> = ROWS
            .iter()
            .filter(|(row, _)| *row != "linearity")
            .map(|(row, _)| value(row, "tt temp=27 vdd=1.8", 1.0))
            .collect();
        let small = value("linearity", "ss temp=-40 vdd=1.62", 2.2);
        let large = value("linearity", "ff temp=125 vdd=1.98", 15.8);
        values.extend([small.clone(), large]);
        assert_eq!(worst(&values, &senses).unwrap()[2], small);

        // A steering row that the limits do not hold to one bound is an error
        let mut both = limits.clone();
        let jitter = both.specs.iter_mut().find(|s| s.name == "period_jitter");
        jitter.unwrap().min = Some(0.1);
        let error = super::senses(&both).unwrap_err();
        assert!(
            error.contains("period_jitter has both min and max"),
            "{error}"
        );
        let mut none = limits;
        none.specs.retain(|s| s.name != "period_jitter");
        let error = super::senses(&none).unwrap_err();
        assert!(error.contains("no period_jitter"), "{error}");
    }

    // The table fails exactly when a worst point has no fit, wherever that point
    // stands among the fitted ones and among the worst values
    #[test]
    fn table_fails_where_a_worst_point_has_no_fit() {
        let out = Path::new("beside_out");
        let slow = value("f_max", "ss temp=-40 vdd=1.62", 510.0);
        let fast = value("duty_high", "ff temp=125 vdd=1.98", 55.4);
        let fitted = |value: &Value, f_high: f64| (value.point.clone(), Ok(row(f_high, 600e-6)));
        let failed = |value: &Value| {
            (
                value.point.clone(),
                Err(Error::new(out, "the ring form misses the delays")),
            )
        };
        for reverse in [false, true] {
            let mut worst = vec![slow.clone(), fast.clone()];
            if reverse {
                worst.reverse();
            }

            // Every worst point has a fit
            for mut rows in [
                vec![fitted(&slow, 520e6), fitted(&fast, 900e6)],
                vec![fitted(&fast, 900e6), fitted(&slow, 520e6)],
            ] {
                if reverse {
                    rows.reverse();
                }
                let text = table(&worst, &rows, out).unwrap();
                assert!(
                    text.contains("| f_max | ss_1v62_m40 | 510.0000 | 520.0000 |\n"),
                    "{text}"
                );
                assert!(
                    text.contains("| duty_high | ff_1v98_125 | 55.4000 | 53.0000 |\n"),
                    "{text}"
                );
                assert!(!text.contains("no fit"), "{text}");
            }

            // One of them has none, first or last
            for mut rows in [
                vec![failed(&slow), fitted(&fast, 900e6)],
                vec![fitted(&fast, 900e6), failed(&slow)],
                vec![fitted(&slow, 520e6), failed(&fast)],
                vec![failed(&fast), fitted(&slow, 520e6)],
            ] {
                if reverse {
                    rows.reverse();
                }
                let error = table(&worst, &rows, out).unwrap_err();
                assert_eq!(error.path, "beside_out");
                assert!(error.message.contains("| no fit |"), "{error}");
                assert!(
                    error
                        .message
                        .ends_with("\nthe model has no fit at the ring form misses the delays"),
                    "{error}"
                );
            }
        }
    }
}
