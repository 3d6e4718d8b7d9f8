mod common;

use std::fs;

use alytune::design::Design;
use alytune::fit::{self, deck, spice};
use alytune::{model, netlist};
use common::*;

// TUNE BENCH ON THE STAND-IN
#[test]
fn tune_reads_a_known_ring() {
    let mut standin = StandIn::even();
    standin.bow = 200e6;
    standin.duty[2] = 0.552;
    standin.duty[5] = 0.449;
    standin.shift[3] = 0.05;
    let run = run("tune", "tune_known", &standin.netlist(), &[]).unwrap();

    let points = tune_points(&standin);
    close(run.figure("f_0v8_mhz"), 400.0, 0.05, "f_0v8_mhz");
    close(
        run.figure("f_ratio"),
        standin.frequency(1.7) / standin.frequency(0.8),
        1e-4,
        "f_ratio",
    );
    close(
        run.figure("lin_dev_pct"),
        model::linearity(&points),
        0.01,
        "lin_dev_pct",
    );
    close(
        run.figure("kvco_mhz_per_v"),
        slope(&points) / 1e6,
        0.1,
        "kvco_mhz_per_v",
    );
    close(run.figure("duty_min_pct"), 44.9, 0.02, "duty_min_pct");
    close(run.figure("duty_max_pct"), 55.2, 0.02, "duty_max_pct");
    close(run.figure("idd_1v7_ua"), 400.0, 0.1, "idd_1v7_ua");

    // PH3 sits 5 % of T/8 late, so the interval before it is 5 % long and the one
    // after it 5 % short
    close(run.figure("phase_err_pct"), 5.0, 0.05, "phase_err_pct");
}

#[test]
fn tune_picks_extremes_in_either_order() {
    // The low and high duties and the displaced phase swap ends of the ring
    let mut standin = StandIn::even();
    standin.duty[1] = 0.449;
    standin.duty[6] = 0.552;
    standin.shift[6] = -0.08;
    let run = run("tune", "tune_swapped", &standin.netlist(), &[]).unwrap();
    close(run.figure("duty_min_pct"), 44.9, 0.02, "duty_min_pct");
    close(run.figure("duty_max_pct"), 55.2, 0.02, "duty_max_pct");
    close(run.figure("phase_err_pct"), 8.0, 0.05, "phase_err_pct");
    close(run.figure("lin_dev_pct"), 0.0, 0.01, "lin_dev_pct");
}

#[test]
fn tune_of_a_falling_ring() {
    // f falling with TUNE: the ratio falls under 1 and the span is taken whole
    let mut standin = StandIn::even();
    standin.f0 = 900e6;
    standin.slope = -400e6;
    standin.bow = -150e6;
    let run = run("tune", "tune_falling", &standin.netlist(), &[]).unwrap();
    let points = tune_points(&standin);
    close(run.figure("f_ratio"), 540.0 / 900.0, 1e-4, "f_ratio");
    close(
        run.figure("lin_dev_pct"),
        model::linearity(&points),
        0.01,
        "lin_dev_pct",
    );
    close(
        run.figure("kvco_mhz_per_v"),
        slope(&points) / 1e6,
        0.1,
        "kvco_mhz_per_v",
    );
}

#[test]
fn tune_run_cut_short_is_an_error() {
    let mut standin = StandIn::even();
    standin.cut_at = Some(5e-9);
    let error = run("tune", "tune_cut", &standin.netlist(), &[])
        .err()
        .unwrap();
    assert!(error.message.contains("before"), "{error}");
}

#[test]
fn tune_without_its_cell_is_an_error() {
    let error = run("tune", "tune_no_cell", "* no ring here\n", &[])
        .err()
        .unwrap();
    assert!(error.message.contains("ngspice"), "{error}");
}

