Design review of the VCRO
=========================

The plan was reviewed once before design work started. Each finding below came with a failing
case, and the plan was changed before any cell was drawn. The figures in the cases and fixes of
R1 to R13 are the figures of each case as it was raised, and this project keeps no run that
made them. The last column names the test or run that covers the finding at commit f878663.
Where a part of it is not built yet, the row says so, and the item stands in ``signoff/pending``.

Figures of the sign-off run in the last column come from ``signoff run signoff/vcro.toml``
inside ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of commit f878663 (the CI run at
f878663 below). The ``alytune size`` and ``alytune compare`` figures named with that run come
from its ``make model`` step. Tests are named by function and file, and every one of them
passed in the CI run at 8f8915f (``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of that
commit).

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
     - Unit tests latch_delay_form (the form at R_eq/R_V = 1.5 and its limit without a
       latch, named delay_form_of_the_review at f878663),
       latch_at_or_above_tune_element_stops_the_ring and four_times_the_latch_lowers_f
       (added at commit 9f331b5, after that run) in src/model.rs. The stop
       condition was later refined for the pseudo-differential cell (row P1). Not built yet:
       predict at TUNE = 0.8 V (model:vcro:prediction in signoff/pending).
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
       threshold_follows_body_effect in src/model.rs. ``alytune compare designs/vcro.toml`` in
       the CI run at f878663 puts the model against the lumped ring at tt, 1.8 V, 27 C, at
       ss, 1.62 V, 125 C and at ff, 1.98 V, -40 C, within 0.85 to 1.13 at TUNE = 0.8, 1.2 and
       1.7 V. Not built yet: predict on the extracted ring (model:vcro:prediction).
   * - R3
     - high
     - A ratio test on small figures fails a good model. A 1.2 % bow modelled within 0.5 % at
       every point reads 0.67 % against 1.2 %, a ratio of 0.54. The mismatch model also left out
       the latch, whose devices have 1.4 to 2.6 times the sigma(V_t) of the tune element.
     - Linearity is compared within 3 points of span and duty within 2.5 points of deviation from
       50 %. sigma(f)/mean is compared within 0.67 to 1.5 and counts every device of a cell.
     - The mismatch model counts the tune element with its floor nfet, the clocked inverter with
       its enable devices, and the latch (unit tests
       frequency_spread_agrees_with_a_central_difference and
       frequency_spread_of_the_devices_without_the_latch in src/model.rs). The frequency band of
       ``alytune compare`` is tested just past both ends (agreement_bounds_in_both_directions in
       src/compare.rs). Not built yet: the predict tests with a case just past each tolerance of
       linearity, duty and sigma(f)/mean.
   * - R4
     - high
     - Swapping the n and p mobilities in Eq. 6 moves G_f at TUNE = 1.7 V by only 0.8x with the
       first-cut sizes, so a check of f_max alone lets the swap through.
     - The tuning ratio is the figure that catches the swap, and a unit test shows the swapped
       model failing predict.
     - Nothing covers this yet. The mobility_swap fault and the unit test of the swapped model
       both need predict, which is not built (faults:vcro:mobility_swap in signoff/pending).
   * - R5
     - high
     - About 4 fF of extracted ring wiring on a 9 fF phase node turns the first cut's 160 ps stage
       delay into about 230 ps, or 540 MHz, under the 600 MHz row. Padding every ring wire to two
       pitches made it worse.
     - Sizing uses 4.5 fF per phase in the lumped bench, at both slow-corner temperatures, and
       aims for 660 MHz. Ring wires are routed as mirror images instead of being padded.
     - The single 4.5 fF figure has since been split. designs/vcro.toml states a wiring allowance
       for every phase and for every inverter output (``[allowance]`` phase_ff and inverter_ff)
       and, apart from it, the load outside the ring (``[load]``). ``alytune netlist`` writes
       both into the benches' vcro_bench.spice (unit test
       bench_load_reaches_every_phase_and_inverter_output in tests/netlist.rs), and the model
       adds them to its nodes (sizes_from_the_design_file in src/model.rs). The sizing study's
       candidate zf1, whose sizes the design file holds, ran with them at all 20 points
       (doc/sizing.md). In the CI run at f878663 f_max on the schematic reads 605.67 MHz at
       ss, 1.62 V, -40 C, under the 660 MHz aimed for.

       The extracted wiring of the redrawn vcro_stage is 52.51 fF over all its nets (figure
       vcro_stage.wiring_fF, CI run at f878663). The 28.53 fF given here before came from the CI
       run at commit 4cf5f8a, with the first cut's sizes and before vcro_stage was redrawn in
       commit 4e02c23. Summing the capacitors of each net in that run's
       build/signoff/vcro/netlists/vcro_stage.spice, with a coupling capacitor counted on both
       of its nets, OUTP and OUTN carry 2.83 and 2.87 fF and INP and INN 1.72 fF each. A phase
       therefore carries about 4.6 fF of the stages' own wiring before any ring wire, most of
       the allowance per phase.

       Not built yet: the ring's layout with its routing, and f_max on the extracted ring
       (vcro:spec:f_max in signoff/pending).
   * - R6
     - high
     - The CI budget did not close. Three faults on the 20-point tune bench alone took 50 CPU
       minutes, and rebuilds, layout faults and two predict runs were left out, for about
       114 CPU minutes.
     - f_max has a one-point bench of its own, oversized_latch has one entry, and predict stores
       its ngspice values so the mobility_swap fault only re-evaluates the model. The estimate is
       74 CPU minutes, and the tune bench goes to 0.15 V steps if a full run passes 45 minutes.
     - The fmax bench (benches/fmax.sp) and the single oversized_latch entry are in
       signoff/vcro.toml. .ci/run prints the time of ``make test``. doc/benches.md records
       2859 s for the whole CI run on two cores at commit a7eeec8, and the tune bench runs on
       0.15 V steps since commit 9b20916. The CI run at f878663 printed
       ``ci: make test took 636 s`` on a machine with eight cores, so it does not stand for the
       two-core budget. Not built yet: predict with
       its stored values, and the CI time of the first run on the extracted ring.
   * - R7
     - medium
     - predict read build/extracted/vcro.spice, which no CI step wrote, so it failed on a fresh
       checkout and in the copy that signoff makes for a fault.
     - CI runs signoff extract, then predict, then signoff run. predict keeps its values in
       build/predict, which the fault copy carries.
     - Nothing covers this yet, because predict and its CI step are not built. .ci/run runs
       ``make test``, which has no extract or predict step (model:vcro:prediction in
       signoff/pending).
   * - R8
     - high
     - A stopped ring voided the tune run, because its edge measurements failed. The 4x latch and
       the minimum tune nfet both stop the ring at TUNE = 0.8 V, so their rows had no figure and
       the faults counted as crashes.
     - Frequency is counted from crossings in a fixed window, and duty is a time average above
       VDD/2, so a stopped ring reads 0 MHz and 0 or 100 %. The latch factor of oversized_latch is
       the largest that still starts at every point.
     - A ring held in reset reads 0 MHz and duty cycles of 0 and 100 % (tests
       tune_with_the_ring_held_in_reset and fmax_and_mc_of_a_ring_held_in_reset_read_zero in
       tests/benches.rs, startup_with_the_ring_held_in_reset in tests/startup.rs), and so does
       ``alytune compare`` (stopped_ring_reads_zero in src/compare.rs). The oversized_latch
       factor, 3.25, is the largest of the latch sweep's factors at which the ring starts at
       all 20 points (doc/latch_sweep.md). In the report.json of the CI run at f878663, tg_nfet_min is caught
       by spec:f_max at 477.39 MHz (ss, 1.62 V, -40 C) and oversized_latch by spec:duty_low at
       37.21 % (sf, 1.98 V, -40 C), each with 20 values and 4 outside the limit. Both faults
       run on the schematic, since the ring has no layout yet.
   * - R9
     - high
     - A locked pending row vcro:* let any item stand as open, so a met f_max that later fell to
       580 MHz would still pass CI.
     - The project's pending list holds one row per failing item, and the locked list is narrowed
       at every review to the items still failing.
     - signoff/pending at f878663 holds one row for each of the 12 spec items that fail for want
       of the ring's layout, and no vcro:* row. In the CI run at f878663 every failing item was
       on that list, and the run ended in SIGNOFF OPEN. signoff's help states that a row under
       which nothing fails must be removed.
   * - R10
     - high
     - Switching the tune nfet gates with EN drew about 31 fC from the control line at every
       start. 256 rings starting together pull a 2 pF line to 0.51 V, and at ss, 1.62 V, -40 C with
       TUNE = 0.8 V the gates settle for longer than the skipped periods.
     - TUNE drives the tune nfet gates permanently. Enable and freeze are done by clocked input
       inverters, an EN nfet and an ENB pfet in series with each input device.
     - Unit test tune_elements_join_inverters_to_outputs in tests/netlist.rs holds every tune
       nfet's gate on TUNE, and LVS of vcro_stage passes in the CI run at f878663 (20 devices
       and 10 ports). The startup bench runs at TUNE = 0.8 and 1.7 V, and in that run the
       startup row is met on the schematic at 20 points and start_mismatch in 40 samples. Not
       built yet: both rows on the extracted ring. The array start-up case with the line RC
       belongs to the array (array:* in signoff/pending).
   * - R11
     - medium
     - A class-AB buffer of 1.8 V devices on 1.62 V stops near 1.47 V, so it cannot deliver
       TUNE = 1.7 V, and a ring that meets f_max only at 1.7 V runs near 550 MHz at that limit.
     - The buffer's supply and that row are settled in the buffer's own review before its limits
       are locked. The ring carries the stretch row f_at_rail.
     - The fmax bench measures f_at_rail. In the CI run at f878663 the schematic reads
       528.55 MHz at ss, 1.62 V, -40 C and is under 600 MHz at 2 of 20 points, so the row stands
       as stretch:vcro:f_at_rail. Not built yet: the buffer and its review (buffer:* in
       signoff/pending).
   * - R12
     - medium
     - The mismatch row is only checked at TUNE = 1.2 V and tt, so a ring that mismatch stops at
       TUNE = 0.8 V at ss and cold would pass.
     - The binding row start_mismatch runs startup on 40 fixed seeds at ss, 1.62 V, -40 C.
     - The startup bench runs start_mismatch at ss, 1.62 V, -40 C, and in the CI run at f878663
       every one of the 40 samples starts on the schematic. Not built yet: the row on the
       extracted ring (vcro:spec:start_mismatch in signoff/pending).
   * - R13
     - none
     - The pending rows faults:vcro:NAME were read as rows that signoff never retires.
     - No change. These are the project's own keys, and each is removed when its fault entry is
       added.
     - signoff/pending. The rows of tg_nfet_min and oversized_latch were renamed to signoff's
       keys in commits 3baa353 and 019cd79, once their fault entries were in signoff/vcro.toml
       (89873d1 and 019cd79), and both left the list at 4e02c23.
       cut_poly_spacing's entry came with the first commit, 42c5bae, and no commit holds a row
       for it. The rows of mobility_swap, open_ring_net, no_guard_ring and no_dummy stand until
       those faults are written.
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
     - Unit test stronger_half_flips_the_cell in src/model.rs, and ``alytune compare`` in the CI
       run at f878663 (row R2).
   * - P2
     - high
     - Found in the sizing study, not in a review. With the tune pfet's gate on VSS the
       rising edge always has the pfet at full drive, while the falling edge waits for the
       tune nfet. At TUNE = 0.8 V and -40 C the nfet is below threshold, the fall lags and
       the duty cycle passes 55 %. No sizing of the first cell's devices brought the duty
       cycle inside 45 to 55 % at all 20 points (candidates c1 to c4 in doc/sizing.md, from
       43.0 to 57.1 %, run with ``scripts/candidate.sh`` with commit be462ce checked out).
     - The tune element takes a third device, an always-on nfet with its gate on VDD
       (tune_floor_n, 0.42/1.2 um), which gives the falling edge a path below the tune
       nfet's threshold. Eq. 6 gains a third term of the tune nfet's form with VDD in place
       of TUNE, and the model counts its junctions and half its channel on each side.
     - Unit test floor_nfet_by_hand in src/model.rs. In the CI run at f878663 the tune bench
       on the schematic, at seven TUNE points, reads duty cycles from 45.08 % (sf, 1.62 V,
       -40 C) to 52.64 % (fs, 1.62 V, 125 C) at 20 points. The sizing study's run of candidate
       zf1 at ten TUNE points read 45.05 to 52.64 % (doc/sizing.md).

