mod common;

use alytune::fit::spice;
use common::*;

const BOLTZMANN: f64 = 1.380649e-23;

fn edit(deck: &str, from: &str, to: &str) -> String {
    assert!(deck.contains(from), "the deck no longer has {from:?}");
    deck.replacen(from, to, 1)
}

// The jitter deck at TUNE = 1.7 V alone, over fewer periods, with every source's
// density scaled
fn short_jitter(deck: &str, periods: usize, scale: f64) -> String {
    let deck = edit(
        deck,
        "let periods = 300\n",
        &format!("let periods = {periods}\n"),
    );
    let deck = edit(
        &deck,
        "foreach tune_now $&tune_high $&tune_low\n",
        "foreach tune_now $&tune_high\n",
    );
    edit(
        &deck,
        ".param tune={tune_high} noise_scale=1 ",
        &format!(".param tune={{tune_high}} noise_scale={scale} "),
    )
}

// HAND CALCULATION OF ONE SOURCE
// The enable pfet of stage 1 is the only device between PUP and VDD, and it sits in
// deep triode, where long-channel theory gives 4kT gds. The kit's thermal noise model
// (tnoimod = 1) reads 0.74 of that here, so the band is wide, yet half or twice the
// density falls outside it.
#[test]
fn enable_source_matches_four_kt_gds() {
    let run = run_edited("noise_static", "noise_hand", &ring_netlist(), |deck| {
        let (netlist, _) = deck.split_once(".control\n").unwrap();
        format!(
            "{netlist}.control\nop\nlet gds_pup = @m.xring.xstage1.xenable_p_p.msky130_fd_pr__pfet_01v8[gds]\nprint gds_pup\n.endc\n.end\n"
        )
    })
    .unwrap();
    let gds = run.figure("gds_pup");
    let density = 4.0 * BOLTZMANN * (27.0 + 273.15) * gds;
    let ratio = run.figure("density_pup") / density;
    println!(
        "density_pup {} A2/Hz against 4kT gds {density} A2/Hz, gds {gds} S",
        run.figure("density_pup")
    );
    assert!(
        (0.6..1.25).contains(&ratio),
        "density_pup over 4kT gds is {ratio}"
    );
    let amplitude = (run.figure("density_pup") / (2.0 * run.figure("noise_step"))).sqrt();
    close(run.figure("na_pup"), amplitude, 0.05 * amplitude, "na_pup");
}

// JITTER BENCH
// With every source off, the ring's periods differ only by the simulator's own error.
#[test]
fn jitter_floor_without_sources() {
    let run = run_edited("jitter", "jitter_floor", &ring_netlist(), |deck| {
        short_jitter(deck, 40, 0.0)
    })
    .unwrap();
    let floor = run.figure("period_jitter_ps");
    println!(
        "floor: {floor} ps rms, cycle to cycle {} ps",
        run.figure("c2c_jitter_ps")
    );
    // A tenth of the ring's jitter at 1.7 V adds half a percent to it in quadrature
    assert!(floor < 0.02, "{:?}", run.figures);
}

