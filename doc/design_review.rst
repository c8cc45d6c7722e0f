Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given
only the specification, the plan and the locked limits. They worked concrete cases by hand and with
small numpy models, and ran no circuit simulation. The plan was then fixed. This table keeps the
result. The column "covered by" names the bench, row or test that exercises each fix. Where that
part is not built yet, the row says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A delay cell with a third of the ring stage's load gives 106 to 120 ps a cell, so the six
       extra nodes of the post path put 632 to 739 ps between the taps.
     - high
     - The cell's time constant is 83 ps, set by a node capacitance of about a quarter of the ring
       stage's, trimmed in the schematic and then fixed.
     - Row ``tap_delay`` of the tap bench at every corner, with the ring stage's small-signal gain
       printed beside it, and rows ``spacing_ui_low`` and ``spacing_ui_high`` of the spacing bench.
       The planted fault ``tests/faults/third_load_delay.patch`` must fail ``spacing_ui_low``; in
       the sign-off run of 484fac6 it read 0.836 to 0.870 of the ring's UI (at least 0.95; schematic).
   * - R2
     - Steered 2 mA taps put 2.5 mA through a cell's load at y0, which left the taps and D6 in
       triode at ss.
     - high
     - Each tap has one cell's tail current, steered between its signal pair and a dummy pair
       that feeds both outputs equally.
     - Bench ``ffe_op`` at every corner, both taps at codes 0 and 31, x0 at ±0.175 V. Row
       ``ffe_headroom`` holds the smallest V_DS − V_DSAT of the tap, D4 and D6 pairs at 50 mV.
   * - R3
     - Band-only acquisition left the ring up to 1.5% off, which the one-LSB bang-bang loop
       cannot pull in.
     - high
     - Correction windows of 2048 reference cycles follow the band search (the plan's fine
       binary search was dropped after P2), and the integrator is gear-shifted in lock.
     - Logic-bench acquire cases with 500 MHz midway between two band centres and 0.2%, 0.5% and
       0.9% either side of a centre, the data ±300 ppm off, and row ``reset_to_mission`` from the
       blocks bench at every corner (model).
   * - R4
     - Six post-path poles and a 6% low cell gain cut the peaking to about 8 dB at ss.
     - high
     - The post tap at full code reaches at least 1.2 times the main tap at code 24 at y0, and
       the cell gain holds within ±3%. A replica loop in the FFE bias now sets the loads so that
       a replica cell has a gain of 1.02.
     - Row ``post_reach`` and the six-cell DC gain of the tap bench at every corner, rows
       ``cell_gain`` and ``ffe_peaking`` (ss and sc). See L2 for the repair at ss.
   * - R5
     - PRBS7 at the pad reaches 0.73 to 0.82 Vppd, which a 0 to +3 dB buffer pushes past the
       line's 0.6 Vppd linear range.
     - medium
     - The buffer attenuates by about 3 dB.
     - The blocks bench prints the delay cell's −1 dB compression from a DC transfer over
       ±0.6 V at every corner (row ``cell_compression``), and the model takes each tap path's
       DC transfer over ±0.6 V at x0 from the same bench.
   * - R6
     - The peak-distortion eye read 23 to 32% below the 127-bit pattern eye, outside the 20%
       agreement limit.
     - high
     - Agreement is taken on the model's pattern eye over the lane's own bits and phase.
     - Row ``model_agreement`` at every corner: the model's margin on the lane's own bits and
       sampling instants (``benches/slice.py``), and tests of ``model.eye`` with a pulse whose
       pattern eye and peak-distortion eye differ.
   * - R7
     - From reset the logic in the lane starts in acquire with unknown bridges.
     - high
     - The logic is preloaded to its trained state before the first time step.
     - The lane bench preloads every flip-flop from the training's snapshot and fails if the codes
       at time zero, or the logic's first outputs, differ from the trained codes. The plain-reset
       case is ``make lane_reset``, run outside CI: in a development run of b134963 at tt
       (schematic) the lane from a plain reset showed 2 errors in the 16 warm-up bits and 3 in the
       first 24, with the logic's codes at their reset values (band 0, fine 128, post 8) at the end.
   * - R8
     - A resistor-loaded ring runs at 0.80 of its tt frequency at ss, beyond the band span.
     - high
     - The bands and fine range reach 500 MHz with 3% to spare at both ends at every corner.
     - The blocks bench prints the frequency at band 0, fine 0 and at band 15, fine 255 with
       both margins at every corner (rows ``band_margin_low`` and ``band_margin_high``).
   * - R9
     - 50 pF on vddc resonated with the 2 nH bond-wire loop near 500 MHz.
     - medium
     - 220 pF on vddc behind 2 Ω, and the ring behind its own RC filter.
     - The blocks bench's AC run of the supply network (row ``supply_impedance``) and the
       lane's ring supply ripple (row ``ring_ripple``).
   * - R10
     - At ss, 1.71 V and −40 °C the buffer's tail had no headroom, and no corner reached it.
     - medium
     - Corner sc is locked, and the eye-height and peaking rows hold at ss and sc.
     - Every row runs at sc.
   * - R11
     - Freezing both loop registers in hold leaves 78 to 390 ppm of frequency error.
     - medium
     - Hold freezes the integrator and the post tap and drops the proportional step.
     - The logic bench's hold case (model): hold entered from mission with the data 300 ppm off,
       the drift bounded during hold, no slip after release. The characterisation at every corner
       stands under ``hold`` in ``signoff/pending``.
   * - R12
     - A whole run costs 80 to 100 CPU minutes.
     - medium
     - Block measurements stay under 2 CPU minutes a corner, and faults aim at short benches.
     - The README's run-time table gives each bench's CPU seconds from the sign-off run of
       484fac6, alone on the machine (finding V4 below). The blocks part is still over the 2
       minutes asked here and the later plan's 5 (``blocks-cost`` in ``signoff/pending``). The
       circuit faults run the short spacing and band_ends benches (83 to 150 CPU seconds a
       corner).
   * - R13
     - res_high_po's corner spread and temperature coefficient give 83 to 117 Ω.
     - low
     - The budget is ±20% with no trim.
     - The blocks bench prints the termination at every corner (row ``termination``).

