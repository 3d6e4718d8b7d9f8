use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::thread;

use crate::design::{Design, Kind};

pub mod cell;
pub mod deck;
pub mod device;
pub mod file;
pub mod spice;

pub use file::{format, load, write};

pub const MAX_WORKERS: usize = 20;

// RESULTS
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub process: String,
    pub vdd: f64,  // V
    pub temp: f64, // C
    pub res: String,
    pub cap: String,
}

impl Point {
    /// Folder and file name, for example ss_1v62_m40 or tt_1v98_125
    pub fn name(&self) -> String {
        let vdd = format!("{}", self.vdd);
        let vdd = if vdd.contains('.') {
            vdd.replace('.', "v")
        } else {
            format!("{vdd}v0")
        };
        let temp = format!("{}", self.temp).replace('-', "m").replace('.', "p");
        format!("{}_{vdd}_{temp}", self.process)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct DeviceFit {
    pub beta: f64, // S per um per V^exponent
    pub exponent: f64,
    pub vt0: f64,          // V
    pub gamma: f64,        // V^0.5
    pub phi: f64,          // V
    pub cgate: f64,        // F/um
    pub coverlap: f64,     // F/um
    pub cj_area: f64,      // F/um2
    pub cj_perimeter: f64, // F/um
    pub avt: f64,          // V um
    pub abeta: f64,        // um
}

#[derive(Debug, Clone, PartialEq)]
pub struct Delay {
    pub tune: f64,              // V
    pub outn_fall: Option<f64>, // s, None when the cell stopped
    pub outp_rise: Option<f64>,
    pub outn_rise: Option<f64>,
    pub outp_fall: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellFit {
    pub latch_p_outn: f64, // ohm
    pub latch_n_outn: f64,
    pub latch_p_outp: f64,
    pub latch_n_outp: f64,
    pub delays: Vec<Delay>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PointFit {
    pub point: Point,
    pub nfet: DeviceFit,
    pub pfet: DeviceFit,
    pub cell: CellFit,
}

// ERRORS
#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub path: String, // deck, run folder or file
    pub message: String,
}

impl Error {
    pub fn new(path: impl AsRef<Path>, message: impl Into<String>) -> Error {
        Error {
            path: path.as_ref().display().to_string(),
            message: message.into(),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.path, self.message)
    }
}

impl std::error::Error for Error {}

// RUN
pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT")
        .filter(|root| !root.is_empty())
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

/// Every point fitted in parallel, each in its own run folder, and written to `out`
pub fn run(design: &Design, points: &[Point], out: &Path) -> Result<Vec<PointFit>, Error> {
    let runs = out.join("runs");
    let workers = thread::available_parallelism()
        .map(|count| count.get())
        .unwrap_or(1)
        .clamp(1, MAX_WORKERS)
        .min(points.len());

    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<PointFit, Error>>>> = Mutex::new(vec![None; points.len()]);
    thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                if failed.load(Ordering::SeqCst) {
                    break;
                }
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(point) = points.get(index) else {
                    break;
                };
                let result = run_point(design, point, &runs.join(point.name()));
                match &result {
                    Ok(fit) => eprintln!("fit {}: done{}", point.name(), notes(fit)),
                    Err(error) => {
                        eprintln!("fit {}: failed", point.name());
                        eprintln!("  {error}");
                        failed.store(true, Ordering::SeqCst);
                    }
                }
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });

    let mut fits = Vec::new();
    for (point, result) in points.iter().zip(results.into_inner().unwrap()) {
        match result {
            Some(Ok(fit)) => fits.push(fit),
            Some(Err(error)) => return Err(error),
            None => {
                return Err(Error::new(
                    runs.join(point.name()),
                    "not run, another point failed first",
                ))
            }
        }
    }

    fs::create_dir_all(out).map_err(|error| Error::new(out, format!("cannot create: {error}")))?;
    for fit in &fits {
        write(
            fit,
            &out.join(format!("{}.toml", fit.point.name())),
            &design.path,
        )?;
    }
    Ok(fits)
}

fn notes(fit: &PointFit) -> String {
    let zero: Vec<&str> = [("nfet", &fit.nfet), ("pfet", &fit.pfet)]
        .iter()
        .filter(|(_, device)| device.abeta == 0.0)
        .map(|(name, _)| *name)
        .collect();
    if zero.is_empty() {
        String::new()
    } else {
        format!(" ({} abeta measured as zero)", zero.join(" and "))
    }
}

/// Every deck of one point, run one after another in folders under `dir`
pub fn run_point(design: &Design, point: &Point, dir: &Path) -> Result<PointFit, Error> {
    let models = deck::Models::find(&pdk_root(), point)?;
    let nfet = fit_device(design, &models, point, Kind::Nfet01v8, dir)?;
    let pfet = fit_device(design, &models, point, Kind::Pfet01v8, dir)?;

    let latch_dir = dir.join("latch");
    spice::run(&latch_dir, &deck::latch(design, &models, point))?;
    let latch = cell::read_latch(&latch_dir, point.vdd)?;

    let delay_dir = dir.join("delay");
    spice::run(&delay_dir, &deck::delay(design, &models, point))?;
    let delays = cell::read_delays(&delay_dir, point.vdd)?;

    Ok(PointFit {
        point: point.clone(),
        nfet,
        pfet,
        cell: CellFit {
            latch_p_outn: latch[0],
            latch_n_outn: latch[1],
            latch_p_outp: latch[2],
            latch_n_outp: latch[3],
            delays,
        },
    })
}

fn fit_device(
    design: &Design,
    models: &deck::Models,
    point: &Point,
    kind: Kind,
    dir: &Path,
) -> Result<DeviceFit, Error> {
    let name = kind.name().trim_end_matches("_01v8");

    let iv_dir = dir.join(format!("{name}_iv"));
    spice::run(&iv_dir, &deck::conductance(design, models, point, kind))?;
    let conductance = device::read_conductance(&iv_dir, kind, point.vdd)?;

    let cap_dir = dir.join(format!("{name}_cap"));
    spice::run(&cap_dir, &deck::capacitance(design, models, point, kind))?;
    let capacitance = device::read_capacitance(&cap_dir, kind.subckt(design.kit))?;

    let mismatch_dir = dir.join(format!("{name}_mismatch"));
    spice::run(&mismatch_dir, &deck::mismatch(design, models, point, kind))?;
    let slope = conductance.current_slope(point.vdd);
    let mismatch = device::read_mismatch(&mismatch_dir, kind.subckt(design.kit), slope)?;

    Ok(DeviceFit {
        beta: conductance.beta,
        exponent: conductance.exponent,
        vt0: conductance.vt0,
        gamma: conductance.gamma,
        phi: conductance.phi,
        cgate: capacitance.cgate,
        coverlap: capacitance.coverlap,
        cj_area: capacitance.cj_area,
        cj_perimeter: capacitance.cj_perimeter,
        avt: mismatch.avt,
        abeta: mismatch.abeta,
    })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn point(process: &str, vdd: f64, temp: f64) -> Point {
        Point {
            process: process.to_string(),
            vdd,
            temp,
            res: "nom".to_string(),
            cap: "nom".to_string(),
        }
    }

    #[test]
    fn point_names() {
        assert_eq!(point("ss", 1.62, -40.0).name(), "ss_1v62_m40");
        assert_eq!(point("tt", 1.98, 125.0).name(), "tt_1v98_125");
        assert_eq!(point("ff", 2.0, 27.5).name(), "ff_2v0_27p5");
    }

    #[test]
    fn error_names_path() {
        let error = Error::new("build/fit/runs/tt_1v8_27/latch/deck.sp", "exit status 1");
        assert_eq!(
            error.to_string(),
            "build/fit/runs/tt_1v8_27/latch/deck.sp: exit status 1"
        );
    }
}