// The sources repeat for a fixed seed, so twice the density scales the same draws by
// sqrt(2). The period list is checked against the printed wave.
#[test]
fn jitter_rises_by_root_two_with_twice_the_density() {
    let once = run_point(
        "jitter",
        "jitter_once",
        &ring_netlist(),
        &["set waveform"],
        |deck| short_jitter(deck, 40, 1.0),
        &typical(),
    )
    .unwrap();
    let twice = run_edited("jitter", "jitter_twice", &ring_netlist(), |deck| {
        short_jitter(deck, 40, 2.0)
    })
    .unwrap();
    let ratio = twice.figure("period_jitter_ps") / once.figure("period_jitter_ps");
    println!(
        "{} ps rms once, {} ps rms at twice the density",
        once.figure("period_jitter_ps"),
        twice.figure("period_jitter_ps")
    );
    let sampling = 1.0 / (2.0 * 40.0_f64).sqrt();
    close(
        ratio,
        2.0_f64.sqrt(),
        sampling * 2.0_f64.sqrt(),
        "jitter ratio",
    );
    assert_eq!(once.figure("jitter_periods"), 40.0);
    close(
        once.figure("jitter_sampling_pct"),
        100.0 * sampling,
        1e-6,
        "jitter_sampling_pct",
    );

    // Second reading from the wave, 20 periods after the ring starts
    let table = spice::read_table(&once.dir.join("jitter_0.dat"), &["time", "v(ph0)"]).unwrap();
    let edges = rising(&table, 1, 0.0);
    let periods: Vec<f64> = edges[20..=60]
        .windows(2)
        .map(|pair| pair[1] - pair[0])
        .collect();
    let mean = periods.iter().sum::<f64>() / periods.len() as f64;
    let sigma =
        (periods.iter().map(|p| (p - mean).powi(2)).sum::<f64>() / periods.len() as f64).sqrt();
    close(
        once.figure("period_jitter_ps"),
        1e12 * sigma,
        0.01 * 1e12 * sigma,
        "period_jitter_ps",
    );
    close(
        once.figure("f_jitter_mhz"),
        1e-6 / mean,
        1e-3 / mean,
        "f_jitter_mhz",
    );
    let steps: Vec<f64> = periods.windows(2).map(|pair| pair[1] - pair[0]).collect();
    let cycle = (steps.iter().map(|s| s * s).sum::<f64>() / steps.len() as f64).sqrt();
    close(
        once.figure("c2c_jitter_ps"),
        1e12 * cycle,
        0.01 * 1e12 * cycle,
        "c2c_jitter_ps",
    );
}

// SUPPLY CURRENT
// The jitter deck takes the current over its counted periods alone, so it must read
// what the tune bench reads at 1.7 V. A window that also takes in the start of the
// ring reads high.
#[test]
fn jitter_current_matches_the_tune_bench() {
    let jitter = run_edited("jitter", "jitter_current", &ring_netlist(), |deck| {
        short_jitter(deck, 40, 1.0)
    })
    .unwrap();
    let tune = run("tune", "jitter_current_tune", &ring_netlist(), &[]).unwrap();
    let expected = tune.figure("idd_1v7_ua");
    println!(
        "idd_jitter_ua {} uA against idd_1v7_ua {expected} uA",
        jitter.figure("idd_jitter_ua")
    );
    close(
        jitter.figure("idd_jitter_ua"),
        expected,
        0.005 * expected,
        "idd_jitter_ua",
    );
}

// Sources of one stage, nodes to ground then pairs, in the order the sizing prints them
const GROUND_SOURCES: [&str; 9] = [
    "ap", "an", "pup", "pdp", "pun", "pdn", "mid", "outp", "outn",
];
const PAIR_SOURCES: [&str; 7] = [
    "pup_ap", "ap_pdp", "ap_outn", "pun_an", "an_pdn", "an_outp", "outn_mid",
];

// Every value printed under `name`, in the order of the log
fn series(log: &str, name: &str) -> Vec<f64> {
    log.lines()
        .filter_map(|line| {
            let (left, value) = line.split_once(" = ")?;
            (left.trim() == name).then(|| value.trim().parse().ok())?
        })
        .collect()
}

// The sizing's table of node and pair densities at one TUNE
fn sized_densities(log: &str, tune: &str) -> (Vec<f64>, Vec<f64>) {
    let heading = format!("densities of stage 1 at TUNE = {tune} V");
    let mut lines = log.lines().skip_while(|line| !line.starts_with(&heading));
    assert!(lines.next().is_some(), "no densities printed at {tune} V");
    let (mut ground, mut pair) = (Vec::new(), Vec::new());
    for line in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.first().and_then(|f| f.parse::<usize>().ok()) != Some(ground.len()) {
            if ground.is_empty() {
                continue;
            }
            break;
        }
        ground.push(fields[1].parse().unwrap());
        if let Some(value) = fields.get(2) {
            pair.push(value.parse().unwrap());
        }
    }
    assert_eq!(
        (ground.len(), pair.len()),
        (9, 7),
        "the densities at {tune} V do not read as 9 nodes and 7 pairs"
    );
    (ground, pair)
}

