Design review of the VCRO
=========================

The plan was reviewed once before design work started. Each finding below came with a failing
case, and the plan was changed before any cell was drawn. The last column names the test or run
that now covers the finding. Where that test or run does not exist yet, the row says so, and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The delay form C_L (R_V || R_eq) ln 2 let a stronger latch speed the ring up and gave a
       frequency for a ring that cannot switch. At R_eq/R_V = 1.5 it predicted 0.42 C_L R_V
       against the 1.08 C_L R_V the circuit needs.
     - The output first heads for VDD R_eq/(R_V + R_eq), so each edge takes
       C_L (R_V || R_eq) ln(2 R_eq/(R_eq - R_V)). The model reports no oscillation when
       R_eq <= R_V, and Reqn and Reqp are fitted with this form.
     - Unit tests in src/model.rs: delay_form_of_the_review and
       latch_at_or_above_tune_element_stops_the_ring. predict at TUNE = 0.8 V is not built
       yet. The stop condition was later refined for the pseudo-differential cell (row P1).
   * - R2
     - high
     - Eq. 6 placed both sources of the tune element on the cell output. At ff, 1.98 V, -40 C
       the body-affected nfet threshold is 0.76 V at 0.99 V, so the nfet term vanished below
       TUNE = 1.75 V and the tuning ratio came out near 1.0. The square law also gave 7 to 10 %
       linearity for any sizing.
     - Eq. 6 is written per edge, with the conducting device's source on the inverter output and
       body effect on the other branch. beta, V_t(V_SB) and a velocity-saturation exponent are
       fitted at each corner.
     - Unit tests conductance_per_edge_matches_hand_calculation and
       threshold_follows_body_effect in src/model.rs, and alytune compare at tt and both
       extreme points on the lumped ring. predict on the extracted ring is not built yet.
   * - R3
     - high
     - A ratio test on small figures fails a good model. A 1.2 % bow modelled within 0.5 % at
       every point reads 0.67 % against 1.2 %, a ratio of 0.54. The mismatch model also left out
       the latch, whose devices have 1.4 to 2.6 times the sigma(V_t) of the tune element.
     - Linearity is compared within 3 points of span and duty within 2.5 points of deviation from
       50 %. sigma(f)/mean is compared within 0.67 to 1.5 and counts every device of a cell.
     - The mismatch model counts the tune element, the clocked inverter and the latch
       (unit test frequency_spread_agrees_with_a_central_difference). The predict tests with a
       case just past each tolerance are not built yet.
   * - R4
     - high
     - Swapping the n and p mobilities in Eq. 6 moves G_f at TUNE = 1.7 V by only 0.8x with the
       first-cut sizes, so a check of f_max alone lets the swap through.
     - The tuning ratio is the figure that catches the swap, and a unit test shows the swapped
       model failing predict.
     - Not built yet: the mobility_swap fault, pending as faults:vcro:mobility_swap.
   * - R5
     - high
     - About 4 fF of extracted ring wiring on a 9 fF phase node turns the first cut's 160 ps stage
       delay into about 230 ps, or 540 MHz, under the 600 MHz row. Padding every ring wire to two
       pitches made it worse.
     - Sizing uses 4.5 fF per phase in the lumped bench, at both slow-corner temperatures, and
       aims for 660 MHz. Ring wires are routed as mirror images instead of being padded.
     - designs/vcro.toml carries the 4.5 fF allowance (phase_load_ff), which alytune size and
       alytune compare use. f_max after extraction is not built yet. The extracted wiring of one
       vcro_stage is 28.53 fF over all its nets (figure vcro_stage.wiring_fF of
       ``signoff run signoff/vcro.toml`` in .ci/run at commit 4cf5f8a), so the allowance is used up by the
       cell before any ring wire.
   * - R6
     - high
     - The CI budget did not close. Three faults on the 20-point tune bench alone took 50 CPU
       minutes, and rebuilds, layout faults and two predict runs were left out, for about
       114 CPU minutes.
     - f_max has a one-point bench of its own, oversized_latch has one entry, and predict stores
       its ngspice values so the mobility_swap fault only re-evaluates the model. The estimate is
       74 CPU minutes, and the tune bench goes to 0.15 V steps if a full run passes 45 minutes.
     - The CI time is printed by .ci/run. The first full ring run is not built yet.
   * - R7
     - medium
     - predict read build/extracted/vcro.spice, which no CI step wrote, so it failed on a fresh
       checkout and in the copy that signoff makes for a fault.
     - CI runs signoff extract, then predict, then signoff run. predict keeps its values in
       build/predict, which the fault copy carries.
     - Not built yet: predict and its CI step.
   * - R8
     - high
     - A stopped ring voided the tune run, because its edge measurements failed. The 4x latch and
       the minimum tune nfet both stop the ring at TUNE = 0.8 V, so their rows had no figure and
       the faults counted as crashes.
     - Frequency is counted from crossings in a fixed window, and duty is a time average above
       VDD/2, so a stopped ring reads 0 MHz and 0 or 100 %. The latch factor of oversized_latch is
       the largest that still starts at every point.
     - alytune compare counts PH0 crossings in a fixed window, and a stopped ring reads 0 Hz (unit
       test stopped_ring_reads_zero). The tune bench, a bench case with the ring held in reset and
       the two fault entries are not built yet.
   * - R9
     - high
     - A locked pending row vcro:* let any item stand as open, so a met f_max that later fell to
       580 MHz would still pass CI.
     - The project's pending list holds one row per failing item, and the locked list is narrowed
       at every review to the items still failing.
     - signoff/pending holds one row per failing row of the specification and no vcro:* row.
       signoff refuses a row under which nothing fails.
   * - R10
     - high
     - Switching the tune nfet gates with EN drew about 31 fC from the control line at every
       start. 256 rings starting together pull a 2 pF line to 0.51 V, and at ss, 1.62 V, -40 C with
       TUNE = 0.8 V the gates settle for longer than the skipped periods.
     - TUNE drives the tune nfet gates permanently. Enable and freeze are done by clocked input
       inverters, an EN nfet and an ENB pfet in series with each input device.
     - The vcro_stage netlist and layout (LVS of vcro_stage in signoff run). The startup and
       start_mismatch rows at TUNE = 0.8 V are not built yet. The array start-up case with the
       line RC belongs to the array.
   * - R11
     - medium
     - A class-AB buffer of 1.8 V devices on 1.62 V stops near 1.47 V, so it cannot deliver
       TUNE = 1.7 V, and a ring that meets f_max only at 1.7 V runs near 550 MHz at that limit.
     - The buffer's supply and that row are settled in the buffer's own review before its limits
       are locked. The ring carries the stretch row f_at_rail.
     - The f_at_rail row is in the specification, and its fmax bench is not built yet. The buffer
       is not designed yet (buffer:* in signoff/pending).
   * - R12
     - medium
     - The mismatch row is only checked at TUNE = 1.2 V and tt, so a ring that mismatch stops at
       TUNE = 0.8 V at ss and cold would pass.
     - The binding row start_mismatch runs startup on 40 fixed seeds at ss, 1.62 V, -40 C.
     - The start_mismatch row is in the specification, and its startup bench is not built yet.
   * - R13
     - none
     - The pending rows faults:vcro:NAME were read as rows that signoff never retires.
     - No change. These are the project's own keys, and each is removed when its fault entry is
       added.
     - signoff/pending. faults:vcro:cut_poly_spacing was removed with its fault entry.
   * - P1
     - high
     - Found while fitting the model, not in a review. With the latch at full gate drive, the
       first cut has R_eq < R_V for both edges at TUNE = 0.8 V and -40 C, so the single-ended
       stop condition of R1 says the ring stops. The cell runs there (453.8 ps falling and
       355.3 ps rising at tt, 1.62 V, -40 C, from the delay chain of
       ``alytune fit designs/vcro.toml`` at commit 17c64d3).
     - The two halves of a cell push against the latch together. The half that gets past its
       latch device leads, its crossing takes the drive away from the device holding the other
       half, and a cell only stops when neither half gets past. The model and its start margin
       follow this (doc/model.md).
     - Unit test stronger_half_flips_the_cell in src/model.rs, and alytune compare.
   * - P2
     - high
     - Found in the sizing study, not in a review. With the tune pfet's gate on VSS the
       rising edge always has the pfet at full drive, while the falling edge waits for the
       tune nfet. At TUNE = 0.8 V and -40 C the nfet is below threshold, the fall lags and
       the duty cycle passes 55 %. No sizing of the first cell's devices brought the duty
       cycle inside 45 to 55 % at all 20 points (candidates c1 to c4 in doc/sizing.md, from
       43.0 to 57.1 %).
     - The tune element takes a third device, an always-on nfet with its gate on VDD
       (tune_floor_n, 0.42/1.2 um), which gives the falling edge a path below the tune
       nfet's threshold. Eq. 6 gains a third term of the tune nfet's form with VDD in place
       of TUNE, and the model counts its junctions and half its channel on each side.
     - Unit test floor_nfet_by_hand in src/model.rs. The tune bench on the schematic reads
       45.05 to 52.64 % at 20 points (candidate zf1 in doc/sizing.md).

