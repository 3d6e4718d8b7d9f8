# Layout of the ring

The ring is placed as two rows of two stages that face each other across a shared VDD rail. Stages 1 and 2 form the left column and stages 4 and 3 the right one. The bottom row is placed as the leaf cell is drawn, and the top row is turned by 180 degrees. A dummy closes each end of both rows, the enable cell starts the bottom row, and a guard ring goes around everything. Every phase wire is between 10.5 and 14.6 um long, and PH[k] and PH[k+4] have the same length.

We chose this floorplan from the wire length and capacitance of every phase, estimated from pin coordinates for four placements before the tiler existed. The estimates were summed by a scratch Python script that is not kept in the repository, from the pins and rules given here. The section on the ring as tiled gives what `alytune tile` built.

## Leaf cells

We read the pins from the GDS of the leaf cells with the klayout Python module (`$PYTHON_EXE`) after `cargo build --release --locked`, `make netlist`, `make layout` and `make build/gds/vcro_enable.gds` at commit 8dcb31d.

vcro_stage is 10.975 um wide and 10.51 um tall, and its p+ implant reaches 0.09 um below y = 0. The four ring pins are metal2 pads, 0.32 um square with a via1 under each, all at y = 5.27 um.

| Pin | Half | x (um) | Offset from the cell centre (um) |
| --- | --- | --- | --- |
| INP | P | 3.625 | -1.8625 |
| OUTN | P | 4.460 | -1.0275 |
| OUTP | N | 6.515 | +1.0275 |
| INN | N | 7.350 | +1.8625 |

The pins are symmetric about the cell centre (x = 5.4875). A stage mirrored in x therefore has INP and OUTN on the right at the mirror positions of INN and OUTP.

| Rail or track | Layer | y (um) |
| --- | --- | --- |
| VSS | metal1 | along the bottom, tap centred at 0.24 |
| TUNE | metal2 | 0.64 to 0.96 |
| VSS shield | metal2 | 1.10 to 1.42 |
| EN | metal2 | 1.56 to 1.88 |
| R | metal2 | 2.02 to 2.34 |
| ENB | metal2 | 9.39 to 9.71 |
| VDD | metal1 | 9.875 to 10.355, tap centred at 10.115 |

The metal2 tracks run the full width of the cell. Between the R track and the ENB track the only metal2 is the four pads, so ring wires can run across a stage on metal2 in that band. A wire from one row of stages to another must cross the tracks and therefore runs on metal3.

The rail shapes (metal1, tap and implants) are centred on the rail's centre line. A copy flipped in y about y = 10.115 (or 0.24) lies on the same rail and overlaps the first cell by 0.79 um, so stacked stages take 9.875 um each. We composed five arrangements with KLayout (a flip about each rail, two stages abutted, two abutted with one mirrored in x, and a 2x2 grid with the top row flipped about the VDD rail) and ran Magic's DRC on each. All five gave 0 errors. A flip about y = 9.9 gave 32, so the check does see overlaps.

vcro_enable is 2.20 um by 11.70 um, with VSS centred at y = 0.24 and VDD at 11.30. EN is a metal2 pin at the left edge (x 0 to 0.54, y 3.86 to 4.18). ENI (x 1.66 to 2.20, y 3.86 to 4.18) and ENB (x 0.66 to 2.20, y 4.34 to 4.66) reach the right edge on metal2. Its metal1 meets the right edge only at the two rails.

For the outlines we take the dummy as 2.0 um wide and as tall as a stage, and the guard ring as 1.5 um on every side.

## Wire capacitance

We drew 20 um test wires in scratch cells in Magic 8.3.629 with the kit's sky130A tech, at minimum width and spacing (li 0.17 um, metal1 and metal2 0.14 um, metal3 0.30 um), and extracted them. The figure is the sum of every capacitor on the wire in the extracted netlist, with its neighbours and the plane held at ground, divided by 20 um. The plane is a metal1 sheet 24 um by 10 um under the wires.

