use std::fmt;
use std::fmt::Write as _;

use crate::design::{Design, TUNE_HIGH, TUNE_LOW, TUNE_MISMATCH};
use crate::fit::{DeviceFit, PointFit};
use crate::limits::{Bound, Bounds, Sense};
use crate::model::{self, Edge, Point, Sizes};

pub const ELEMENTARY_CHARGE: f64 = 1.602176634e-19; // C

// Worst RMS error of ln(delay) that the latch fit accepts, about 30 %, just past the
// upper ratio that the comparison allows on a frequency
pub const LATCH_FIT_LIMIT: f64 = 0.3;

#[derive(Debug)]
pub struct Error {
    pub point: String,
    pub message: String,
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.point, self.message)
    }
}

// UNITS
/// kT/q in V
pub fn thermal_voltage(temp_c: f64) -> f64 {
    model::BOLTZMANN * (temp_c + 273.15) / ELEMENTARY_CHARGE
}

/// The fit works per um, the model in SI units
pub fn device(fit: &DeviceFit, temp_c: f64) -> model::Device {
    model::Device {
        slope: 1.4,
        thermal: thermal_voltage(temp_c),
        beta: fit.beta * 1e6,
        exponent: fit.exponent,
        vt0: fit.vt0,
        gamma: fit.gamma,
        phi: fit.phi,
        cgate: fit.cgate * 1e6,
        coverlap: fit.coverlap * 1e6,
        cj_area: fit.cj_area * 1e12,
        cj_perimeter: fit.cj_perimeter * 1e6,
        avt: fit.avt * 1e-6,
        abeta: fit.abeta * 1e-6,
    }
}

// LATCH FIT
/// Measured mean delay of each edge at one TUNE value, None where the cell stopped
fn measured(delay: &crate::fit::Delay, edge: Edge) -> Option<f64> {
    let (a, b) = match edge {
        Edge::Fall => (delay.outn_fall, delay.outp_fall),
        Edge::Rise => (delay.outp_rise, delay.outn_rise),
    };
    Some(0.5 * (a? + b?))
}

/// Where a fitted latch resistance ended in its search range
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Found {
    Inside,
    Static,    // on the DC value, the latch at full gate drive
    Unbounded, // on the top of the range, where the delays no longer bound it
}

/// Result of fitting one latch resistance
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LatchFit {
    pub resistance: f64,   // ohm
    pub static_value: f64, // ohm, from the DC sweep
    pub rms: f64,          // RMS error of ln(delay) of this edge over the measured points
    pub found: Found,
}

impl LatchFit {
    /// Resistance for the table, a lower bound where the fit is unbounded
    pub fn shown(&self) -> String {
        match self.found {
            Found::Inside => format!("{:.0}", self.resistance),
            Found::Static => format!("{:.0} (static)", self.resistance),
            Found::Unbounded => format!("> {:.0}", self.resistance),
        }
    }
}

// Latch fit range, times the DC values
pub const LATCH_FIT_SPAN: f64 = 10.0;
const LATCH_FIT_STEPS: usize = 24;

// Steps that count as an end
const LATCH_FIT_EDGE: f64 = 1e-3;

/// RMS error of ln(delay) of one edge over the measured TUNE points. A point where the
/// cell stopped must stop in the model too, and counts as an error of ln 2 where it
/// does not.
fn delay_error(point: &Point, sizes: &Sizes, fit: &PointFit, edge: Edge) -> f64 {
    let mut sum = 0.0;
    for delay in &fit.cell.delays {
        let model = model::edge_delay(point, sizes, delay.tune, edge);
        sum += match (model, measured(delay, edge)) {
            (Some(model), Some(delay)) => (model / delay).ln().powi(2),
            (None, None) => 0.0,
            _ => std::f64::consts::LN_2.powi(2),
        };
    }
    (sum / fit.cell.delays.len() as f64).sqrt()
}

