use std::path::Path;

use super::deck::{
    self, BODY_BIAS, CAPACITANCE_FILE, CAPACITANCE_PROBES, CONDUCTANCE_FILE, DECK, FIT_WIDTH,
    GATE_OVERDRIVE, GATE_STEP, JUNCTION_AREA, JUNCTION_PERIMETER, LENGTH, MISMATCH_COUNT,
    MISMATCH_FILE, MISMATCH_WIDTH,
};
use super::spice;
use super::Error;
use crate::design::Kind;
use crate::netlist;

pub const OVERDRIVE_FLOOR: f64 = 0.1; // V, fitted points have V_GS - V_t at or above this
pub const VT_STEP: f64 = 0.001; // V
pub const MIN_POINTS: usize = 10;
pub const EXPONENT_RANGE: (f64, f64) = (1.0, 2.0);
pub const PHI: f64 = 0.8; // V
pub const MAX_RMS: f64 = 0.10; // relative error of G
pub const VT_BOUNDS: (f64, f64) = (0.1, 1.2); // V
pub const MIN_SIGMA_VTH: f64 = 1e-6; // V, instances closer than this did not get a mismatch draw

// Window edges are compared with a little slack, as sweep values carry float noise.
const SLACK: f64 = 1e-9;

// CONDUCTANCE
#[derive(Debug, Clone, PartialEq)]
pub struct Curves {
    pub vgs: Vec<f64>,              // V, magnitude
    pub conductance: Vec<Vec<f64>>, // S per um, one curve per BODY_BIAS entry
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PowerLaw {
    pub beta: f64,
    pub exponent: f64,
    pub vt: f64,
    pub residual: f64, // RMS of ln G
    pub points: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Conductance {
    pub beta: f64,
    pub exponent: f64,
    pub vt0: f64,
    pub gamma: f64,
    pub phi: f64,
    pub vt: Vec<f64>,  // per BODY_BIAS entry
    pub rms: Vec<f64>, // relative error of G, per BODY_BIAS entry
}

impl Conductance {
    /// d ln I_D / d V_t at V_GS = VDD, from the power law
    pub fn current_slope(&self, vdd: f64) -> f64 {
        -self.exponent / (vdd - self.vt0)
    }
}

pub fn read_conductance(dir: &Path, kind: Kind, vdd: f64) -> Result<Conductance, Error> {
    let curves = read_curves(dir, kind, vdd)?;
    fit_conductance(&curves, vdd).map_err(|message| Error::new(dir.join(DECK), message))
}

pub fn read_curves(dir: &Path, kind: Kind, vdd: f64) -> Result<Curves, Error> {
    let path = dir.join(CONDUCTANCE_FILE);
    let mut columns = vec!["v-sweep".to_string()];
    columns.extend((0..BODY_BIAS.len()).map(|index| format!("i(vd{index})")));
    let names: Vec<&str> = columns.iter().map(String::as_str).collect();
    let table = spice::read_table(&path, &names)?;

    let vgs: Vec<f64> = table.column(0).iter().map(|value| value.abs()).collect();
    let top = vdd + GATE_OVERDRIVE;
    let count = ((top / GATE_STEP).round() as usize) + 1;
    let steady = vgs
        .windows(2)
        .all(|pair| (pair[1] - pair[0] - GATE_STEP).abs() < 1e-6);
    if vgs.len() != count || vgs[0].abs() > 1e-6 || !steady {
        return Err(Error::new(
            &path,
            format!(
                "expected V_GS from 0 to {} V in {count} steps of {GATE_STEP} V, found {} rows",
                netlist::number(top),
                vgs.len()
            ),
        ));
    }

    // ngspice gives the current into the source's positive node, so the
    // nfet drain current is its negative.
    let sign = match kind {
        Kind::Nfet01v8 => -1.0,
        Kind::Pfet01v8 => 1.0,
    };
    let vds = vdd / 2.0;
    let conductance = (1..=BODY_BIAS.len())
        .map(|column| {
            table
                .column(column)
                .iter()
                .map(|current| sign * current / vds / FIT_WIDTH)
                .collect()
        })
        .collect();
    Ok(Curves { vgs, conductance })
}

fn in_window(vgs: f64, vt: f64, top: f64) -> bool {
    vgs - vt >= OVERDRIVE_FLOOR - SLACK && vgs <= top + SLACK
}

/// Least-squares line of ln G on ln(V_GS - V_t) over the window
pub fn power_law(vgs: &[f64], conductance: &[f64], vt: f64, top: f64) -> Option<PowerLaw> {
    let mut xs = Vec::new();
    let mut ys = Vec::new();
    for (&v, &g) in vgs.iter().zip(conductance) {
        if in_window(v, vt, top) {
            if g <= 0.0 {
                return None;
            }
            xs.push((v - vt).ln());
            ys.push(g.ln());
        }
    }
    let n = xs.len();
    if n < MIN_POINTS {
        return None;
    }
    let mean_x = xs.iter().sum::<f64>() / n as f64;
    let mean_y = ys.iter().sum::<f64>() / n as f64;
    let sxx: f64 = xs.iter().map(|x| (x - mean_x).powi(2)).sum();
    let sxy: f64 = xs
        .iter()
        .zip(&ys)
        .map(|(x, y)| (x - mean_x) * (y - mean_y))
        .sum();
    if sxx <= 0.0 {
        return None;
    }
    let exponent = sxy / sxx;
    let intercept = mean_y - exponent * mean_x;
    let ssr: f64 = xs
        .iter()
        .zip(&ys)
        .map(|(x, y)| (y - intercept - exponent * x).powi(2))
        .sum();
    Some(PowerLaw {
        beta: intercept.exp(),
        exponent,
        vt,
        residual: (ssr / n as f64).sqrt(),
        points: n,
    })
}

/// RMS relative error of G over the window, with every parameter given
pub fn relative_rms(vgs: &[f64], conductance: &[f64], law: &PowerLaw, top: f64) -> f64 {
    let errors: Vec<f64> = vgs
        .iter()
        .zip(conductance)
        .filter(|(&v, _)| in_window(v, law.vt, top))
        .map(|(&v, &g)| (law.beta * (v - law.vt).powf(law.exponent) - g) / g)
        .collect();
    (errors.iter().map(|e| e * e).sum::<f64>() / errors.len().max(1) as f64).sqrt()
}

fn thresholds(top: f64) -> impl Iterator<Item = f64> {
    let last = top - OVERDRIVE_FLOOR - (MIN_POINTS - 1) as f64 * GATE_STEP;
    let count = (last / VT_STEP).floor() as usize;
    (0..=count).map(|k| k as f64 * VT_STEP)
}

pub fn fit_conductance(curves: &Curves, vdd: f64) -> Result<Conductance, String> {
    let top = vdd + GATE_OVERDRIVE;
    let vgs = &curves.vgs;

    // Over a short window near the top of the sweep any V_t fits with a
    // sublinear exponent, and that residual keeps falling as V_t rises. Only
    // exponents of the alpha-power law (1 to 2) are taken to avoid it.
    let unbiased = &curves.conductance[0];
    let law = thresholds(top)
        .filter_map(|vt| power_law(vgs, unbiased, vt, top))
        .filter(|law| law.exponent >= EXPONENT_RANGE.0 && law.exponent <= EXPONENT_RANGE.1)
        .min_by(|a, b| a.residual.total_cmp(&b.residual))
        .ok_or_else(|| {
            format!(
                "conductance fit did not converge: no V_t gives an exponent from {} to {}",
                EXPONENT_RANGE.0, EXPONENT_RANGE.1
            )
        })?;
    let error = relative_rms(vgs, unbiased, &law, top);
    check_fit(error, law.vt)?;

    let mut vt = vec![law.vt];
    let mut rms = vec![error];
    for (curve, bias) in curves.conductance.iter().zip(BODY_BIAS).skip(1) {
        let shifted = thresholds(top)
            .filter_map(|candidate| held(vgs, curve, &law, candidate, top))
            .min_by(|a, b| a.residual.total_cmp(&b.residual))
            .ok_or_else(|| format!("conductance fit did not converge at V_SB = {bias} V"))?;
        let error = relative_rms(vgs, curve, &shifted, top);
        if error.is_nan() || error >= MAX_RMS {
            return Err(format!(
                "conductance fit did not converge at V_SB = {bias} V: RMS error of G is {:.1} %, limit {} %",
                100.0 * error,
                100.0 * MAX_RMS
            ));
        }
        vt.push(shifted.vt);
        rms.push(error);
    }

    let gamma = body_effect(&vt, law.vt);
    Ok(Conductance {
        beta: law.beta,
        exponent: law.exponent,
        vt0: law.vt,
        gamma,
        phi: PHI,
        vt,
        rms,
    })
}

// Residual at one V_t
fn held(vgs: &[f64], conductance: &[f64], law: &PowerLaw, vt: f64, top: f64) -> Option<PowerLaw> {
    let mut sum = 0.0;
    let mut points = 0;
    for (&v, &g) in vgs.iter().zip(conductance) {
        if in_window(v, vt, top) {
            if g <= 0.0 {
                return None;
            }
            let model = law.beta * (v - vt).powf(law.exponent);
            sum += (g.ln() - model.ln()).powi(2);
            points += 1;
        }
    }
    (points >= MIN_POINTS).then(|| PowerLaw {
        vt,
        residual: (sum / points as f64).sqrt(),
        points,
        ..*law
    })
}

/// Least squares of V_t - vt0 on sqrt(phi + V_SB) - sqrt(phi), through zero
pub fn body_effect(vt: &[f64], vt0: f64) -> f64 {
    let (mut sxy, mut sxx) = (0.0, 0.0);
    for (&v, bias) in vt.iter().zip(BODY_BIAS) {
        let x = (PHI + bias).sqrt() - PHI.sqrt();
        sxy += x * (v - vt0);
        sxx += x * x;
    }
    sxy / sxx
}

/// Convergence bounds of the unbiased fit
pub fn check_fit(rms: f64, vt0: f64) -> Result<(), String> {
    if rms.is_nan() || rms >= MAX_RMS {
        return Err(format!(
            "conductance fit did not converge: RMS error of G is {:.2} %, limit {} %",
            100.0 * rms,
            100.0 * MAX_RMS
        ));
    }
    if !(VT_BOUNDS.0..=VT_BOUNDS.1).contains(&vt0) {
        return Err(format!(
            "conductance fit did not converge: V_t = {vt0} V is outside {} to {} V",
            VT_BOUNDS.0, VT_BOUNDS.1
        ));
    }
    Ok(())
}

// CAPACITANCE
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitance {
    pub cgate: f64,        // F/um
    pub coverlap: f64,     // F/um
    pub cj_area: f64,      // F/um2
    pub cj_perimeter: f64, // F/um
    pub cj_gate_edge: f64, // F/um of width, not part of DeviceFit
}

pub fn read_capacitance(dir: &Path, subckt: &str) -> Result<Capacitance, Error> {
    let path = dir.join(CAPACITANCE_FILE);
    let names: Vec<String> = CAPACITANCE_PROBES
        .iter()
        .map(|(instance, quantity)| deck::probe(instance, subckt, quantity))
        .collect();
    let values = spice::read_values(&path, &names)?;
    capacitance(&values).map_err(|message| Error::new(&path, message))
}

/// Per-width capacitances from the values of CAPACITANCE_PROBES, in that order
pub fn capacitance(values: &[f64]) -> Result<Capacitance, String> {
    let [cgg, cgso, cgdo, cgbo, overlap, base, area, perimeter] = values else {
        return Err(format!("expected {} values", CAPACITANCE_PROBES.len()));
    };

    // ngspice leaves overlap and fringe out of its cgg output, so they are
    // added back from cgso, cgdo and cgbo. The overlap is taken from cgdo of
    // the off device rather than from cgd, which holds only the intrinsic
    // part and turns slightly negative for a hot, fast pfet.
    let gate = cgg + cgso + cgdo + cgbo;
    let cj_area = (area - base) / JUNCTION_AREA;
    let cj_perimeter = (perimeter - base) / JUNCTION_PERIMETER;
    for (name, value) in [
        ("gate capacitance", gate),
        ("gate-drain overlap", *overlap),
        ("area junction", cj_area),
        ("perimeter junction", cj_perimeter),
        ("gate-edge junction", *base),
    ] {
        if value <= 0.0 {
            return Err(format!("{name} {value:e} F is not positive"));
        }
    }
    Ok(Capacitance {
        cgate: gate / FIT_WIDTH,
        coverlap: overlap / FIT_WIDTH,
        cj_area,
        cj_perimeter,
        cj_gate_edge: base / FIT_WIDTH,
    })
}

// MISMATCH
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    pub avt: f64,           // V um
    pub abeta: f64,         // um
    pub sigma_vth: f64,     // V
    pub sigma_current: f64, // relative
    pub abeta_zero: bool,   // the V_t shifts explain all of the current spread
}

pub fn read_mismatch(dir: &Path, subckt: &str, slope: f64) -> Result<Mismatch, Error> {
    let path = dir.join(MISMATCH_FILE);
    let mut names = Vec::new();
    for index in 1..=MISMATCH_COUNT {
        let instance = format!("x{index}");
        names.push(deck::probe(&instance, subckt, "vth"));
        names.push(deck::probe(&instance, subckt, "id"));
    }
    let values = spice::read_values(&path, &names)?;
    let vth: Vec<f64> = values.iter().step_by(2).copied().collect();
    let current: Vec<f64> = values
        .iter()
        .skip(1)
        .step_by(2)
        .map(|id| id.abs())
        .collect();
    mismatch(&vth, &current, slope).map_err(|message| Error::new(&path, message))
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

fn variance(values: &[f64]) -> f64 {
    let center = mean(values);
    values.iter().map(|v| (v - center).powi(2)).sum::<f64>() / (values.len() - 1) as f64
}

/// avt and abeta of one set of instances, with `slope` = d ln I_D / d V_t
pub fn mismatch(vth: &[f64], current: &[f64], slope: f64) -> Result<Mismatch, String> {
    if vth.len() < 2 || vth.len() != current.len() {
        return Err(format!("{} vth and {} currents", vth.len(), current.len()));
    }
    let sigma_vth = variance(vth).sqrt();
    if sigma_vth < MIN_SIGMA_VTH {
        return Err(format!(
            "the instances do not differ (sigma vth {sigma_vth:e} V), the kit drew no mismatch"
        ));
    }
    let center = mean(current);
    if center <= 0.0 {
        return Err("mean drain current is not positive".to_string());
    }
    let relative: Vec<f64> = current.iter().map(|i| i / center - 1.0).collect();
    let spread = variance(&relative);

    // The remainder is what the power law with avt alone would miss, so the
    // model reproduces the simulated current spread.
    let remaining = spread - slope * slope * variance(vth);
    let area = (MISMATCH_WIDTH * LENGTH).sqrt();
    let abeta_zero = remaining <= 0.0;
    Ok(Mismatch {
        avt: sigma_vth * area,
        abeta: if abeta_zero {
            0.0
        } else {
            remaining.sqrt() * area
        },
        sigma_vth,
        sigma_current: spread.sqrt(),
        abeta_zero,
    })
}