Second review
-------------

A second reading of the plan found five more cases. None was simulated by the reviewers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The fine search keeps a bit on a one-count miscount, and later trials cannot undo it, so
       acquisition can end 3000 ppm off and lock takes far longer than 300 µs.
     - high
     - After the search, count over 2048 reference cycles and step the fine code by the measured
       error until the count is within one, in up to three windows.
     - The acquire step corrects by secant steps until the count equals the target, in at most
       five windows. The logic bench's miscount case disturbs one window's count and must still
       lock (model).
   * - S2
     - Bands that overlap by 1% of the fine span (400 ppm) leave no room for the data's 300 ppm,
       and a 2 µs count can pick a band that misses 500 MHz.
     - high
     - Adjacent bands overlap by at least 1% in frequency, and the search picks the band that
       leaves 500 MHz farthest from the ends of the fine range.
     - The ring bias steps the band current geometrically, and the fine range is 12% wider than
       in the first lane. The blocks bench gives every adjacent pair's overlap from the model's
       ring table, and row ``band_overlap`` holds the smallest at 1% at every corner (L10).
   * - S3
     - No launch edge, capture edge or input delay is agreed between the demux and the logic.
     - high
     - The demux launches on the falling edge of clk250, and the logic captures on the rising
       edge.
     - The demux launches on the falling edge now. In the blocks bench's demux run its outputs
       settle 1.62 to 1.78 ns before the rise of clk250 and hold 2.17 to 2.30 ns after it at the
       four corners (schematic). The flow's input delays come with the logic.
   * - S4
     - Warming from −40 to 105 °C in mission can run the fine code to its end, with no exit.
     - high
     - Limit drift at a fixed band to the fine range left after acquisition, and flag lost lock
       in mission.
     - Lost lock in mission from the fine code's end and the votes, then reacquisition, is built;
       the logic bench's lost-lock case ramps the ring until the fine code reaches its end (model).
       Drift at a fixed band over temperature is not measured and stands under ``ring-drift`` in
       ``signoff/pending``.
   * - S5
     - Leaving a hold entered before adaptation finished goes straight to mission.
     - medium
     - Store the state in which hold was entered and resume it through the lock check.
     - The sequencer stores the state in which hold was entered and resumes it. The logic bench's
       hold case enters hold in acquire, lock, adapt and mission (model).

Review of the first lane
------------------------

