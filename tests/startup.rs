mod common;

use std::fmt::Write as _;
use std::fs;

use alytune::fit::spice;
use common::*;

const ENABLE: f64 = 0.525e-9; // mid-point of EN's rise
const EDGE: f64 = 20e-12;
const TUNE_ENDS: [f64; 2] = [0.8, 1.7];
const CYCLES: usize = 4;
const REST_AT: f64 = 8e-9; // after the stand-in stops, before either hold starts

// PH0's first rise and the period of the stand-in at each end of TUNE
const STARTS: [(f64, f64); 2] = [(0.6e-9, 1e-9), (0.58e-9, 0.8e-9)];

const COLUMNS: [&str; 10] = [
    "time", "v(en)", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(ph5)", "v(ph6)", "v(ph7)",
];

fn slowest(tune: f64) -> f64 {
    design().sweep.slowest(tune)
}

fn hold_from(tune: f64) -> f64 {
    0.55e-9 + 5.0 / slowest(tune)
}

// STAND-IN RING
// Corners of one phase as (time, fraction of VDD)
type Wave = Vec<(f64, f64)>;

// A phase that leaves its reset level at the first crossing and turns at each one
// after, with the edge centred on its VDD/2 crossing
fn wave(high: bool, crossings: &[f64]) -> Wave {
    let mut level = if high { 1.0 } else { 0.0 };
    let mut corners = vec![(0.0, level)];
    for &at in crossings {
        corners.push((at - EDGE / 2.0, level));
        level = 1.0 - level;
        corners.push((at + EDGE / 2.0, level));
    }
    corners
}

// PH0 to PH3 rise where PH4 to PH7 fall, a stage every T/8
fn crossings(k: usize, index: usize) -> Vec<f64> {
    let (first, period) = STARTS[k];
    let lead = first + (index % 4) as f64 * period / 8.0;
    (0..2 * CYCLES)
        .map(|j| lead + j as f64 * period / 2.0)
        .collect()
}

struct Ring {
    waves: [Vec<Wave>; 2], // at TUNE 0.8 and 1.7
    cut_at: Option<f64>,
}

impl Ring {
    fn clean() -> Ring {
        let waves = [0, 1].map(|k| {
            (0..8)
                .map(|index| wave(index >= 4, &crossings(k, index)))
                .collect()
        });
        Ring {
            waves,
            cut_at: None,
        }
    }

    fn retime(&mut self, k: usize, index: usize, crossings: &[f64]) {
        self.waves[k][index] = wave(index >= 4, crossings);
    }

    // From REST_AT the phase sits at `levels`, one for each end of TUNE
    fn rest(&mut self, index: usize, levels: [f64; 2]) {
        for (waves, level) in self.waves.iter_mut().zip(levels) {
            let wave = &mut waves[index];
            let last = wave.last().unwrap().1;
            wave.push((REST_AT, last));
            wave.push((REST_AT + EDGE, level));
        }
    }

    // Corners must pair up between the tune ends, since each one runs straight
    // from its place at 0.8 V to its place at 1.7 V
    fn netlist(&self) -> String {
        let mut text = String::from("* stand-in for the ring, phases from PWL sources\n");
        text += STANDIN_STAGE;
        text += ".subckt vcro TUNE EN R PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS\n";
        for index in 0..8 {
            let (bottom, top) = (&self.waves[0][index], &self.waves[1][index]);
            assert_eq!(bottom.len(), top.len(), "PH{index} corners do not pair up");
            writeln!(text, "VPH{index} PH{index} VSS PWL(").unwrap();
            for (a, b) in bottom.iter().zip(top) {
                writeln!(text, "+ {} {}", tuned(a.0, b.0), level(a.1, b.1)).unwrap();
            }
            text += "+ )\n";
        }
        text += &standin_end(self.cut_at);
        text
    }
}

// Straight in tune between its ends
fn line(bottom: f64, top: f64) -> String {
    format!("{bottom:e} + ({:e})*(tune - 0.8)", (top - bottom) / 0.9)
}

fn tuned(bottom: f64, top: f64) -> String {
    if bottom == top {
        format!("{bottom:e}")
    } else {
        format!("{{{}}}", line(bottom, top))
    }
}