| Wire | Alone (fF/um) | One neighbour (fF/um) | Between two neighbours (fF/um) |
| --- | --- | --- | --- |
| li over substrate | 0.088 | 0.133 | 0.178 |
| metal1 over substrate | 0.085 | 0.159 | 0.234 |
| metal2 over substrate | 0.079 | 0.156 | 0.233 |
| metal3 over substrate | 0.087 | 0.154 | 0.220 |
| metal2 over a metal1 plane | 0.173 | 0.225 | 0.278 |
| metal3 over a metal1 plane | 0.138 | 0.188 | 0.238 |

- The figures used so far for li, metal1 and metal2 beside a neighbour (0.178, 0.234 and 0.233 fF/um) are those of a wire between two neighbours. A single neighbour gives about two thirds of them.
- A metal1 plane doubles both ring layers. Over an li plane metal2 reads 0.108 and metal3 0.110 fF/um, and metal3 over a metal2 plane 0.194 fF/um.
- Every estimate below takes 0.173 fF/um for metal2 and 0.138 fF/um for metal3, as over a metal1 plane with no neighbour at minimum spacing. The stage's metal1 covers about 15 % of its area and 8 % of the band around the pins, so this errs high over the stages.

The coupling to a single neighbour over a metal1 plane falls slowly with spacing. It matters where the two wires of a pair run side by side, because they switch in opposite directions and their coupling then counts twice.

| Spacing (um) | 0.14 | 0.28 | 0.30 | 0.55 | 0.90 | 1.30 | 2.00 | 3.00 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| metal2 coupling (fF/um) | 0.114 | 0.086 | | 0.059 | 0.041 | 0.031 | 0.022 | |
| metal3 coupling (fF/um) | | | 0.106 | 0.078 | 0.057 | 0.044 | 0.031 | 0.022 |

Each case was one Magic run in its own folder. The case of metal3 with one neighbour over a metal1 plane was

```
magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc wires.tcl
```

with wires.tcl

```
load m3_plane_pair -force
snap internal
box -2um -5um 22um 5um
paint metal1
box -2um -5um -1.5um -4.5um
label PLANE c metal1
box 0um 0um 20um 0.3um
paint metal3
box 0um 0um 0.1um 0.3um
label A c metal3
box 0um 0.6um 20um 0.9um
paint metal3
box 0um 0.6um 0.1um 0.9um
label B c metal3
save m3_plane_pair
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
```

The other cases change the layer, width and spacing, leave out the plane or the neighbour, or add a second neighbour at the same spacing on the other side.

## Frequency cost of phase wiring

In a scratch copy of commit 8dcb31d we set `[allowance] phase_ff` to 3, 5, 7 and 8 fF, ran `make netlist` and then `signoff sim signoff/vcro.toml fmax --schematic --corner ss --at vdd=1.62 --at temp=-40 --samples 0`.

| Phase allowance (fF) | 3 | 5 | 7 | 8 |
| --- | --- | --- | --- | --- |
| f at TUNE = 1.7 V (MHz) | 654.4 | 605.7 | 563.8 | 545.0 |

Around the present 5 fF, f falls about 23 MHz for every fF on every phase, and the period grows 61 ps. The period holds eight stage delays, so one fF on the two outputs of a single stage lengthens that stage's delay by about 7.7 ps, or 3.7 % of T/8, and so moves the phase spacing.

## Placements compared

We counted the wire of every phase from the output pin to the input pin, with the cells abutted and the pins as above, by these rules:
- A hop within a row runs on metal2 at 0.37 um above or below the pin row, the first track clear of the pads. The two wires of a pair take opposite sides, so they never cross. A hop that passes over another stage takes the next track out, 0.65 um from the pin row.
- A hop between rows runs on metal3, with via2 on both pads.
- Every phase also has a metal3 branch from its wire to its pin at the top edge, because the phase pins are on metal3 there. The routed length includes it.
- Where the two wires of a pair differ, the shorter one is moved to a track farther from the pin row until both are equal.

Two stages whose origins are a distance D apart in one row give hop wires of D - 0.835 and D + 0.835 um when they are mirrored in x relative to each other, and D - 2.89 and D + 2.89 um when they are not (the other way round for the crossed closing hop). A hop within a row is therefore never equal as drawn, and its shorter wire needs at least 1.67 um more. In a column the two wires of a hop have the same vertical length and jogs that are mirror images, so they are equal as drawn. The jogs are 0.835 um and the wires stay apart when the stages are mirrored relative to each other, and 2.89 um with the wires crossing when they are not (again reversed for the crossed hop). A crossing needs both layers.