The first lane was read as a design review reads it: its netlists, benches, sign-off figures and the
waveforms of a whole sign-off run at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The ring search ran on ideal supplies, 4600 ppm away from the same codes in the lane, and
       PRBS7 on the shared supplies pulled it another 660 ppm at sc, so codes from a model fed by
       ideal-supply runs would slip 0.9 UI over the lane's bits.
     - high
     - The model's ring takes the supply network's offset from one run of the clocking half of the
       lane with PRBS7 at the samplers, and no step of the lane bench moves a code.
     - Row ``ring_error`` (the lane's ring at the logic's codes, within ±300 ppm) at every corner.
       In the sign-off run of 61d9e42 the lane's ring at the logic's codes ran 41 ppm (tt), 326 ppm
       (ss), 584 ppm (sc) and 161 ppm (ff) above the model's frequency at the same codes. The blocks
       bench now also runs the ring on ideal supplies and in the half lane at the codes where the
       model puts the trained ring, and the sign-off run of 43b12e3 gave −0.02, +0.6, −54 and
       −20 ppm (schematic; design note Ring against the model at ss and sc); those of d52dfb5 and 5a3854b, with
       the ring runs' settled-period fit, −5.7, −4.4, −65 and −33 ppm, and that of 8c81932, with the
       snapshot and lane decks at a node tolerance of 0.1 mV, −5.6, −4.0, −67 and −32 ppm (schematic).
   * - L2
     - The schematic tap bench gives 15.7 dB of peaking at ss (post reach 1.10), and extraction
       will cut it further.
     - high
     - More post reach at ss, and at least 17 dB on the schematic at ss and sc.
     - Rows ``ffe_peaking`` and ``post_reach`` at ss and sc. Met on the schematic: 19.8 dB at ss and 20.5 dB at sc, reach 1.42 to 1.50 at every corner (tap bench, sign-off run). The tap delay at ss rose to 580 ps with the repair and stands in ``signoff/pending`` (design note Tap delay at ss).
   * - L3
     - An extracted line with 10 to 20 fF a node would put the tap spacing at ss past 575 ps.
     - medium
     - The layout retrims the cell's gate capacitor against the extraction.
     - Not covered yet. It comes with the drawn FFE core (``ffe-core-layout`` in
       ``signoff/pending``).
   * - L4
     - The lane cost about 7 CPU seconds a bit, most of it in up to five whole-lane snapshots.
     - medium
     - One snapshot at the logic's codes, and the lane's own part under 3 CPU seconds a bit.
     - The lane bench prints its own CPU seconds and CPU seconds a bit, and the README's run-time
       table. The lane's own part took 2.64, 2.59, 2.74 and 2.93 CPU seconds a bit at tt, ss, sc and ff in the sign-off run of 8c81932 (schematic), against 5.2 to 12.3 in that of 43b12e3: each deck's pads come from the channel's own run, the lane deck starts during the first bit's flight, the driver is placed on the model's eye centre in place of two clocked pulse runs, and the snapshot and lane decks take a node tolerance of 0.1 mV (design notes, Lane cost). Before the node tolerance, ff stood over 3 in four of five sign-off runs (3.003 to 3.23, and 2.986 in that of fd3c895). The later sign-off run of ca107d1, on the same decks, gave 2.94, 2.75, 2.84 and 3.10, with every unchanged bench 6.5% slower than in the run of 8c81932: ff lay within the machine's own spread of the plan's 3. On the load-law circuits the lane's own part is under 3 CPU seconds a bit alone on the machine (finding V4 below), and ``lane-cost`` has left ``signoff/pending``.
   * - L5
     - Data on the shared supplies pulled the ring 660 ppm at sc, cause unknown.
     - medium
     - Find the path with one development run each and remove it where it is a coupling path.
     - Development runs of the clocking half of the lane at sc with the supplies split one at a time found no coupling path of consequence (−40 ppm with data against rest). The first lane's 660 ppm was the ring's start-up (design note Data's pull on the ring).
   * - L6
     - The offset bench biased the sampler at 1.1 V, not at y0's common mode.
     - medium
     - The offset bench biases the sampler at y0's common mode at the corner.
     - Row ``slicer_offset``. 15.6 mV worst of 30 at tt at 1.355 V. ffe_bias's gain loop does not hold under mismatch, so the deck holds vbn and vbp at their nominal values, and the loop stands under ``ffe-bias-mismatch`` in ``signoff/pending``.
   * - L7
     - Four netlists are written by generators, the demux as 41 flat copies.
     - low
     - Hand-written netlists, the demux a parent of one flip-flop leaf.
     - Not covered yet. It comes with the hand-written netlists (listed in ``signoff/pending``).
   * - L8
     - model/ held the benches' support code.
     - low
     - Bench support moved to ``benches/support/``, and ``model/`` holds the link model alone.
     - The tree. The blocks and channel benches at tt gave the same figures before and after the
       move.
   * - L9
     - A committed plot did not come from the run beside it.
     - low
     - Every committed plot is redrawn from the run that the README names.
     - The README names each plot's run.
   * - L10
     - Adjacent bands overlapped by 1.00% at sc with nothing to spare, measured around one band.
     - medium
     - The model's ring table gives every adjacent pair's overlap at each corner.
     - Row ``band_overlap`` (at least 1%) at every corner. 1.28% at tt, 1.14% at ss, 1.09% at sc and 1.52% at ff in the sign-off runs of d52dfb5, 5a3854b and 8c81932 (model of the corner's ring runs), after the fine range was widened by 12%. The 1.3% target is met at ff only (``budget-overlap`` in ``signoff/pending``).
   * - L11
     - The main tap's steered current fell at ss, and y0's common mode moved 150 mV with the code.
     - medium
     - The dummy pair at the signal pairs' current density.
     - Row ``y0_cm_spread`` (at most 30 mV) at every corner, and each tap's weight against code
       printed by the blocks bench. Met: at most 21 mV (ss) in the sign-off run, and both taps' weights monotonic at every corner.
   * - L12
     - The tap and channel benches worked in the system's temporary folder.
     - low
     - Every bench works in its ``$SIGNOFF_DIR``.
     - The sign-off run's folder holds every bench's decks and logs.
   * - L13
     - A linear model read the eye at ss 25% above the lane.
     - high
     - The model carries each tap's measured large-signal transfer, with the samplers as loads.
     - Row ``model_agreement`` at every corner, and the model's pattern eye over the lane's own bits
       printed beside the lane's eye. The step runs now clock the samplers, which moved the model's margin at tt from 31% above the lane to within 13%. In the sign-off run of 8c81932 the model's margin differed from the lane's by 13.4% (tt), 1.9% (ss), 6.7% (sc) and 9.0% (ff), schematic against model, and the model's pattern eye read 145.7, 146.6, 168.8 and 146.1 mV beside the lane's eye of 169.3, 159.5, 179.2 and 165.9 mV. The plan's budget of 10% is not met at tt (``budget-agreement`` in ``signoff/pending``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A band search at mid fine code can keep a band whose fine range cannot reach 500 MHz.
     - high
     - The band above the search's result is counted too, and the nearer count is kept.
     - Logic-bench cases with 500 MHz at 0.2%, 0.5% and 0.9% on each side of a band centre, and
       the chosen band with its fine code's distance to the nearer end printed by the blocks bench
       at every corner. The logic bench's acquire cases pass (model), and the fine code ended at least 54 codes from an end in them.
   * - P2
     - A fine binary search leaves up to 172 codes of error, and the total reset-to-mission time
       reaches about 285 µs.
     - medium
     - Correction windows from mid code until the count equals the target, an integrator of about
       2^-8 LSB a word, and time-outs sized on the model.
     - Logic-bench hand-over cases at ±1277 ppm, and row ``reset_to_mission`` at every corner.
       Reset to mission took 81 to 126 µs at the four corners (model, sign-off run), and the ±1277 ppm hand-overs lock 26.7 µs after hand-over.
   * - P3
     - An open loop in hold passes the lock and adaptation checks.
     - medium
     - Hold stops the lock window, the adaptation count and the mission watch, and each restarts
       after the loop's latency and a settling count.
     - Logic-bench hold cases in lock and in adapt, held longer than one window. The hold cases pass (model).
   * - P4
     - A ring fit on whole-lane runs breaks the CPU budget.
     - medium
     - The slope comes from ring runs on ideal supplies, the supply offset from one run of the
       clocking half of the lane.
     - Every bench prints its CPU seconds, and the README's run-time table. The half-lane run took 60 to 86 CPU seconds in the sign-off run of 5a3854b; the blocks bench makes two, at the search's codes and at the codes where the model puts the trained ring, with one more ring run on ideal supplies. The sign-off run of 8c81932 took 161.0 CPU minutes, benches and planted faults together (114 and 47), against 200, and those of 5a3854b and 55c62fd 170.3 and 166.1, on decks that took 18% and 10% more CPU time than in the sign-off run of d52dfb5 (174 CPU minutes). The blocks bench took 462 to 542 CPU seconds a corner in the run of 8c81932, above the plan's 5 minutes (``blocks-cost`` in ``signoff/pending``). On the load-law circuits the whole run is under 200 CPU minutes alone on the machine (finding V4 below).

Review of the trained lane
--------------------------

The trained lane was read as a design review reads it: a whole sign-off run on a clean clone, the
tap, blocks and lane figures at the four corners, the lane's raw waveforms at ss and sc, and the
netlists of the ring, its bias, the delay cell and the FFE bias. A reviewer who had no part in the
fixes then read the revised plan against those findings (Q1 to Q4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The tap spacing followed the ring stage's gain, not the ring's period: 580 ps at ss, and 0.83
       to 1.18 of the ring's own UI over the corners and band ends.
     - high
     - One gain-law load law for the ring stages and the cells, pairs at one current density, bands
       that switch gate capacitance in the ring and the same fraction on every post-path node, the
       fine code on the tail current.
     - Row ``tap_delay`` at every corner and rows ``spacing_ui_low``, ``spacing_ui_mid`` and
       ``spacing_ui_high`` (tap bench). In the sign-off run of 0eaf2d1 (schematic) tap_delay reads 488.5, 493.5, 492.9 and 481.1 ps at tt, ss, sc and ff, and the spacing 0.961 to 0.996 of the ring's own UI at the band ends and the 500 MHz codes.
   * - T2
     - ffe_bias's replica gain settled anywhere from 0.48 to 1.59 over 30 mismatch samples at tt.
     - high
     - A replica two cells wide with a step of one load segment at two segments' current, a
       folded-cascode amplifier on a bridge with no path to ground.
     - Row ``cell_gain_mismatch`` (bench ``ffe_mismatch``, 30 samples at tt), which prints the ring
       stage's gain and the cell output's common mode of each sample. Not met: 0.954 to 1.086 over the 30 samples in the sign-off run of 0eaf2d1 (schematic), in ``signoff/pending`` with three recorded attempts (``doc/attempts/``).
   * - T3
     - The ring's current rose about 680 ppm a mV of vddr through channel-length modulation in
       ring_bias's copies.
     - high
     - Cascoded reference and copies, the tail copy's drain held at the ring's tail node, and a
       gate generator for the ring's loads on vddr.
     - Row ``ring_vddr`` (two ring runs 10 mV apart at the model's lane codes, blocks bench). 0.8 to 12.2 ppm/mV in the sign-off run of 0eaf2d1 (schematic).
   * - T4
     - x0's common mode followed the resistor corner, leaving 48.9 mV of headroom at ss with res
       and cap low.
     - medium
     - The buffer's tail is a reference voltage across res_high_po units of the loads' size.
     - Row ``ffe_headroom`` at the locked corners and the crossing runs of the design note Crossed
       corners. 385.5 mV at ss in the sign-off run of 0eaf2d1, and 385.6 to 651.2 mV at the crossings (development runs, schematic).
   * - T5
     - tap_delay, met in an earlier sign-off run, stood in the pending list.
     - medium
     - T1, after which the row gates again.
     - Row ``tap_delay`` is out of ``signoff/pending`` and the planted fault
       ``third_load_delay`` is judged again. Met in the sign-off run of 0eaf2d1 (schematic), whose run of the planted fault read 415.3 ps at ff, outside the window, and 433.0 to 453.2 ps at tt, ss and sc.
   * - T6
     - The post-tap LMS settled 2 to 4 codes above the code of the largest eye and lost lock on long
       channels.
     - medium
     - The threshold tracks the lower edge of the ones (one in 33 below it), and only those low
       ones vote on the post tap; the reset post code is 13.
     - Row ``post_code`` (trained post code against the model's largest margin, blocks bench) and
       the logic bench's cases on 8 to 23 dB channels. Trained 1, 1, 0 and 0 codes below the best at tt, ss, sc and ff in the sign-off run of 0eaf2d1 (model).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - One load bias served loads on two supplies.
     - high
     - The loop's output is a current, mirrored into a gate generator on vdda and one on vddr.
     - Row ``ring_vddr`` with the ring on its own generator, and both generators in the
       ``ffe_mismatch`` bench. ring_vddr 0.8 to 12.2 ppm/mV in the sign-off run of 0eaf2d1 (schematic).
   * - Q2
     - At one current density the ring's load drops about twice the cell's, so a plain triode load
       cannot serve both.
     - high
     - Loads of res_high_po segments with triode trims (l=0.18), each generator a replica of its
       own load at its own drop.
     - Row ``load_ratio`` (blocks bench) at every corner. −0.88 to −0.10% in the sign-off run of 0eaf2d1, and −1.14 to +1.41% at the crossings (development runs, schematic).
   * - Q3
     - No fixed current span gives both a step of at most 160 ppm and a span of the band step plus
       1%.
     - high
     - A binary bank, and a fine diode that takes units in the bank's own weights, so the span
       follows the band's step.
     - Rows ``fine_step`` and ``fine_span`` and ``band_overlap`` (blocks bench). fine_span (1.09 to 1.89%) and band_overlap (1.14 to 1.89%) are met in the sign-off run of 0eaf2d1 (schematic and model); fine_step (194 to 240 ppm) is not, and stands in ``signoff/pending`` with three recorded attempts.
   * - Q4
     - x3 carried no share of the band bank.
     - medium
     - Every post-path node carries the same share, x3's in the post tap.
     - Rows ``spacing_ui_low`` and ``spacing_ui_high`` at every corner. Met in the sign-off run of 0eaf2d1 (0.961 to 0.996, schematic).

Review of the load-law lane
---------------------------

The load-law lane was read from a whole sign-off run on a clean clone with nothing else on the
machine, its figures and waveforms at the four corners, its netlists and the design notes. The
finding on x0's common mode (V2) is not in this table yet, because nothing that answers it has been
built; it stands in ``signoff/pending`` (``x0-common-mode``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The ring's table was read before the ring's bias settled: the short fit at tt read 499.976 MHz
       where the ring settles at 500.216 MHz, and the lane's ring ran 126 to 233 ppm below the model.
     - medium
     - Every ring run that feeds the table reads its periods only after the bias has settled (five
       periods from 28 ns, or six from 40 ns), and a run whose periods already agree within 4 ppm
       reads their mean.
     - Figure ``ring_table_error_ppm`` of the blocks bench (the settled ring before a fine step, 50 ns
       after the start, against the table at the same codes) and row ``ring_error`` of the lane
       bench, now within ±150 ppm, at every corner (sign-off run of 484fac6).
   * - V3
     - The wander in mission read 0.052 to 0.072 UIpp on one seed, over the plan's 0.06 at ss and ff.
     - medium
     - The loop takes each word's vote at once (three words from sampler to DAC, counted by the
       logic bench's ``loop_latency`` case) and drives the fine code through a first-order
       delta-sigma, so the integrator's fraction reaches the ring without a limit cycle.
     - Row ``clock_wander`` of the blocks bench, the worst of four seeds, at every corner (sign-off
       run of 484fac6, model).
   * - V4
     - The cost rows quoted a sign-off run that shared the machine with other work (364 CPU
       minutes, 3.66 to 4.23 CPU seconds a lane bit), and two planted faults rerun the whole blocks
       and tap benches at every corner.
     - low
     - Cost figures come from a run alone on the machine, and each circuit fault is aimed at a
       short bench that prints its row.
     - The README's run-time table, from the sign-off run of 484fac6 alone on the machine, every
       bench running one simulation at a time on the core that signoff grants it: 171.1 CPU
       minutes in all, 1.97 to 2.36 CPU seconds a lane bit (schematic). The fine-unit fault fails
       row ``band_overlap_ends`` of the band_ends bench (−0.48 to −0.14% against at least 1%, schematic) and
       the third-load fault row ``spacing_ui_low`` of the spacing bench; the three faults took
       16.3 CPU minutes together (``run-cost`` in ``signoff/pending`` holds the whole run's budget).

Review of the plan revised after the load-law lane
--------------------------------------------------

The revised plan was read against the netlists and the typical lane's operating points, with
nothing simulated. The common-mode loop on the buffer (W1, W2) is not built yet, and x0's row stands
in ``signoff/pending`` (``x0-common-mode``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W3
     - A fine step reached the ring through ffe_bias's gain loop: about 180 ns to half of its
       change, after a wrong-way kick of 8 to 16%, while the model applied it at once; on a model
       with that response the CDR did not lock.
     - high
     - The model's ring follows its code through the step response that the blocks bench measures
       at the same corner (its fractions against time and a slow remainder), and the circuits land
       the step through a feed-forward (see X1 to X5).
     - Figures ``ring_step_fraction_8ns``, ``ring_step_fraction_16ns``, ``ring_step_wrong_way_pct``
       and ``ring_step_dead_ns`` of the blocks bench; training, wander and reset to mission on that
       model at every corner (sign-off run of 484fac6, schematic and model); the logic bench's
       ``ring_lag_two_words`` case, which must lock on a ring that follows its code through a lag of
       two words.
   * - W4
     - The wander budget did not fit the larger fine step, and one seeded run moved by up to
       0.015 UIpp for a 2.9 ppm change in the ring table.
     - medium
     - Wander is the worst of four fixed seeds, each trained from reset, and the loop's
       delta-sigma and shorter latency bring it down.
     - Row ``clock_wander`` (worst of seeds 1 to 4, with ``wander_seed1_uipp`` to
       ``wander_seed4_uipp`` printed beside it) at every corner (sign-off run of 484fac6, model).

Review of the plan for the CDR's actuator
-----------------------------------------

The plan's arrangement for the fine code was read against the netlists and the stored waveforms of
the trial of W3, with nothing new simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A feed-forward into the loop's output current reaches the ring's trim gate 32 to 36 ns
       later, through iload's self-cascodes and the trim-gate net.
     - high
     - The feed-forward enters at each gate generator's level device, through a resistor at its
       source, and each trim-gate net is driven by a follower from the level device's drain.
     - Rows ``fine_step_settle`` (at least 0.8 at 16 ns) and ``fine_step_wrong_way`` (at most 5%)
       of the blocks bench at every corner. Not met in the sign-off run of 484fac6 (schematic):
       one LSB up and down reach 0.75 to 1.19 of their change at 16 ns, and the step 127 to 128,
       where the switches' charge kicks the sum diode, 0.61 to 1.29 with wrong-way excursions up to
       several times its change; both rows stand in ``signoff/pending`` with three recorded
       attempts.
   * - X2
     - A feed-forward current linear in the code misses the loop's near-threshold law by 20 to 38%.
     - high
     - The feed-forward is a voltage at the level device's source, a resistor carrying twins of
       the fine units on g1, so it follows the band's LSB and leaves the level device's current to
       the loop; the twins are steered between that source and grep, so grep carries one current.
     - The gain loop's current over fine 0 to 255 (3 to 11% of its old movement, design note Fine
       step through the gain loop) and the slow remainder of the long step at fine 0, 128 and 255,
       recorded at every corner in ``benches/records/ring_step_long.json`` by ``make
       ring_step_long`` (outside CI, schematic).
   * - X3
     - A gain loop that settles within a word is not plausible.
     - medium
     - Not taken.
     - Nothing to cover.
   * - X4
     - Measuring the step at every corner in two benches adds about an hour of CPU.
     - medium
     - Two short step runs (one LSB up and back at the 500 MHz codes, 127 to 128) start 50 ns
       after the ring, and the long step runs outside CI.
     - ``ring_step_lsb_cpu_s`` and ``ring_step_mid_cpu_s`` of the blocks and lane benches and the
       README's run-time table (sign-off run of 484fac6 alone on the machine).
   * - X5
     - The fine DAC on the ring's load alone is not simpler.
     - medium
     - Not taken.
     - Nothing to cover.

Review of the CDR on its own ring
---------------------------------

The ring, its bias and the FFE bias were read against a whole sign-off run on a clean clone with
nothing else on the machine, the blocks and lane benches' command logs at the four corners, the
half-lane and step waveforms at ss and the lane's pad drive, and two trials followed on the ring's
supply rejection at ss and on the fine DAC's carry in the model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - At ss, band 13 fine 232, the ring stage's tail had 16.6 mV of V_DS − V_DSAT and fell into
       triode for 13% of each period, the replica half-tail (xgn) 1.1 mV and the tail copy
       25.2 mV, because V_DSAT was 0.177 V at l=0.5 with the drains at 0.18 to 0.20 V.
     - high
     - Tried in three recorded attempts and withheld (``doc/attempts/ring_tails_1.rst`` to
       ``ring_tails_3.rst``): the three vbn tails eight cell tails wide at the same length and
       current (V_DSAT about 0.085 V), the replica's pair half 14% wider so that its drain sits at
       the ring tail's, and the tail copy at half a tail so that vbn's pole holds against 15 pF of
       tail gate, met the row, but the lane at sc failed, with the trim-gate sink at 4.6 and at
       74 µA; four-times tails met the row but took the band overlap at sc under 1% (design notes
       Wide tails withheld, Trim gate's follower after the lane's restart).
     - Row ``ring_tails`` of the tails bench (at least 50 mV) at every corner: 107.2 to 437.4 mV
       with the eight-times tails (sign-off run of 8c2b9ec, schematic), −2.5 mV at ss on the
       narrow tails that the tree keeps (development run, schematic); unmet, with its three
       attempts, in ``signoff/pending``.
   * - Y2
     - The lane's pads were driven by an ideal differential source that replayed a separate
       channel run, with no pad capacitance in the deck.
     - medium
     - Each pad is driven by twice its side's incident wave (the channel's own run into a matched
       100 Ω) behind 50 Ω, with the pads and ESD in the deck.
     - The lane rows at every corner on that drive (development lane runs, 0 errors in 127 bits at
       each corner, schematic), and the design note
       Pads driven through the line's impedance, which compares it with the stripline ladder in
       the deck at ss and ff (eye height within 0.4 mV, margins within 1.5 mV, development runs,
       schematic).
   * - Y3
     - The model follows the mean of one LSB up and down, while the carry 127 to 128 moves up to
       several times its change the wrong way.
     - low
     - None for the CDR. With the carry's response at every code change, training reached mission
       at every corner and seed, and the worst wander rose from 0.039 to 0.052 UIpp at sc (trial,
       model).
     - Rows ``fine_step_settle`` and ``fine_step_wrong_way``, which stay in ``signoff/pending``
       with three recorded attempts each.
   * - Y4
     - The row ``ring_vddr`` was measured at the codes where the first model put the trained ring
       (ss band 14 fine 58, 30.1 ppm/mV), while at the trained band 13 fine 232 the ring moved
       139.6 ppm/mV and at band 15 fine 255 185.
     - high
     - The wide tails of Y1 with the replica's drain at the ring tail's level, so that the
       replica's current follows vddr as the ring's tails do; withheld with Y1, in the same three
       recorded attempts.
     - Row ``ring_vddr_worst`` of the blocks bench (at most 50 ppm/mV), the larger of the slopes at
       the trained codes and at band 15 fine 255, at every corner: 23.2 to 34.8 ppm/mV with the
       wide tails (sign-off run of 8c2b9ec, schematic); unmet on the narrow tails and listed in
       ``signoff/pending``. ``ring_vddr`` stays at the model's lane codes.
   * - Y5
     - The lane's ring was compared with a model rebuilt at the trained codes, on which the logic
       never trained, because the model that training used held one supply offset at another band.
     - medium
     - The model holds the supply offset at the 500 MHz codes of the two bands that reach them and
       follows the tail current between them, and the lane compares its ring with the model that
       training used.
     - Row ``ring_error`` at every corner: −46, +45, −30 and −23 ppm at tt, ss, sc and ff (sign-off
       run of 5e69892, schematic against model), within the plan's ±50 at every corner.

Review of the plan revised after the CDR on its own ring
--------------------------------------------------------

The revised plan was read against the netlists, the fault patches, the benches and the sign-off
tool's help, with nothing simulated. Z1 and Z2 concern the drawn core and are answered with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z3
     - Wider tails alone leave 81 to 96 mV at band 15 fine 255 at ss, and the ring there would
       still move about 64 ppm/mV.
     - high
     - The replica's drain at the ring tail's level and the tail copy at half a tail, with the sum
       diode's MIM re-timed against vbn's new load (6.3 pF, design note vbn's pole after the wide
       tails).
     - Rows ``ring_tails`` and ``ring_vddr_worst`` at every corner (Y1, Y4), and the fine-step
       figures of the blocks bench.
   * - Z4
     - A model rebuilt once at the trained codes could send training back to the other band,
       where the lane's ring ran about 1700 ppm from that model.
     - medium
     - The model carries both bands' offsets from the start (one more half-lane run where the
       search's codes do not stand for the second band), so no retrain is needed.
     - Row ``ring_error`` against the training model at every corner (Y5).
   * - Z5
     - The drawn core, its configuration and the flow will add 35 to 55 CPU minutes to a run that
       took 171 to 192.
     - medium
     - The lane bench's blocks part leaves out the step over the fine DAC's carry and the lane's
       second offset run, and the whole run's cost is measured alone on the machine.
     - The whole run alone on the machine: 278.3 CPU minutes and 39:47 in the sign-off run of
       5e69892 (286.8 for 2d31caa, 255.1 for the wide tails' run of 8c2b9ec), over the 170; a short
       frequency run now reads a nearly settled ring in place of a long run (design note Long
       frequency runs on a nearly settled ring); unmet, as ``run-cost`` in ``signoff/pending``.
   * - Z6
     - Simulated clocked through clock_buffer, the data sampler read 21.8 mV (sc) and 24.7 mV (tt).
     - high
     - Larger pair and latch, weaker tail (design note Offset on the lane's clock).
     - Rows ``slicer_offset_clocked`` and ``slicer_offset_clocked_sc``.