Cases from the second review
----------------------------

A second reading of the plan raised three cases without simulation. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 33 26

   * - ID
     - Severity
     - Case
     - Finding and fix
     - Covered by
   * - S1
     - high
     - The phases drive the encoder, and PH0 also drives the ripple counter, but no bench or
       model carries that load, so the ring is signed off faster than it runs in a pixel.
     - Holds. 3 fF more on every phase slowed a lumped ring of the first cut at ss, 1.62 V,
       -40 C and TUNE = 1.7 V, in a scratch run whose deck was not kept. The ring's
       ports now state the external load, 3 fF on every phase and 6 fF on PH0, which every
       bench and the model must carry.
     - designs/vcro.toml states the load (``[load]``), and the design reader refuses a
       missing, negative or infinite value (unit test load_and_allowance_limits in
       src/design.rs). ``alytune netlist`` writes it
       into vcro_bench.spice, which every bench includes
       (bench_load_reaches_every_phase_and_inverter_output in tests/netlist.rs), and the model
       adds it to the phase node (sizes_from_the_design_file in src/model.rs). Every figure of
       the CI run at f878663 carries it.
   * - S2
     - medium
     - start_mismatch runs only at ss, 1.62 V, but the falling edge has less margin at sf,
       1.98 V, where the latch pfet has its most gate drive.
     - Holds in the model. Its start margin at three sigma is 1.94 at sf, 1.98 V, -40 C. At
       ss, 1.62 V, -40 C the latch fit is unbounded and the margin is only known to exceed 3.57.
       It is lowest at fs, 1.62 V, 125 C (1.13). These come from ``alytune size designs/vcro.toml``
       at commit 17c64d3. The project adds the rows start_mismatch_sf and start_mismatch_fs, and
       the locked row stays as it is.
     - signoff/vcro.toml holds start_mismatch_sf (sf, 1.98 V, -40 C) and start_mismatch_fs (fs,
       1.62 V, 125 C), both run by the startup bench. In the CI run at f878663 every one of the
       40 samples of each starts on the schematic. Not built yet: both rows on the extracted
       ring (signoff/pending). For the sized ring, ``alytune size`` in the same run puts the
       lowest margin at three sigma at ss, 1.62 V, 125 C (1.51), a point that no mismatch start
       row runs.
   * - S3
     - high
     - R_V left out the clocked inverter, so the model overstated the tuning ratio and printed a
       start margin for a ring that is stopped.
     - Fixed. R_V holds the inverter's two on devices for each edge, in the delay and in the stop
       condition, and the model was compared with a schematic ring before layout.
     - Unit test ring_matches_hand_calculation in src/model.rs, and ``alytune compare`` in the
       CI run at f878663 (row R2), which gives the same figures as the table in doc/model.md.

