# Latch width sweep

Each delay cell holds its state in a NAND2 and inverter latch of six devices (nand_data_p, nand_reset_p, nand_data_n, nand_reset_n, latch_inv_p and latch_inv_n). The clocked input inverters and the tune element have to overdrive this latch on every edge, so a wide enough latch stops the ring from starting out of reset. The planted fault oversized_latch widens the latch as far as it can go while the ring still starts at every point of the specification, and the duty_low row must catch it.

The factor belongs to the sizes it was found on. After every resizing of the ring the sweep is run again and the fault's patch remade.

## Sweep on the sized ring

The sized latch is 0.42 um wide throughout, with latch_inv_n at 0.3 um long and the others at 0.15 um. `scripts/latch_sweep.sh` copies the working tree for each factor, multiplies the six widths by it and rounds them to 0.01 um, keeps the lengths, runs `make netlist` in the copy and then `signoff sim signoff/vcro.toml startup --schematic --samples 0`. It counts the 20 points with start_ok = 1 and names the worst point, which is one that does not start, or else the one with the latest first PH0 edge. A failed build, a void run or a missing value stops the script with a non-zero exit. `scripts/latch_sweep.sh --widths FACTOR` prints the six widths that a factor gives, through the same rounding and without a sweep, and `tests/latch_sweep.rs` holds that rounding at 1, 3.25 and the halfway cases.

The runs were made on an uncommitted tree before commit c999af0 was made, with the sized ring that c999af0 holds.

| Factor | Width (um) | Points that start | Worst point |
| --- | --- | --- | --- |
| 1.5 | 0.63 | 20 of 20 | ss, 1.62 V, -40 C, first edge 832 ps |
| 2 | 0.84 | 20 of 20 | ss, 1.62 V, -40 C, first edge 919 ps |
| 2.5 | 1.05 | 20 of 20 | ss, 1.62 V, -40 C, first edge 1034 ps |
| 3 | 1.26 | 20 of 20 | ss, 1.62 V, -40 C, first edge 1280 ps |
| 3.25 | 1.37 | 20 of 20 | ss, 1.98 V, -40 C, first edge 1777 ps |
| 3.28 | 1.38 | 19 of 20 | ss, 1.98 V, -40 C, start_ok 0 |
| 3.3 | 1.39 | 18 of 20 | ss, 1.98 V, -40 C, start_ok 0 |
| 3.35 | 1.41 | 18 of 20 | ss, 1.98 V, -40 C, PH0 never rises |
| 3.4 | 1.43 | 18 of 20 | ss, 1.98 V, -40 C, PH0 never rises |
| 3.45 | 1.45 | 16 of 20 | ss, 1.98 V, -40 C, PH0 never rises |
| 3.5 | 1.47 | 16 of 20 | sf, 1.98 V, -40 C, PH0 never rises |
| 3.75 | 1.58 | 12 of 20 | ff, 1.98 V, -40 C, PH0 never rises |
| 4 | 1.68 | 6 of 20 | ff, 1.98 V, -40 C, PH0 never rises |

The factor is 3.25, which gives 1.37 um. The sized latch stands much more widening than the first cut's (2.05), because its tune element is stronger against it and the floor nfet helps every falling edge.

## Tune bench at 1.37 um

We ran the tune bench once at all 20 points with the latch at 1.37 um, in the sweep's copy (`signoff sim signoff/vcro.toml tune --schematic --samples 0`). Every row has all 20 values and no run was void. The clean figures come from the candidate run of the same sizes recorded in doc/sizing.md (zf1).

| Row | Limit | Clean worst | 1.37 um worst | Points outside at 1.37 um |
| --- | --- | --- | --- | --- |
| duty_low | at least 45 % | 45.05 % at sf, 1.62 V, -40 C | 37.21 % at sf, 1.98 V, -40 C | 4 |
| duty_high | at most 55 % | 52.64 % at fs, 1.62 V, 125 C | 61.45 % at sf, 1.98 V, -40 C | 1 |
| linearity | at most 6 % of span | 4.87 % at fs, 1.98 V, -40 C | 9.08 % at fs, 1.98 V, 125 C | 5 |
| supply_current | at most 700 uA | 690.5 uA at ff, 1.98 V, 125 C | 830.1 uA at ff, 1.98 V, -40 C | 5 |
| tuning_ratio | at least 1.5 | 1.525 at fs, 1.98 V, 125 C | 2.016 at fs, 1.98 V, 125 C | 0 |

duty_low is pushed out furthest, 7.8 points under its limit, so the fault's entry names spec:duty_low. duty_high, linearity and supply_current fail too.

## First cut

On the first-cut sizes (commit 89873d1, every latch device 0.42/0.15 um) the same sweep gave 2.05 (0.86 um) as the largest factor, with 0.87 um failing at sf, 1.98 V, -40 C. The tune bench there read duty_low 23.8 % against 43.1 % clean. duty_low already failed on the clean first cut, so signoff could count no catch and the fault stood pending until the sizing met duty_low.

## Not run

Nothing here ran on an extracted stage or with mismatch samples. The fmax and mc benches were not run with the wide latch.
