# Sizing of the ring

The ring in `designs/vcro.toml` meets every binding row on the schematic at all 20 points of the specification, with the load outside the ring (3 fF on every phase, 6 fF on PH0) and the wiring allowance (5 fF per phase, 2.7 fF per inverter output). The margins are thin, and keeping the layout's wiring inside the allowance is not enough (Left open).

| Row | Limit | Worst on the schematic | Point |
| --- | --- | --- | --- |
| f_max | 600 MHz or more | 605.7 MHz | ss, 1.62 V, -40 C |
| tuning_ratio | 1.5 or more | 1.525 | fs, 1.98 V, 125 C |
| linearity | 6 % of span or less | 4.87 % | fs, 1.98 V, -40 C |
| duty_low | 45 % or more | 45.05 % | sf, 1.62 V, -40 C |
| duty_high | 55 % or less | 52.64 % | fs, 1.62 V, 125 C |
| supply_current | 700 uA or less | 690.5 uA | ff, 1.98 V, 125 C |
| mismatch | 3 % or less | 0.50 % | tt, 40 samples |
| startup, freeze | pass | pass at 20 points (freeze with the bench's EN timing) | |
| start_mismatch (ss, and the project's sf and fs rows) | pass | pass in 40 samples each | |

These come from candidate zf1 below, whose sizes are those of the design file. We ran `scripts/candidate.sh` with the fmax and tune benches, then `signoff sim signoff/vcro.toml startup --schematic` and `signoff sim signoff/vcro.toml mc --schematic` in the candidate's copy. The runs were made on an uncommitted tree before commit c999af0 was made, and c999af0 is the first commit that holds zf1's sizes and the netlister's floor nfet. We aimed for 640 MHz, 660 uA, 5 % and a duty cycle within 46 to 54 %, so that the layout would have room. Only linearity reached its aim.

## Sizes of zf1

`designs/vcro.toml` has held these sizes since c999af0. W is the total width over all fingers, and no device sets a multiplier. Each half of `vcro_stage` has its own clocked inverter and tune element, the latch is placed once per cell, and the enable buffer once per ring.

| Part | Device | Kind | W (um) | L (um) | nf |
| --- | --- | --- | --- | --- | --- |
| clocked inverter | input_p | pfet_01v8 | 3.5 | 0.15 | 1 |
| clocked inverter | enable_p | pfet_01v8 | 21 | 0.15 | 6 |
| clocked inverter | input_n | nfet_01v8 | 1.5 | 0.15 | 1 |
| clocked inverter | enable_n | nfet_01v8 | 9 | 0.15 | 6 |
| tune element | tune_n | nfet_01v8 | 1.5 | 0.15 | 1 |
| tune element | tune_p | pfet_01v8 | 1.2 | 0.15 | 1 |
| tune element | tune_floor_n | nfet_01v8 | 0.42 | 1.2 | 1 |
| latch | nand_data_p | pfet_01v8 | 0.42 | 0.15 | 1 |
| latch | nand_reset_p | pfet_01v8 | 0.42 | 0.15 | 1 |
| latch | nand_data_n | nfet_01v8 | 0.42 | 0.15 | 1 |
| latch | nand_reset_n | nfet_01v8 | 0.42 | 0.15 | 1 |
| latch | latch_inv_p | pfet_01v8 | 0.42 | 0.15 | 1 |
| latch | latch_inv_n | nfet_01v8 | 0.42 | 0.3 | 1 |
| enable buffer | enb_driver_p | pfet_01v8 | 6 | 0.15 | 1 |
| enable buffer | enb_driver_n | nfet_01v8 | 3 | 0.15 | 1 |
| enable buffer | en_driver_p | pfet_01v8 | 3 | 0.15 | 1 |
| enable buffer | en_driver_n | nfet_01v8 | 1.5 | 0.15 | 1 |

zf1 ran with the load and the wiring allowance below, which the design file has held unchanged since ef8d97c.

| Node | Load outside the ring (fF) | Wiring allowance (fF) |
| --- | --- | --- |
| PH0 | 6 (`[load] ph0_ff`) | 5 (`[allowance] phase_ff`) |
| PH1 to PH7 | 3 (`[load] phase_ff`) | 5 (`[allowance] phase_ff`) |
| inverter output of each half (AP, AN) | none | 2.7 (`[allowance] inverter_ff`) |

## How the duty cycle behaves

The duty cycle was the row that every early candidate missed, so we looked at it phase by phase. Each phase's duty over the tuning range has two parts.

- A common part, the same on all eight phases, set by which edge leads in each cell. With the tune pfet's gate on VSS, the rising edge always has the pfet at full drive, while the falling edge depends on the tune nfet. Below its threshold (TUNE = 0.8 V at the cold corners) the fall lags and the phases stay high too long, and above it the fall leads and the rise follows, so the phases stay high too short. On candidate c3 at fs, 1.62 V, -40 C the common part ran from +4 points at 0.8 V to -3.5 points at 1.3 V.
- A part that grows by about one point per stage from PH0 to PH3 and back from PH7 to PH4. It comes from the two halves of a cell seeing different latch devices: a rising OUTP is opposed by the latch inverter's nfet, a rising OUTN by the NAND's two nfets in series.

The floor nfet (gate on VDD, 0.42/1.2 um, beside the tune nfet and pfet) gives the falling edge a path below the tune nfet's threshold and flattens the common part over TUNE. The latch inverter's nfet at 0.3 um long matches the NAND's series pull-down and shrinks the part that grows along the ring. What is left is the spread between the skewed corners. The phases sit about 4.5 points low at sf and about 2.5 points high at fs, and the sizes centre that spread on the row.

## Candidates

Every candidate ran the fmax and tune benches on the schematic at all 20 points (`scripts/candidate.sh DESIGN` with BENCHES="fmax tune", which copies the working tree, builds its netlists and runs `signoff sim ... --schematic --samples 0`). The table gives the worst of each row and where it fell. A point is written as corner, supply and temperature. Sizes are W/L in um, and each candidate lists only what differs from the one it names.

| Candidate | Sizes | f_max (MHz) | tuning_ratio | linearity (%) | duty_low (%) | duty_high (%) | supply_current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| first cut | inverter 4/2, enable 4/2, tune 3.0/1.5, latch 0.42, no floor nfet | 510.3 (ss 1.62 -40) | 1.62 (fs 1.98 125) | 15.82 (ss 1.62 -40) | 43.10 (sf 1.62 -40) | 55.39 (fs 1.62 -40) | 691.7 (ff 1.98 125) |
| c1 | first cut with tune 1.5/0.8, enable 12/6 | 626.6 (ss 1.62 -40) | 2.10 (fs 1.98 125) | 4.74 (fs 1.62 -40) | 43.11 (sf 1.98 -40) | 56.66 (ss 1.98 -40) | 700.9 (ff 1.98 125) |
| c2 | first cut with input pfet 3.5, enable 12/6, tune 1.0/1.0 | 617.1 (ss 1.62 -40) | 1.84 (fs 1.98 125) | 5.97 (fs 1.98 -40) | 43.73 (sf 1.98 -40) | 57.08 (ss 1.62 -40) | 644.9 (ff 1.98 125) |
| c3 | c1 with every latch device 0.3 long | 575.0 (ss 1.62 -40) | 1.96 (fs 1.98 125) | 5.20 (ss 1.62 -40) | 43.01 (sf 1.98 -40) | 55.77 (fs 1.62 -40) | 670.5 (ff 1.98 125) |
| c4 | c1 with every latch device 0.5 long | 550.0 (ss 1.62 -40) | 1.95 (fs 1.98 125) | 6.49 (tt 1.62 -40) | 43.53 (sf 1.98 -40) | 56.11 (fs 1.62 -40) | 661 (ff 1.98 125) |
| c5 | c1 with a floor nfet 0.42/1.0 | 584.1 (ss 1.62 -40) | 1.71 (fs 1.98 125) | 5.80 (fs 1.98 -40) | 43.44 (sf 1.98 -40) | 52.55 (fs 1.62 125) | 717.0 (ff 1.98 125) |
| c6 | c1 with a floor nfet 0.42/0.5 | 604.0 (ss 1.62 -40) | 1.56 (fs 1.98 125) | 8.51 (fs 1.98 -40) | 43.64 (sf 1.98 -40) | 51.94 (fs 1.62 125) | 726.8 (ff 1.98 125) |
| v1 | c5 with input pfet 5 | 581.4 (ss 1.62 -40) | 1.69 (fs 1.98 125) | 6.09 (sf 1.62 -40) | 43.52 (sf 1.98 -40) | 52.86 (fs 1.98 125) | 750.1 (ff 1.98 125) |
| v2 | c5 with enable pfet 16 | 594.5 (ss 1.62 -40) | 1.71 (fs 1.98 125) | 5.88 (fs 1.98 -40) | 43.48 (sf 1.98 -40) | 52.65 (fs 1.98 125) | 726.0 (ff 1.98 125) |
| v3 | c5 with tune pfet 1.0 | 609.8 (ss 1.62 -40) | 1.63 (fs 1.98 125) | 5.54 (fs 1.98 -40) | 43.77 (sf 1.62 -40) | 52.45 (fs 1.62 125) | 736.1 (ff 1.98 125) |
| v4 | c5 with input nfet 1.5 | 553.1 (ss 1.62 -40) | 1.60 (fs 1.98 125) | 6.79 (fs 1.98 -40) | 43.78 (sf 1.62 -40) | 53.02 (fs 1.98 125) | 656.2 (ff 1.98 125) |
| v5 | c5 with the floor nfet 0.7 long | 595.8 (ss 1.62 -40) | 1.63 (fs 1.98 125) | 7.22 (fs 1.98 -40) | 43.54 (sf 1.98 -40) | 52.24 (fs 1.62 125) | 721.7 (ff 1.98 125) |
| v6 | c5 with the three latch nfets 0.3 long | 575.2 (ss 1.62 -40) | 1.72 (fs 1.98 125) | 5.48 (fs 1.98 -40) | 43.71 (sf 1.62 -40) | 52.50 (fs 1.62 125) | 709.3 (ff 1.98 125) |
| v7 | c5 with tune nfet 1.2 | 570.1 (ss 1.62 -40) | 1.65 (fs 1.98 125) | 7.49 (fs 1.98 -40) | 43.50 (sf 1.98 -40) | 52.70 (fs 1.62 125) | 689.7 (ff 1.98 125) |
| v8 | c5 with inverter 3.5/1.5 | 551.2 (ss 1.62 -40) | 1.61 (fs 1.98 125) | 6.61 (fs 1.98 -40) | 43.70 (sf 1.62 -40) | 52.82 (fs 1.98 125) | 637.4 (ff 1.98 125) |
| w1 | c5 with the latch inverter's nfet 0.3 long | 580.0 (ss 1.62 -40) | 1.71 (fs 1.98 125) | 5.60 (fs 1.98 -40) | 44.19 (sf 1.62 -40) | 52.46 (fs 1.62 125) | 711.7 (ff 1.98 125) |
| w2 | c5 with the NAND nfets 0.84 | 554.0 (ss 1.62 -40) | 1.72 (fs 1.98 125) | 6.42 (fs 1.98 -40) | 44.01 (sf 1.98 -40) | 53.08 (fs 1.62 125) | 724.6 (ff 1.98 125) |
| w3 | w1 with tune pfet 1.0, input nfet 1.5 | 574.5 (ss 1.62 -40) | 1.53 (fs 1.98 125) | 6.34 (fs 1.98 -40) | 44.86 (sf 1.62 -40) | 52.74 (fs 1.62 125) | 667.8 (ff 1.98 125) |
| w4 | w1 with tune pfet 1.2, input nfet 1.5 | 594.0 (ss 1.62 -40) | 1.47 (fs 1.98 125) | 6.12 (fs 1.98 -40) | 45.15 (sf 1.62 -40) | 52.62 (fs 1.62 125) | 687.6 (ff 1.98 125) |
| x1 | w1 with inverter 3.5/1.5 | 547.2 (ss 1.62 -40) | 1.61 (fs 1.98 125) | 6.37 (fs 1.98 -40) | 44.42 (sf 1.62 -40) | 52.65 (fs 1.62 125) | 630.0 (ff 1.98 125) |
| x2 | w1 with tune nfet 1.2 | 566.0 (ss 1.62 -40) | 1.65 (fs 1.98 125) | 7.33 (fs 1.98 -40) | 44.24 (sf 1.62 -40) | 52.62 (fs 1.62 125) | 684.1 (ff 1.98 125) |
| x3 | w1 with enable 8/4 | 548.7 (ss 1.62 -40) | 1.69 (fs 1.98 125) | 6.02 (fs 1.98 -40) | 44.20 (sf 1.62 -40) | 52.42 (fs 1.62 125) | 683.7 (ff 1.98 125) |
| x4 | w1 with the floor nfet 1.5 long | 562.3 (ss 1.62 -40) | 1.81 (fs 1.98 125) | 3.97 (fs 1.98 -40) | 44.07 (sf 1.62 -40) | 52.86 (fs 1.62 125) | 708.1 (ff 1.98 125) |
| x5 | w1 with tune pfet 1.0 | 605.9 (ss 1.62 -40) | 1.64 (fs 1.98 125) | 5.34 (fs 1.98 -40) | 44.50 (sf 1.62 -40) | 52.37 (fs 1.62 125) | 730.6 (ff 1.98 125) |
| x6 | w1 with the three latch pfets 0.3 long | 541.9 (ss 1.62 -40) | 1.61 (fs 1.98 125) | 8.26 (sf 1.62 -40) | 43.95 (sf 1.98 -40) | 51.52 (fs 1.62 125) | 687.5 (ff 1.98 125) |
| y1 | w4 with enable 16/8 | 612.4 (ss 1.62 -40) | 1.48 (fs 1.98 125) | 5.94 (fs 1.98 -40) | 45.21 (sf 1.62 -40) | 52.66 (fs 1.62 125) | 705.2 (ff 1.98 125) |
| y2 | w4 with input pfet 3.5, enable pfet 16 | 599.7 (ss 1.62 -40) | 1.48 (fs 1.98 125) | 5.98 (fs 1.98 -40) | 45.08 (sf 1.62 -40) | 52.50 (fs 1.62 125) | 672.8 (ff 1.98 125) |
| z1 | y2 with the floor nfet 1.2 long | 591.8 (ss 1.62 -40) | 1.51 (fs 1.98 125) | 5.15 (fs 1.98 -40) | 45.04 (sf 1.62 -40) | 52.64 (fs 1.62 125) | 672.0 (ff 1.98 125) |
| z2 | y2 with the floor nfet 1.5 long, tune pfet 1.4 | 593.6 (ss 1.62 -40) | 1.49 (fs 1.98 125) | 4.57 (fs 1.62 -40) | 45.22 (sf 1.62 -40) | 53.28 (fs 1.62 -40) | 687.6 (ff 1.98 125) |
| z3 | y2 with enable nfet 8 | 605.2 (ss 1.62 -40) | 1.49 (fs 1.98 125) | 5.71 (fs 1.98 -40) | 45.04 (sf 1.62 -40) | 52.44 (fs 1.62 125) | 681.1 (ff 1.98 125) |
| z4 | y2 with the floor nfet 1.3 long, tune pfet 1.3 | 595.1 (ss 1.62 -40) | 1.50 (fs 1.98 125) | 4.73 (fs 1.98 -40) | 45.14 (sf 1.62 -40) | 52.83 (fs 1.62 -40) | 679.7 (ff 1.98 125) |
| z5 | z3 with the floor nfet 1.1 long | 601.2 (ss 1.62 -40) | 1.51 (fs 1.98 125) | 5.26 (fs 1.98 -40) | 45.01 (sf 1.62 -40) | 52.52 (fs 1.62 125) | 680.4 (ff 1.98 125) |
| z6 | z3 with enable nfet 10, the floor nfet 1.15 long | 602.5 (ss 1.62 -40) | 1.52 (fs 1.98 125) | 4.90 (fs 1.98 -40) | 44.98 (sf 1.62 -40) | 52.52 (fs 1.62 125) | 684.9 (ff 1.98 125) |
| z7 | z3 with enable pfet 20, the floor nfet 1.2 long | 604.7 (ss 1.62 -40) | 1.52 (fs 1.98 125) | 4.95 (fs 1.98 -40) | 45.05 (sf 1.62 -40) | 52.64 (fs 1.62 125) | 685.4 (ff 1.98 125) |
| zf1 | z7 with enable 21/9 in six fingers, enable buffer 6/3 and 3/1.5 | 605.7 (ss 1.62 -40) | 1.52 (fs 1.98 125) | 4.87 (fs 1.98 -40) | 45.05 (sf 1.62 -40) | 52.64 (fs 1.62 125) | 690.5 (ff 1.98 125) |
| zf2 | zf1 with enable nfet 7.5 in five fingers | 602.6 (ss 1.62 -40) | 1.52 (fs 1.98 125) | 5.01 (fs 1.98 -40) | 45.08 (sf 1.62 -40) | 52.67 (fs 1.62 125) | 685.9 (ff 1.98 125) |

The first cut's figures are from the whole sign-off run of commit 89873d1. c1 to c4 ran with be462ce checked out and `scripts/candidate.sh` not yet committed (42d348c is the first commit that holds it). The floor nfet was not yet part of the netlister when c5 to y2 ran, so for those a scratch script (not kept) added the line `XTUNE_FLOOR A VDD Y VSS sky130_fd_pr__nfet_01v8` with the netlister's own diffusion geometry to the built netlists before the benches. z1 to zf2 ran on an uncommitted tree whose netlister already wrote the floor nfet, before commit c999af0 was made. No earlier commit has the floor nfet in the netlister.

## What the candidates showed

- The f_max row at ss, 1.62 V, -40 C and the supply_current row at ff, 1.98 V, 125 C move together. The cheapest speed came from the tune pfet (0.2 um more gave 26 MHz for 19 uA) and the enable pfet (4 um more gave 10 MHz for 9 uA). A wider input pfet loads the phases and bought nothing (1 um more gave -3 MHz for 33 uA). A narrower input nfet saves current at about 2 uA per MHz lost.
- Strengthening the rising edge (v1, v2) hardly moved duty_low. The duty rows moved with the floor nfet and with the balance of the latch's two pull-downs.
- The floor nfet costs tuning range. Shorter than about 1 um it flattens the tuning (c6 reads a ratio of 1.56 and 8.5 % linearity). It is the tuning ratio at fs, 1.98 V, 125 C, where the always-on pfet and floor nfet are strongest, that bounds how short it can be, and f_max at ss, 1.62 V, -40 C that bounds how long.
- With the floor nfet between 1.1 and 1.2 um long, f_max and the tuning ratio pass together by under 2 %. That is the narrowest part of the space we found.

## The model beside the benches

`alytune beside designs/vcro.toml VALUES` fits the model at the worst point of each row and prints it beside the bench. For zf1 (values of the fmax and tune runs above, at commit c999af0):

| Row | Worst point | Bench | Model |
| --- | --- | --- | --- |
| f_max | ss_1v62_m40 | 605.7 MHz | 633.1 MHz |
| tuning_ratio | fs_1v98_125 | 1.525 | 1.837 |
| linearity | fs_1v98_m40 | 4.87 % | 5.86 % |
| duty_low | sf_1v62_m40 | 45.05 % | 47.36 % |
| duty_high | fs_1v62_125 | 52.64 % | 51.27 % |
| supply_current | ff_1v98_125 | 690.5 uA | 871.2 uA |

The model is within its agreement bands here, but it did not steer this search. It has one duty cycle for the whole ring, so it cannot see the part that grows along the ring. Its current is 26 % high and its tuning ratio 20 % high, the two rows whose margins are thinnest. On c1 its latch fit failed at ss, 1.62 V, -40 C and fs, 1.62 V, -40 C (35 % and 41 % rms against a 30 % limit). The search was run on the benches, one knob at a time from the best candidate so far.

## Left open

- The margins that the layout needs are not there. On the schematic f_max has 5.7 MHz and the tuning ratio 0.025 to spare. The tiled ring keeps its wiring inside the allowance (`doc/layout.md`) and still fails f_max, the tuning ratio and duty_low (`signoff/pending`). The allowance is a capacitance only, so it stands in neither for the resistance of the ring's wires and rails nor for inverter outputs that carry less than it (1.45 against 2.7 fF, `doc/layout.md`). The sizing has to be repeated on the extracted ring.
- The oversized_latch fault was swept again for these sizes (doc/latch_sweep.md).