/// Reqn and Reqp together, by least squares of ln(delay) of both edges with the ring
/// form of model::edge_delays over the measured TUNE points. Both halves switch
/// together and the latch device opposing an edge loses gate drive as its partner
/// moves, so the effective resistance is searched from the DC value (the latch at
/// full drive) up to LATCH_FIT_SPAN times it. A result on the top of that range is
/// no value, only a lower bound (Found::Unbounded).
pub fn fit_latches(
    point: &Point,
    sizes: &Sizes,
    fit: &PointFit,
    static_n: f64,
    static_p: f64,
) -> Result<(LatchFit, LatchFit), String> {
    if fit.cell.delays.is_empty() {
        return Err("no delay was measured".to_string());
    }
    let mut trial = point.clone();
    let mut total = |n: f64, p: f64| {
        trial.latch_n = n;
        trial.latch_p = p;
        let rise = delay_error(&trial, sizes, fit, Edge::Rise);
        let fall = delay_error(&trial, sizes, fit, Edge::Fall);
        (rise * rise + fall * fall).sqrt()
    };
    let at = |base: f64, index: f64| base * LATCH_FIT_SPAN.powf(index / LATCH_FIT_STEPS as f64);

    // Grid, then golden sections
    let mut best = (0.0, 0.0, f64::INFINITY);
    for i in 0..=LATCH_FIT_STEPS {
        for j in 0..=LATCH_FIT_STEPS {
            let error = total(at(static_n, i as f64), at(static_p, j as f64));
            if error < best.2 {
                best = (i as f64, j as f64, error);
            }
        }
    }
    let (mut i, mut j) = (best.0, best.1);
    let last = LATCH_FIT_STEPS as f64;
    for _ in 0..4 {
        i = golden((i - 1.0).max(0.0), (i + 1.0).min(last), |x| {
            total(at(static_n, x), at(static_p, j))
        });
        j = golden((j - 1.0).max(0.0), (j + 1.0).min(last), |y| {
            total(at(static_n, i), at(static_p, y))
        });
    }

    trial.latch_n = at(static_n, i);
    trial.latch_p = at(static_p, j);
    let found = |index: f64| {
        if index >= last - LATCH_FIT_EDGE {
            Found::Unbounded
        } else if index <= LATCH_FIT_EDGE {
            Found::Static
        } else {
            Found::Inside
        }
    };
    Ok((
        LatchFit {
            resistance: trial.latch_n,
            static_value: static_n,
            rms: delay_error(&trial, sizes, fit, Edge::Rise),
            found: found(i),
        },
        LatchFit {
            resistance: trial.latch_p,
            static_value: static_p,
            rms: delay_error(&trial, sizes, fit, Edge::Fall),
            found: found(j),
        },
    ))
}

/// A latch fit whose delays miss the ring form by more than LATCH_FIT_LIMIT is refused
pub fn accept(latch: &LatchFit, edge: Edge) -> Result<(), String> {
    if latch.rms.is_nan() || latch.rms > LATCH_FIT_LIMIT {
        return Err(format!(
            "the ring form misses the measured {edge:?} delays by {:.1} % rms at best (R_eq = {:.0} ohm, {:.0} ohm static)",
            100.0 * latch.rms,
            latch.resistance,
            latch.static_value
        ));
    }
    Ok(())
}

/// Minimum of a function on [a, b] by golden section
fn golden(mut a: f64, mut b: f64, mut function: impl FnMut(f64) -> f64) -> f64 {
    let ratio = (5.0_f64.sqrt() - 1.0) / 2.0;
    for _ in 0..40 {
        let c = b - ratio * (b - a);
        let d = a + ratio * (b - a);
        if function(c) < function(d) {
            b = d;
        } else {
            a = c;
        }
    }
    0.5 * (a + b)
}

/// Model point from one fit, with Reqn and Reqp fitted for the design's latch
pub fn point(fit: &PointFit, design: &Design) -> Result<(Point, LatchFit, LatchFit), Error> {
    let sizes = Sizes::from_design(design);
    let static_n = 0.5 * (fit.cell.latch_n_outn + fit.cell.latch_n_outp);
    let static_p = 0.5 * (fit.cell.latch_p_outn + fit.cell.latch_p_outp);
    let mut point = Point {
        vdd: fit.point.vdd,
        temp_c: fit.point.temp,
        nfet: device(&fit.nfet, fit.point.temp),
        pfet: device(&fit.pfet, fit.point.temp),
        latch_n: static_n,
        latch_p: static_p,
        latch_width: sizes.latch_width(),
    };
    let failed = |message: String| Error {
        point: fit.point.name(),
        message,
    };
    let (rise, fall) = fit_latches(&point, &sizes, fit, static_n, static_p).map_err(failed)?;
    for (edge, latch) in [(Edge::Rise, rise), (Edge::Fall, fall)] {
        accept(&latch, edge).map_err(failed)?;
    }
    point.latch_n = rise.resistance;
    point.latch_p = fall.resistance;
    Ok((point, rise, fall))
}