fn level(bottom: f64, top: f64) -> String {
    if bottom != top {
        format!("{{({})*vdd}}", line(bottom, top))
    } else if bottom == 0.0 {
        "0".to_string()
    } else if bottom == 1.0 {
        "{vdd}".to_string()
    } else {
        format!("{{{bottom}*vdd}}")
    }
}

fn run_ring(name: &str, ring: &Ring) -> Run {
    run("startup", name, &ring.netlist(), &[]).unwrap()
}

fn flag(value: bool) -> f64 {
    f64::from(u8::from(value))
}

fn expect(run: &Run, start_ok: bool, freeze_ok: bool, first_edge: f64) {
    assert_eq!(run.figure("start_ok"), flag(start_ok), "start_ok");
    assert_eq!(run.figure("freeze_ok"), flag(freeze_ok), "freeze_ok");
    close(
        run.figure("first_edge_ps"),
        first_edge * 1e12,
        0.01,
        "first_edge_ps",
    );
}

// PH0's later first rise of the two tune ends, after EN
fn clean_edge() -> f64 {
    STARTS[0].0.max(STARTS[1].0) - ENABLE
}

// START ON THE STAND-IN
#[test]
fn startup_clean_start() {
    let ring = Ring::clean();
    let run = run(
        "startup",
        "startup_clean",
        &ring.netlist(),
        &["set waveform"],
    )
    .unwrap();
    expect(&run, true, true, clean_edge());

    // The stand-in follows tune through alterparam and reset
    for (k, tune) in TUNE_ENDS.iter().enumerate() {
        let table = spice::read_table(&run.dir.join(format!("startup_{k}.dat")), &COLUMNS).unwrap();
        for index in 0..4 {
            let expected = crossings(k, index);
            let found = rising(&table, index + 2, 0.0);
            assert_eq!(found.len(), CYCLES, "PH{index} at {tune} V");
            close(found[0], expected[0], 1e-15, "first rise");
        }
    }
}

#[test]
fn startup_first_edge_is_the_later_one_in_either_order() {
    let mut ring = Ring::clean();
    let late = 0.62e-9;
    for index in 0..8 {
        let shifted: Vec<f64> = crossings(1, index)
            .iter()
            .map(|at| at + late - STARTS[1].0)
            .collect();
        ring.retime(1, index, &shifted);
    }
    let run = run_ring("startup_edge_late_high", &ring);
    expect(&run, true, true, late - ENABLE);

    // The clean stand-in starts 20 ps later at 0.8 V than at 1.7 V
    let run = run_ring("startup_edge_late_low", &Ring::clean());
    expect(&run, true, true, 75e-12);
}

#[test]
fn startup_out_of_order() {
    let mut ring = Ring::clean();
    ring.waves[0].swap(2, 3);
    let run = run_ring("startup_swapped", &ring);
    expect(&run, false, true, clean_edge());
}

#[test]
fn startup_last_phase_against_two_periods() {
    for (name, offset, start_ok) in [
        ("startup_ph7_inside", -1e-12, true),
        ("startup_ph7_past", 1e-12, false),
    ] {
        let mut ring = Ring::clean();
        let mut ph7 = crossings(1, 7);
        let late = ENABLE + 2.0 * STARTS[1].1 + offset - ph7[1];
        for at in &mut ph7[1..] {
            *at += late;
        }
        ring.retime(1, 7, &ph7);
        let run = run_ring(name, &ring);
        expect(&run, start_ok, true, clean_edge());
    }
}

#[test]
fn startup_phase_out_of_reset_before_enable() {
    // PH6 low from the start, so its first fall is no edge at all
    let mut ring = Ring::clean();
    for corner in &mut ring.waves[0][6][..2] {
        corner.1 = 0.0;
    }
    let run = run_ring("startup_not_reset", &ring);
    expect(&run, false, true, clean_edge());
}

#[test]
fn startup_stage_that_moves_first() {
    for (name, index, start_ok) in [
        ("startup_stage3_first", 6, false),
        ("startup_stage1_falls_first", 4, true),
    ] {
        let mut ring = Ring::clean();
        let mut early = crossings(1, index);
        early[0] = STARTS[1].0 - 30e-12;
        ring.retime(1, index, &early);
        let run = run_ring(name, &ring);
        expect(&run, start_ok, true, clean_edge());
    }
}

