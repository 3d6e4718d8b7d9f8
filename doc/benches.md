# Benches of the ring

Every binding row of the specification is measured by one of four ngspice decks in `benches/`, and the jitter rows by two more (`doc/jitter.md`). Each deck instantiates the ring as `XRING`, takes its supply from `{vdd}`, sweeps TUNE in its `.control` block and prints its figures as `name = number`. signoff runs each deck at the 20 points of the limits (tt, ss, ff, sf and fs at 1.62 and 1.98 V and at -40 and 125 C), with the kit's combined models, and holds the figures to the rows. Until `signoff/vcro.toml` gives the ring its layout, signoff simulates its schematic (items ROW/schematic).

| Bench | TUNE (V) | Figures | Rows |
| --- | --- | --- | --- |
| tune | 0.8 to 1.7 in 0.15 V steps | f_0v8_mhz, f_ratio, lin_dev_pct, kvco_mhz_per_v, duty_min_pct, duty_max_pct, idd_1v7_ua, phase_err_pct | tuning_ratio, linearity, duty_low, duty_high, supply_current, phase_spacing |
| fmax | 1.7 and min(1.7, VDD - 0.15) | f_1v7_mhz, f_rail_mhz | f_max, f_at_rail |
| startup | 0.8 and 1.7 | start_ok, first_edge_ps, freeze_ok | startup, start_mismatch (and the project's rows at sf and fs), freeze |
| mc | 1.2 | f_1v2_mhz, one mismatch sample per run | mismatch |
| noise_static | 1.7 | noise_ratio, noise_uv, tran_uv | the project's noise_ratio row and goal, tt only |
| jitter | 1.7 and 0.8 | period_jitter_ps, c2c_jitter_ps, period_jitter_0v8_ps, c2c_jitter_0v8_ps, f_jitter_mhz, idd_jitter_ua | period_jitter (stretch), the project's period_jitter_0v8, tt only |

The tune bench and the model take their TUNE points from `[sweep]` in `designs/vcro.toml`, 0.8 to 1.7 V in 0.15 V steps (seven points with both ends). The step was 0.1 V, with the rule that the tune bench moves to 0.15 V steps once the whole CI run passes 45 minutes on two cores. The CI run at commit a7eeec8, the first with the jitter benches, took 2859 s on two cores with 0.1 V steps, which is past 45 minutes (2700 s). On the seven points the worst linearity is 4.26 % of span (fs, 1.98 V, -40 C) and the lowest duty cycle 45.08 % (sf, 1.62 V, -40 C), where the ten points of the CI run at commit a7eeec8 gave 4.87 % and 45.05 % (the seven from `signoff sim signoff/vcro.toml tune --schematic` at commit 9b20916).

## CI time

CI must end within 60 minutes on two cores. On 0.15 V steps, a clean clone of commit 1e0ecb1 ran `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in 1319 s. Sign-off's spec check took 635 s of that and its three faults 266 s (report.json of the same run), and drc, lvs and pex took 9 s together. The rest, about 400 s, is the build, `cargo test` and the model's fit at the 20 points.

## What every deck includes

Every deck includes `build/spice/vcro_bench.spice`, which `alytune netlist` writes from `designs/vcro.toml`. It holds:

- the load outside the ring on every phase (`[load]`, the encoder on every phase and the ripple counter on PH0);
- until the ring is laid out, the wiring allowance on every phase and on each inverter output (`[allowance]`), which reaches the inverter outputs by their hierarchical names (`xring.xstage1.ap`);
- the TUNE range and points and the slowest ring expected at each end of TUNE (`[sweep]`), as parameters that `.csparam` also makes readable in `.control` (the noise decks run at `tune_high` and `tune_low`);
- the window rule (below), as `settle_periods`, `count_periods` and `.func slowest(tune)`;
- the transistors of a stage and of the enable cell by kind (`stage_nfets`, `stage_pfets`, `enable_nfets`, `enable_pfets`), for the noise decks that take flicker noise out device by device.

The allowance never enters the netlists that LVS compares, and it leaves the benches in the change that brings the ring's layout.

## Windows and measures

R is released at 0.25 ns and EN rises at 0.5 ns. From the end of EN's rise at 0.55 ns, each run of tune, fmax and mc skips `settle_periods` periods of the slowest ring expected at its TUNE and counts over the next `count_periods` (3 and 8 in the bench include). The windows are fixed, so a ring that stops reads 0 MHz and a duty cycle of 0 or 100 %, and its rows fail on a figure.

The slowest expected ring is `slowest(tune)` in the bench include, a straight line between its two values in `[sweep]`. ngspice evaluates `.csparam slowest_now={slowest(tune)}` again at every reset, and `.control` reads it at the deck's own TUNE after each `alterparam`. Every deck that includes the file must therefore define `tune`. fmax takes the value at 1.7 V (`slowest_1v7`) for both of its runs, and startup lets EN fall after four periods of the same ring. The jitter bench keeps its own slowest ring, 750 MHz at 1.7 V and 400 MHz at 0.8 V, because the include's line would make its runs up to 2.7 times longer.

- f is the number of rising VDD/2 crossings of PH0 in the window, less one, over the time from the first to the last. Crossings are interpolated between samples.
- Duty is the time a phase spends above VDD/2 from its first to its last rising crossing in the window, so it is taken over whole periods. A phase with fewer than two rising crossings reads its time above VDD/2 over the whole window.
- The supply current is the mean of the VDD current over the whole periods of PH0 at TUNE = 1.7 V.
- Linearity is the largest deviation of the f values from their least-squares line, in percent of f(1.7 V) - f(0.8 V). Kvco is the slope of that line.
- Phase spacing takes the first rising crossing of each phase in the window and gives the worst interval between neighbouring phases against T/8.
- startup checks, at each TUNE, that the ring sits in its reset state before EN, that stage 1 moves first, that the phases rise in order PH0 to PH7, and that PH7 has risen within two periods of EN. EN then falls, four periods of the slowest expected ring after it rose, and after one more such period (2.22 ns at TUNE = 1.7 V, from the 450 MHz of `[sweep]`) every phase must stay within a tenth of VDD of one rail for 100 ns. An edge that EN catches on its way is finished by the latch. At TUNE = 1.7 V and VDD = 1.62 V the latch can take longer than that one-period wait, so the pass holds for the bench's own EN timing only. An encoder that reads the frozen phases must allow the latch longer than one slowest period.

A run that ends before its stop time prints an error and quits with a non-zero status, so signoff voids it.

R resets the ring only while EN is low, as the ring's ports state. With EN high and R low the tune elements overpower the reset NAND at TUNE = 1.7 V and the ring runs.

## Checks of the measures

The measures are tested in `tests/benches.rs` and `tests/startup.rs`, which run the decks with plain ngspice at tt, 1.8 V, 27 C.

- A stand-in for the ring, with pulse or PWL sources on the phases whose timing follows TUNE, gives exactly known figures. The tests hold f, the ratio, linearity, Kvco, the duty cycles, the current and the phase spacing to them, with the least and greatest duty and the displaced phase at either end of the ring. The startup cases sit just inside and just past each of its limits.
- On the ring itself, every figure of the tune bench is compared with a second measurement from the printed waveforms, and the current with C V f of the switched capacitance. At tt, 1.8 V, 27 C and TUNE = 1.7 V the sized ring draws 457.5 uA against 395.0 uA of C V f (`cargo test --release --locked --test benches tune_on_the_ring -- --nocapture` at commit bc38fb5). fmax and mc must read the tune bench's f at 1.7 and 1.2 V, and startup's first edge and decisions must agree with its waveforms.
- The tests take their own windows from `Sweep::slowest` in `src/design.rs`. `tests/benches.rs` holds it to the include's `slowest_now` at TUNE = 0.95 and 1.55 V, for the design and for one with other ends, and a deck without `tune` must fail.
- A ring held in reset (R and EN low) reads 0 MHz, a ratio of 0, phase spacing of 100 % and duty cycles of 0 and 100 %. A run cut short by the stand-in is an error in every deck.