// TABLE
/// One line of the size table
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub f_low: Option<f64>,  // Hz at TUNE_LOW
    pub f_high: Option<f64>, // Hz at TUNE_HIGH
    pub margin: f64,         // R_eq/R_V at TUNE_LOW, stronger half
    pub margin_three_sigma: Option<f64>,
    pub margin_lower_bound: bool, // a latch fit is unbounded, so the margin is at least this
    pub duty_min: Option<f64>,    // percent over the tune points
    pub duty_max: Option<f64>,
    pub linearity: Option<f64>,  // percent of span
    pub current: Option<f64>,    // A at TUNE_HIGH
    pub jitter: Option<f64>,     // s rms at TUNE_HIGH
    pub jitter_low: Option<f64>, // s rms at TUNE_LOW
    pub spread: Option<f64>,     // sigma(f)/f at TUNE_MISMATCH
}

/// Least and greatest of a list, None for an empty one
pub fn extremes(values: &[f64]) -> Option<(f64, f64)> {
    let first = *values.first()?;
    Some(values.iter().fold((first, first), |(low, high), &value| {
        (low.min(value), high.max(value))
    }))
}

/// One line of the table over the TUNE points `tunes`, from TUNE_LOW to TUNE_HIGH.
/// `unbounded` says that a latch fit of this point is a lower bound, which makes the
/// start margin one too.
pub fn row(name: &str, point: &Point, sizes: &Sizes, unbounded: bool, tunes: &[f64]) -> Row {
    let rings: Vec<Option<model::Ring>> = tunes
        .iter()
        .map(|&tune| model::ring(point, sizes, tune))
        .collect();
    let all: Option<Vec<model::Ring>> = rings.iter().copied().collect();
    let frequency = |index: usize| rings[index].map(|ring| ring.frequency);
    let duties = all.as_ref().and_then(|rings| {
        let duties: Vec<f64> = rings.iter().map(|ring| ring.duty).collect();
        extremes(&duties)
    });
    Row {
        name: name.to_string(),
        f_low: frequency(0),
        f_high: frequency(tunes.len() - 1),
        margin: model::latch_margin(point, sizes, TUNE_LOW),
        margin_three_sigma: model::margin_three_sigma(point, sizes, TUNE_LOW),
        margin_lower_bound: unbounded,
        duty_min: duties.map(|(low, _)| low),
        duty_max: duties.map(|(_, high)| high),
        linearity: all.as_ref().map(|rings| {
            let points: Vec<(f64, f64)> = tunes
                .iter()
                .zip(rings)
                .map(|(&tune, ring)| (tune, ring.frequency))
                .collect();
            model::linearity(&points)
        }),
        current: model::power(point, sizes, TUNE_HIGH).map(|power| power.supply_current(point.vdd)),
        jitter: model::period_jitter(point, sizes, TUNE_HIGH),
        jitter_low: model::period_jitter(point, sizes, TUNE_LOW),
        spread: model::frequency_spread(point, sizes, TUNE_MISMATCH),
    }
}

/// The model's line of the table at one fitted point, with its two latch fits
pub fn evaluate(fit: &PointFit, design: &Design) -> Result<(Row, LatchFit, LatchFit), Error> {
    let (point, rise, fall) = point(fit, design)?;
    let unbounded = [rise.found, fall.found].contains(&Found::Unbounded);
    let sizes = Sizes::from_design(design);
    let tunes = design.sweep.tune_points();
    let row = row(&fit.point.name(), &point, &sizes, unbounded, &tunes);
    Ok((row, rise, fall))
}

/// The model's value of a row of the specification, in the unit the bench prints
pub fn figure(row: &Row, name: &str) -> Option<f64> {
    match name {
        "f_max" => row.f_high.map(|f| f * 1e-6),
        "tuning_ratio" => Some(row.f_high? / row.f_low?),
        "linearity" => row.linearity,
        "duty_low" => row.duty_min,
        "duty_high" => row.duty_max,
        "supply_current" => row.current.map(|i| i * 1e6),
        "mismatch" => row.spread,
        "period_jitter" => row.jitter.map(|sigma| sigma * 1e12),
        "period_jitter_0v8" => row.jitter_low.map(|sigma| sigma * 1e12),
        _ => None,
    }
}

fn show(value: Option<f64>, scale: f64, decimals: usize) -> String {
    match value {
        Some(value) => format!("{:.*}", decimals, value * scale),
        None => "stops".to_string(),
    }
}