#[test]
fn startup_period_needs_three_rises() {
    // At 1.7 V a ring at 4.5 ns rises twice before EN falls at 9.44 ns
    let mut ring = Ring::clean();
    let period = 4.5e-9;
    for index in 0..8 {
        let lead = STARTS[1].0 + (index % 4) as f64 * period / 8.0;
        let slow: Vec<f64> = (0..2 * CYCLES)
            .map(|j| lead + j as f64 * period / 2.0)
            .collect();
        ring.retime(1, index, &slow);
    }
    let run = run_ring("startup_two_rises", &ring);
    expect(&run, false, false, clean_edge());
}

// FREEZE ON THE STAND-IN
#[test]
fn startup_keeps_toggling_after_enable_falls() {
    // PH3 toggles every 0.5 ns past the end of the run at 0.8 V, and at 1.7 V the
    // same corners lie flat
    let mut ring = Ring::clean();
    let (from, toggles) = (8.6e-9, 300);
    for k in 0..2 {
        let mut ph3 = crossings(k, 3);
        ph3.extend((0..toggles).map(|j| from + j as f64 * 0.5e-9));
        ring.retime(k, 3, &ph3);
    }
    let settled = ring.waves[1][3].len() - 2 * toggles;
    for corner in &mut ring.waves[1][3][settled..] {
        corner.1 = 0.0;
    }
    let run = run_ring("startup_toggling", &ring);
    expect(&run, true, false, clean_edge());
}

#[test]
fn startup_rests_against_a_tenth_of_vdd() {
    for (name, index, levels, freeze_ok) in [
        ("startup_rest_low_inside", 1, [0.0, 0.09], true),
        ("startup_rest_low_past", 1, [0.0, 0.11], false),
        ("startup_rest_high_inside", 5, [0.91, 1.0], true),
        ("startup_rest_high_past", 5, [0.89, 1.0], false),
    ] {
        let mut ring = Ring::clean();
        ring.rest(index, levels);
        let run = run_ring(name, &ring);
        expect(&run, true, freeze_ok, clean_edge());
    }
}

#[test]
fn startup_late_edge_against_the_hold() {
    // PH2 rises once more around the start of the hold at 0.8 V, flat at 1.7 V
    for (name, offset, freeze_ok) in [
        ("startup_settles_before_hold", -EDGE, true),
        ("startup_moves_in_hold", EDGE, false),
    ] {
        let mut ring = Ring::clean();
        for k in 0..2 {
            let mut ph2 = crossings(k, 2);
            ph2.push(hold_from(0.8) + offset);
            ring.retime(k, 2, &ph2);
        }
        let last = ring.waves[1][2].len() - 2;
        for corner in &mut ring.waves[1][2][last..] {
            corner.1 = 0.0;
        }
        let run = run_ring(name, &ring);
        expect(&run, true, freeze_ok, clean_edge());
    }
}

// FAILED RUNS
#[test]
fn startup_run_cut_short_is_an_error() {
    let mut ring = Ring::clean();
    ring.cut_at = Some(5e-9);
    let error = run("startup", "startup_cut", &ring.netlist(), &[])
        .err()
        .unwrap();
    assert!(error.message.contains("before"), "{error}");
}

// START OF THE RING
struct Reading {
    reset: bool,
    order: bool,
    stage_one_first: bool,
    period: Option<f64>,
    within: bool, // PH7 up within two periods of EN
    last_rise: f64,
    frozen: bool,
    edge: f64,
}

fn falling(table: &spice::Table, column: usize, from: f64) -> Vec<f64> {
    let level = VDD / 2.0;
    table
        .rows
        .windows(2)
        .filter(|pair| pair[0][0] >= from && pair[0][column] > level && pair[1][column] <= level)
        .map(|pair| {
            let (t0, v0, t1, v1) = (pair[0][0], pair[0][column], pair[1][0], pair[1][column]);
            t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        })
        .collect()
}