// TUNE BENCH ON THE RING
#[test]
fn tune_on_the_ring_agrees_with_its_waveforms() {
    let run = run("tune", "tune_ring", &ring_netlist(), &["set waveform"]).unwrap();
    let columns = [
        "time", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(ph5)", "v(ph6)", "v(ph7)",
        "i(vdd)",
    ];
    let read =
        |k: usize| spice::read_table(&run.dir.join(format!("tune_{k}.dat")), &columns).unwrap();

    // Second measurement from the printed waves, over their settled second half
    let mut points = Vec::new();
    let (mut duty_low, mut duty_high, mut phase_worst) = (100.0_f64, 0.0_f64, 0.0_f64);
    let mut current = 0.0;
    let tunes = tunes();
    for (k, &tune) in tunes.iter().enumerate() {
        let table = read(k);
        let end = table.rows.last().unwrap()[0];
        let ph0 = rising(&table, 1, 0.5 * end);
        let period = (ph0[ph0.len() - 1] - ph0[0]) / (ph0.len() - 1) as f64;
        points.push((tune, 1.0 / period));
        for column in 1..=8 {
            let edges = rising(&table, column, 0.5 * end);
            let (from, to) = (edges[0], edges[edges.len() - 1]);
            let duty = 100.0 * time_above(&table, column, from, to) / (to - from);
            duty_low = duty_low.min(duty);
            duty_high = duty_high.max(duty);

            // Place of this phase after the one before it, against T/8
            let before = rising(&table, if column == 1 { 8 } else { column - 1 }, 0.5 * end);
            let after = edges.iter().find(|&&t| t > before[0]).unwrap();
            let interval = after - before[0];
            phase_worst = phase_worst.max(100.0 * (interval / (period / 8.0) - 1.0).abs());
        }
        if k == tunes.len() - 1 {
            let (from, to) = (ph0[0], ph0[ph0.len() - 1]);
            let charge: f64 = table
                .rows
                .windows(2)
                .filter(|pair| pair[0][0] >= from && pair[1][0] <= to)
                .map(|pair| -0.5 * (pair[0][9] + pair[1][9]) * (pair[1][0] - pair[0][0]))
                .sum();
            current = charge / (to - from);
        }
    }

    let f_low = points[0].1;
    close(
        run.figure("f_0v8_mhz"),
        f_low / 1e6,
        0.002 * f_low / 1e6,
        "f_0v8_mhz",
    );
    close(
        run.figure("f_ratio"),
        points[tunes.len() - 1].1 / f_low,
        0.003,
        "f_ratio",
    );
    close(
        run.figure("lin_dev_pct"),
        model::linearity(&points),
        0.1,
        "lin_dev_pct",
    );
    close(run.figure("duty_min_pct"), duty_low, 0.2, "duty_min_pct");
    close(run.figure("duty_max_pct"), duty_high, 0.2, "duty_max_pct");
    close(
        run.figure("phase_err_pct"),
        phase_worst,
        0.5,
        "phase_err_pct",
    );
    close(
        run.figure("idd_1v7_ua"),
        current * 1e6,
        0.005 * current * 1e6,
        "idd_1v7_ua",
    );

    // Current against C V f: every phase and inverter output swings rail to rail
    // once a period. C comes from the model's node sums with the fitted device
    // capacitances; what the current holds beyond it is crossover and the fight
    // of the tune element against the latch.
    let design = design();
    let fitted = fit::load(&root().join("tests/cases/fit/tt_1v98_m40.toml")).unwrap();
    let (point, _, _) = alytune::size::point(&fitted, &design).unwrap();
    let sizes = model::Sizes::from_design(&design);
    let switched = 8.0
        * (model::node_capacitance(&point, &sizes) + model::internal_capacitance(&point, &sizes));
    let cvf = switched * VDD * points[tunes.len() - 1].1;
    let ratio = run.figure("idd_1v7_ua") * 1e-6 / cvf;
    eprintln!(
        "tt, 1.8 V, 27 C: f {:.1} MHz, duty {duty_low:.2} to {duty_high:.2} %, phase {phase_worst:.2} %, idd {:.1} uA, C V f {:.1} uA",
        points[tunes.len() - 1].1 / 1e6,
        current * 1e6,
        cvf * 1e6
    );
    assert!(
        (1.0..1.5).contains(&ratio),
        "current is {ratio} times C V f, C = {switched:e} F"
    );
}