Because the closing hop is crossed, no choice of mirrors gives every hop its good case. At least one hop of every placement takes the bad one, either 5.78 um of padding in a row or a crossing with 2.89 um jogs in a column.

The four placements are these:
- (a) One row in the ring order 1, 2, 3, 4, with stage 2 mirrored in x. The closing hop runs 32 um back over stages 2 and 3.
- (b) One row in the folded order 1, 4, 2, 3, with stages 2 and 3 mirrored in x. Two pairs span two cell widths.
- (c) One column, from the top 1, 4, 2, 3, with alternate stages flipped in y to share their rails and stage 3 mirrored in x. Two pairs span two stages, and the pair from stage 1 to stage 2 crosses. The column in ring order gives the same mean and worst, because there the branches to the top edge take back what its shorter hops save.
- (d) The 2x2 described in the last section.

| Phase | (a) pin to pin | (b) pin to pin | (c) pin to pin | (d) pin to pin |
| --- | --- | --- | --- | --- |
| PH0 | 11.81 | 22.79 | 22.64 | 10.53 |
| PH4 | 10.14 | 21.12 | 22.64 | 10.53 |
| PH1 | 10.14 | 13.87 | 10.53 | 13.87 |
| PH5 | 11.81 | 8.09 | 10.53 | 8.09 |
| PH2 | 8.09 | 22.79 | 20.59 | 10.53 |
| PH6 | 13.87 | 21.12 | 20.59 | 10.53 |
| PH3 | 32.09 | 10.14 | 10.53 | 10.14 |
| PH7 | 33.76 | 11.81 | 10.53 | 11.81 |

The table gives the shortest Manhattan length from pin to pin in um. PH[k] and PH[k+4] are equal as drawn only where the hop is vertical, which is every pair in (c) and the pairs PH0/PH4 and PH2/PH6 in (d).

| Phase | (a) routed | (b) routed | (c) routed | (d) routed |
| --- | --- | --- | --- | --- |
| PH0 | 18.92 um, 3.05 fF | 30.18 um, 5.00 fF | 30.15 um, 4.16 fF | 17.30 um, 2.39 fF |
| PH4 | 18.92 um, 3.03 fF | 30.18 um, 4.98 fF | 30.15 um, 4.28 fF | 17.30 um, 2.39 fF |
| PH1 | 18.92 um, 3.03 fF | 20.98 um, 3.40 fF | 37.04 um, 5.11 fF | 21.01 um, 3.41 fF |
| PH5 | 18.92 um, 3.05 fF | 20.98 um, 3.39 fF | 37.04 um, 5.11 fF | 21.01 um, 3.32 fF |
| PH2 | 20.98 um, 3.39 fF | 30.18 um, 5.00 fF | 37.04 um, 5.11 fF | 17.30 um, 2.39 fF |
| PH6 | 20.98 um, 3.40 fF | 30.18 um, 4.98 fF | 37.04 um, 5.11 fF | 17.30 um, 2.39 fF |
| PH3 | 41.15 um, 6.88 fF | 18.92 um, 3.03 fF | 17.29 um, 2.38 fF | 28.64 um, 4.35 fF |
| PH7 | 41.15 um, 6.90 fF | 18.92 um, 3.05 fF | 17.29 um, 2.38 fF | 28.64 um, 4.39 fF |

The routed length is the equalised hop with the branch to the top edge. Every pair is equal after padding. In (a) and (b) the hops run on metal2 across the stages and the branches climb 6.1 to 6.7 um on metal3. In (c) every hop is on metal3 except 3.6 um of PH4 that passes under PH0 on metal2, and the branches from the lower stages climb up to 26.5 um. In (d) the column hops are on metal3, the row hops on metal2 and the branches on metal3.

