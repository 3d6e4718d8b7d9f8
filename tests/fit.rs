use std::fs;
use std::path::{Path, PathBuf};

use alytune::design::{Design, Kind};
use alytune::fit::{self, cell, deck, device, spice, CellFit, Delay, DeviceFit, Point, PointFit};
use alytune::limits::Limits;

const VDD: f64 = 1.98;
const NFET: &str = "sky130_fd_pr__nfet_01v8";
const PFET: &str = "sky130_fd_pr__pfet_01v8";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(deck: &str) -> PathBuf {
    root().join("tests/cases/fit/tt_1v98_m40").join(deck)
}

fn committed() -> PointFit {
    fit::load(&root().join("tests/cases/fit/tt_1v98_m40.toml")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("fit")
        .join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

// Fixtures open with a `*` line naming their generator
fn stamped(path: &Path) -> String {
    let text = fs::read_to_string(path).unwrap();
    let first = text.lines().next().unwrap();
    assert!(
        first.starts_with("* written by tests/cases/fit/fixtures.py from the tt_1v98_m40 run"),
        "{}: {first}",
        path.display()
    );
    text
}

// Second reading of a wrdata file, independent of spice::read_table
fn raw_rows(path: &Path) -> Vec<Vec<f64>> {
    stamped(path)
        .lines()
        .skip(2)
        .map(|line| {
            line.split_whitespace()
                .map(|field| field.parse().unwrap())
                .collect()
        })
        .collect()
}

fn raw_values(path: &Path) -> Vec<f64> {
    stamped(path)
        .lines()
        .skip(1)
        .map(|line| line.rsplit('=').next().unwrap().trim().parse().unwrap())
        .collect()
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * a.abs().max(b.abs())
}

fn kinds() -> [(Kind, &'static str, &'static str); 2] {
    [
        (Kind::Nfet01v8, "nfet", NFET),
        (Kind::Pfet01v8, "pfet", PFET),
    ]
}

fn device_of(fit: &PointFit, name: &str) -> DeviceFit {
    if name == "nfet" {
        fit.nfet.clone()
    } else {
        fit.pfet.clone()
    }
}

// POINTS
#[test]
fn points_cover_every_corner_supply_and_temperature() {
    let points = Limits::read(&root().join("signoff/vcro.limits.toml"))
        .unwrap()
        .points;
    let names: Vec<String> = points.iter().map(Point::name).collect();
    assert_eq!(points.len(), 20);
    assert_eq!(names[0], "tt_1v62_m40");
    for name in ["ss_1v62_m40", "tt_1v98_125", "fs_1v98_m40", "ff_1v62_125"] {
        assert!(names.contains(&name.to_string()), "{name}");
    }
    for point in &points {
        let (res, cap) = match point.process.as_str() {
            "ss" => ("high", "high"),
            "ff" => ("low", "low"),
            _ => ("nom", "nom"),
        };
        assert_eq!(
            (point.res.as_str(), point.cap.as_str()),
            (res, cap),
            "{}",
            point.name()
        );
        assert!([1.62, 1.98].contains(&point.vdd));
        assert!([-40.0, 125.0].contains(&point.temp));
    }
}

#[test]
fn bad_limits_fail() {
    let dir = scratch("limits");
    let missing = dir.join("none.toml");
    let error = Limits::read(&missing).unwrap_err();
    assert!(
        error.to_string().contains("cannot read the limits"),
        "{error}"
    );
    assert_eq!(error.path, missing.display().to_string());

    let good = fs::read_to_string(root().join("signoff/vcro.limits.toml")).unwrap();
    let cases = [
        (
            good.replace("[[corner]]\nname = \"tt\"", "[[corner]\nname = \"tt\""),
            "not valid TOML",
        ),
        (
            good.replacen("at = {vdd = [1.62, 1.98], temp = [-40, 125]}", "", 1),
            "missing at table",
        ),
        (
            good.replacen("temp = [-40, 125]", "temp = [\"cold\"]", 1),
            "is not a number",
        ),
        (
            good.replacen("res = \"high\"", "res = \"max\"", 1),
            "is not nom, high or low",
        ),
        (
            good.replace("name = \"f_max\"", "name = \"f_top\""),
            "no f_max",
        ),
    ];
    for (text, message) in cases {
        let path = dir.join("limits.toml");
        fs::write(&path, text).unwrap();
        let error = Limits::read(&path).unwrap_err();
        assert!(error.to_string().contains(message), "{error}");
    }
}

// CONDUCTANCE
#[test]
fn conductance_curves_parse() {
    for (kind, name, _) in kinds() {
        let dir = case(&format!("{name}_iv"));
        let curves = device::read_curves(&dir, kind, VDD).unwrap();
        let raw = raw_rows(&dir.join("conductance.dat"));
        assert_eq!(curves.vgs.len(), 219);
        assert_eq!(curves.conductance.len(), 5);

        // G at V_GS = VDD, V_SB = 1 V, from the raw current
        let row = &raw[198];
        assert!(close(row[0].abs(), VDD, 1e-9));
        let expected = row[5].abs() / (VDD / 2.0) / 2.0;
        assert!(close(curves.conductance[4][198], expected, 1e-12), "{name}");
        assert!(
            curves.conductance[0][198] > curves.conductance[4][198],
            "{name}: body effect"
        );
    }
}

#[test]
fn conductance_fit_agrees_with_two_point_estimates() {
    let fit_file = committed();
    for (kind, name, _) in kinds() {
        let curves = device::read_curves(&case(&format!("{name}_iv")), kind, VDD).unwrap();
        let fit = device::fit_conductance(&curves, VDD).unwrap();
        let top = VDD + 0.2;
        let g = |bias: usize, vgs: f64| curves.conductance[bias][(vgs / 0.01).round() as usize];

        // exponent from the first fitted point and the end of the sweep
        let low = ((fit.vt0 + 0.1) / 0.01).ceil() * 0.01;
        let exponent = (g(0, top) / g(0, low)).ln() / ((top - fit.vt0) / (low - fit.vt0)).ln();
        assert!(
            close(exponent, fit.exponent, 0.1),
            "{name}: {exponent} against {}",
            fit.exponent
        );

        // beta from G at VDD alone
        let beta = g(0, VDD) / (VDD - fit.vt0).powf(fit.exponent);
        assert!(
            close(beta, fit.beta, 0.1),
            "{name}: {beta} against {}",
            fit.beta
        );

        // V_t shift at each V_SB from G at the end of the sweep
        let overdrive = |bias: usize| (g(bias, top) / fit.beta).powf(1.0 / fit.exponent);
        for bias in 1..5 {
            let shift = overdrive(0) - overdrive(bias);
            let fitted = fit.vt[bias] - fit.vt0;
            assert!(
                (shift - fitted).abs() < 0.015,
                "{name}: V_SB index {bias}, {shift} against {fitted}"
            );
        }
        assert!(
            fit.vt.windows(2).all(|pair| pair[1] > pair[0]),
            "{name}: {:?}",
            fit.vt
        );

        // gamma from the two ends of the body bias
        let gamma = (fit.vt[4] - fit.vt0) / (1.8f64.sqrt() - 0.8f64.sqrt());
        assert!(
            close(gamma, fit.gamma, 0.1),
            "{name}: {gamma} against {}",
            fit.gamma
        );

        // relative error of G over the window, summed here
        let (mut sum, mut count) = (0.0, 0);
        for (v, measured) in curves.vgs.iter().zip(&curves.conductance[0]) {
            if v - fit.vt0 >= 0.1 - 1e-9 {
                let model = fit.beta * (v - fit.vt0).powf(fit.exponent);
                sum += ((model - measured) / measured).powi(2);
                count += 1;
            }
        }
        assert!(close((sum / count as f64).sqrt(), fit.rms[0], 1e-9));
        assert!(
            fit.rms.iter().all(|rms| *rms < 0.1),
            "{name}: {:?}",
            fit.rms
        );

        let written = device_of(&fit_file, name);
        assert_eq!(
            (written.vt0, written.beta, written.gamma),
            (fit.vt0, fit.beta, fit.gamma)
        );
        assert_eq!(written.phi, 0.8);
    }
}

#[test]
fn garbled_and_missing_conductance_fail() {
    let dir = scratch("garbled_iv");
    let text = fs::read_to_string(case("nfet_iv/conductance.dat")).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[40] = " 3.90000000e-01 -4.2e-06 -3.1e-06 nan-ish -1.0e-06 -5.0e-07";
    fs::write(dir.join("conductance.dat"), lines.join("\n")).unwrap();
    let error = device::read_conductance(&dir, Kind::Nfet01v8, VDD).unwrap_err();
    assert!(error.message.contains("line 41 does not parse"), "{error}");
    assert!(error.path.ends_with("conductance.dat"));

    let short: Vec<&str> = text.lines().take(100).collect();
    let short = short.join("\n");
    fs::write(dir.join("conductance.dat"), short).unwrap();
    let error = device::read_conductance(&dir, Kind::Nfet01v8, VDD).unwrap_err();
    assert!(
        error.message.contains("expected V_GS from 0 to 2.18 V"),
        "{error}"
    );

    let empty = scratch("missing_iv");
    let error = device::read_conductance(&empty, Kind::Nfet01v8, VDD).unwrap_err();
    assert!(error.message.contains("missing output"), "{error}");
    assert!(error.path.ends_with("conductance.dat"));
}

fn synthetic(noise: f64) -> device::Curves {
    let vgs: Vec<f64> = (0..=182).map(|k| k as f64 * 0.01).collect();
    let conductance = [0.0, 0.25, 0.5, 0.75, 1.0]
        .iter()
        .map(|bias: &f64| {
            let vt = 0.5 + 0.3 * ((0.8 + bias).sqrt() - 0.8f64.sqrt());
            vgs.iter()
                .enumerate()
                .map(|(index, v)| {
                    let shape = if *bias == 0.0 && index % 2 == 0 {
                        noise
                    } else {
                        -noise
                    };
                    let noise = if *bias == 0.0 { shape.exp() } else { 1.0 };
                    if *v > vt {
                        1e-4 * (v - vt).powf(1.5) * noise
                    } else {
                        1e-12
                    }
                })
                .collect()
        })
        .collect();
    device::Curves { vgs, conductance }
}

// RMS relative error that a ln-space noise of +-eta gives about an exact fit
fn noise_for(rms: f64) -> f64 {
    let error =
        |eta: f64| (((-eta).exp() - 1.0).powi(2) / 2.0 + (eta.exp() - 1.0).powi(2) / 2.0).sqrt();
    let (mut low, mut high) = (0.0, 0.5);
    for _ in 0..100 {
        let middle = (low + high) / 2.0;
        if error(middle) < rms {
            low = middle;
        } else {
            high = middle;
        }
    }
    low
}

#[test]
fn clean_synthetic_curve_gives_back_its_parameters() {
    let fit = device::fit_conductance(&synthetic(0.0), 1.62).unwrap();
    assert!((fit.vt0 - 0.5).abs() < 1e-9);
    assert!(close(fit.exponent, 1.5, 1e-9));
    assert!(close(fit.beta, 1e-4, 1e-9));
    assert!(close(fit.gamma, 0.3, 0.01), "{}", fit.gamma);
}

#[test]
fn convergence_bound_on_rms_error() {
    let passing = device::fit_conductance(&synthetic(noise_for(0.099)), 1.62).unwrap();
    assert!((passing.rms[0] - 0.099).abs() < 3e-4, "{}", passing.rms[0]);

    let error = device::fit_conductance(&synthetic(noise_for(0.101)), 1.62).unwrap_err();
    assert!(error.contains("did not converge"), "{error}");
    assert!(error.contains("RMS error of G is 10.1"), "{error}");

    assert!(device::check_fit(0.0999, 0.7).is_ok());
    assert!(device::check_fit(0.1001, 0.7)
        .unwrap_err()
        .contains("did not converge"));
}

#[test]
fn convergence_bound_on_threshold() {
    assert!(device::check_fit(0.05, 0.1).is_ok());
    assert!(device::check_fit(0.05, 1.2).is_ok());
    for vt in [0.099, 1.201] {
        let error = device::check_fit(0.05, vt).unwrap_err();
        assert!(
            error.contains("did not converge") && error.contains("outside 0.1 to 1.2 V"),
            "{error}"
        );
    }
}

#[test]
fn flat_conductance_does_not_converge() {
    let mut curves = synthetic(0.0);
    for curve in &mut curves.conductance {
        curve.iter_mut().for_each(|g| *g = 3e-4);
    }
    let error = device::fit_conductance(&curves, 1.62).unwrap_err();
    assert!(
        error.contains("conductance fit did not converge"),
        "{error}"
    );
}

// CAPACITANCE
#[test]
fn capacitance_from_op_outputs() {
    let fit_file = committed();
    for (_, name, subckt) in kinds() {
        let dir = case(&format!("{name}_cap"));
        let raw = raw_values(&dir.join("capacitance.txt"));
        let found = device::read_capacitance(&dir, subckt).unwrap();

        // cgg, cgso, cgdo, cgbo in inversion, cgdo off, then three drains
        let cgate = (raw[0] + raw[1] + raw[2] + raw[3]) / 2.0;
        assert!(close(found.cgate, cgate, 1e-12), "{name}");
        assert!(close(found.coverlap, raw[4] / 2.0, 1e-12), "{name}");
        assert!(close(found.cj_area, raw[6] - raw[5], 1e-12), "{name}");
        assert!(
            close(found.cj_perimeter, (raw[7] - raw[5]) / 4.0, 1e-12),
            "{name}"
        );
        assert!(close(found.cj_gate_edge, raw[5] / 2.0, 1e-12), "{name}");

        assert!(
            (1e-15..3e-15).contains(&found.cgate),
            "{name}: {}",
            found.cgate
        );
        assert!(found.coverlap < found.cgate / 4.0, "{name}");
        assert!(
            (2e-16..2e-15).contains(&found.cj_area),
            "{name}: {}",
            found.cj_area
        );
        assert!(
            (1e-17..2e-16).contains(&found.cj_perimeter),
            "{name}: {}",
            found.cj_perimeter
        );

        let written = device_of(&fit_file, name);
        assert_eq!(
            (written.cgate, written.cj_area),
            (found.cgate, found.cj_area)
        );
    }
}

#[test]
fn missing_capacitance_value_fails() {
    let dir = scratch("cap_missing");
    let text = fs::read_to_string(case("nfet_cap/capacitance.txt")).unwrap();
    let kept: Vec<&str> = text.lines().filter(|line| !line.contains("xja")).collect();
    fs::write(dir.join("capacitance.txt"), kept.join("\n")).unwrap();
    let error = device::read_capacitance(&dir, NFET).unwrap_err();
    assert!(
        error
            .message
            .contains("missing value @m.xja.msky130_fd_pr__nfet_01v8[capbd]"),
        "{error}"
    );

    fs::write(
        dir.join("capacitance.txt"),
        text.replace("= 1.168519e-15", "= 1.168519e-1.5"),
    )
    .unwrap();
    let error = device::read_capacitance(&dir, NFET).unwrap_err();
    assert!(error.message.contains("does not parse"), "{error}");
}

// MISMATCH
fn pairwise_variance(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mut sum = 0.0;
    for (i, a) in values.iter().enumerate() {
        for b in &values[i + 1..] {
            sum += (a - b).powi(2);
        }
    }
    sum / (n * (n - 1.0))
}

#[test]
fn mismatch_from_instances() {
    let fit_file = committed();
    for (kind, name, subckt) in kinds() {
        let dir = case(&format!("{name}_mismatch"));
        let curves = device::read_curves(&case(&format!("{name}_iv")), kind, VDD).unwrap();
        let slope = device::fit_conductance(&curves, VDD)
            .unwrap()
            .current_slope(VDD);
        let found = device::read_mismatch(&dir, subckt, slope).unwrap();

        let raw = raw_values(&dir.join("mismatch.txt"));
        assert_eq!(raw.len(), 400);
        let vth: Vec<f64> = raw.iter().step_by(2).copied().collect();
        let current: Vec<f64> = raw.iter().skip(1).step_by(2).map(|i| i.abs()).collect();
        let mut distinct = vth.clone();
        distinct.sort_by(f64::total_cmp);
        distinct.dedup();
        assert!(distinct.len() > 190, "{name}: instances must differ");

        let sigma = pairwise_variance(&vth).sqrt();
        assert!(close(found.avt, sigma * 0.15f64.sqrt(), 1e-9), "{name}");
        let mean = current.iter().sum::<f64>() / 200.0;
        let relative: Vec<f64> = current.iter().map(|i| i / mean - 1.0).collect();
        let remaining = pairwise_variance(&relative) - slope * slope * sigma * sigma;
        let abeta = if remaining > 0.0 {
            remaining.sqrt() * 0.15f64.sqrt()
        } else {
            0.0
        };
        assert!(
            close(found.abeta, abeta, 1e-6),
            "{name}: {} against {abeta}",
            found.abeta
        );
        assert_eq!(found.abeta_zero, remaining <= 0.0);
        assert!((0.002..0.02).contains(&found.avt), "{name}: {}", found.avt);

        assert_eq!(device_of(&fit_file, name).avt, found.avt);
    }
}

#[test]
fn mismatch_without_spread_fails() {
    let error = device::mismatch(&[0.7; 20], &[1e-4; 20], -1.0).unwrap_err();
    assert!(error.contains("do not differ"), "{error}");
}

#[test]
fn abeta_measured_as_zero() {
    // instances come in pairs of equal V_t, so the +-1 % below is independent of V_t
    let vth: Vec<f64> = (0..50)
        .map(|k| 0.7 + 0.001 * ((k / 2 * 7 % 25) as f64 - 12.0))
        .collect();
    let slope = -1.2;

    // the current follows only half the V_t sensitivity, leaving less than nothing
    let current: Vec<f64> = vth
        .iter()
        .map(|v| 1e-4 * (1.0 + 0.5 * slope * (v - 0.7)))
        .collect();
    let found = device::mismatch(&vth, &current, slope).unwrap();
    assert!(found.abeta_zero);
    assert_eq!(found.abeta, 0.0);

    // a 1 % spread of its own on top of the V_t part
    let current: Vec<f64> = vth
        .iter()
        .enumerate()
        .map(|(k, v)| {
            1e-4 * (1.0 + slope * (v - 0.7)) * (1.0 + if k % 2 == 0 { 0.01 } else { -0.01 })
        })
        .collect();
    let found = device::mismatch(&vth, &current, slope).unwrap();
    assert!(!found.abeta_zero);
    assert!(
        close(found.abeta, 0.01 * 0.15f64.sqrt(), 0.05),
        "{}",
        found.abeta
    );
}

// LATCH
#[test]
fn latch_resistances_from_sweeps() {
    let dir = case("latch");
    let found = cell::read_latch(&dir, VDD).unwrap();
    let names = [
        "latch_p_outn",
        "latch_n_outn",
        "latch_p_outp",
        "latch_n_outp",
    ];
    for (resistance, name) in found.iter().zip(names) {
        // the device is at its strongest with a 10 mV drop, so the mean cannot be lower
        let raw = raw_rows(&dir.join(format!("{name}.dat")));
        let first = 0.01 / raw[1][1].abs();
        assert!(
            *resistance >= 0.99 * first && *resistance < 2.0 * first,
            "{name}: {resistance} against {first}"
        );
    }

    // The same 0.42 um pfet pulls up either side. The NAND pulls down through two
    // 0.15 um nfets in series and the inverter through one 0.3 um nfet, so the two
    // pull-downs come out within a factor of 1.1 to 1.7.
    assert!(close(found[0], found[2], 0.02), "{found:?}");
    let stack = found[1] / found[3];
    assert!((1.1..1.7).contains(&stack), "{found:?}");

    let cell = committed().cell;
    assert_eq!(
        found,
        [
            cell.latch_p_outn,
            cell.latch_n_outn,
            cell.latch_p_outp,
            cell.latch_n_outp
        ]
    );
}

fn latch_table(from_vdd: bool, rows: impl Fn(f64) -> (f64, f64)) -> spice::Table {
    let vdd = 1.62;
    let table_rows = (0..=81)
        .map(|k| {
            let step = k as f64 * 0.01;
            let forced = if from_vdd { vdd - step } else { step };
            let (current, follower) = rows(step);
            vec![forced, current, follower]
        })
        .collect();
    spice::Table {
        columns: vec!["v-sweep".into(), "i(vfn)".into(), "v(outp_a)".into()],
        rows: table_rows,
    }
}

#[test]
fn latch_sweep_of_plain_resistors() {
    let pull_up = latch_table(true, |drop| (drop / 10e3, 0.0));
    let sweep = cell::latch_sweep(&pull_up, true, 1.62).unwrap();
    assert!(close(sweep.resistance, 10e3, 1e-9));
    assert_eq!(sweep.points, 81);

    // the follower leaves its rail after 0.5 V, where a stronger device takes over
    let flipping = latch_table(false, |rise| {
        if rise <= 0.5 + 1e-9 {
            (-rise / 5e3, 1.62)
        } else {
            (-rise / 1e3, 0.5)
        }
    });
    let sweep = cell::latch_sweep(&flipping, false, 1.62).unwrap();
    assert!(close(sweep.resistance, 5e3, 1e-9));
    assert_eq!(sweep.points, 50);
    assert!((sweep.held_to - 0.5).abs() < 1e-9);
}

#[test]
fn latch_that_does_not_hold_fails() {
    let wrong_sign = latch_table(true, |drop| (-drop / 10e3, 0.0));
    let error = cell::latch_sweep(&wrong_sign, true, 1.62).unwrap_err();
    assert!(error.contains("did not hold"), "{error}");

    let no_current = latch_table(false, |_| (-1e-12, 1.62));
    let error = cell::latch_sweep(&no_current, false, 1.62).unwrap_err();
    assert!(error.contains("did not hold"), "{error}");

    let flipped = latch_table(true, |drop| (drop / 10e3, 1.62));
    assert!(cell::latch_sweep(&flipped, true, 1.62).is_err());
}

// DELAYS
fn delay_table() -> spice::Table {
    stamped(&case("delay/delay_0.dat"));
    spice::read_table(
        &case("delay/delay_0.dat"),
        &["time", "v(outp0)", "v(outn0)", "v(outp1)", "v(outn1)"],
    )
    .unwrap()
}

// First sample past the level after `from`, without interpolation
fn sample_crossing(table: &spice::Table, column: usize, rising: bool, from: f64) -> f64 {
    let level = VDD / 2.0;
    table
        .rows
        .iter()
        .find(|row| {
            row[0] >= from
                && if rising {
                    row[column] >= level
                } else {
                    row[column] <= level
                }
        })
        .map(|row| row[0])
        .unwrap()
}

#[test]
fn delays_from_transient() {
    let table = delay_table();
    let found = cell::delay(&table, VDD, 0.8).unwrap();
    let after = |column, rising, cause_column, cause_rising, from| {
        sample_crossing(&table, column, rising, from)
            - sample_crossing(&table, cause_column, cause_rising, from)
    };
    let expected = [
        (found.outn_fall, after(4, false, 1, true, 3e-9)),
        (found.outp_rise, after(3, true, 2, false, 3e-9)),
        (found.outn_rise, after(4, true, 1, false, 6e-9)),
        (found.outp_fall, after(3, false, 2, true, 6e-9)),
    ];
    for (measured, sampled) in expected {
        let measured = measured.unwrap();
        assert!(
            (measured - sampled).abs() < 2.5e-12,
            "{measured} against {sampled}"
        );
        assert!((20e-12..1e-9).contains(&measured), "{measured}");
    }
    assert_eq!(&found, &committed().cell.delays[0]);
}

#[test]
fn stopped_cell_is_absent_not_an_error() {
    let mut table = delay_table();
    for row in &mut table.rows {
        row[3] = 1e-5;
        row[4] = VDD - 1e-5;
    }
    let found = cell::delay(&table, VDD, 0.8).unwrap();
    assert_eq!(
        found,
        Delay {
            tune: 0.8,
            outn_fall: None,
            outp_rise: None,
            outn_rise: None,
            outp_fall: None
        }
    );
}

#[test]
fn driver_that_does_not_switch_fails() {
    let mut table = delay_table();
    table.rows.iter_mut().for_each(|row| row[1] = 1e-5);
    let error = cell::delay(&table, VDD, 0.8).unwrap_err();
    assert!(
        error.contains("S0 did not switch at TUNE = 0.8 V: OUTP0 rising"),
        "{error}"
    );

    let mut table = delay_table();
    table
        .rows
        .iter_mut()
        .filter(|row| row[0] < 3e-9)
        .for_each(|row| row[3] = VDD);
    let error = cell::delay(&table, VDD, 0.8).unwrap_err();
    assert!(error.contains("S1 is not in the reset state"), "{error}");

    let mut table = delay_table();
    table.rows.truncate(table.rows.len() / 2);
    let error = cell::delay(&table, VDD, 0.8).unwrap_err();
    assert!(error.contains("the transient ends"), "{error}");
}

// NGSPICE RUNS
fn tiny_deck(body: &str) -> deck::Deck {
    deck::Deck {
        name: "tiny".to_string(),
        text: format!(
            "* tiny\nV1 a 0 1\nR1 a 0 1k\n{body}.control\nset num_threads=1\nop\nprint v(a) > a.txt\n.endc\n.end\n"
        ),
        files: Vec::new(),
    }
}

#[test]
fn failed_runs_name_the_deck() {
    let dir = scratch("run_ok");
    spice::run(&dir, &tiny_deck("")).unwrap();
    assert_eq!(
        spice::read_values(&dir.join("a.txt"), &["v(a)".to_string()]).unwrap(),
        [1.0]
    );

    let dir = scratch("run_fatal");
    let error = spice::run(&dir, &tiny_deck("R2 a 0 {missing}\n")).unwrap_err();
    assert!(error.path.ends_with("run_fatal/deck.sp"), "{error}");
    assert!(error.message.contains("run folder"), "{error}");

    let dir = scratch("run_error_line");
    let deck = deck::Deck {
        name: "tiny".to_string(),
        text: "* tiny\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(b)\n.endc\n.end\n".to_string(),
        files: Vec::new(),
    };
    let error = spice::run(&dir, &deck).unwrap_err();
    assert!(
        error
            .message
            .contains("ngspice error: Warning from checkvalid: vector b"),
        "{error}"
    );
}

#[test]
fn missing_kit_file_fails() {
    let point = Limits::read(&root().join("signoff/vcro.limits.toml"))
        .unwrap()
        .points
        .remove(0);
    let error = deck::Models::find(Path::new("/no/such/pdk"), &point).unwrap_err();
    assert!(error.message.contains("missing kit file"), "{error}");
    assert!(error.path.ends_with("parameters_fet_tt.spice"), "{error}");
}

// RESULT FILES
fn example() -> PointFit {
    let device = DeviceFit {
        beta: 5.09e-4,
        exponent: 1.094,
        vt0: 0.821,
        gamma: 0.254,
        phi: 0.8,
        cgate: 1.52e-15,
        coverlap: 2.46e-16,
        cj_area: 8.99e-16,
        cj_perimeter: 3.67e-17,
        avt: 7.19e-3,
        abeta: 0.0,
    };
    PointFit {
        point: Point {
            process: "ss".to_string(),
            vdd: 1.62,
            temp: -40.0,
            res: "high".to_string(),
            cap: "high".to_string(),
        },
        nfet: device.clone(),
        pfet: DeviceFit {
            abeta: 3.8e-3,
            ..device
        },
        cell: CellFit {
            latch_p_outn: 10565.0,
            latch_n_outn: 4566.6,
            latch_p_outp: 10576.4,
            latch_n_outp: 2614.7,
            delays: vec![
                Delay {
                    tune: 0.8,
                    outn_fall: None,
                    outp_rise: Some(2.56e-10),
                    outn_rise: None,
                    outp_fall: Some(2.75e-10),
                },
                Delay {
                    tune: 1.7,
                    outn_fall: Some(8.056098883507993e-11),
                    outp_rise: Some(1.7e-10),
                    outn_rise: Some(1.63e-10),
                    outp_fall: Some(8.0e-11),
                },
            ],
        },
    }
}

#[test]
fn written_file_round_trips() {
    let dir = scratch("round_trip");
    let path = dir.join("ss_1v62_m40.toml");
    fit::write(&example(), &path, "designs/vcro.toml").unwrap();
    let text = fs::read_to_string(&path).unwrap();
    assert_eq!(
        text.lines().next(),
        Some("# written by alytune fit from designs/vcro.toml")
    );
    assert!(text.contains("# measured as zero"));
    assert!(text.contains("outn_fall = \"stopped\""));
    assert_eq!(fit::load(&path).unwrap(), example());
}

#[test]
fn committed_result_loads() {
    let fit = committed();
    assert_eq!(fit.point.name(), "tt_1v98_m40");
    assert_eq!(fit.cell.delays.len(), 5);
}

#[test]
fn bad_result_files_fail() {
    let dir = scratch("bad_results");
    let text = fit::format(&example(), "designs/vcro.toml").unwrap();
    let cases = [
        (
            text.replacen("cj_area = 8.99e-16\n", "", 2),
            "nfet.cj_area: missing key",
        ),
        (
            text.replace("tune = 1.7\n", ""),
            "cell.delay[1].tune: missing key",
        ),
        (
            text.replace(
                "latch_n_outp = 2614.7\n",
                "latch_n_outp = 2614.7\nlatch_x = 1.0\n",
            ),
            "cell.latch_x: unknown key",
        ),
        (text.replace("vt0 = 0.821", "vt0 = fast"), "not valid TOML"),
        (
            text.replace("outp_rise = 2.56e-10", "outp_rise = \"late\""),
            "expected a number or \"stopped\"",
        ),
        (
            text.replace("avt = 0.00719", "avt = nan"),
            "expected a finite number",
        ),
        (
            text.replace("name = \"ss_1v62_m40\"", "name = \"ss_1v62_125\""),
            "does not match",
        ),
    ];
    for (broken, message) in cases {
        assert_ne!(broken, text, "{message}");
        let path = dir.join("broken.toml");
        fs::write(&path, broken).unwrap();
        let error = fit::load(&path).unwrap_err();
        assert!(error.to_string().contains(message), "{error}");
        assert_eq!(error.path, path.display().to_string());
    }
    assert!(fit::load(&dir.join("none.toml")).is_err());
}

// ONE POINT WITH NGSPICE
#[test]
fn real_point_reproduces_committed_device_fits() {
    let design = Design::load(&root().join("designs/vcro.toml")).unwrap();
    let point = Limits::read(&root().join("signoff/vcro.limits.toml"))
        .unwrap()
        .points
        .into_iter()
        .find(|point| point.name() == "tt_1v98_m40")
        .unwrap();
    let dir = scratch("tt_1v98_m40");
    let found = fit::run_point(&design, &point, &dir).unwrap();

    for deck in [
        "nfet_iv",
        "pfet_iv",
        "nfet_cap",
        "pfet_cap",
        "nfet_mismatch",
        "pfet_mismatch",
        "latch",
        "delay",
    ] {
        assert!(dir.join(deck).join("deck.sp").is_file(), "{deck}");
        let log = fs::read_to_string(dir.join(deck).join("ngspice.log")).unwrap();
        assert!(
            log.contains(&format!("Circuit: * {deck} at tt_1v98_m40")),
            "{deck}"
        );
        assert_eq!(spice::error_line(&log), None, "{deck}");
    }
    let expected = committed();
    assert_eq!(found.point, expected.point);
    assert_eq!(found.nfet, expected.nfet);
    assert_eq!(found.pfet, expected.pfet);

    // the cell follows the netlist, which may change, so it is only checked for sense
    let cell = &found.cell;
    for resistance in [
        cell.latch_p_outn,
        cell.latch_n_outn,
        cell.latch_p_outp,
        cell.latch_n_outp,
    ] {
        assert!((1e3..1e5).contains(&resistance), "{resistance}");
    }
    assert_eq!(cell.delays.len(), 5);
    let fastest = cell.delays.last().unwrap();
    assert_eq!(fastest.tune, 1.7);
    assert!(fastest.outn_fall.unwrap() < cell.delays[0].outn_fall.unwrap());
}