// SOURCES IN USE AT EACH POINT
// After each reset every source of the four stages is read from its instance and held
// against the amplitude that the sizing's densities give at the same TUNE.
#[test]
fn jitter_points_run_on_their_own_sources() {
    let mut reads = String::new();
    for stage in 1..=4 {
        for source in GROUND_SOURCES.iter().chain(PAIR_SOURCES.iter()) {
            reads += &format!(
                "  let coeffs = @i.xnoise{stage}.i{source}[coeffs]\n  let used_{stage}_{source} = coeffs[3]\n  print used_{stage}_{source}\n"
            );
        }
    }
    let run = run_edited("jitter", "jitter_sets", &ring_netlist(), |deck| {
        let deck = edit(deck, "let periods = 300\n", "let periods = 40\n");
        edit(&deck, "  reset\n", &format!("  reset\n{reads}"))
    })
    .unwrap();
    let log = std::fs::read_to_string(run.dir.join(spice::LOG)).unwrap();
    let step = run.figure("noise_step");
    println!(
        "over 40 periods: {} ps rms at 1.7 V, {} ps rms at 0.8 V",
        run.figure("period_jitter_ps"),
        run.figure("period_jitter_0v8_ps")
    );

    for (point, tune) in ["1.7", "0.8"].into_iter().enumerate() {
        let (ground, pair) = sized_densities(&log, tune);
        let sized = ground
            .iter()
            .chain(pair.iter())
            .map(|s| (s / (2.0 * step)).sqrt());
        let names = GROUND_SOURCES.iter().chain(PAIR_SOURCES.iter());
        for (source, amplitude) in names.zip(sized) {
            for stage in 1..=4 {
                let name = format!("used_{stage}_{source}");
                let used = series(&log, &name);
                assert_eq!(used.len(), 2, "{name} is not printed once at each point");
                close(
                    used[point],
                    amplitude,
                    1e-4 * amplitude + 1e-15,
                    &format!("{name} at {tune} V"),
                );
            }
        }
    }
}

// FLICKER TERMS OF THE INPUT DEVICES
// The input nfet and pfet of stage 1 carry the stage's current at the trip point. A
// second run zeroes their 1/f figures after every .noise, so each density of the sizing
// and noise_var of noise_static must rise by exactly those figures.
const INPUT_N: &str = "xring.xstage1.xinput_n_p.msky130_fd_pr__nfet_01v8";
const INPUT_P: &str = "xring.xstage1.xinput_p_p.msky130_fd_pr__pfet_01v8";

fn flicker_run(name: &str, zeroed: bool) -> (Run, String) {
    let figure = |prefix: &str, device: &str| format!("\"{prefix}.m.{device}.1overf\"");
    let own_figures = |prefix: &str, indent: &str, own_n: &str, own_p: &str| {
        let mut lines = format!(
            "{indent}let {own_n} = {}^2\n{indent}let {own_p} = {}^2\n{indent}print {own_n}\n{indent}print {own_p}\n",
            figure(prefix, INPUT_N),
            figure(prefix, INPUT_P)
        );
        if zeroed {
            for device in [INPUT_N, INPUT_P] {
                lines += &format!("{indent}let {} = 0\n", figure(prefix, device));
            }
        }
        lines
    };

    let text = std::fs::read_to_string(root().join("benches/noise_sizing.sp")).unwrap();
    let text = edit(
        &text,
        "\n  op\n",
        &format!(
            "\n  op\n  let input_n_id = @m.{INPUT_N}[id]\n  let input_p_id = @m.{INPUT_P}[id]\n  print input_n_id\n  print input_p_id\n"
        ),
    );
    let noise = "    noise $sense vtune lin 1 $&noise_f0 $&noise_f0 1\n";
    let text = edit(
        &text,
        noise,
        &format!(
            "{noise}{}",
            own_figures("onoise", "    ", "node_flicker_n", "node_flicker_p")
        ),
    );
    let text = edit(
        &text,
        "    let density[k] = onoise_spectrum^2 - flicker\n",
        "    let density[k] = onoise_spectrum^2 - flicker\n    let node_density = density[k]\n    print node_density\n",
    );
    let include = scratch(&format!("{name}_include")).join("noise_sizing.sp");
    std::fs::write(&include, text).unwrap();

    let run = run_point(
        "noise_static",
        name,
        &ring_netlist(),
        // The pfet's term is 3e-5 of noise_var, so every figure is printed to 15 digits
        &["set numdgt=15"],
        |deck| {
            let deck = edit(
                deck,
                ".include $ROOT/benches/noise_sizing.sp\n",
                &format!(".include {}\n", include.display()),
            );
            let noise = "noise v(ph0) vtune dec 20 $&f_low $&f_high 1\n";
            let deck = edit(
                &deck,
                noise,
                &format!(
                    "{noise}{}",
                    own_figures("onoise_total", "", "var_flicker_n", "var_flicker_p")
                ),
            );
            let (noise, _) = deck.split_once("\ntran ").unwrap();
            format!("{noise}\nprint noise_var\n.endc\n.end\n")
        },
        &typical(),
    )
    .unwrap();
    let log = std::fs::read_to_string(run.dir.join(spice::LOG)).unwrap();
    (run, log)
}