| Placement | Outline (um) | Area (um2) | Pin to pin, mean (um) | Routed, mean and worst (um) | Mean and worst (fF) | Worst spacing error |
| --- | --- | --- | --- | --- | --- | --- |
| (a) row 1, 2, 3, 4 | 53.10 x 14.70 | 781 | 16.5 | 25.0 and 41.2 | 4.09 and 6.90 | 10.4 % |
| (b) row 1, 4, 2, 3 | 53.10 x 14.70 | 781 | 16.5 | 25.1 and 30.2 | 4.10 and 5.00 | 3.9 % |
| (c) column | 20.18 x 42.98 | 867 | 16.1 | 30.4 and 37.0 | 4.21 and 5.11 | 6.8 % |
| (d) 2x2 | 31.15 x 23.23 | 724 | 10.8 | 21.1 and 28.6 | 3.13 and 4.39 | 4.6 % |

The outline counts the guard ring, the enable cell and two dummies for every row of stages. A row is as tall as the enable cell, which stands 1.19 um below the stages so that their pins keep the short branch to the top edge. The column is 14.98 um wide with its dummies and has the enable cell beside it. The worst spacing error is the largest departure of a stage's pair load from the mean of the four, at 3.7 % of T/8 per fF. The 0.09 um of p+ implant below a stage lies within the guard ring's 1.5 um. Only (c) exceeds the 800 um2 of the ring_area row.

The 2x2 has the least wire on every measure, about 1 fF per phase less than either row, which is worth about 22 MHz at ss, 1.62 V, -40 C. Its worst spacing error is a little above that of (b), because PH3 and PH7 carry the long branches. The branches to the top edge are a large part of every placement. In the 2x2 they are 6.4 to 8.8 um for the three pairs that reach the top row and 16.1 to 17.1 um for PH3 and PH7, which stay in the bottom row. If the encoder could take PH3 and PH7 from the bottom edge, their branches would be about 9 um shorter (about 1.2 fF), and the spread of the pair loads would halve.

## The ring as tiled

`alytune tile designs/vcro.toml` (src/tile.rs, run by `make layout`) reads the three leaf GDS with gds21, places them as chosen above and writes build/gds/vcro.gds. It takes every pin position from the leaves' labels, so it follows any size of the design, and it stops with the cell named, writing no GDS, when a leaf is missing or unreadable, lacks a pin label, has rails off the stage's rows, or would overlap another cell. The ring differs from the paper floorplan where the leaves or the rules asked for it:

- vcro_enable is drawn on the stage's rows, 1.95 um wide, and starts the bottom row. Its ENI and ENB outputs run to its right edge on the EN and ENB tracks, and every dummy carries all five metal2 tracks, so EN and ENB reach the bottom row by abutment.
- The dummies are 2.36 um wide. Their far edge keeps 0.45 um clear of diffusion, so that the enable cell's implants stay 0.38 um away.
- R, ENI and ENB of the two rows are joined by metal3 lines over the left dummies at a 0.7 um pitch, which keeps their via2 pads 0.36 um apart, and TUNE by a metal3 line over the right dummies, so that no other control runs beside it. With TUNE at the left beside R, the tiled ring read 2.17 fF from TUNE to R. TUNE, R and EN reach the bottom edge as metal3 pins.
- Each phase is labelled on its own wire, on metal3 at the jog of a column hop and on metal2 on a row hop's track. The 3 fF external load of every phase already counts the encoder's gate and wire, and a branch to the top edge would add 6 to 17 um of metal3 to it.
- The guard ring is a p+ tap ring 0.41 um wide on VSS, then 0.3 um of space and an n-well ring 0.84 um wide with its own n+ tap on VDD. The well ring keeps 1.3 um from the cells' n-wells at the sides, over the 1.27 um well spacing, and 0.6 um from the rows above and below. The shared VDD rail runs into the well ring on metal1, and each VSS rail steps up to metal2 to cross it into the tap ring.
- Two more fixes came from sign-off's DRC of the tiled ring. The taps of abutted leaves leave a 0.11 um gap in their implants, so the tiler bridges every junction of the rails with psdm or nsdm. And the top row lies on the bottom row's VDD rail turned by 180 degrees, so the rail contacts of the leaves are now placed symmetrically about each cell's centre line, with the cell widths rounded to 0.01 um (the stage is 10.98 um wide). Magic's own centred contact arrays missed each other by 5 nm there.

