# Jitter of the ring

The period jitter row asks for 2 ps rms or less at TUNE = 1.7 V at tt. We measure it with the jitter bench, which runs the ring with a white current source across every device group of every stage, and we vet those sources with the noise_static bench against ngspice's `.noise`. Both benches include `benches/noise_sizing.sp`, so they use the same sources, sized the same way.

## Sizing the sources

The sources are sized at the ring's trip point. With EN and R high from t = 0, the ring's operating point has every stage at its trip point with its neighbours as loads. Every node of stage 1 (AP, AN, PUP, PDP, PUN, PDN, NAND_MID, PH0, PH4) and its two inputs is put at AC ground through 1 F, which leaves the operating point alone, and the current through each capacitor is read by a `.noise` run at 1 GHz.

- Each node is read alone, and each pair of nodes that a device joins is read as the sum of its two currents. A device between two nodes puts equal and opposite currents on them, so it drops out of the sum, and half of (node a + node b - sum) is its density.
- What is left on a node after its pairs is a source to ground. On AP and AN that remainder is about 1e-27 A2/Hz (1.2e-27 and 9.6e-28 at TUNE = 1.7 V), three decades under the smallest pair, as it should be, because no device joins them to a rail.
- Flicker noise is taken out device by device, because the sources are white.
- A source held for a step T with rms NA has the one-sided density 2 NA^2 T at low frequency, so NA = sqrt(S/(2T)) with T = 20 ps.

This gives 16 sources per stage (9 to ground, 7 across device pairs), sized at TUNE = 1.7 and 0.8 V, and the same 16 go on all four stages. At TUNE = 1.7 V the largest are the enable devices at PUP and PDP (8.8e-23 and 1.5e-22 A2/Hz), then the input devices (5.7e-24 and 8.4e-24), the tune elements (1.3e-24 and 1.9e-24) and the latch (2.9e-24 on PH0). These densities, and the remainders on AP and AN, are printed by `signoff sim signoff/vcro.toml noise_static --schematic --corner tt --samples 0` at commit aca9b7a.

The sources are `trrandom` Gaussian values held for one step. `trnoise` does not repeat from run to run in this ngspice even with the seed fixed, while `trrandom` does (`cargo test --release --locked --test noise trrandom -- --nocapture`: 592.49 and 592.49 uV rms with `trrandom`, 635.36 and 618.52 uV rms with `trnoise` at commit 3ca5414). With `trrandom` every figure here is exactly repeatable at signoff's seed, and a second seed gives a second sample.

## noise_static

Stage 1 drives its own inputs through two ideal followers that take the place of stage 4, so it stays at its trip point and stage 2 loads it as in the ring. We compare two readings of PH0 at TUNE = 1.7 V:

- the white `.noise` variance of PH0, integrated from 1/run to 1/(2T), with the flicker noise of every device of the ring taken out
- the variance of PH0 in a transient of 200 ns after 2 ns, with the stage 1 sources on

noise_ratio is the second over the first, and the project's goal holds it within 0.8 to 1.25.

The band of the integral is the band the transient can show. A run of 200 ns resolves nothing below 5 MHz, where the node's white spectrum is flat and holds a negligible share of its variance. The sources hold each value for 20 ps, so their spectrum falls as sinc^2(fT), 12 % down at 10 GHz and 60 % down at 1/(2T) = 25 GHz, well above the bandwidth of a node loaded by a few tens of femtofarads through a few kilohms. Flicker noise is left out of the integral, because the sources carry none. The spread over five seeds below, 2.8 % rms, is the sampling error of the run.

| Seed | noise_ratio | Run |
| --- | --- | --- |
| 1 | 0.970 | `signoff sim signoff/vcro.toml noise_static --schematic --corner tt` at commit 3ca5414 |
| 2 | 0.948 | the same run.sp with `.option seed=2` |
| 3 | 0.993 | the same, seed 3 |
| 4 | 1.006 | the same, seed 4 |
| 5 | 0.945 | the same, seed 5 |

The white `.noise` reads 645.1 uV rms and the transient 635.4 uV rms at seed 1. The five seeds spread over 0.945 to 1.006, well inside the band, and the same seed gives the same figure.

## jitter

The ring starts as in the other benches (R released at 0.25 ns, EN at 0.5 ns), runs 20 periods to settle and then 300 periods of PH0. Period jitter is the standard deviation of the 300 periods, and cycle-to-cycle jitter is the rms of the difference of successive periods. The sampling error of a standard deviation over N periods is about 1/sqrt(2N), 4.1 % for 300. Steps are held to 5 ps. Without that limit, the floor test's deck (below) read 0.043 ps in a ring without noise, from the 20 ps steps of the sources alone.

