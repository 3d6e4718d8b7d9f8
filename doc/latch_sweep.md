# Latch width sweep

Each delay cell of the VCRO holds its state in a NAND2 and inverter latch of six devices, nand_data_p, nand_reset_p, nand_data_n, nand_reset_n, latch_inv_p and latch_inv_n. All six are 0.42/0.15 um in `designs/vcro.toml`. The clocked input inverters have to overdrive this latch on every edge, so a wide enough latch stops the ring from starting out of reset. The planted fault oversized_latch widens the latch as far as it can go while the ring still starts at every point of the specification. We found that width with a sweep of the startup bench and then ran the tune bench at it.

All runs are on the schematic ring, with one thread per ngspice run, signoff's fixed seed and no mismatch samples. They were made at commit 89873d1.

## Sweep

`scripts/latch_sweep.sh` takes one or more factors. For each factor it copies the working tree, multiplies the six latch widths by the factor and rounds them to 0.01 um, runs `make netlist` in the copy and then runs `signoff sim signoff/vcro.toml startup --schematic --samples 0` there. It counts the 20 points with start_ok = 1 and names the worst point, which is a point that does not start, or else the one with the latest first PH0 edge. A failed build, a void run or a missing value stops the script with a non-zero exit.

We ran factors 1, 2, 4, 6 and 8 first, then steps of 0.25 from 2.25 to 3.75, then 1.5 and 1.75 and steps of 0.05 from 2.05 to 2.2, and last 2.07. Its 0.87 um was the only width left between the last pass and the first fail. A first coarse attempt stopped at factor 4, because signoff sim also exits 1 when a row is missed. The script now tells a missed row from a void run, and we repeated the coarse sweep.

| Factor | Width (um) | Points that start | Worst point |
| --- | --- | --- | --- |
| 1 | 0.42 | 20 of 20 | sf, 1.62 V, -40 C, first edge 768 ps |
| 1.5 | 0.63 | 20 of 20 | ss, 1.62 V, -40 C, first edge 931 ps |
| 1.75 | 0.74 | 20 of 20 | ss, 1.62 V, -40 C, first edge 1115 ps |
| 2 | 0.84 | 20 of 20 | sf, 1.98 V, -40 C, first edge 1476 ps |
| 2.05 | 0.86 | 20 of 20 | sf, 1.98 V, -40 C, first edge 2068 ps |
| 2.07 | 0.87 | 19 of 20 | sf, 1.98 V, -40 C, first edge 3177 ps |
| 2.1 | 0.88 | 19 of 20 | sf, 1.98 V, -40 C, PH0 never rises |
| 2.15 | 0.90 | 19 of 20 | sf, 1.98 V, -40 C, PH0 never rises |
| 2.2 | 0.92 | 17 of 20 | sf, 1.98 V, -40 C, PH0 never rises |
| 2.25 | 0.95 | 17 of 20 | sf, 1.98 V, -40 C, PH0 never rises |
| 2.5 | 1.05 | 13 of 20 | ff, 1.98 V, -40 C, PH0 never rises |
| 2.75 | 1.16 | 10 of 20 | ff, 1.62 V, -40 C, PH0 never rises |
| 3 | 1.26 | 8 of 20 | ff, 1.62 V, -40 C, PH0 never rises |
| 3.25 | 1.37 | 4 of 20 | ff, 1.62 V, -40 C, PH0 never rises |
| 3.5 | 1.47 | 2 of 20 | ff, 1.62 V, -40 C, PH0 never rises |
| 3.75 | 1.58 | 0 of 20 | ff, 1.62 V, -40 C, PH0 never rises |
| 4 | 1.68 | 0 of 20 | ff, 1.62 V, -40 C, PH0 never rises |
| 6 | 2.52 | 0 of 20 | ff, 1.62 V, -40 C, PH0 never rises |
| 8 | 3.36 | 0 of 20 | ff, 1.62 V, -40 C, PH0 never rises |

Where several points fail without a PH0 edge they tie, and the script names the first of them in sort order. The count of starting points falls steadily with width. The first point to fail is sf, 1.98 V, -40 C. The other -40 C points follow, and the first 125 C point fails at 2.75. At 0.87 um we ran that point's deck once more in plain ngspice with one TUNE value at a time. It fails at TUNE = 0.8 V with its first edge at 3177 ps and starts at 1.7 V with its first edge at 391 ps.

The factor is 2.05, which gives 0.86 um. Factors from 2.036 to 2.059 round to the same width, and 0.87 um fails. The margin is thin. The first edge at the worst point is 2068 ps, against 768 ps for the clean latch.

## Tune bench at 0.86 um

We ran the tune bench once at all 20 points with the latch at 0.86 um. The clean figures come from the full sign-off run of 89873d1, which we read and did not repeat. Every row of both runs has all 20 values, and no run was void.