| Instance | Cell | Orientation | x (um) | y of its VSS rail (um) |
| --- | --- | --- | --- | --- |
| XENABLE | vcro_enable | as drawn | 2.975 to 4.925 | 2.605 |
| XDUMMY_BL | vcro_dummy | as drawn | 4.925 to 7.285 | 2.605 |
| XSTAGE1 | vcro_stage | as drawn | 7.285 to 18.265 | 2.605 |
| XSTAGE4 | vcro_stage | as drawn | 18.265 to 29.245 | 2.605 |
| XDUMMY_BR | vcro_dummy | mirrored in x | 29.245 to 31.605 | 2.605 |
| XDUMMY_TL | vcro_dummy | flipped in y | 4.925 to 7.285 | 22.355 |
| XSTAGE2 | vcro_stage | turned by 180 degrees | 7.285 to 18.265 | 22.355 |
| XSTAGE3 | vcro_stage | turned by 180 degrees | 18.265 to 29.245 | 22.355 |
| XDUMMY_TR | vcro_dummy | turned by 180 degrees | 29.245 to 31.605 | 22.355 |

The shared VDD rail lies at y = 12.48 um. The outline is 34.58 um by 24.96 um, 863 um2 (sign-off counts 868.3 um2 with the implant), above the 800 um2 of the stretch row ring_area, because the n-well ring needs 1.3 um of space at each side.

| Phase | Hop | Route | Length from output to input (um) |
| --- | --- | --- | --- |
| PH0, PH4 | stage 1 to 2 | metal3, jog over the shared VDD rail | 10.53, 10.52 |
| PH2, PH6 | stage 3 to 4 | metal3, jog over the shared VDD rail | 10.53, 10.52 |
| PH1, PH5 | stage 2 to 3 | metal2 tracks 0.37 um above and 3.26 um below the pins | 14.61, 14.61 |
| PH3, PH7 | stage 4 to 1 | metal2 tracks 1.205 um above and 0.37 um below the pins | 12.55, 12.55 |

The lengths are those that `alytune tile` prints at commit a67cf81. PH4 and PH6 are 10 nm shorter than their partners because the stage's width was rounded up by 5 nm on one side.

### Sign-off of the ring