#[test]
fn flicker_of_the_input_devices_is_taken_out() {
    let (kept, kept_log) = flicker_run("flicker_kept", false);
    let (zeroed, zeroed_log) = flicker_run("flicker_zeroed", true);

    // Both devices conduct at each TUNE of the sizing
    for name in ["input_n_id", "input_p_id"] {
        let currents = series(&kept_log, name);
        assert_eq!(currents.len(), 2, "{name} is not printed at each TUNE");
        println!("{name}: {:.4e} and {:.4e} A", currents[0], currents[1]);
        assert!(
            currents.iter().all(|id| id.abs() > 1e-6),
            "{name}: {currents:?}"
        );
    }

    // Sizing, 16 readings at each TUNE
    let density = series(&kept_log, "node_density");
    let raised = series(&zeroed_log, "node_density");
    let own_n = series(&kept_log, "node_flicker_n");
    let own_p = series(&kept_log, "node_flicker_p");
    assert_eq!(
        density.len(),
        32,
        "the sizing printed {} densities",
        density.len()
    );
    assert_eq!(raised.len(), 32);
    assert_eq!(own_n, series(&zeroed_log, "node_flicker_n"));
    assert_eq!(own_p, series(&zeroed_log, "node_flicker_p"));
    for own in [&own_n, &own_p] {
        let largest = own
            .iter()
            .zip(&density)
            .map(|(f, d)| f / d)
            .fold(0.0, f64::max);
        assert!(largest > 1e-7, "1/f figure at most {largest} of a density");
    }
    for k in 0..32 {
        let own = own_n[k] + own_p[k];
        close(
            raised[k] - density[k],
            own,
            1e-9 * own + 1e-12 * density[k],
            &format!("rise of density {k}"),
        );
    }
    println!(
        "at AP, 1.7 V: density {:.4e} A2/Hz, 1/f {:.4e} (nfet) and {:.4e} (pfet) A2/Hz",
        density[0], own_n[0], own_p[0]
    );

    // noise_static
    let own = kept.figure("var_flicker_n") + kept.figure("var_flicker_p");
    let variance = kept.figure("noise_var");
    println!(
        "noise_var {variance:.4e} V2, 1/f {:.4e} (nfet) and {:.4e} (pfet) V2",
        kept.figure("var_flicker_n"),
        kept.figure("var_flicker_p")
    );
    assert!(kept.figure("var_flicker_p") > 1e-7 * variance);
    assert!(kept.figure("var_flicker_n") > 1e-7 * variance);
    close(
        zeroed.figure("noise_var") - variance,
        own,
        1e-9 * own + 1e-12 * variance,
        "rise of noise_var",
    );
}

fn with_cut(deck: &str, at: &str) -> String {
    edit(
        deck,
        "\n.control\n",
        &format!("\nBCUT cut 0 V = time > {at} ? sqrt(-1) : 0\nRCUT cut 0 1k\n.control\n"),
    )
}

#[test]
fn jitter_run_cut_short_is_an_error() {
    let error = run_edited("jitter", "jitter_cut", &ring_netlist(), |deck| {
        with_cut(&short_jitter(deck, 40, 1.0), "10e-9")
    })
    .err()
    .unwrap();
    assert!(error.message.contains("before"), "{error}");
}