| Seed | TUNE (V) | f (MHz) | Period jitter (ps rms) | Cycle to cycle (ps rms) |
| --- | --- | --- | --- | --- |
| 1 | 1.7 | 868.25 | 0.208 | 0.313 |
| 1 | 0.8 | 452.28 | 0.494 | 0.694 |
| 2 | 1.7 | 869.83 | 0.213 | 0.310 |
| 2 | 0.8 | 452.96 | 0.487 | 0.725 |
| 3 | 1.7 | 869.82 | 0.211 | 0.309 |
| 3 | 0.8 | 452.96 | 0.493 | 0.729 |

Seed 1 is `signoff sim signoff/vcro.toml jitter --schematic --corner tt` at commit 3ca5414, and seeds 2 and 3 rerun its run.sp with the seed changed. The spread between seeds is 2.0 % at 1.7 V and 1.4 % at 0.8 V, inside the sampling error, and the figure sits a tenth of the way to the stretch row's 2 ps. The ring draws 458.3 uA at 1.7 V in the same run.

One run of the jitter bench took 528 and 554 s of CPU time (seeds 3 and 2), and one run of noise_static about 55 s.

## Checks

`tests/noise.rs` runs both decks with plain ngspice at tt, 1.8 V, 27 C.

- The enable pfet of stage 1 is the only device between PUP and VDD and sits in deep triode, so its source is held against 4kT gds from its operating point. The deck reads 9.17e-23 A2/Hz against 1.24e-22 A2/Hz for gds = 7.49 mS, a ratio of 0.74. The kit's thermal noise model (tnoimod = 1) gives less than the long-channel value here. The test's band of 0.6 to 1.25 still fails at half or twice the density.
- With every source off the ring reads 0.0117 ps rms over 40 periods at 1.7 V (cycle to cycle 0.023 ps), the simulator's floor with 5 ps steps.
- Twice the density scales the same draws by sqrt(2), and the jitter follows within the sampling error of 40 periods. In noise_static the transient variance doubles within 5 %.
- The period list, f and cycle-to-cycle figure agree within 1 % with a second reading from the printed PH0 wave.
- The supply current is taken over the counted periods alone, so over 40 periods at 1.7 V it must read the tune bench's idd_1v7_ua within 0.5 %. It reads 459.09 uA against 458.52 uA (`cargo test --release --locked --test noise jitter_current -- --nocapture` at commit 962816c). With the window's `ge` made `le`, which takes the start and the settling periods in place of the counted ones, the same test reads 464.31 uA and fails.
- A `.noise` run without an input source, a transient cut short, and a ring whose EN falls after the start are errors, never a zero.
- Each TUNE point must run on the sources sized at its own TUNE. After each reset the amplitudes of all 64 sources are read from their instances and held within 1e-4 against sqrt(S/(2T)) of the densities that the sizing printed at that TUNE. The run covers both points over 40 periods. The two sets differ most on the pairs from AP to PH4 and from AN to PH0, which are 25 to 40 % smaller at 0.8 V.
- The flicker terms of the input nfet and pfet of stage 1 are held against their own `.noise` figures. Both devices carry about 40 uA at the trip point. A second run zeroes their 1/f figures after every `.noise`, and every density of the sizing and noise_var must rise by exactly the sum of the two. Note that the input nfet's 1/f at AP is still a fifth of the white density at 1 GHz (3.2e-24 against 1.5e-23 A2/Hz at 1.7 V, `cargo test --release --locked --test noise flicker -- --nocapture` at commit 2898dc0).

## Figure of merit

We use the phase-noise form for white noise, FOM = 10 log10(sigma_T^2 f P / 1 mW), which equals L(df) - 20 log10(f/df) + 10 log10(P/1 mW). At tt, TUNE = 1.7 V, seed 1 gives sigma_T = 0.208 ps, f = 868.25 MHz and P = 1.8 V x 458.3 uA = 0.825 mW, so FOM = -165.1 dB. P is the ring alone, without the counter.

## Open points

- The device names in the sizing and the flicker terms are those of the schematic. When the ring is laid out and extracted, the benches will stop with an error on the first missing name, and the sizing must move to the extracted names.
- The goal holds `spec.noise_ratio.schematic`. Once the ring has a layout the figure is named `spec.noise_ratio`, and the goal must follow.
- The 0.8 V figure is held by the project's stretch row period_jitter_0v8 with the locked row's 2 ps bound. The specification sets no bound at 0.8 V.
- Only tt is run. Longer runs and the other corners are left for `make characterise`, which does not exist yet.