In a scratch copy of commit a67cf81 with vcro listed among the cells of signoff/vcro.toml, `signoff run signoff/vcro.toml --only drc,lvs,pex` passed drc (the kit's KLayout deck and Magic), lvs (84 devices and 13 ports match, the dummies dropped as shorted devices) and pex for the ring. Its rc netlist carries 183.7 fF of wiring and 4307 resistors, 3618 of them on VDD and VSS.

The wiring of the extracted ring per node, summed as for the stage above (one stage's inner nodes, and TUNE's coupling over the whole ring):

| Node | Extracted (fF) | Allowance (fF) | Estimate (fF) |
| --- | --- | --- | --- |
| PH0, PH4 | 4.03, 3.92 | 5.0 | 3.97 |
| PH1, PH5 | 4.09, 4.16 | 5.0 | 3.67 to 5.05 |
| PH2, PH6 | 4.03, 3.93 | 5.0 | 3.97 |
| PH3, PH7 | 3.84, 3.92 | 5.0 | 3.51 to 4.69 |
| AP, AN of stage 1 | 1.45, 1.46 | 2.7 | 1.40 |
| PUP, PUN of stage 1 | 2.60, 2.71 | | 2.54 |
| PDP, PDN of stage 1 | 1.38, 1.39 | | 1.37 |
| TUNE to EN (ENI), ENB and R | 0.28, 0.20, 0.30 | | |
| TUNE in all | 17.37 | | |

The estimate adds the stage's own wiring (2.52 fF per phase, table above) to the tiled length of each phase at the test-wire figures: 0.138 fF/um for the metal3 of the column hops, and from 0.079 fF/um (alone over substrate) to 0.173 fF/um (over a metal1 plane) for the metal2 of the row hops, which cross the stages' empty band with metal1 only near the pins. The column hops land within 0.06 fF of their estimate and the row hops inside their range, and every phase stays under the 5 fF allowance.

The ring is not yet signed off in CI. On the ring of 2193fa6, whose phase wires are those of a67cf81 (only TUNE's metal3 line moved since), `signoff sim signoff/vcro.toml fmax --corner ss --at vdd=1.62 --at temp=-40 --samples 0` took 317 s on the extracted ring against 4.2 s on the schematic, so the spec check of every row on the rc netlist cannot run within CI's 60 minutes on two cores. The same run read f(1.7 V) = 461.6 MHz with the bench's 5 fF wiring allowance still on every phase. Without the allowance (deleted from build/spice/vcro_bench.spice in a scratch copy), the run took 330 s and read 585.2 MHz, and f at TUNE = 1.62 - 0.15 V read 514.1 MHz. We also merged every piece of VDD and of VSS in that rc netlist into one node each, a scratch edit that drops 3618 of its 4307 resistors, and ran the same deck with ngspice alone. It took 22.6 s and read 609.5 MHz, so the resistance of the supply rails and their contacts costs about 24 MHz at this point, and the supply resistors, not the signal nets, make the extracted ring slow to simulate. The same rc deck with `.options klu` added, run with ngspice alone, took 70 s and gave the same two figures to seven digits. ngspice-45 on this machine is built with the KLU solver, and sign-off's `[spice] options` can set it. KLU with the rc netlist is still about 17 times the schematic's time, so signing the ring off in CI also needs a supply network that costs fewer resistors, which would also win back the 24 MHz. These runs are not kept, and CI repeats none of them.

## Drawing of the leaf cells

The three leaves are painted by Magic Tcl from `build/layout/params.tcl`. vcro_stage and vcro_dummy share `layout/rows.tcl`, so their rails, wells and rows sit at the same heights and a dummy abuts a stage. With the sizes of `designs/vcro.toml` at 301becf they measure:

| Leaf | Size (um) | Area in sign-off (um2) | Wiring (fF) |
| --- | --- | --- | --- |
| vcro_stage | 10.97 x 10.51 | 116.39 | 31.83 |
| vcro_enable | 2.20 x 11.70 | 25.94 | 8.32 |
| vcro_dummy | 2.21 x 10.51 | 23.44 | 1.74 |

The areas and wiring come from the sign-off run inside `HOME=$(mktemp -d) bash .ci/run` on a clean clone of 301becf, which passed drc, lvs and pex for all three. Sign-off's area includes the p+ implant that reaches 0.09 um below each cell.

### vcro_stage

Each row is one painted diffusion. In half P the nfet row reads, from the cell edge inwards, the enable fingers, PDP, the input gate, AP, the tune gate and OUTN, and the latch continues the row with the data gate, MID, the reset gate, VSS, the inverter gate and OUTP, after which half N repeats the half mirrored. The pfet row follows the same columns with VDD in place of MID and a break before the inverter. So AP is one contact per row, shared by the input device and the tune element, and each output is one contact per row, shared by the tune element and the latch. A contact beside two gates of different widths sits next to the wider one, and the diffusion steps back 0.075 um from the narrower gate's poly.

The floor nfet gets a diffusion of its own between the rows, over the enable fingers and outside the INP contact, with its gate along y. Its output runs on metal1 to the output strap and its AP on li under it to the AP strap. The tune pfet's gate runs down into the gap, where a li line ties both halves to the latch's VSS contact. TUNE has the lowest metal2 track, beside the VSS rail, and a VSS track lies between it and EN, so that EN and R never run beside TUNE. The tune nfet gates reach the TUNE track on poly under the EN and R tracks.

Each ring node leaves the cell through one metal2 pad between the rows, on a via of its own strap, at the coordinates of the pin table above.

### Wiring of the stage, before and after

Each figure is the sum of the C lines of every piece of the net in the extracted netlist (`build/signoff/vcro/netlists/vcro_stage.spice`), so a coupling between two nets counts in both sums. "Before" is the stage drawn at ca3d2e3, from `signoff run signoff/vcro.toml --only drc,lvs,pex` on that commit, and "after" the stage drawn at 301becf, from the CI run named above. The phase row adds the output of one stage to the input of the next, which is what a phase node carries inside the stages. The last column is the target that the redraw aimed at.

| Node | Before (fF) | After (fF) | Target (fF) |
| --- | --- | --- | --- |
| OUTN, OUTP | 2.87, 2.83 | 1.78, 1.76 | |
| INP, INN | 1.72, 1.72 | 0.74, 0.74 | |
| Phase (output and next input) | 4.59 | 2.52 | 2.0 |
| AP, AN | 2.57, 2.57 | 1.40, 1.40 | 1.2 |
| PUP, PUN | 5.51, 5.51 | 2.54, 2.54 | 1.5 |
| PDP, PDN | 2.96, 2.96 | 1.37, 1.37 | 1.5 |
| TUNE | 5.23 | 3.18 | |
| TUNE to EN | 1.872 | 0.035 | |
| TUNE to R | 1.729 | 0.033 | |
| EN, ENB, R | 7.04, 6.61, 3.93 | 4.84, 3.92, 2.55 | |
| All wiring | 52.51 | 31.83 | |

- The phase and AP are under half what they were, but above the target. The output strap and the floor nfet's output line cross a 1.82 um gap between the rows, whose height the floor nfet and its VDD tie set, and the 3.5 um input pfet sets the length of the AP contact in the pfet row.
- Of OUTN's 1.78 fF, 0.54 fF is to VSS and 0.34 fF to VDD, 0.31 fF to AP beside it and 0.27 fF to OUTP, where the two latch ties run side by side between the rows.
- PUP and PUN sit behind enable pfets that are fully on while the ring runs, so they hardly swing and their wiring costs little speed.

### TUNE checked against its drawn wire

TUNE in one stage is a metal2 track 10.975 um long and 0.30 um wide with the VSS track 0.16 um above it, two poly stubs 1.82 um long and 0.15 um wide from the tune gates down to the track, and at the bottom of each stub a poly contact, an li pad and a via stack to the track. We sum it from Magic's coefficients in the kit's `sky130A.tech` (area, perimeter) and the measured 0.233 fF/um of a metal2 wire beside a minimum-spaced neighbour:

| Part | Estimate (fF) |
| --- | --- |
| Track: 0.079 fF/um alone, 0.003 fF/um for the extra width and 0.147 fF/um to the shield at 0.16 um, over 10.975 um | 2.51 |
| Poly stubs: 2 x (0.27 um2 x 106.13 aF/um2 + 3.64 um x 55.27 aF/um) | 0.46 |
| Poly pads: 2 x (0.089 um2 x 106.13 aF/um2 + 1.2 um x 55.27 aF/um) | 0.15 |
| Metal1 and li pads of the via stacks | 0.20 |
| Total | 3.32 |

The extraction gives 3.18 fF, 4 % under the sum, which leaves out that the tracks above shield part of each stub's fringe. The coupling to EN comes only from the two stubs crossing under the EN track: 2 x (0.045 um2 x 24.5 aF/um2 + 0.3 um x 41.22 aF/um + 0.6 um x 11.17 aF/um) gives 0.04 fF, against 0.035 fF extracted.

### vcro_enable and vcro_dummy

vcro_enable holds the ENB inverter on the left and the ENI inverter on the right, with EN entering on metal2 at the left and ENI and ENB leaving at the right. Its wiring at 301becf is 3.87 fF on ENB, 1.69 fF on ENI and 0.73 fF on EN.

vcro_dummy repeats, in each row, two gates of the enable fingers' width and length, with every gate, source and drain on the row's rail. Its right edge faces a stage, and its rows start 0.75 um from that edge, as far as a stage's own fingers end from its edge, so that an end stage sees the same poly and diffusion beside it as an inner one. LVS matches its four devices, and the netlister writes them as shorted dummies.

### Sizes the leaves draw

The design reader refuses every size that the leaves cannot draw (the `DRAWN_` constants of `src/design.rs`), and `tests/layout.rs` draws all three leaves in Magic with no DRC error at the limits: every device at 0.42/0.15 um, every finger at 6 um, 16 enable fingers, every gate 2 um long, unequal widths and lengths in the two rows either way round, the sizes of tg_nfet_min and oversized_latch, and a resized candidate of the sizing study. The same designs also passed sign-off's drc (the kit's KLayout deck and Magic) and lvs at 301becf in scratch copies of the project, a run that CI does not repeat.
