# Sizing model of the ring

alytune predicts the ring from device constants that it fits in ngspice at every point of the specification, and from the sizes in `designs/vcro.toml`. The forms follow the reference VCRO paper ("CMOS pseudo-differential VCRO for an in-pixel TDC of a 64x64 d-ToF image sensor", Sections III to V). Where the circuit needed more than the paper's forms, the additions are stated below. Each function in `src/model.rs` names its equation.

```
alytune fit designs/vcro.toml        # 20 points into build/fit
alytune size designs/vcro.toml       # fits, then the table below; --reuse reads build/fit
alytune compare designs/vcro.toml    # model beside a lumped ngspice ring at three points
```

## What is fitted

At each point the fit runs single devices at L = 0.15 um and one delay cell. Every run is a plain ngspice deck in its own folder under `build/fit/runs`, with one thread and seed 1.

| Quantity | Run | Use |
| --- | --- | --- |
| beta, exponent a, V_t(V_SB) | DC sweep of I_D/V_DS at V_DS = VDD/2, five back biases | Eq. 6 |
| weak-inversion slope | held at n = 1.4 | Eq. 6 below threshold |
| gate, overlap and junction capacitance | `.op` outputs of a 2 um device | Eqs. 10 to 12 |
| A_Vt | 200 instances with the kit's mismatch switched on | Eqs. 21 and 22 |
| latch resistance at full drive | DC sweep of a forced output with the clocked inverters off | lower bound of Reqn and Reqp |
| edge delays | a chain of four cells, the third one measured, at TUNE = 0.8 to 1.7 V | Reqn and Reqp |

The kit's mismatch acts on V_t alone. The fitted abeta is what remains of the current spread once the V_t part is removed, and it is zero at several points.

## Delay of a cell

The tune element has three devices: the tune nfet (gate on TUNE), the tune pfet (gate on VSS) and the floor nfet (gate on VDD, 0.42/1.2 um). Eq. 6 has a term for each. The floor nfet's term has the tune nfet's form with VDD in place of TUNE, and its beta is taken per width at the fit's 0.15 um and scaled by 0.15 um over its length, which is an approximation for a long device. On each side it adds its junction, its overlap and half its channel, which its static gate holds on. Gate capacitances scale with each device's length from the fit's 0.15 um, which matters for the latch inverter's 0.3 um nfet.

R_V is the tune element's resistance over the first half of the output swing, weighted as the node charges, with the clocked inverter's two devices in series. The inverter term answers row S3 of doc/design_review.rst. The tune element is carried into weak inversion by a smoothed overdrive, because at -40 C the tune nfet's threshold is near 0.85 V and the ring still runs at TUNE = 0.8 V. Each edge also waits for its inverter output node (an Elmore term) and for its input ramp to pass the input device's threshold, with the coefficient of the alpha-power inverter delay (Sakurai and Newton, "Alpha-power law MOSFET model and its applications to CMOS inverter delay and other formulas", Section III).

A single-ended view treats the latch as one opposing resistance per edge, so the ring stops once R_eq <= R_V (row R1 of doc/design_review.rst). The cell is pseudo-differential, and its two halves push against the latch together. The fit's delay chain shows what follows from that:

- The half that gets past its latch device first (the leader) crosses VDD/2 with the paper's form, C_L (R_V || R_eq) ln(2 R_eq/(R_eq - R_V)).
- That crossing removes the gate drive of the latch device holding the other half (the follower). The follower then finishes through R_V alone, from the level where its fight had left it.
- The follower of one cell starts the leader of the next. In the steady ring the follower's delay is therefore t_leader + 2 Delta, and T = 2M (t_leader + Delta).
- A cell only stops when neither half gets past its latch device. The start margin is therefore R_eq/R_V of the stronger half.

At high TUNE the falling edge leads. At TUNE = 0.8 V and cold, the rising edge leads. For the first cut, at tt, 1.62 V, -40 C the fit's delay chain gives 120.5 ps for the fall and 197.7 ps for the rise at TUNE = 1.7 V, so Delta is 38.6 ps. At TUNE = 0.8 V it gives 453.8 ps for the fall and 355.3 ps for the rise. These are the means of the two outputs of the measured cell, from `alytune fit designs/vcro.toml` at commit 17c64d3 (build/fit/tt_1v62_m40.toml).

The follower heads for the level where its drive and its latch device carry the same current. That level is found over the whole swing, so the period moves smoothly as a latch lets go of its half at mid-swing. An earlier closed form past mid-swing made the period step there, and a 1 mV threshold step read as 12.6 % sigma(f)/f at fs, 1.98 V, -40 C.

Reqn and Reqp are fitted to the measured delays of both edges together. Because the opposing device loses drive as its partner moves, the search runs from the latch resistance at full drive (its DC value) up to ten times it. A point whose remaining error exceeds 30 % rms is an error. A fit that ends on either end of the search is marked in the size table:

- "static" means the delays ask for a latch at least as strong as the DC value. The model keeps the DC value, which is the strongest the latch can be, so the start margin there is the least it can be.
- "> R" means the delays no longer move as R_eq grows, so they bound it only from below. The size table then prints the start margin as a lower bound. At ss, 1.62 V, -40 C Reqp ends on the top of the range, and its margin reads "> 5.47".

## Model beside ngspice

`alytune compare designs/vcro.toml` at commit 29c7d47 fits each point afresh and simulates the lumped ring netlist of the sized ring, with the benches' load and wiring allowance on every node.

| Point | TUNE (V) | Model (MHz) | ngspice (MHz) | Model/ngspice |
| --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 0.8 | 416 | 453 | 0.92 |
| tt, 1.8 V, 27 C | 1.2 | 654 | 647 | 1.01 |
| tt, 1.8 V, 27 C | 1.7 | 902 | 870 | 1.04 |
| ss, 1.62 V, 125 C | 0.8 | 314 | 336 | 0.93 |
| ss, 1.62 V, 125 C | 1.2 | 509 | 486 | 1.05 |
| ss, 1.62 V, 125 C | 1.7 | 730 | 646 | 1.13 |
| ff, 1.98 V, -40 C | 0.8 | 530 | 626 | 0.85 |
| ff, 1.98 V, -40 C | 1.2 | 827 | 858 | 0.96 |
| ff, 1.98 V, -40 C | 1.7 | 1107 | 1149 | 0.96 |

Every point lies within the agreement band of `alytune compare`. The model is slow at TUNE = 0.8 V and fast at the slow and hot corner at 1.7 V, so it overstates the tuning range there.

## Jitter beside the bench

The model's white-noise jitter (Eqs. 26 to 30 of the reference VCRO paper) puts kT/C_L from three resistors on each node and divides by the slope of the edge. The jitter bench runs the ring with device noise sources sized from `.noise` (doc/jitter.md). `alytune beside` at commit b918284 fitted the model at tt, 1.8 V, 27 C and read the bench's figures from the spec/values.csv of the CI run at commit 3ca5414 (seed 1, 300 periods).

| TUNE (V) | Bench (ps rms) | Model (ps rms) | Model/bench |
| --- | --- | --- | --- |
| 1.7 | 0.208 | 0.176 | 0.84 |
| 0.8 | 0.494 | 0.403 | 0.82 |

Both lie inside the agreement band of 0.75 to 1.33. The model is low by a similar share at both ends of TUNE, which fits a noise source the three resistors leave out, the enable devices in series with the input devices being the largest candidate. We have not traced it further.

## Where the sized ring stands

The figures come from `alytune size designs/vcro.toml` in the `make model` step of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 1e0ecb1, and the bench's figures from the sign-off run of the same CI run. The model takes its linearity at the tune bench's seven TUNE points (`[sweep]` in `designs/vcro.toml`). doc/sizing.md holds the benches' figures for the same sizes, and `alytune beside` prints the two side by side at the benches' worst points.

- f at TUNE = 1.7 V is 633 MHz at ss, 1.62 V, -40 C, the lowest of the 20 points. The bench reads 605.7 MHz there.
- The weakest point of the model's table is linearity at sf, 1.98 V, -40 C, 8.37 % of span, where the bench reads 0.85 %. The model's linearity passes 6 % at four points, all at -40 C, while the bench's worst is 4.26 %. We have not traced where the model's curvature at the cold corners comes from.
- At tt, 1.98 V, -40 C the model's mean delay at TUNE = 0.8 V is 1.28 times the delay chain of the committed fit (size::tests::low_end_of_the_committed_fit), so the model's f at the low end of TUNE is slow there.
- The model's current passes 700 uA at five points, up to 871 uA at ff, 1.98 V, 125 C, against 690.5 uA on the bench.
- The tuning ratio is 1.77 or more, the duty cycle 47.4 to 51.3 %, and the start margin at three sigma 1.51 or more (ss, 1.62 V, 125 C). The latch fits at -40 C are unbounded, so their margins are lower bounds.

## The first cut

The first cut (inverter 4/2 um, enable devices as wide as the input devices, tune element 3.0/1.5 um, no floor nfet) was modelled at commit 17c64d3. `alytune compare` agreed with the lumped ring within 0.93 to 1.24 at the same three points. `alytune size` gave 686 MHz at ss, 1.62 V, -40 C, linearity from 3.5 to 24.1 % of span with its weakest point at ss, 1.98 V, -40 C, and up to 900 uA at ff, 1.98 V, 125 C.

## Decisions taken from these runs

- The enable devices sit at the rails, and the input devices sit at the inverter output. In the other order their drains load the switching node. The runs that showed it used scratch decks that were not kept, so their figures are not repeated here. The ring benches in sign-off will measure the chosen order.
- The stage layout has metal1 straps on every rail contact and on the inverter output, because Magic's resistance extraction showed li in the stack's current path.