// EN falls back low once the ring is started, so PH0 stops
#[test]
fn jitter_of_a_stopped_ring_is_an_error() {
    let error = run_edited("jitter", "jitter_stopped", &ring_netlist(), |deck| {
        edit(
            &short_jitter(deck, 5, 1.0),
            "0.55n {vdd})",
            "0.55n {vdd} 2n {vdd} 2.05n 0)",
        )
    })
    .err()
    .unwrap();
    assert!(error.message.contains("crosses"), "{error}");
}

// NOISE_STATIC ERRORS
#[test]
fn noise_static_without_an_input_for_noise_is_an_error() {
    let error = run_edited("noise_static", "noise_no_input", &ring_netlist(), |deck| {
        edit(deck, "VTUNE tune 0 {tune} ac 1\n", "VTUNE tune 0 {tune}\n")
    })
    .err()
    .unwrap();
    assert!(error.message.to_lowercase().contains("noise"), "{error}");
}

#[test]
fn noise_static_run_cut_short_is_an_error() {
    let error = run_edited("noise_static", "noise_cut", &ring_netlist(), |deck| {
        with_cut(deck, "5e-9")
    })
    .err()
    .unwrap();
    assert!(error.message.contains("before"), "{error}");
}

// Twice the density gives the same draws scaled by sqrt(2), so the node's variance
// doubles. A source sized with a one-sided density mistaken for a two-sided one would
// do the same to noise_ratio.
#[test]
fn static_variance_doubles_with_twice_the_density() {
    let short = |deck: &str, scale: f64| {
        let deck = edit(deck, "let run = 200e-9\n", "let run = 20e-9\n");
        edit(
            &deck,
            ".param tune={tune_high} noise_scale=1 ",
            &format!(".param tune={{tune_high}} noise_scale={scale} "),
        )
    };
    let once = run_edited("noise_static", "static_once", &ring_netlist(), |deck| {
        short(deck, 1.0)
    })
    .unwrap();
    let twice = run_edited("noise_static", "static_twice", &ring_netlist(), |deck| {
        short(deck, 2.0)
    })
    .unwrap();
    let ratio = (twice.figure("tran_uv") / once.figure("tran_uv")).powi(2);
    close(ratio, 2.0, 0.05, "variance ratio");
    close(
        twice.figure("noise_uv"),
        once.figure("noise_uv"),
        1e-6 * once.figure("noise_uv"),
        "noise_uv",
    );
}

// TRRANDOM AGAINST TRNOISE
// Two runs of each at the same seed. The sources are swapped in a copy of the shared
// include.
#[test]
fn trrandom_repeats_and_trnoise_does_not() {
    let include = root().join("benches/noise_sizing.sp");
    let text = std::fs::read_to_string(&include).unwrap();
    let dir = scratch("trnoise_include");
    let swapped = dir.join("noise_sizing.sp");
    let mut count = 0;
    let lines: Vec<String> = text
        .lines()
        .map(
            |line| match line.split_once(" trrandom(2 {noise_step} 0 ") {
                Some((head, tail)) => {
                    count += 1;
                    let amplitude = tail.trim_end_matches(" 0)");
                    format!("{head} trnoise({amplitude} {{noise_step}} 0 0)")
                }
                None => line.to_string(),
            },
        )
        .collect();
    assert_eq!(count, 16, "the include no longer has 16 trrandom sources");
    std::fs::write(&swapped, lines.join("\n") + "\n").unwrap();

    let short = |deck: &str, trnoise: bool| {
        let deck = edit(deck, "let run = 200e-9\n", "let run = 20e-9\n");
        if trnoise {
            edit(
                &deck,
                ".include $ROOT/benches/noise_sizing.sp\n",
                &format!(".include {}\n", swapped.display()),
            )
        } else {
            deck
        }
    };
    let mut readings = Vec::new();
    for (name, trnoise) in [
        ("random_a", false),
        ("random_b", false),
        ("noise_a", true),
        ("noise_b", true),
    ] {
        let run = run_edited("noise_static", name, &ring_netlist(), |deck| {
            short(deck, trnoise)
        })
        .unwrap();
        readings.push(run.figure("tran_uv"));
    }
    println!(
        "trrandom: {} and {} uV rms, trnoise: {} and {} uV rms",
        readings[0], readings[1], readings[2], readings[3]
    );
    assert_eq!(readings[0], readings[1]);
    assert_ne!(readings[2], readings[3]);
}