#[test]
fn tune_with_the_ring_held_in_reset() {
    let run = run_edited("tune", "tune_reset", &ring_netlist(), held_in_reset).unwrap();
    assert_eq!(run.figure("f_0v8_mhz"), 0.0);
    assert_eq!(run.figure("f_ratio"), 0.0);
    assert_eq!(run.figure("phase_err_pct"), 100.0);
    assert_eq!(run.figure("idd_1v7_ua").round(), 0.0);

    // Held in reset, PH0 to PH3 sit low and PH4 to PH7 high
    assert!(run.figure("duty_min_pct") < 0.5, "{:?}", run.figures);
    assert!(run.figure("duty_max_pct") > 99.5, "{:?}", run.figures);
}

// FMAX AND MC BENCHES
// R held low with EN low, as the ring's ports ask of a reset. With EN high the
// tune elements overpower the reset NAND at TUNE = 1.7 V and the ring runs.
fn held_in_reset(deck: &str) -> String {
    assert!(deck.contains("\nVR r 0 PWL("), "the reset source moved");
    assert!(deck.contains("\nVEN en 0 PWL("), "the enable source moved");
    deck.lines()
        .map(|line| {
            if line.starts_with("VR r 0 ") {
                "VR r 0 0"
            } else if line.starts_with("VEN en 0 ") {
                "VEN en 0 0"
            } else {
                line
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
}

#[test]
fn fmax_reads_a_known_ring() {
    // At 1.8 V the second point sits at VDD - 0.15 = 1.65 V
    let standin = StandIn::even();
    let run = run("fmax", "fmax_known", &standin.netlist(), &[]).unwrap();
    close(
        run.figure("f_1v7_mhz"),
        standin.frequency(1.7) / 1e6,
        0.05,
        "f_1v7_mhz",
    );
    close(
        run.figure("f_rail_mhz"),
        standin.frequency(1.65) / 1e6,
        0.05,
        "f_rail_mhz",
    );

    // At 1.98 V the rail is above 1.7 V, so both points are 1.7 V
    let run = run_at_supply("fmax", "fmax_known_high", &standin.netlist(), 1.98).unwrap();
    close(
        run.figure("f_rail_mhz"),
        standin.frequency(1.7) / 1e6,
        0.05,
        "f_rail_mhz",
    );
    close(
        run.figure("f_1v7_mhz"),
        standin.frequency(1.7) / 1e6,
        0.05,
        "f_1v7_mhz",
    );
}

#[test]
fn fmax_and_mc_of_a_ring_held_in_reset_read_zero() {
    let run = run_edited("fmax", "fmax_reset", &ring_netlist(), held_in_reset).unwrap();
    assert_eq!(run.figure("f_1v7_mhz"), 0.0);
    assert_eq!(run.figure("f_rail_mhz"), 0.0);
    let run = run_edited("mc", "mc_reset", &ring_netlist(), held_in_reset).unwrap();
    assert_eq!(run.figure("f_1v2_mhz"), 0.0);
}

#[test]
fn mc_reads_a_known_ring() {
    let standin = StandIn::even();
    let run = run("mc", "mc_known", &standin.netlist(), &[]).unwrap();
    close(
        run.figure("f_1v2_mhz"),
        standin.frequency(1.2) / 1e6,
        0.05,
        "f_1v2_mhz",
    );
}

#[test]
fn fmax_and_mc_agree_with_the_tune_bench_on_the_ring() {
    // Three benches count the same PH0 crossings in their own windows, so the
    // ring must read the same f in each, to the step of the transient. The tune deck
    // runs here on 0.1 V steps so that 1.2 V is one of its points.
    let mut fine = design();
    fine.sweep.tune_step = 0.1;
    let tune = run_design(
        "tune",
        "agree_tune",
        &ring_netlist(),
        &["set waveform"],
        |deck| deck.to_string(),
        &typical(),
        &fine,
    )
    .unwrap();
    let columns = [
        "time", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(ph5)", "v(ph6)", "v(ph7)",
        "i(vdd)",
    ];
    let frequency = |k: usize| {
        let table = spice::read_table(&tune.dir.join(format!("tune_{k}.dat")), &columns).unwrap();
        let end = table.rows.last().unwrap()[0];
        let edges = rising(&table, 1, 0.5 * end);
        (edges.len() - 1) as f64 / (edges[edges.len() - 1] - edges[0]) / 1e6
    };
    let fmax = run("fmax", "agree_fmax", &ring_netlist(), &[]).unwrap();
    let mc = run("mc", "agree_mc", &ring_netlist(), &[]).unwrap();
    close(
        fmax.figure("f_1v7_mhz"),
        frequency(9),
        0.003 * frequency(9),
        "f_1v7_mhz",
    );
    close(
        mc.figure("f_1v2_mhz"),
        frequency(4),
        0.003 * frequency(4),
        "f_1v2_mhz",
    );
}

#[test]
fn fmax_and_mc_runs_cut_short_are_errors() {
    let mut standin = StandIn::even();
    standin.cut_at = Some(5e-9);
    for bench in ["fmax", "mc"] {
        let error = run(bench, &format!("{bench}_cut"), &standin.netlist(), &[])
            .err()
            .unwrap();
        assert!(error.message.contains("before"), "{bench}: {error}");
    }
}

// SLOWEST EXPECTED RING
// The tests take their windows from Sweep::slowest, so it must give the line of the
// bench include at any TUNE. Both are read at two points between the ends, for the
// design and for one with other ends.
const INCLUDE_TUNES: [f64; 2] = [0.95, 1.55];

// slowest_now before and after a reset, as the benches read it. rshunt ties the
// include's capacitors, which float without a ring, and the op is there because
// ngspice -b fails a deck that runs no analysis.
fn include_slowest(name: &str, design: &Design, tune_line: &str) -> Result<Run, fit::Error> {
    let dir = scratch(name);
    let text = format!(
        "* slowest ring of the bench include
.include {}
{tune_line}.option rshunt=1e9
V1 a 0 1
R1 a 0 1k
.control
set numdgt=12
let low = slowest_now
alterparam tune = {}
reset
let high = slowest_now
op
print low high
.endc
.end
",
        netlist::BENCH_FILE,
        INCLUDE_TUNES[1]
    );
    spice::run(
        &dir,
        &deck::Deck {
            name: name.to_string(),
            text,
            files: vec![(netlist::BENCH_FILE.to_string(), netlist::vcro_bench(design))],
        },
    )?;
    let log = fs::read_to_string(dir.join(spice::LOG)).unwrap();
    Ok(Run {
        dir,
        figures: figures(&log),
    })
}

#[test]
fn slowest_ring_of_the_include_matches_the_design() {
    let mut other = design();
    other.sweep.slowest_0v8_mhz = 120.0;
    other.sweep.slowest_1v7_mhz = 500.0;
    let tune_line = format!(".param tune={}\n", INCLUDE_TUNES[0]);
    for (name, design) in [("slowest_design", design()), ("slowest_other", other)] {
        let run = include_slowest(name, &design, &tune_line).unwrap();
        for (figure, tune) in ["low", "high"].into_iter().zip(INCLUDE_TUNES) {
            let expected = design.sweep.slowest(tune);
            println!("{name} at {tune} V: {} Hz", run.figure(figure));
            close(
                run.figure(figure),
                expected,
                1e-9 * expected,
                &format!("{name} at {tune} V"),
            );
        }
    }
}

// The line is read at the deck's own tune, so a deck without one is an error
#[test]
fn slowest_ring_without_a_tune_is_an_error() {
    let error = include_slowest("slowest_no_tune", &design(), "")
        .err()
        .unwrap();
    assert!(error.message.contains("[tune]"), "{error}");
}
