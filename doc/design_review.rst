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
       and the spacing at bands 0 and 15 printed beside it. The planted fault
       ``tests/faults/third_load_delay.patch`` must fail that row.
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
     - A binary search of the fine code by counting follows the band search.
     - Not built yet. The logic bench and the ``reset_to_mission`` row come with the logic.
   * - R4
     - Six post-path poles and a 6% low cell gain cut the peaking to about 8 dB at ss.
     - high
     - The post tap at full code reaches at least 1.2 times the main tap at code 24 at y0, and
       the cell gain holds within ±3%. A replica loop in the FFE bias now sets the loads so that
       a replica cell has a gain of 1.02.
     - Row ``post_reach`` and the six-cell DC gain of the tap bench at every corner, rows
       ``cell_gain`` and ``ffe_peaking`` (ss and sc). Reach (1.10) and peaking (15.7 dB) still
       miss at ss in the sign-off run of the README (schematic) and are listed in ``signoff/pending``.
   * - R5
     - PRBS7 at the pad reaches 0.73 to 0.82 Vppd, which a 0 to +3 dB buffer pushes past the
       line's 0.6 Vppd linear range.
     - medium
     - The buffer attenuates by about 3 dB.
     - The blocks bench prints the delay cell's −1 dB compression from a DC transfer over
       ±0.6 V at every corner (row ``cell_compression``). The model's use of it comes with the
       model.
   * - R6
     - The peak-distortion eye read 23 to 32% below the 127-bit pattern eye, outside the 20%
       agreement limit.
     - high
     - Agreement is taken on the model's pattern eye over the lane's own bits and phase.
     - Not built yet. The pattern-eye function ``measure.pattern_eye_from_pulse`` is tested now,
       and the ``model_agreement`` row comes with the model.
   * - R7
     - From reset the logic in the lane starts in acquire with unknown bridges.
     - high
     - The logic is preloaded to its trained state before the first time step.
     - Not built yet. The first lane uses hand-set codes.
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
     - Not built yet. It comes with hold mode.
   * - R12
     - A whole run costs 80 to 100 CPU minutes.
     - medium
     - Block measurements stay under 2 CPU minutes a corner, and faults aim at short benches.
     - The README's results table gives each bench's run time from the sign-off run's folder. The
       budget is not met yet: the blocks take 284 to 518 CPU seconds a corner and the lane's own
       part 1165 to 1284, and the whole spec check took 1796 s on 8 cores, in the sign-off run of
       the README on the schematics (see the design note
       Lane cost).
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
     - status
   * - S1
     - The fine search keeps a bit on a one-count miscount, and later trials cannot undo it, so
       acquisition can end 3000 ppm off and lock takes far longer than 300 µs.
     - high
     - After the search, count over 2048 reference cycles and step the fine code by the measured
       error until the count is within one, in up to three windows.
     - Not built yet. The rule is part of the logic's description in ``signoff/pending``.
   * - S2
     - Bands that overlap by 1% of the fine span (400 ppm) leave no room for the data's 300 ppm,
       and a 2 µs count can pick a band that misses 500 MHz.
     - high
     - Adjacent bands overlap by at least 1% in frequency, and the search picks the band that
       leaves 500 MHz farthest from the ends of the fine range.
     - The ring bias steps the band current geometrically (3.3 to 3.5% a band). The ring search
       picks the band that centres 500 MHz in its fine range. Development runs of the schematic
       around the 500 MHz band gave overlaps of 1.38% at tt, 1.08% at ss, 1.00% at sc and 1.74% at
       ff. No bench measures every band pair yet, so the case stays open in ``signoff/pending``.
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
     - Not built yet. In the sign-off run of the README the lane settled on band 10 at sc and band
       11 at ss (schematic), so a fixed band does not follow the whole temperature range. Listed in
       ``signoff/pending``.
   * - S5
     - Leaving a hold entered before adaptation finished goes straight to mission.
     - medium
     - Store the state in which hold was entered and resume it through the lock check.
     - Not built yet. The rule is part of hold mode's description in ``signoff/pending``.
