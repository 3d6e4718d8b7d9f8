// Each test file uses its own part of these helpers
#![allow(dead_code)]

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use alytune::design::Design;
use alytune::fit::{self, deck, spice, Point};
use alytune::netlist;

pub const VDD: f64 = 1.8;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("benches")
        .join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn design() -> Design {
    Design::load(&root().join("designs/vcro.toml")).unwrap()
}

// TUNE points of the tune bench
pub fn tunes() -> Vec<f64> {
    design().sweep.tune_points()
}

pub fn typical() -> Point {
    Point {
        process: "tt".to_string(),
        vdd: VDD,
        temp: 27.0,
        res: "nom".to_string(),
        cap: "nom".to_string(),
    }
}

// RUNNING A BENCH
// The deck runs as signoff runs it, with the kit's models and the point in place of
// its own includes, and with the cell it names taken from `cell`. `settings` go in a
// .control block ahead of the deck's own.
pub fn run(bench: &str, name: &str, cell: &str, settings: &[&str]) -> Result<Run, fit::Error> {
    run_point(
        bench,
        name,
        cell,
        settings,
        |deck| deck.to_string(),
        &typical(),
    )
}

// The same at another supply
pub fn run_at_supply(bench: &str, name: &str, cell: &str, vdd: f64) -> Result<Run, fit::Error> {
    run_point(
        bench,
        name,
        cell,
        &[],
        |deck| deck.to_string(),
        &Point { vdd, ..typical() },
    )
}

// The same with the deck's text edited first, for cases the deck does not offer
pub fn run_edited(
    bench: &str,
    name: &str,
    cell: &str,
    edit: impl Fn(&str) -> String,
) -> Result<Run, fit::Error> {
    run_point(bench, name, cell, &[], edit, &typical())
}

pub fn run_point(
    bench: &str,
    name: &str,
    cell: &str,
    settings: &[&str],
    edit: impl Fn(&str) -> String,
    point: &Point,
) -> Result<Run, fit::Error> {
    run_design(bench, name, cell, settings, edit, point, &design())
}

// The same with the bench include written from another design
pub fn run_design(
    bench: &str,
    name: &str,
    cell: &str,
    settings: &[&str],
    edit: impl Fn(&str) -> String,
    point: &Point,
    design: &Design,
) -> Result<Run, fit::Error> {
    let dir = scratch(name);
    let text =
        edit(&fs::read_to_string(root().join("benches").join(format!("{bench}.sp"))).unwrap());
    let (title, body) = text.split_once('\n').unwrap();
    let models = deck::Models::find(&fit::pdk_root(), point).unwrap();
    let header = deck::header(bench, "a test", &models, point, false);
    let mut deck_text = format!("{title}\n");
    deck_text += header.split_once('\n').unwrap().1;
    if !settings.is_empty() {
        deck_text += ".control\n";
        for setting in settings {
            writeln!(deck_text, "{setting}").unwrap();
        }
        deck_text += ".endc\n";
    }
    deck_text += &body
        .replace("$ROOT/build/spice/", "")
        .replace("build/spice/", "")
        .replace("$ROOT/benches/", &format!("{}/benches/", root().display()));
    let files = vec![
        (netlist::RING_FILE.to_string(), cell.to_string()),
        (netlist::BENCH_FILE.to_string(), netlist::vcro_bench(design)),
    ];
    spice::run(
        &dir,
        &deck::Deck {
            name: bench.to_string(),
            text: deck_text,
            files,
        },
    )?;
    let log = fs::read_to_string(dir.join(spice::LOG)).unwrap();
    Ok(Run {
        dir,
        figures: figures(&log),
    })
}

pub struct Run {
    pub dir: PathBuf,
    pub figures: BTreeMap<String, f64>,
}

impl Run {
    pub fn figure(&self, name: &str) -> f64 {
        *self
            .figures
            .get(name)
            .unwrap_or_else(|| panic!("{name} not printed: {:?}", self.figures))
    }
}

// "name = number" lines, as signoff reads them
pub fn figures(log: &str) -> BTreeMap<String, f64> {
    log.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            let name = name.trim();
            let value: f64 = value.trim().parse().ok()?;
            name.chars()
                .all(|c| c.is_ascii_alphanumeric() || c == '_')
                .then(|| (name.to_string(), value))
        })
        .collect()
}

// STAND-IN FOR THE RING
// Pulses on the eight phases whose frequency follows the parameter tune as
// f0 + slope (tune - 0.8) + bow (tune - 0.8)(1.7 - tune), a resistor that draws a
// known current from VDD, and the inner nets that the wiring allowance reaches.
#[derive(Clone)]
pub struct StandIn {
    pub f0: f64,
    pub slope: f64,
    pub bow: f64,
    pub duty: [f64; 8],  // fraction of the period above VDD/2
    pub shift: [f64; 8], // of T/8, added to the ideal place of each phase
    pub current: f64,    // A
    pub cut_at: Option<f64>,
}