pub fn header() -> String {
    let (low, high, mismatch) = (TUNE_LOW, TUNE_HIGH, TUNE_MISMATCH);
    format!(
        "| Point | f {low} V (MHz) | f {high} V (MHz) | Ratio | R_eq/R_V {low} V | 3 sigma | Duty (%) \
         | Linearity (% span) | IDD {high} V (uA) | Jitter {low} V (ps rms) | Jitter {high} V (ps rms) \
         | sigma(f)/f {mismatch} V (%) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- \
         | --- | --- |\n"
    )
}

pub fn format_row(row: &Row) -> String {
    let ratio = match (row.f_low, row.f_high) {
        (Some(low), Some(high)) => format!("{:.2}", high / low),
        _ => "-".to_string(),
    };
    let duty = match (row.duty_min, row.duty_max) {
        (Some(low), Some(high)) => format!("{low:.1} to {high:.1}"),
        _ => "stops".to_string(),
    };
    let bound = if row.margin_lower_bound { "> " } else { "" };
    format!(
        "| {} | {} | {} | {} | {bound}{:.2} | {bound}{} | {} | {} | {} | {} | {} | {} |\n",
        row.name,
        show(row.f_low, 1e-6, 0),
        show(row.f_high, 1e-6, 0),
        ratio,
        row.margin,
        show(row.margin_three_sigma, 1.0, 2),
        duty,
        show(row.linearity, 1.0, 2),
        show(row.current, 1e6, 0),
        show(row.jitter_low, 1e12, 2),
        show(row.jitter, 1e12, 2),
        show(row.spread, 100.0, 2),
    )
}

// MARGINS
/// Name of the start margin at three sigma among the margins
pub const START_MARGIN: &str = "start at 3 sigma";

/// The start margin at three sigma is held to 1, a bound of the model that no row of
/// the limits states
pub fn start_bound() -> Bound {
    Bound {
        name: START_MARGIN.to_string(),
        value: 1.0,
        sense: Sense::Min,
        corners: None,
    }
}

/// Relative distance of each predicted figure from its limit in the limit's sense,
/// negative where the limit is missed and -1 where the ring stops. A row is left out at
/// a point whose corner it does not hold at (mismatch is only a row at the typical
/// corner).
pub fn margins(row: &Row, point: &crate::fit::Point, bounds: &Bounds) -> Vec<(String, f64)> {
    let start = start_bound();
    let held = [
        &bounds.f_max,
        &bounds.tuning_ratio,
        &bounds.linearity,
        &bounds.duty_low,
        &bounds.duty_high,
        &bounds.supply_current,
        &start,
        &bounds.mismatch,
    ];
    held.into_iter()
        .filter(|bound| bound.holds_at(&point.process))
        .map(|bound| {
            let value = match bound.name.as_str() {
                START_MARGIN => row.margin_three_sigma,
                name => figure(row, name),
            };
            (bound.name.clone(), value.map_or(-1.0, |v| bound.margin(v)))
        })
        .collect()
}

/// The least margin of all, with the figure and point it belongs to. The first of
/// equal margins is kept.
pub fn weakest(margins: &[(String, f64)]) -> Option<(String, f64)> {
    let mut worst: Option<&(String, f64)> = None;
    for margin in margins {
        if worst.is_none_or(|(_, value)| margin.1 < *value) {
            worst = Some(margin);
        }
    }
    worst.cloned()
}

