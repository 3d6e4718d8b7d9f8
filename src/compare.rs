use std::fmt::Write as _;
use std::path::Path;
use std::thread;

use crate::design::{Design, TUNE_HIGH, TUNE_LOW, TUNE_MISMATCH};
use crate::fit::deck::{self, Deck, Models, MAX_STEP, RAMP, RESET_END};
use crate::fit::{self, spice, Error, Point};
use crate::limits::Limits;
use crate::model::{self, Sizes};
use crate::netlist;
use crate::size;

pub const TUNES: [f64; 3] = [TUNE_LOW, TUNE_MISMATCH, TUNE_HIGH];

// RING TRANSIENT
// R and EN ramp as in the fit's decks, EN one nanosecond after R. Periods are
// counted from SKIP to STOP.
const ENABLE: f64 = RESET_END + 1e-9;
const SKIP: f64 = 6e-9;
const STOP: f64 = 20e-9;
const MIN_CROSSINGS: usize = 3;

/// Band of model over ngspice within which a frequency agrees
pub const AGREEMENT: (f64, f64) = (0.75, 1.33);

/// The three points of the comparison: typical, slow and hot at low supply, fast and
/// cold at high supply
pub fn points(limits: &Limits) -> Result<Vec<Point>, String> {
    let find = |process: &str, vdd: f64, temp: f64| {
        limits
            .point(process, vdd, temp)
            .ok_or_else(|| format!("no {process} point at {vdd} V, {temp} C in the limits"))
    };
    Ok(vec![
        find("tt", 1.8, 27.0)?,
        find("ss", 1.62, 125.0)?,
        find("ff", 1.98, -40.0)?,
    ])
}

/// Lumped ring of the design's netlist with the benches' load and wiring allowance
pub fn ring_deck(design: &Design, models: &Models, point: &Point) -> Deck {
    let mut text = deck::header("ring", "compare", models, point, false);
    text += ".include vcro.spice\n";
    writeln!(text, ".param tune={}", netlist::number(TUNES[0])).unwrap();
    text += "VDD vdd 0 {vdd}\nVTUNE tune 0 {tune}\n";
    let step = |at: f64| format!("PWL(0 0 {at:e} 0 {:e} {{vdd}})", at + RAMP);
    writeln!(text, "VR r 0 {}", step(RESET_END)).unwrap();
    writeln!(text, "VEN en 0 {}", step(ENABLE)).unwrap();

    let nets: Vec<String> = design
        .ports
        .vcro
        .iter()
        .map(|port| match port.as_str() {
            "VSS" => "0".to_string(),
            other => other.to_lowercase(),
        })
        .collect();
    writeln!(text, "{} {} vcro", netlist::BENCH_RING, nets.join(" ")).unwrap();
    text += &netlist::vcro_bench(design);
    text += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    for (index, tune) in TUNES.iter().enumerate() {
        if index > 0 {
            writeln!(text, "alterparam tune={}\nreset", netlist::number(*tune)).unwrap();
        }
        writeln!(text, "tran {MAX_STEP:e} {STOP:e} 0 {MAX_STEP:e}").unwrap();
        writeln!(text, "wrdata ring_{index}.dat v(ph0)").unwrap();
    }
    text += ".endc\n.end\n";
    Deck {
        name: "ring".to_string(),
        text,
        files: vec![("vcro.spice".to_string(), netlist::vcro(design))],
    }
}

/// Frequency from the rising VDD/2 crossings of PH0 after the settling time, 0 Hz
/// when the ring gives fewer than three crossings. A run that ends before STOP is an
/// error, so a cut run never reads as a stopped ring.
pub fn frequency(times: &[f64], volts: &[f64], vdd: f64) -> Result<f64, String> {
    let end = times.last().copied().unwrap_or(0.0);
    if end < STOP - MAX_STEP {
        return Err(format!("the ring run ends at {end:e} s, before {STOP:e} s"));
    }
    let level = 0.5 * vdd;
    let mut crossings = Vec::new();
    for index in 1..times.len() {
        let (t0, t1) = (times[index - 1], times[index]);
        let (v0, v1) = (volts[index - 1], volts[index]);
        if t0 >= SKIP && v0 < level && v1 >= level {
            crossings.push(t0 + (level - v0) / (v1 - v0) * (t1 - t0));
        }
    }
    if crossings.len() < MIN_CROSSINGS {
        return Ok(0.0);
    }
    Ok((crossings.len() - 1) as f64 / (crossings[crossings.len() - 1] - crossings[0]))
}

/// One line of the comparison
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub point: String,
    pub tune: f64,
    pub model: Option<f64>, // Hz, None where the model stops
    pub spice: f64,         // Hz, 0 where the ring stops
}

impl Line {
    pub fn ratio(&self) -> Option<f64> {
        self.model
            .filter(|_| self.spice > 0.0)
            .map(|model| model / self.spice)
    }

    pub fn agrees(&self) -> bool {
        match (self.model, self.spice > 0.0) {
            (None, false) => true,
            (Some(_), true) => {
                let ratio = self.ratio().unwrap_or(0.0);
                ratio >= AGREEMENT.0 && ratio <= AGREEMENT.1
            }
            _ => false,
        }
    }
}

