use std::path::Path;

use super::deck::{self, FIRST_SWAP, LATCH_STEP, LATCH_SWEEPS, SECOND_SWAP, STOP, TUNES};
use super::spice::{self, Table};
use super::{Delay, Error};
use crate::netlist;

pub const HOLD_MARGIN: f64 = 0.1; // of VDD, how far the follower may leave its rail
pub const MIN_CURRENT: f64 = 1e-9; // A, smaller is taken as no current

// LATCH
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LatchSweep {
    pub resistance: f64, // ohm
    pub points: usize,
    pub held_to: f64, // V, last forced voltage with the latch still holding
}

/// Resistances in the order of LATCH_SWEEPS: latch_p_outn, latch_n_outn, latch_p_outp, latch_n_outp
pub fn read_latch(dir: &Path, vdd: f64) -> Result<[f64; 4], Error> {
    let mut resistances = [0.0; 4];
    for (slot, (file, source, follower, from_vdd)) in resistances.iter_mut().zip(LATCH_SWEEPS) {
        let path = dir.join(file);
        let current = format!("i({source})");
        let held = format!("v({follower})");
        let table = spice::read_table(&path, &["v-sweep", &current, &held])?;
        let sweep =
            latch_sweep(&table, from_vdd, vdd).map_err(|message| Error::new(&path, message))?;
        *slot = sweep.resistance;
    }
    Ok(resistances)
}

/// Mean of drop / current while the latch holds the state it started in
pub fn latch_sweep(table: &Table, from_vdd: bool, vdd: f64) -> Result<LatchSweep, String> {
    let forced = table.column(0);
    let current = table.column(1);
    let follower = table.column(2);

    let (start, step) = if from_vdd {
        (vdd, -LATCH_STEP)
    } else {
        (0.0, LATCH_STEP)
    };
    let count = ((vdd / 2.0 / LATCH_STEP).round() as usize) + 1;
    let steady = forced
        .windows(2)
        .all(|pair| (pair[1] - pair[0] - step).abs() < 1e-6);
    if forced.len() != count || (forced[0] - start).abs() > 1e-6 || !steady {
        return Err(format!(
            "expected a sweep from {} to {} V in {count} steps of {LATCH_STEP} V, found {} rows",
            netlist::number(start),
            netlist::number(vdd / 2.0),
            forced.len()
        ));
    }

    // A pull-up pushes current into the forcing source, a pull-down draws
    // it out. The follower starts on the rail opposite the forced node.
    let sign = if from_vdd { 1.0 } else { -1.0 };
    let rail = if from_vdd { 0.0 } else { vdd };
    let holds = |index: usize| {
        sign * current[index] >= MIN_CURRENT && (follower[index] - rail).abs() <= HOLD_MARGIN * vdd
    };

    // The first row has no drop across the latch, so the sweep is judged from the second.
    if !holds(1) {
        return Err(format!(
            "the latch did not hold its state: {:e} A with the follower at {} V when forced to {} V",
            current[1],
            netlist::number(follower[1]),
            netlist::number(forced[1])
        ));
    }
    let mut total = 0.0;
    let mut points = 0;
    let mut held_to = forced[1];
    for index in (1..forced.len()).take_while(|&index| holds(index)) {
        let drop = (forced[index] - start).abs();
        total += drop / (sign * current[index]);
        points += 1;
        held_to = forced[index];
    }
    Ok(LatchSweep {
        resistance: total / points as f64,
        points,
        held_to,
    })
}

// DELAYS
pub fn read_delays(dir: &Path, vdd: f64) -> Result<Vec<Delay>, Error> {
    TUNES
        .iter()
        .enumerate()
        .map(|(index, &tune)| {
            let path = dir.join(deck::delay_file(index));
            let table = spice::read_table(
                &path,
                &["time", "v(outp0)", "v(outn0)", "v(outp1)", "v(outn1)"],
            )?;
            delay(&table, vdd, tune).map_err(|message| Error::new(&path, message))
        })
        .collect()
}

/// Time of the first crossing of `level` in one direction within [from, to)
pub fn crossing(
    time: &[f64],
    wave: &[f64],
    level: f64,
    rising: bool,
    from: f64,
    to: f64,
) -> Option<f64> {
    (1..time.len()).find_map(|index| {
        let (a, b) = (wave[index - 1], wave[index]);
        let crossed = if rising {
            a < level && b >= level
        } else {
            a > level && b <= level
        };
        if !crossed {
            return None;
        }
        let at = time[index - 1] + (level - a) * (time[index] - time[index - 1]) / (b - a);
        (at >= from && at < to).then_some(at)
    })
}

pub fn delay(table: &Table, vdd: f64, tune: f64) -> Result<Delay, String> {
    let time = table.column(0);
    let [outp0, outn0, outp1, outn1] = [1, 2, 3, 4].map(|column| table.column(column));
    let level = vdd / 2.0;
    let end = *time.last().unwrap();
    if end < STOP - 1e-12 {
        return Err(format!(
            "the transient ends at {end:e} s, before {STOP:e} s"
        ));
    }

    // RESET STATE
    let before = time
        .iter()
        .rposition(|&t| t < FIRST_SWAP)
        .ok_or("no sample before the first swap")?;
    for (stage, outp, outn) in [("S0", &outp0, &outn0), ("S1", &outp1, &outn1)] {
        if outp[before] >= level || outn[before] <= level {
            return Err(format!(
                "{stage} is not in the reset state (OUTP low, OUTN high) before the first swap at TUNE = {tune} V"
            ));
        }
    }

    // DRIVING STAGE
    let edge = |wave: &[f64], rising: bool, from: f64, to: f64, name: &str| {
        crossing(&time, wave, level, rising, from, to).ok_or_else(|| {
            format!("S0 did not switch at TUNE = {tune} V: {name} has no crossing after {from:e} s")
        })
    };
    let outp0_rise = edge(&outp0, true, FIRST_SWAP, SECOND_SWAP, "OUTP0 rising")?;
    let outn0_fall = edge(&outn0, false, FIRST_SWAP, SECOND_SWAP, "OUTN0 falling")?;
    let outp0_fall = edge(&outp0, false, SECOND_SWAP, f64::INFINITY, "OUTP0 falling")?;
    let outn0_rise = edge(&outn0, true, SECOND_SWAP, f64::INFINITY, "OUTN0 rising")?;

    // MEASURED STAGE
    let late = |wave: &[f64], rising: bool, from: f64, to: f64, cause: f64| {
        crossing(&time, wave, level, rising, from, to).map(|at| at - cause)
    };
    Ok(Delay {
        tune,
        outn_fall: late(&outn1, false, FIRST_SWAP, SECOND_SWAP, outp0_rise),
        outp_rise: late(&outp1, true, FIRST_SWAP, SECOND_SWAP, outn0_fall),
        outn_rise: late(&outn1, true, SECOND_SWAP, f64::INFINITY, outp0_fall),
        outp_fall: late(&outp1, false, SECOND_SWAP, f64::INFINITY, outn0_rise),
    })
}
