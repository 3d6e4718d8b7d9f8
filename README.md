# alytune

alytune sizes, netlists and lays out a per-pixel voltage-controlled ring oscillator (VCRO) for the fine bits of a SPAD d-ToF TDC on SKY130. The ring has four pseudo-differential delay cells, each with clocked input inverters, a tune element on TUNE (a transmission gate and an always-on floor nfet) and a NAND2 and inverter latch. Every size lives in `designs/vcro.toml`, and the netlists, the Magic layout parameters and the layouts are built from it.

```
make        # builds the netlists, layout parameters, leaf GDS and the tiled ring, then prints the device table
make test   # runs cargo test, rebuilds every view from source, fits the model and runs the whole sign-off, as CI does
```

The sizing model has three commands of its own (`doc/model.md` describes the model and its fit):

```
alytune fit designs/vcro.toml       # device and cell constants at every point of the specification
alytune size designs/vcro.toml      # the model's figures at every point, and the weakest one
alytune compare designs/vcro.toml   # the model beside a lumped ngspice ring at three points
```

## Tools

| Tool | Used for |
| --- | --- |
| Rust (cargo) | the alytune crate |
| Magic 8.3 with the sky130A tech files under `$PDK_ROOT` | leaf layouts, drawn by `layout/*.tcl` with the kit's device generator |
| ngspice, netgen, KLayout | simulation, LVS and DRC, all run through `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification table and the planted faults |

Only a `signoff run signoff/vcro.toml` whose last line is `SIGNOFF PASS` is signed off. Until then the run ends in `SIGNOFF OPEN`, and every item that is not met or not built stands in `signoff/pending` with its reason. CI prints that list after each run.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `src/` | the crate: design file reader, netlister, layout parameters, model, fit, size table |
| `designs/` | `vcro.toml`, every device size of the ring, the load outside it and the wiring allowance |
| `benches/` | the ngspice decks that signoff runs |
| `layout/` | Magic Tcl scripts for the leaf cells |
| `signoff/` | `vcro.toml`, the locked `vcro.limits.toml` and `pending` |
| `doc/` | the model, the benches, the design review table |
| `tests/` | Rust tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |

Everything under `build/` is generated and never committed.

## The ring

Four delay cells form the ring, with the closing pair of wires crossed, and an enable cell buffers EN and makes ENB. PH[k] lags PH[0] by k T/8. PH0 to PH3 are OUTP of cells 1 to 4 and PH4 to PH7 their OUTN.

| Port | Direction | Description |
| --- | --- | --- |
| TUNE | input, analog | control voltage, 0.8 to 1.7 V |
| EN | input | run while high, freeze while low |
| R | input | asynchronous reset, active low, applied while EN is low |
| PH0 to PH7 | output | eight phases, each loaded by at most 3 fF outside the ring (encoder gate and wire), PH0 by at most 6 fF because it also clocks the ripple counter |
| VDD, VSS | supply | 1.62 to 1.98 V |

Every bench and the model carry the load outside the ring and, until the ring is laid out, a wiring allowance on every phase and on each inverter output inside a stage. The tune bench and the model also take the same TUNE points, and the windows of the tune, fmax, startup and mc benches allow for the same slowest ring. Their values are set in `designs/vcro.toml` (`[load]`, `[allowance]` and `[sweep]`), and `alytune netlist` writes them for the benches as `build/spice/vcro_bench.spice`, with the window rule. The ring's layout must stay within the allowance. The jitter bench keeps its own slowest ring (750 MHz at TUNE = 1.7 V and 400 MHz at 0.8 V) and runs long enough for it.

## Benches

Four ngspice decks in `benches/` measure every binding row at the 20 points of the specification (`doc/benches.md`), and two more measure the period jitter at tt with device noise sources sized from `.noise` (`doc/jitter.md`). signoff runs them whole, and while designing one bench can be run on its own:

```
signoff sim signoff/vcro.toml tune --schematic --corner ss --samples 0
```

| Bench | Figures |
| --- | --- |
| tune | f at 0.8 V, tuning ratio, linearity, Kvco, duty cycle of all eight phases, supply current at 1.7 V, phase spacing |
| fmax | f at TUNE = 1.7 V and at min(1.7, VDD - 0.15) V |
| startup | start from reset in phase order, first edge, freeze with EN low |
| mc | f at TUNE = 1.2 V, one mismatch sample per run |
| noise_static | variance of PH0 with stage 1 at its trip point, from the noise sources against `.noise` |
| jitter | period and cycle-to-cycle jitter of PH0 at TUNE = 1.7 and 0.8 V over 300 periods, with f and supply current |

## The delay cell

Each half of `vcro_stage` is a clocked inverter, with the EN nfet and the ENB pfet at the rails and the input devices at the inverter output, followed by the tune element. The sizes and the study that chose them are in `doc/sizing.md`. The cell is painted in two rows, nfets below and pfets above, at 10.98 um by 10.51 um with the sizes of `designs/vcro.toml`. In each row the input device shares its AP contact with the tune element, and the tune element shares its output contact with the latch. VSS runs on metal1 along the bottom with the TUNE, VSS, EN and R tracks on metal2 above it, so a VSS track lies between TUNE and EN. ENB (metal2) and VDD (metal1) run along the top, and cells placed side by side share every rail and track. The four ring pins are metal2 pads between the rows, each on the one via of its node. `doc/layout.md` gives the floorplan of the ring and the wiring of every node.

| Port | Direction | Layer | Description |
| --- | --- | --- | --- |
| INP, INN | input | metal2 | ring inputs from the previous cell |
| OUTP, OUTN | output | metal2 | cell outputs, OUTN driven from INP and OUTP from INN |
| EN | input | metal2 | input inverters drive while high |
| ENB | input | metal2 | complement of EN |
| R | input | metal2 | latch reset, active low |
| TUNE | input, analog | metal2 | tune nfet gates, 0.8 to 1.7 V |
| VDD, VSS | supply | metal1 | 1.62 to 1.98 V |

The design reader refuses any size that these cells cannot draw, with the key named. The drawn limits (multiplier, fingers, widest finger, longest gate and grid) are the `DRAWN_` constants of `src/design.rs`, and `tests/layout.rs` draws every leaf at those limits and at the sizes of the planted faults.

Two more leaves are drawn on the same rows. `vcro_enable` holds the EN buffer and the ENB driver, and passes ENI and ENB out on the EN and ENB tracks. `vcro_dummy` repeats two enable fingers of each row with every terminal on its rail and carries the tracks through, so that a stage at the end of a row sees the same poly and diffusion beside it as an inner one.

`alytune tile designs/vcro.toml` places the leaves into the ring, two rows of two stages that share their VDD rail, with a dummy at each end of both rows and a guard ring around them, and writes `build/gds/vcro.gds`. The ring passes drc, lvs and pex in a scratch sign-off, but sign-off in CI does not judge it yet, because a bench on its rc netlist runs about 75 times longer than on the schematic (`doc/layout.md`). Until then every row holds the schematic. The extracted ring already fails f_max, the tuning ratio and duty_low (`signoff/pending`).