Cases from the review of the layout step
----------------------------------------

Before the tiler, the layout plan was read against the sized design, with a Magic extraction
of the vcro_stage drawn at that time and lumped-ring runs of the fmax and tune decks. The
figures in the failing cases are the ones given with each case, and no run of them is kept
here, except where the row names one. Rows whose cover comes with the tiler or with the
sizing on the extracted ring say so, and their items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - The stage's pin strips put 2.85 fF on the driving output and 1.72 fF on the next input,
       4.57 fF of the 5 fF allowance per phase, and PUP and PDP carried 5.5 and 3.0 fF that
       the allowance leaves out. Built from extracted stages with the ring wires of a single
       row, the sized ring read 536.1 MHz at ss, 1.62 V, -40 C, where the allowance gave
       607.1 MHz. The pex of the stage at ca3d2e3 gives the same wiring (OUTN 2.87, INP 1.72,
       PUP 5.51 and PDP 2.96 fF).
     - The stage is painted in two rows in which each input device shares its AP contact with
       the tune element and the tune element shares its output contact with the latch. Each
       phase leaves the stage through one via. The floorplan is chosen by the wire of every
       phase (doc/layout.md).
     - The wiring table of doc/layout.md, from the pex of the redrawn stage (301becf). The
       ring's extracted wiring and the sizing on the extracted ring are not built yet
       (vcro:spec rows in signoff/pending).
   * - L2
     - high
     - INP and OUTN sat at the left of the cell and OUTP and INN at the right, so each hop of
       the ring swapped the pair, and the two wires of a pair differed by 14.5 um on three of
       four hops. With those lengths duty_low fell from 45.09 to 44.91 % at sf, 1.62 V, -40 C.
     - Each half's input and output pins now sit together (INP and OUTN in half P, INN and
       OUTP in half N), and the floorplan mirrors the stages so that PH[k] and PH[k+4] have
       the same length.
     - The per-phase estimate of doc/layout.md. The tiler's report of each phase's length and
       the duty rows on the extracted ring come with the tiler.
   * - L3
     - high
     - Both ring faults built with ``make netlist``, so on a laid-out ring signoff's copy would
       judge the unpatched layout, and the oversized_latch patch stopped Magic ("nand_data_n
       and tune_floor_n share one diffusion and must be equally wide").
     - tg_nfet_min and oversized_latch build with ``make netlist layout``. vcro_stage draws
       every size that the design reader accepts, the floor nfet on a diffusion of its own,
       and the reader refuses any other size with the key named.
     - fault_sizes_draw_clean and the limit cases in tests/layout.rs, the drawn_* tests in
       src/design.rs and the fingered_input_p case in tests/cli.rs. Both faults caught on the
       extracted ring come with the tiler.
   * - L4
     - medium
     - Each stage's TUNE track coupled 1.87 fF to EN and 1.73 fF to R on the next metal2
       tracks, so an EN or R edge would kick an undriven TUNE by about 0.3 V, and 256 rings
       starting together would put 3.5 pC on the line.
     - TUNE runs on the lowest metal2 track, a VSS track lies between it and EN, and the tune
       gates reach it on poly under the EN and R tracks.
     - The wiring table of doc/layout.md (TUNE to EN and to R, 301becf). The array's start-up
       case comes with the array.
   * - L5
     - medium
     - CI measured 2859 s on two cores with 0.1 V tune steps (a7eeec8), its one lever (0.15 V
       steps) was already used, and the extracted ring adds about 12 % per simulation with
       the ring's DRC, LVS, PEX and the layout faults' rebuilds on top.
     - .ci/run is measured under ``taskset -c 0,1`` in each closing note. Past 50 minutes,
       work that gates nothing (the project's own 0.8 V jitter row) moves to
       ``make characterise``, and pex stays rc.
     - The two-core CI time of each closing note. The time with the extracted ring comes with
       the tiler.
