# alytune

alytune sizes, netlists and lays out a per-pixel voltage-controlled ring oscillator (VCRO) for the fine bits of a SPAD d-ToF TDC on SKY130. The ring has four pseudo-differential delay cells, each with clocked input inverters, a transmission-gate tune element on TUNE and a NAND2 and inverter latch. Every size lives in `designs/vcro.toml`, and the netlists, the Magic layout parameters and the layouts are built from it.

```
make        # builds the netlists, layout parameters and leaf GDS, then prints the device table
make test   # runs cargo test, rebuilds every view from source and runs the whole sign-off, as CI does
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
| `src/` | the crate: design file reader, netlister, layout parameters |
| `designs/` | `vcro.toml`, every device size of the ring |
| `layout/` | Magic Tcl scripts for the leaf cells |
| `signoff/` | `vcro.toml`, the locked `vcro.limits.toml` and `pending` |
| `doc/` | the design review table |
| `tests/` | Rust tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |

Everything under `build/` is generated and never committed.

## The delay cell

`vcro_stage` is drawn as one row of 8.6 um by 10.08 um, with VSS on metal1 at the bottom and VDD on metal1 at the top. EN, TUNE and R run as metal2 tracks across the bottom of the cell and ENB across the top, so cells placed side by side share them. INP, INN, OUTP and OUTN are vertical metal2 strips in the upper half for the ring wiring above.

| Port | Direction | Layer | Description |
| --- | --- | --- | --- |
| INP, INN | input | metal2 | ring inputs from the previous cell |
| OUTP, OUTN | output | metal2 | cell outputs, OUTN driven from INP and OUTP from INN |
| EN | input | metal2 | input inverters drive while high |
| ENB | input | metal2 | complement of EN |
| R | input | metal2 | latch reset, active low |
| TUNE | input, analog | metal2 | tune nfet gates, 0.8 to 1.7 V |
| VDD, VSS | supply | metal1 | 1.62 to 1.98 V |