// REPORT
/// The size table at every fitted point, the latch fits beside it and the weakest
/// point of all
pub fn report(design: &Design, fits: &[PointFit], bounds: &Bounds) -> Result<String, Error> {
    let mut text = format!(
        "{}: model at every point of the limits\n\n{}",
        design.path,
        header()
    );
    let mut fitted = String::from(
        "| Point | Reqn (ohm) | rms (%) | Reqp (ohm) | rms (%) |\n| --- | --- | --- | --- | --- |\n",
    );
    let mut all_margins = Vec::new();
    for fit in fits {
        let (row, rise, fall) = evaluate(fit, design)?;
        text.push_str(&format_row(&row));
        writeln!(
            fitted,
            "| {} | {} | {:.1} | {} | {:.1} |",
            row.name,
            rise.shown(),
            100.0 * rise.rms,
            fall.shown(),
            100.0 * fall.rms
        )
        .unwrap();
        for (figure, value) in margins(&row, &fit.point, bounds) {
            all_margins.push((format!("{figure} at {}", row.name), value));
        }
    }
    text.push_str("\nLatch resistances fitted with the delay form\n\n");
    text.push_str(&fitted);
    writeln!(
        text,
        "\n\"static\" is the latch at full gate drive, the floor of the search. \"> R\" is the top of the\nsearch ({LATCH_FIT_SPAN} times the static value), where the delays no longer bound R_eq, so the\npoint's start margin is a lower bound."
    )
    .unwrap();
    if let Some((place, value)) = weakest(&all_margins) {
        let side = if value < 0.0 { "past" } else { "inside" };
        writeln!(
            text,
            "\nWeakest point: {place}, {:.1} % {side} its limit",
            100.0 * value.abs()
        )
        .unwrap();
    }
    Ok(text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::fit;
    use crate::limits::Limits;
    use std::path::Path;

    const LIMITS: &str = "signoff/vcro.limits.toml";

    fn bounds() -> Bounds {
        Limits::read(Path::new(LIMITS)).unwrap().bounds
    }

    fn fixture() -> (PointFit, Design) {
        let fit = fit::load(Path::new("tests/cases/fit/tt_1v98_m40.toml")).unwrap();
        // The design the fixture was fitted from
        let design = Design::load(Path::new("designs/vcro.toml")).unwrap();
        (fit, design)
    }

    pub(crate) fn row(f_high: f64, current: f64) -> Row {
        Row {
            name: "tt_1v98_m40".into(),
            f_low: Some(400e6),
            f_high: Some(f_high),
            margin: 2.0,
            margin_three_sigma: Some(1.5),
            margin_lower_bound: false,
            duty_min: Some(47.0),
            duty_max: Some(53.0),
            linearity: Some(3.0),
            current: Some(current),
            jitter: Some(1e-13),
            jitter_low: Some(2e-13),
            spread: Some(0.01),
        }
    }

    fn margin_of(row: &Row, point: &fit::Point, figure: &str) -> f64 {
        margins(row, point, &bounds())
            .into_iter()
            .find(|(name, _)| *name == figure)
            .unwrap_or_else(|| panic!("no margin {figure}"))
            .1
    }

    #[test]
    fn margins_just_past_each_side_of_every_limit() {
        let (fit, _) = fixture();
        let base = row(700e6, 600e-6);
        for (name, value) in margins(&base, &fit.point, &bounds()) {
            assert!(value > 0.0, "{name} fails on the base row");
        }

        // Each case: the bound, and the change that sets its figure on a row. The row
        // is moved 0.1 % of the bound inside it and past it, in the bound's own sense.
        type Change = fn(&mut Row, f64);
        let limits = bounds();
        let cases: [(Bound, Change); 8] = [
            (limits.f_max.clone(), |row, mhz| {
                row.f_high = Some(mhz * 1e6)
            }),
            (limits.tuning_ratio.clone(), |row, ratio| {
                row.f_low = Some(row.f_high.unwrap() / ratio)
            }),
            (limits.linearity.clone(), |row, pct| {
                row.linearity = Some(pct)
            }),
            (limits.duty_low.clone(), |row, pct| row.duty_min = Some(pct)),
            (limits.duty_high.clone(), |row, pct| {
                row.duty_max = Some(pct)
            }),
            (limits.supply_current.clone(), |row, ua| {
                row.current = Some(ua * 1e-6)
            }),
            (start_bound(), |row, margin| {
                row.margin_three_sigma = Some(margin)
            }),
            (limits.mismatch.clone(), |row, spread| {
                row.spread = Some(spread)
            }),
        ];
        for (bound, change) in cases {
            let figure = bound.name.as_str();
            for past in [false, true] {
                let mut changed = base.clone();
                change(&mut changed, bound.beyond(if past { 1e-3 } else { -1e-3 }));
                let margin = margin_of(&changed, &fit.point, figure);
                assert_eq!(margin < 0.0, past, "{figure}, past {past}: {margin}");
                assert!(
                    margin.abs() < 0.005,
                    "{figure}: {margin} is not just at the limit"
                );
                let expected = if past { -1e-3 } else { 1e-3 };
                assert!((margin - expected).abs() < 1e-9, "{figure}: {margin}");
            }
        }
    }

    #[test]
    fn stopped_ring_and_mismatch_at_tt_only() {
        let (fit, _) = fixture();
        let mut stopped = row(700e6, 600e-6);
        stopped.f_high = None;
        assert_eq!(margin_of(&stopped, &fit.point, "f_max"), -1.0);
        stopped.margin_three_sigma = None;
        assert_eq!(margin_of(&stopped, &fit.point, "start at 3 sigma"), -1.0);

        let limits = bounds();
        assert!(margins(&row(700e6, 600e-6), &fit.point, &limits)
            .iter()
            .any(|m| m.0 == "mismatch"));
        let mut slow = fit.point.clone();
        slow.process = "ss".into();
        assert!(!margins(&row(700e6, 600e-6), &slow, &limits)
            .iter()
            .any(|m| m.0 == "mismatch"));

        // The corners come from the limits: a mismatch row at ss holds there alone
        let mut moved = limits.clone();
        moved.mismatch.corners = Some(vec!["ss".to_string()]);
        let has = |point: &fit::Point| {
            margins(&row(700e6, 600e-6), point, &moved)
                .iter()
                .any(|m| m.0 == "mismatch")
        };
        assert!(has(&slow));
        assert!(!has(&fit.point));
        assert_eq!(limits.mismatch.corners, Some(vec!["tt".to_string()]));
    }

    #[test]
    fn weakest_is_the_least_margin_in_either_order() {
        let low = ("linearity at ss_1v62_m40".to_string(), -0.2);
        let high = ("f_max at tt_1v8_27".to_string(), 0.1);
        for list in [
            vec![low.clone(), high.clone()],
            vec![high.clone(), low.clone()],
        ] {
            assert_eq!(weakest(&list), Some(low.clone()));
        }
        let positive = ("duty_low at ff_1v98_m40".to_string(), 0.05);
        for list in [
            vec![positive.clone(), high.clone()],
            vec![high.clone(), positive.clone()],
        ] {
            assert_eq!(weakest(&list), Some(positive.clone()));
        }
        assert_eq!(weakest(&[]), None);
    }

    #[test]
    fn extremes_in_either_order() {
        assert_eq!(extremes(&[47.0, 53.0]), Some((47.0, 53.0)));
        assert_eq!(extremes(&[53.0, 47.0]), Some((47.0, 53.0)));
        assert_eq!(extremes(&[50.0, 46.0, 54.0, 49.0]), Some((46.0, 54.0)));
        assert_eq!(extremes(&[]), None);
    }

    #[test]
    fn row_takes_duty_extremes_over_the_tune_points() {
        let (fit, design) = fixture();
        let (point, _, _) = point(&fit, &design).unwrap();
        let sizes = Sizes::from_design(&design);
        let tunes = design.sweep.tune_points();
        let table = super::row("tt_1v98_m40", &point, &sizes, false, &tunes);
        let duties: Vec<f64> = tunes
            .iter()
            .map(|&tune| model::ring(&point, &sizes, tune).unwrap().duty)
            .collect();
        let low = duties.iter().cloned().fold(f64::INFINITY, f64::min);
        let high = duties.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        assert!(high - low > 0.1, "duty hardly moves: {low} to {high}");
        assert_eq!(table.duty_min, Some(low));
        assert_eq!(table.duty_max, Some(high));
        assert!(!table.margin_lower_bound);
        assert!(!format_row(&table).contains("> "));

        let bounded = super::row("tt_1v98_m40", &point, &sizes, true, &tunes);
        assert!(format_row(&bounded).contains(&format!("| > {:.2} |", bounded.margin)));
    }

    #[test]
    fn residual_just_past_the_latch_fit_limit_fails() {
        let latch = |rms: f64| LatchFit {
            resistance: 5e3,
            static_value: 4e3,
            rms,
            found: Found::Inside,
        };
        assert!(accept(&latch(0.299), Edge::Rise).is_ok());
        let error = accept(&latch(0.301), Edge::Fall).unwrap_err();
        assert!(error.contains("Fall delays by 30.1 %"), "{error}");
        assert!(accept(&latch(f64::NAN), Edge::Rise).is_err());
    }

    // Delays that the model itself gives with the latches at the given multiples of
    // their static values, so the fit must find those multiples again
    fn synthetic(fit: &PointFit, design: &Design, n: f64, p: f64) -> (PointFit, Point, f64, f64) {
        let (mut point, rise, fall) = point(fit, design).unwrap();
        let sizes = Sizes::from_design(design);
        point.latch_n = rise.static_value * n;
        point.latch_p = fall.static_value * p;
        let mut made = fit.clone();
        for delay in &mut made.cell.delays {
            let edges = model::edge_delays(&point, &sizes, delay.tune);
            let (up, down) = (edges.map(|e| e.0), edges.map(|e| e.1));
            delay.outp_rise = up;
            delay.outn_rise = up;
            delay.outn_fall = down;
            delay.outp_fall = down;
        }
        (made, point, rise.static_value, fall.static_value)
    }

    #[test]
    fn latch_fit_on_the_bounds_of_its_search() {
        let (fit, design) = fixture();
        let sizes = Sizes::from_design(&design);
        let fitted = |n: f64, p: f64| {
            let (made, point, static_n, static_p) = synthetic(&fit, &design, n, p);
            fit_latches(&point, &sizes, &made, static_n, static_p).unwrap()
        };

        // Just inside the top of the range, both found again
        let (rise, fall) = fitted(3.0, 9.0);
        assert_eq!((rise.found, fall.found), (Found::Inside, Found::Inside));
        assert!(
            (rise.resistance / rise.static_value / 3.0 - 1.0).abs() < 0.02,
            "{rise:?}"
        );
        assert!(
            (fall.resistance / fall.static_value / 9.0 - 1.0).abs() < 0.02,
            "{fall:?}"
        );
        assert!(!fall.shown().contains('>'));

        // On the top and past it the fit only bounds R_eq from below
        for p in [LATCH_FIT_SPAN, 3.0 * LATCH_FIT_SPAN] {
            let (rise, fall) = fitted(3.0, p);
            assert_eq!(fall.found, Found::Unbounded, "{p}");
            assert_eq!(rise.found, Found::Inside, "{p}");
            assert!(fall.shown().starts_with("> "), "{}", fall.shown());
        }

        // On the floor, the latch at full drive
        let (rise, _) = fitted(1.0, 3.0);
        assert_eq!(rise.found, Found::Static);
        assert!(rise.shown().ends_with("(static)"));
    }

    fn mean_delay(delay: &crate::fit::Delay) -> f64 {
        0.5 * (measured(delay, Edge::Rise).unwrap() + measured(delay, Edge::Fall).unwrap())
    }

    #[test]
    fn latch_fit_on_committed_delays() {
        let (fit, design) = fixture();
        let (point, rise, fall) = point(&fit, &design).unwrap();

        // The effective resistances never fall below the latch at full gate drive
        assert!(rise.resistance >= rise.static_value * 0.999);
        assert!(fall.resistance >= fall.static_value * 0.999);
        assert!(rise.rms <= LATCH_FIT_LIMIT && fall.rms <= LATCH_FIT_LIMIT);

        // Second route: the model's delays at 1.7 V against the measured ones
        let sizes = Sizes::from_design(&design);
        let delay = fit.cell.delays.iter().find(|d| d.tune == 1.7).unwrap();
        let measured = mean_delay(delay);
        let (model_rise, model_fall) = model::edge_delays(&point, &sizes, 1.7).unwrap();
        let ratio = 0.5 * (model_rise + model_fall) / measured;
        let (low, high) = crate::compare::AGREEMENT;
        assert!((low..=high).contains(&ratio), "{ratio}");
    }

    // kT/q with k/q = 86.173 uV/K, at 233.15 and 398.15 K
    #[test]
    fn thermal_voltage_at_two_temperatures() {
        assert!((thermal_voltage(-40.0) - 0.0200913).abs() < 1e-7);
        assert!((thermal_voltage(125.0) - 0.0343099).abs() < 1e-7);
        let (fit, _) = fixture();
        assert_eq!(device(&fit.nfet, -40.0).thermal, thermal_voltage(-40.0));
        assert_eq!(device(&fit.pfet, 125.0).thermal, thermal_voltage(125.0));
    }

    // The tune nfet at TUNE = 0.8 V and -40 C sits near its threshold, where the
    // smoothed overdrive 2 n U_T ln(1 + exp(V_ov / 2 n U_T)) sets its conductance
    #[test]
    fn tune_nfet_at_the_low_end_of_tune() {
        let (fit, _) = fixture();
        assert_eq!(fit.point.temp, -40.0);
        let nfet = device(&fit.nfet, fit.point.temp);
        let scale = 2.0 * 1.4 * 0.0200913;
        let overdrive = scale * ((0.8 - fit.nfet.vt0) / scale).exp().ln_1p();
        let expected = fit.nfet.beta * 1e6 * 1.5e-6 * overdrive.powf(fit.nfet.exponent);
        let found = nfet.conductance(1.5e-6, 0.8 - nfet.vt(0.0));
        assert!(
            (found / expected - 1.0).abs() < 1e-3,
            "{found} against {expected}"
        );
    }

    // The model's figures at the low end of TUNE on the committed fit, as this code
    // gives them over the design's seven TUNE points. A change that moves them must
    // change these numbers on purpose.
    #[test]
    fn low_end_of_the_committed_fit() {
        let (fit, design) = fixture();
        let (row, _, _) = evaluate(&fit, &design).unwrap();
        let near = |found: Option<f64>, expected: f64, what: &str| {
            let found = found.unwrap_or_else(|| panic!("{what} stops"));
            assert!(
                (found / expected - 1.0).abs() < 0.005,
                "{what}: {found} against {expected}"
            );
        };
        near(row.f_low, 423.62e6, "f at 0.8 V");
        near(figure(&row, "tuning_ratio"), 2.3074, "tuning ratio");
        near(row.linearity, 8.018, "linearity");
        near(row.jitter_low, 0.32945e-12, "jitter at 0.8 V");
        assert_eq!(design.sweep.tune_points().len(), 7);

        // Second route: the mean delay at 0.8 V against the delay chain of the fit,
        // which the model reads 28 % slow at this point
        let sizes = Sizes::from_design(&design);
        let (point, _, _) = point(&fit, &design).unwrap();
        let delay = fit.cell.delays.iter().find(|d| d.tune == 0.8).unwrap();
        let measured = mean_delay(delay);
        let (rise, fall) = model::edge_delays(&point, &sizes, 0.8).unwrap();
        let ratio = 0.5 * (rise + fall) / measured;
        assert!((ratio - 1.283).abs() < 0.01, "{ratio}");
    }

    #[test]
    fn report_holds_the_row_the_latch_fits_and_the_weakest_point() {
        let (fit, design) = fixture();
        let text = report(&design, std::slice::from_ref(&fit), &bounds()).unwrap();
        let (row, rise, fall) = evaluate(&fit, &design).unwrap();
        assert!(
            text.starts_with("designs/vcro.toml: model at every point"),
            "{text}"
        );
        assert!(text.contains(&format_row(&row)), "{text}");
        let latch = format!(
            "| tt_1v98_m40 | {} | {:.1} |",
            rise.shown(),
            100.0 * rise.rms
        );
        assert!(text.contains(&latch), "{text}");
        assert!(
            text.contains(&format!("| {:.1} |\n", 100.0 * fall.rms)),
            "{text}"
        );

        // The fixture's weakest figure is its linearity, past the 6 % limit
        let margins: Vec<(String, f64)> = margins(&row, &fit.point, &bounds())
            .into_iter()
            .map(|(figure, value)| (format!("{figure} at tt_1v98_m40"), value))
            .collect();
        let (place, value) = weakest(&margins).unwrap();
        assert_eq!(place, "linearity at tt_1v98_m40");
        assert!(
            text.ends_with(&format!(
                "\nWeakest point: {place}, {:.1} % past its limit\n",
                100.0 * value.abs()
            )),
            "{text}"
        );

        // A fit that the latch form cannot follow fails the report
        let mut slow = fit.clone();
        for delay in &mut slow.cell.delays {
            delay.outn_fall = delay.outn_fall.map(|t| t * 10.0);
            delay.outp_fall = delay.outp_fall.map(|t| t * 10.0);
        }
        assert!(report(&design, &[fit, slow], &bounds()).is_err());
    }

    #[test]
    fn figures_in_the_units_of_the_benches() {
        let mut row = row(800e6, 500e-6);
        row.jitter = Some(0.2e-12);
        row.jitter_low = Some(0.5e-12);
        for (name, expected) in [
            ("f_max", 800.0),
            ("tuning_ratio", 2.0),
            ("linearity", 3.0),
            ("duty_low", 47.0),
            ("duty_high", 53.0),
            ("supply_current", 500.0),
            ("mismatch", 0.01),
            ("period_jitter", 0.2),
            ("period_jitter_0v8", 0.5),
        ] {
            let found = figure(&row, name).unwrap();
            assert!(
                (found - expected).abs() < 1e-9 * expected,
                "{name}: {found}"
            );
        }
        assert_eq!(figure(&row, "f_rail"), None);
        row.f_low = None;
        assert_eq!(figure(&row, "tuning_ratio"), None);
    }

    #[test]
    fn delays_the_form_cannot_reach_fail() {
        let (mut fit, design) = fixture();

        // Ten times slower edges than the cell can give, whatever its latch does
        for delay in &mut fit.cell.delays {
            for value in [
                &mut delay.outn_fall,
                &mut delay.outp_rise,
                &mut delay.outn_rise,
                &mut delay.outp_fall,
            ] {
                *value = value.map(|t| t * 10.0);
            }
        }
        let error = point(&fit, &design).unwrap_err();
        assert!(error.message.contains("misses the measured"), "{error}");

        fit.cell.delays.clear();
        assert!(point(&fit, &design)
            .unwrap_err()
            .message
            .contains("no delay"));
    }
}