Cases from the second review
----------------------------

A second reading of the plan raised three cases without simulation. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - Finding and fix
     - Covered by
   * - S1
     - The phases drive the encoder, and PH0 also drives the ripple counter, but no bench or
       model carries that load, so the ring is signed off faster than it runs in a pixel.
     - Holds. 3 fF more on every phase slowed a lumped ring of the first cut at ss, 1.62 V,
       -40 C and TUNE = 1.7 V, in a scratch run whose deck was not kept. The ring's
       ports now state the external load, 3 fF on every phase and 6 fF on PH0, which every
       bench and the model must carry.
     - Not built yet: the benches and the model's load term. signoff/pending names the load on
       the f_max row.
   * - S2
     - start_mismatch runs only at ss, 1.62 V, but the falling edge has less margin at sf,
       1.98 V, where the latch pfet has its most gate drive.
     - Holds in the model. Its start margin at three sigma is 1.94 at sf, 1.98 V, -40 C. At
       ss, 1.62 V, -40 C the latch fit is unbounded and the margin is only known to exceed 3.57.
       It is lowest at fs, 1.62 V, 125 C (1.13). These come from ``alytune size designs/vcro.toml``
       at commit 17c64d3. The project adds the rows start_mismatch_sf and start_mismatch_fs, and
       the locked row stays as it is.
     - Not built yet: the startup bench. Both rows stand in signoff/pending.
   * - S3
     - R_V left out the clocked inverter, so the model overstated the tuning ratio and printed a
       start margin for a ring that is stopped.
     - Fixed. R_V holds the inverter's two on devices for each edge, in the delay and in the stop
       condition, and the model was compared with a schematic ring before layout.
     - Unit test ring_matches_hand_calculation, and the alytune compare table in doc/model.md.