impl StandIn {
    pub fn even() -> StandIn {
        StandIn {
            f0: 400e6,
            slope: 500e6,
            bow: 0.0,
            duty: [0.5; 8],
            shift: [0.0; 8],
            current: 400e-6,
            cut_at: None,
        }
    }

    pub fn frequency(&self, tune: f64) -> f64 {
        self.f0 + self.slope * (tune - 0.8) + self.bow * (tune - 0.8) * (1.7 - tune)
    }

    pub fn netlist(&self) -> String {
        const EDGE: f64 = 20e-12;
        let mut text = String::from("* stand-in for the ring\n");
        writeln!(
            text,
            ".param standin_period = {{1/({:e} + {:e}*(tune - 0.8) + {:e}*(tune - 0.8)*(1.7 - tune))}}",
            self.f0, self.slope, self.bow
        )
        .unwrap();
        text += STANDIN_STAGE;
        text += ".subckt vcro TUNE EN R PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS\n";
        for index in 0..8 {
            // The crossing of a linear edge sits half an edge after the pulse starts
            let place = (index as f64 + self.shift[index]) / 8.0;
            writeln!(
                text,
                "VPH{index} PH{index} VSS PULSE(0 {{vdd}} {{1n + {place}*standin_period}} {EDGE:e} {EDGE:e} {{{}*standin_period - {EDGE:e}}} {{standin_period}})",
                self.duty[index]
            )
            .unwrap();
        }
        writeln!(text, "RSUPPLY VDD VSS {{vdd/{:e}}}", self.current).unwrap();
        text += &standin_end(self.cut_at);
        text
    }
}

// Inner nets of a stand-in that the wiring allowance reaches
pub const STANDIN_STAGE: &str =
    ".subckt standin_stage VSS\nRAP AP VSS 1k\nRAN AN VSS 1k\n.ends standin_stage\n";

/// The stand-in's four stages and its end, with a cut of the transient at `cut_at`
pub fn standin_end(cut_at: Option<f64>) -> String {
    let mut text = String::new();
    for k in 1..=4 {
        writeln!(text, "XSTAGE{k} VSS standin_stage").unwrap();
    }
    if let Some(at) = cut_at {
        // Not a number after this time, which stops the transient there
        writeln!(
            text,
            "BCUT CUT VSS V = time > {at:e} ? sqrt(-1) : 0\nRCUT CUT VSS 1k"
        )
        .unwrap();
    }
    text += ".ends vcro\n";
    text
}

pub fn close(actual: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(
        (actual - expected).abs() <= tolerance,
        "{what}: {actual} against {expected}"
    );
}

pub fn tune_points(standin: &StandIn) -> Vec<(f64, f64)> {
    tunes()
        .iter()
        .map(|&tune| (tune, standin.frequency(tune)))
        .collect()
}

// Least-squares slope of the same points, the second calculation of kvco
pub fn slope(points: &[(f64, f64)]) -> f64 {
    let count = points.len() as f64;
    let (sx, sy) = points
        .iter()
        .fold((0.0, 0.0), |(sx, sy), (x, y)| (sx + x, sy + y));
    let (mx, my) = (sx / count, sy / count);
    let sxy: f64 = points.iter().map(|(x, y)| (x - mx) * (y - my)).sum();
    let sxx: f64 = points.iter().map(|(x, _)| (x - mx) * (x - mx)).sum();
    sxy / sxx
}

// WAVEFORMS
pub fn ring_netlist() -> String {
    netlist::vcro(&design())
}

// Rising VDD/2 crossings of one column after `from`, interpolated
pub fn rising(table: &spice::Table, column: usize, from: f64) -> Vec<f64> {
    let level = VDD / 2.0;
    table
        .rows
        .windows(2)
        .filter(|pair| pair[0][0] >= from && pair[0][column] < level && pair[1][column] >= level)
        .map(|pair| {
            let (t0, v0, t1, v1) = (pair[0][0], pair[0][column], pair[1][0], pair[1][column]);
            t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        })
        .collect()
}

// Time above VDD/2 between two instants, with the wave straight between samples
pub fn time_above(table: &spice::Table, column: usize, from: f64, to: f64) -> f64 {
    let level = VDD / 2.0;
    let mut total = 0.0;
    for pair in table.rows.windows(2) {
        let (t0, v0, t1, v1) = (pair[0][0], pair[0][column], pair[1][0], pair[1][column]);
        let (low, high) = (t0.max(from), t1.min(to));
        if high <= low {
            continue;
        }
        let at = |t: f64| v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        // Split the piece at its crossing, if it has one
        let cross = if (v0 - level) * (v1 - level) < 0.0 {
            t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        } else {
            low
        };
        let cross = cross.clamp(low, high);
        for (a, b) in [(low, cross), (cross, high)] {
            if b > a && at(0.5 * (a + b)) > level {
                total += b - a;
            }
        }
    }
    total
}