fn one_point(design: &Design, point: &Point, dir: &Path) -> Result<Vec<Line>, Error> {
    let fitted = fit::run_point(design, point, &dir.join("fit"))?;
    let (model_point, _, _) =
        size::point(&fitted, design).map_err(|error| Error::new(dir, error.to_string()))?;
    let sizes = Sizes::from_design(design);

    let models = Models::find(&fit::pdk_root(), point)?;
    let ring_dir = dir.join("ring");
    spice::run(&ring_dir, &ring_deck(design, &models, point))?;

    let mut lines = Vec::new();
    for (index, &tune) in TUNES.iter().enumerate() {
        let path = ring_dir.join(format!("ring_{index}.dat"));
        let table = spice::read_table(&path, &["time", "v(ph0)"])?;
        let spice = frequency(&table.column(0), &table.column(1), point.vdd)
            .map_err(|message| Error::new(&path, message))?;
        lines.push(Line {
            point: point.name(),
            tune,
            model: model::ring(&model_point, &sizes, tune).map(|ring| ring.frequency),
            spice,
        });
    }
    Ok(lines)
}

/// Fits and simulates the three points side by side, one thread each
pub fn run(design: &Design, limits: &Limits, out: &Path) -> Result<Vec<Line>, Error> {
    let points = points(limits).map_err(|message| Error::new(out, message))?;
    let results: Vec<Result<Vec<Line>, Error>> = thread::scope(|scope| {
        let handles: Vec<_> = points
            .iter()
            .map(|point| scope.spawn(move || one_point(design, point, &out.join(point.name()))))
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().expect("comparison thread"))
            .collect()
    });
    let mut lines = Vec::new();
    for result in results {
        lines.extend(result?);
    }
    Ok(lines)
}

pub fn table(lines: &[Line]) -> String {
    let mut text = format!(
        "| Point | TUNE (V) | Model (MHz) | ngspice (MHz) | Model/ngspice | Within {} to {} |\n| --- | --- | --- | --- | --- | --- |\n",
        AGREEMENT.0, AGREEMENT.1
    );
    for line in lines {
        let model = line
            .model
            .map_or("stops".to_string(), |f| format!("{:.0}", f * 1e-6));
        let spice = if line.spice > 0.0 {
            format!("{:.0}", line.spice * 1e-6)
        } else {
            "stops".to_string()
        };
        let ratio = line
            .ratio()
            .map_or("-".to_string(), |ratio| format!("{ratio:.2}"));
        let verdict = if line.agrees() {
            "yes"
        } else {
            "no (listed miss)"
        };
        writeln!(
            text,
            "| {} | {:.1} | {model} | {spice} | {ratio} | {verdict} |",
            line.point, line.tune
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn square(period: f64, high: f64, stop: f64) -> (Vec<f64>, Vec<f64>) {
        let step = period / 100.0;
        let count = (stop / step).round() as usize + 1;
        let times: Vec<f64> = (0..count).map(|i| i as f64 * step).collect();
        let volts = times
            .iter()
            .map(|t| {
                if (t / period).fract() < 0.5 {
                    high
                } else {
                    0.0
                }
            })
            .collect();
        (times, volts)
    }

    #[test]
    fn frequency_of_a_square_wave() {
        let (times, volts) = square(1.25e-9, 1.8, STOP);
        let f = frequency(&times, &volts, 1.8).unwrap();
        assert!((f - 800e6).abs() / 800e6 < 1e-3, "{f}");
    }

    #[test]
    fn stopped_ring_reads_zero() {
        let (times, _) = square(1e-9, 1.8, STOP);
        let flat = vec![1.8; times.len()];
        assert_eq!(frequency(&times, &flat, 1.8), Ok(0.0));

        // Two crossings after the settling time are one short of a period count
        let (times, volts) = square(7e-9, 1.8, STOP);
        assert_eq!(frequency(&times, &volts, 1.8), Ok(0.0));
    }

    #[test]
    fn cut_run_is_an_error() {
        let (times, volts) = square(1.25e-9, 1.8, 5e-9);
        let error = frequency(&times, &volts, 1.8).unwrap_err();
        assert!(error.contains("before"), "{error}");
        assert!(frequency(&[], &[], 1.8).is_err());

        // Just short of the end and just at it
        let (mut times, volts) = square(1.25e-9, 1.8, STOP);
        let last = times.len() - 1;
        times[last] = STOP - 1.1 * MAX_STEP;
        assert!(frequency(&times, &volts, 1.8).is_err());
        times[last] = STOP;
        assert!(frequency(&times, &volts, 1.8).is_ok());
    }

    #[test]
    fn agreement_bounds_in_both_directions() {
        let line = |model: Option<f64>, spice: f64| Line {
            point: "tt".into(),
            tune: TUNE_MISMATCH,
            model,
            spice,
        };
        assert!(!line(Some(749e6), 1000e6).agrees());
        assert!(line(Some(751e6), 1000e6).agrees());
        assert!(line(Some(1329e6), 1000e6).agrees());
        assert!(!line(Some(1331e6), 1000e6).agrees());
        assert!(line(None, 0.0).agrees());
        assert!(!line(None, 500e6).agrees());
        assert!(!line(Some(500e6), 0.0).agrees());
    }
}