| Row | Limit | Clean worst | Clean point | Points outside, clean | 0.86 um worst | 0.86 um point | Points outside, 0.86 um |
| --- | --- | --- | --- | --- | --- | --- | --- |
| duty_low | at least 45 % | 43.10 % | sf, 1.62 V, -40 C | 5 | 23.78 % | sf, 1.98 V, -40 C | 9 |
| duty_high | at most 55 % | 55.39 % | fs, 1.62 V, -40 C | 1 | 75.47 % | sf, 1.98 V, -40 C | 14 |
| linearity | at most 6 % of span | 15.82 % | ss, 1.62 V, -40 C | 14 | 22.14 % | sf, 1.62 V, -40 C | 14 |
| supply_current | at most 700 uA | 691.68 uA | ff, 1.98 V, 125 C | 0 | 763.13 uA | ff, 1.98 V, -40 C | 2 |
| tuning_ratio | at least 1.5 | 1.617 | fs, 1.98 V, 125 C | 0 | 1.763 | fs, 1.98 V, 125 C | 0 |
| phase_spacing (stretch) | at most 10 % of T/8 | 8.87 % | sf, 1.98 V, 125 C | 0 | 58.03 % | sf, 1.98 V, -40 C | 15 |

duty_low is pushed out furthest. Its worst figure drops from 1.90 points below the limit to 21.22 points below it. duty_high ends 20.47 points above its limit and linearity 16.14 points above. The duty rows are worst at the same point that fails to start first. There, sf at 1.98 V and -40 C, the frequency at TUNE = 0.8 V falls from 360.8 MHz to 105.9 MHz. The lowest and highest duty cycles there move from 43.8 and 51.8 % to 23.8 and 75.5 %.

The fault therefore names duty_low. duty_low, duty_high and linearity already fail on the clean schematic, so signoff counts no catch on them yet, and the fault's item stays pending (vcro:faults:oversized_latch) until the sizing meets duty_low. supply_current, which passes on the clean schematic with 8.3 uA to spare, also fails at 0.86 um, by 63.1 uA. It is not the row the fault is meant to guard, and a catch there would hide a duty row that no fault holds.

The factor belongs to the first-cut sizes. A resized ring needs the sweep again before the fault's width is changed.

## Fault patch

`tests/faults/oversized_latch.patch` sets the six widths to 0.86 um and rewrites the latch comment in `designs/vcro.toml` to match. It applies with `patch -p1 --dry-run` to the checkout at 89873d1 and at 3baa353. The later commit changed neither the design file, the netlister nor the startup and tune benches. On a clone with the patch applied, `make netlist layout` succeeds, the stage netlist carries six devices at w=0.86 and Magic reports vcro_stage at 8.6 x 10.08 um with 0 DRC errors.

We tried the choice of row with `signoff run signoff/vcro.toml --only faults` on a clone of 89873d1 that had the patch and three [[fault]] entries with `build = "make netlist"`. The fault check simulated each named row on the patched copy and the whole specification on the clean copy, and took 1068 s.

| fails | Result |
| --- | --- |
| spec:duty_low | not caught, as duty_low fails without the fault too |
| spec:supply_current | caught by supply_current/schematic, 763.13 uA at ff, 1.98 V, -40 C |
| spec:supply_current/schematic | caught the same way |

The patched copy gave the same duty_low and supply_current figures as our own tune run.

## Commands

```
git clone /work/main SCRATCH                       # at 89873d1, with the script copied in
cd SCRATCH && cargo build --release --locked
scripts/latch_sweep.sh 1 2 4 6 8
scripts/latch_sweep.sh 2.25 2.5 2.75 3 3.25 3.5 3.75
scripts/latch_sweep.sh 1.5 1.75 2.05 2.1 2.15 2.2
scripts/latch_sweep.sh 2.07

# one TUNE value at a time, sf, 1.98 V, -40 C, 0.87 um
cd build/latch_sweep/x2.07/build/signoff/vcro.sim.startup/spec/startup/sf_temp_-40_vdd_1.98
sed 's/^while k < 2/while k < 1/' run.sp > t08.sp && ngspice -b t08.sp
sed 's/^let k = 0/let k = 1/' run.sp > t17.sp && ngspice -b t17.sp

# tune bench at 0.86 um
cd SCRATCH/build/latch_sweep/x2.05
signoff sim signoff/vcro.toml tune --schematic --samples 0

# patch and views
patch -p1 --dry-run < tests/faults/oversized_latch.patch    # in /work/main
patch -p1 < tests/faults/oversized_latch.patch && make netlist layout    # in a fresh clone

# fault check, in a clone with the patch and the three [[fault]] entries
make netlist layout && signoff run signoff/vcro.toml --only faults
```

The sweep's startup runs took 346 s in all on 8 cores, and the tune run took 82 s.

## What was not run

We ran nothing on the extracted stage, no mismatch samples and neither the fmax nor the mc bench at 0.86 um. The start_mismatch rows were therefore not tried with the wide latch. The clean tune figures in the comparison were read from the existing sign-off run. The fault check ran the clean specification once more, but we did not compare its figures.