// Windows open and close at EN's mid-points, read from its own column
fn read_start(table: &spice::Table, tune: f64) -> Reading {
    let enable = rising(table, 1, 0.0)[0];
    let disable = falling(table, 1, enable)[0];
    close(enable, ENABLE, 1e-13, "EN's rise");

    // Reset state
    let level = VDD / 2.0;
    let reset = table
        .rows
        .iter()
        .filter(|row| row[0] < enable)
        .all(|row| (0..8).all(|index| (row[index + 2] > level) == (index >= 4)));

    // First moves
    let before = |edges: Vec<f64>| {
        edges
            .into_iter()
            .filter(|&at| at < disable)
            .collect::<Vec<_>>()
    };
    let rises: Vec<Vec<f64>> = (0..8)
        .map(|index| before(rising(table, index + 2, enable)))
        .collect();
    let first: Vec<f64> = rises
        .iter()
        .map(|edges| edges.first().copied().unwrap_or(f64::INFINITY))
        .collect();
    let moved: Vec<f64> = (0..8)
        .map(|index| {
            let fall = before(falling(table, index + 2, enable));
            first[index].min(fall.first().copied().unwrap_or(f64::INFINITY))
        })
        .collect();
    let order = first.windows(2).all(|pair| pair[1] > pair[0]);
    let stage_one_first = (1..8)
        .filter(|&index| index != 4)
        .all(|index| moved[index] >= moved[0]);
    let period = (rises[0].len() >= 3).then(|| rises[0][2] - rises[0][1]);
    let within = period.is_some_and(|period| first[7] - enable <= 2.0 * period);

    // Hold
    let hold = disable + 1.0 / slowest(tune);
    let held: Vec<&Vec<f64>> = table.rows.iter().filter(|row| row[0] >= hold).collect();
    let end = table.rows.last().unwrap()[0];
    assert!(end >= hold + 99e-9, "the waves at {tune} V end at {end} s");
    let frozen = (0..8).all(|index| {
        held.iter().all(|row| row[index + 2] <= 0.1 * VDD)
            || held.iter().all(|row| row[index + 2] >= 0.9 * VDD)
    });

    Reading {
        reset,
        order,
        stage_one_first,
        period,
        within,
        last_rise: first[7] - enable,
        frozen,
        edge: first[0] - enable,
    }
}

#[test]
fn startup_on_the_ring_agrees_with_its_waveforms() {
    let run = run(
        "startup",
        "startup_ring",
        &ring_netlist(),
        &["set waveform"],
    )
    .unwrap();
    let (mut start_ok, mut freeze_ok, mut edge) = (true, true, 0.0_f64);
    for (k, &tune) in TUNE_ENDS.iter().enumerate() {
        let table = spice::read_table(&run.dir.join(format!("startup_{k}.dat")), &COLUMNS).unwrap();
        let reading = read_start(&table, tune);
        eprintln!(
            "tt, 1.8 V, 27 C, TUNE {tune} V: reset {}, order {}, stage 1 first {}, period {:?} ns, PH7 {:.1} ps after EN, first edge {:.1} ps, frozen {}",
            reading.reset,
            reading.order,
            reading.stage_one_first,
            reading.period.map(|period| period * 1e9),
            reading.last_rise * 1e12,
            reading.edge * 1e12,
            reading.frozen
        );
        start_ok &= reading.reset && reading.order && reading.stage_one_first && reading.within;
        freeze_ok &= reading.frozen;
        edge = edge.max(reading.edge);
    }
    close(
        run.figure("first_edge_ps"),
        edge * 1e12,
        2.0,
        "first_edge_ps",
    );
    assert_eq!(run.figure("start_ok"), flag(start_ok), "start_ok");
    assert_eq!(run.figure("freeze_ok"), flag(freeze_ok), "freeze_ok");
    assert!(start_ok && freeze_ok);
}

#[test]
fn startup_with_the_ring_held_in_reset() {
    let text = fs::read_to_string(root().join("benches/startup.sp")).unwrap();
    assert!(text.contains("\nVR r 0 PWL("), "the reset source moved");
    let run = run_edited("startup", "startup_reset", &ring_netlist(), |deck| {
        deck.lines()
            .map(|line| {
                if line.starts_with("VR r 0 ") {
                    "VR r 0 0"
                } else {
                    line
                }
            })
            .collect::<Vec<_>>()
            .join("\n")
    })
    .unwrap();
    // At 1.7 V the tune elements overpower the reset NAND and the ring starts anyway,
    // so start_ok falls on the 0.8 V point alone
    eprintln!("held in reset: {:?}", run.figures);
    assert_eq!(run.figure("start_ok"), 0.0);
}
