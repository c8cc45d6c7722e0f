Design notes
============

Each note records a design failure met while the slice was brought up, with its cause and the fix
that was kept. Figures come from development runs of the schematics (block benches, scratch decks
and ``benches/slice.py`` at the corner named), not from the sign-off run, unless a note names that
run. None comes from an extracted layout or from the model.

Lane and benches
----------------

Ring frequency in the lane
   The ring search ran on ideal supplies and found band 4, fine 169 at 499.98 MHz at tt. In the lane
   the same codes ran at 497.70 MHz, 4600 ppm slow, which slips a whole UI in about 220 bits. The
   ring sits behind the bond wires and its RC filter in the lane, and about 15 mV of drop on vddr
   moves it by that much. The lane bench now takes snapshots of the lane itself with idle data and
   moves the fine code by the measured error (fine 212 gave 500.07 MHz, 137 ppm). The search stays as
   the coarse step.

Snapshot cost
   The first snapshot ran the whole lane, channel included, at a 4 ps largest step, and took more
   than 5 CPU minutes for 30 ns. The snapshot now leaves out the driver and channel (the pads see the
   termination alone), and every lane run uses a 10 ps largest step, which leaves the step to the
   truncation-error control on 30 to 80 ps edges.
   Once every deck ran KLU (see Lane cost) the snapshot took the driver and channel back, with
   PRBS7 flowing (see Sampling phase at the slow corners).

Channel cost
   The first stripline ladder had 1000 cells and 9015 equations, which added about 1.4 ms to every
   ngspice iteration of the lane. It now has 500 cells of 2 mm. The loss at 1 GHz moved from 14.25
   to 14.28 dB and the pulse error from 0.50% to 1.18%, and the ladder is 3.5 dB off the
   distributed line at 6 GHz, where the channel is more than 40 dB down.

Behavioural ring with no operating point
   The stand-in ring integrated a current into a capacitor for its phase, which has no DC solution,
   so the operating point failed after gmin and source stepping. The integrating current is now
   zero at time zero.

Clock buffers after a snapshot
   The clock buffers are AC-coupled with a 5 ns bias time constant. Starting the lane from the ring's
   node voltages alone put the coupling capacitors at the instant's levels, not their average, and
   the duty cycle settled for about 15 ns. The snapshot now carries the buffers' coupled gate nodes
   too.

Sampling instant
   The first lane placed the data at an assumed 30 ps between a sampler's clock edge and its
   decision, and sampled 0.086 UI before the eye centre at y0 at tt. The sampler's aperture run
   puts the half-weight point of its sensitivity about 100 ps after the clock's 50% crossing at tt,
   so the lane bench now takes that figure from the blocks run at the same corner.

Lane at the other corners
   Before the FFE bias held the cell gain, the lane with the tt codes (main 24, post 14) gave 0
   errors at tt, 1 at sc, 5 at ss and 35 at ff over 127 bits. At ff the cells' gain of 1.15 made the
   post tap far too strong and the eye at y0 closed (−83 mV), and at ss their gain of 0.85 left it
   too weak (−6 mV). With the gain loop the sign-off run of an earlier commit gave 0, 4, 0 and 0
   errors with the eye at y0 open at every corner (85 to 127 mV); with the snapshots of the next
   note, the sign-off run of the README gives 0 at every corner. At ss the fine code ran out at 255,
   2575 ppm slow, in an earlier run, so the lane bench now moves the band as well as the fine code.

Sampling phase at the slow corners
   In the sign-off run of an earlier commit the data samplers sampled 0.176 UI from the eye centre
   at ss and sc, against 0.06 at tt and ff, and at ss the ring ended 1051 ppm fast after three
   snapshots, which gave the 4 errors. The snapshots ran with idle data. In a development lane run
   at sc the ring ran at 500.00 MHz until the data reached the samplers and at 500.33 MHz after,
   660 ppm faster, with vddr's mean unmoved (1.6933 V) and the clock buffers' delay 18 ps longer;
   the sampling phase drifted 0.12 UI over the run and stood 0.156 UI from the eye centre. The
   snapshots now run the whole lane with PRBS7 flowing from the driver through the channel, and
   time the ring from 12 ns (first snapshot, 26 ns) or 10 ns (later ones, 24 ns), after the data
   has reached the samplers. In the next development run at sc the ring ran at 499.97 to 499.99 MHz
   through the lane and the sampling instant stood 0.076 UI from the eye centre (0.083 UI in the
   sign-off run of the README), most of it a step
   of about 0.08 UI in the first 9 ns, while the data first reaches the samplers; the cause of
   the data's pull on the ring is not found yet.

Lane cost
   A lane run took 31 to 40 minutes a corner in the whole sign-off run of an earlier commit, against
   the plan's one CPU second a bit (about 4 minutes) and the lane bench's 45-minute limit. That
   commit then ended SIGNOFF FAIL in CI on the spec check alone; the part of CI's output at hand
   does not name the failing item. The likely cause is the lane at ff (2427 s in the local run)
   passing its limit on the CI machine, which ran the planted fault 20% slower (270 s against
   226 s). Three causes of the cost were found, each timed on one deck at ff:

   * The sign-off header set reltol to 1e-4, ten times tighter than ngspice's default. At the default
     a ring deck took half the iterations, and the ring's frequency moved by 25 ppm (548.941 to
     548.927 MHz at band 7, fine 128), a sixth of a fine step.
   * ngspice 45 here solves with its older sparse package unless told otherwise. KLU cut a lane
     snapshot (26 ns, 10,475 equations) from 378 s to 149 s, and took about 690 s with both settings as they
     were. Every deck now runs KLU, set in the [spice] options of ``signoff/tautap.toml`` and in the
     development header; no bench runs .noise, which KLU breaks.
   * The demux retiming deck ran Gear integration, which took 26,284 iterations where the
     trapezoidal rule took 20,850 at the same tolerance.

   The demux also held 688 of the lane's 1,395 transistors in 41 static flip-flops with keepers.
   They are now dynamic (see Demux flip-flops below), which leaves 360. With all of this, and the
   snapshots with data flowing of the next notes, the lane bench took 1496 to 1796 s a corner in the
   sign-off run of the README, which ran eight runs at a time on the 8 cores, so each about on its
   own core. Its own part took 1165 to 1284 CPU seconds. The lane is still above the plan's budget:
   each iteration loads about 1,100 transistors (about 9 ms), and the step is held near 7 ps by the
   truncation-error control on the ring and clock edges (a 20 ps largest step saved 8%, and looser
   abstol and vntol nothing).
   Each bench's allowance is now about twice its longest run in that sign-off run, the lane's 60
   minutes, so that a slower machine does not end the run part-way.

Oversubscribed cores
   The sign-off run of 1829f4b alone on the machine took 323.9 CPU minutes, where the same benches
   took much less with few processes beside them: the blocks bench at tt 645 CPU seconds against
   1108 in that run, the tap bench at tt 172 against 230 (development runs of the two benches side
   by side, four ngspice at most, schematic). signoff grants each command bench one of the 8 cores, but the blocks part of the
   blocks and lane benches ran up to three ngspice at once, so eight benches could keep twenty or
   more simulations on eight cores, and CPU time here grows with the number of processes that share
   them: one ring run (the blocks bench's ring1 deck at tt, schematic) took 19.6 CPU seconds alone, 21.0 as one
   of eight copies at once and 29.3 as one of sixteen (29 s more wall time than two rounds of
   eight). Every bench now runs one simulation at a time, on the core that it was granted, which
   lengthens the blocks and lane benches' wall time and leaves their figures as they were. With
   this and the short fault benches of the next note, the sign-off run of 484fac6 alone on the
   machine took 171.1 CPU minutes and 25 minutes of wall time, the blocks bench 624 to 838 CPU
   seconds a corner and the lane 1.97 to 2.36 CPU seconds a bit, and every figure of the README's
   table of results read as in the run of 1829f4b.

Planted faults on the costliest benches
   The fine-unit fault reran the whole blocks bench at every corner (938 to 1184 CPU seconds a
   corner in the sign-off run of 1829f4b) and the third-load fault the whole tap bench (271 to 376)
   to fail one row each. Two short benches now print those rows: the band-end bench runs the ring
   at the lower band's fine 255 and the upper band's fine 0 for bands 0 and 1 and bands 14 and 15
   (row band_overlap_ends), and the spacing bench runs the FFE's steps and the ring at band 0 fine 0
   and band 15 fine 255 (rows spacing_ui_low and spacing_ui_high, moved from the tap bench). In the
   sign-off run of 484fac6 they took 93 to 137 and 91 to 105 CPU seconds a corner, and the three
   faults 16.3 CPU minutes together. In development runs (schematic) the clean slice gave
   a smallest end overlap of 1.042% at sc (bands 0 and 1) and spacings of 1.004 and 0.961; with the
   fine-unit fault the end overlap fell to -0.27% at tt (bands 14 and 15), and with the third-load
   fault the spacing at band 0 fine 0 to 0.852 at tt.

Ring frequency after three snapshots
   At ss the third snapshot still left the ring 1043 ppm fast, which drifts 0.18 UI over the 175
   bits of the run and gave errors. The bench now takes up to five snapshots. The first move uses
   the alpha that the ring search fitted at the corner (0.38 at ss to 0.61 at ff, against the
   nominal 0.43, which overshot by 2329 ppm at ff), and later moves use the slope between the last
   two snapshots. In the sign-off run of the README tt and sc took three snapshots, ss four and ff
   two, and each ended within 57 ppm of 500 MHz.

Cell transfer sweep
   The delay cell's DC transfer (241 points) fell back on gmin stepping at every point, about 560
   iterations a point and 145 s at ff. It did so with the ring bias alone in the deck and a swept
   source that it does not see, with every code switch on, and with 500 iterations allowed before
   the fallback, so Newton did not converge from the last point's solution. The same ring-bias deck
   at ff's models needs no fallback at 27 °C and at 105 °C (264 and 231 iterations for 11 points)
   and fails at every point at −40 °C, so sc and ff paid for it. Which node holds Newton there is not
   found. The cells draw no DC current from the bias network, so an operating-point run now finds
   the bias nodes (vbnf, vbpf and the replica's common mode) and the sweep holds them with sources.
   In development runs the cell run at ss (band 10, fine 187) fell from 24 to 6 CPU seconds with
   every figure equal to the fourth digit (95.55 ps, gain 1.0150), and the run at ff (band 2,
   fine 150) took 12 CPU seconds.

DC sweeps solved afresh at every point
   The FFE operating-point sweeps of the tap and ffe_op benches fell back on gmin stepping at 184 of
   their 404 points at tt and at all 404 at ff (226 CPU seconds), whatever the solver, reltol,
   shunts or gmin, and with ring_bias's outputs held by ideal sources. The cause is the
   ``ngbehavior=hsa`` that every run sets for the kit's models: under it ngspice 45 solves every
   point of a DC sweep, and every step of a nested sweep's outer source, afresh from its junction
   guess rather than from the last point. From that guess Newton fails on the minimum-length
   on-switches held above about 1.55 V of gate drive while a mirror forces their current (ring_bias's
   reference switch, the taps' segment switches) at −40 °C, and on rx_buffer part-way through its
   swing at tt. A single nfet with its gate at vdd fed 1.14 µA falls back the same way at ff and
   converges at 1.5 V of gate drive (development runs). No circuit was changed. The sweeps now unset the flag once the
   netlist is read (sourcing a one-line script makes ngspice read it again), run with reltol 1e-6
   so that a continued point settles as far as a fresh one did, and start from nodesets taken from
   an operating-point run of their own; the AC runs of the tap bench, each of which finds its
   operating point afresh in any mode, start from the same nodesets; and the weight sweep steps the
   code inside the two points of x0. In development runs (schematic) the ffe_op sweep at ff took
   5.5 CPU seconds against 226, the FFE transfer run at ff 10.6 against 162 and the tap bench at
   ff 177 against 434, with every printed figure unchanged to four digits at the four corners (the smallest
   saturation margin at sc and ff now names the mirror-image device of the same pair, whose margin
   agrees within 3 nV). With a tap's codes all off, its segment sources are set by leakage alone
   at −40 °C; fresh and continued solutions put them 0.6 mV apart at sc, which moves one post weight
   by 3.5e-5.

Channel model
-------------

First bench too slow
   500 sections each with the full loss network, a second ladder for the AC run, every node saved
   and a 2 ps step took 263 s of CPU. The AC run now uses the driver's own sources on one ladder,
   only the pad nodes are saved, the loss is lumped every 4 cells, and the step is 5 ps.

Periodic reflections
   Lumping the loss every 8 cells made the ladder reflect periodically, 2.3 dB off at 6 GHz. Four
   cells per loss section, with the loss in the middle, removed it.

Singular matrix in the mode conversion
   The ladder's ABCD overflowed in its stop band. Non-finite or larger-than-one results are treated
   as full reflection, and the FFT uses S21 up to 40 GHz only.

AC coupling
   Starting the PWL at the first bit's level would offset the data by half a swing for about 10 µs.
   Both sides of the driver now rest at the mid level until the first edge.

Ring, bias and delay cell
-------------------------

Ring frequency runs
   Each frequency run on ideal supplies went to 34.2 ns so that six periods after 16 ns could be
   timed, and with the seven runs of the blocks bench and three in each of the tap and ffe_op benches
   these runs were the largest share of the blocks bench. From the kick the ring's period settles
   by a factor of about 3 a period (0.29 to 0.35 over 23 development runs at tt, ss and ff), so a
   geometric fit p + a r^k to the five periods after 7 ns gives the settled period from a run of
   22.6 ns. On those 23 runs, each 34 ns long, the fit read within 4.1 ppm of the mean period after
   26 ns, where the six periods after 16 ns read within 3.9 ppm. A fit with r above 0.6, or more
   than 300 ppm from the last period, is not trusted, and a long run decides. In the development
   blocks run at ss the ring figures moved by under 1 ppm, and a ring run takes 2,290 to 2,360 time
   points against about 3,560.

Common-mode latch at sc
   A full-current replica of the symmetric load put the balanced output about one pfet threshold
   below vdd, so the tails went into triode at sc, and the operating point found stages alternately
   starved and low. The load pfet is now driven harder than the replica, so it works in triode at
   balance and the diode only clamps.

Replica against load
   The replica pfets sat near 1.2 V of drain-source voltage and the loads near 0.2 V, and the short
   pfets' threshold moves with it. At sc the cell gain was 1.36 and its time constant 172 ps, and the
   ring topped out at 497 MHz. The replica is now an eighth-size copy of the load with a stacked
   diode that holds it at the load's own drain-source voltage.

Starved replica sink at sc
   vbp fell to 0.11 V. A wider tail at 0.15 V of overdrive and a wider load raised it to 0.23 V.

MIM node capacitance
   MIM moves ±11% between the cap corners, in the same direction as the slow and fast corners, and
   gave a ring frequency spread of 1.52 at fixed codes. Gate capacitors in inversion brought the
   spread at band 0 to 1.09.

Tuning exponent
   Frequency goes as the tail current to the power 0.35 to 0.63, not the square root that was
   assumed. The fine step was set for the fastest-tuning case (157 ppm at ff, band 0) and the band
   steps cut to 3.3 to 3.5% of current, which keeps at least 1% of overlap at ss and sc.

FFE bias join at sc
   The nfet that joined iin to vbn turned off at sc, and iffe was 21% low. A res_high_po now joins
   them.

Code search stuck at a band edge
   The search stopped when the fine code clamped at 255 (496.3 MHz at ss). It now picks the band
   again whenever the target leaves the present band's fine span.

Cell gain over corners
   The delay cell's DC gain was 0.99 at tt, 0.85 at ss, 1.04 at sc and 1.15 at ff, against
   1.00 ± 0.03, so the six-cell gain of the post path ran from 0.38 to 2.3, and the FFE had 4.9 dB
   of peaking at ss. The nfet pair and the triode pfet load follow temperature differently. A longer
   pair, a 0.25 µm load and the stacked-diode replica did not hold it. The FFE bias now sets vbp
   with a loop: a half-size replica cell with a 60 to 67 mV input step, and a two-stage amplifier
   (83 to 87° of phase margin) that holds the replica's gain at 1.02. The cells sit at 1.015 to
   1.024. The time constant is now the cell's capacitance over its gm, 73 ps at ff to 97 ps at ss,
   and the tap delay stays within 455 to 540 ps. The bias draws about 0.3 mA more.

First gain loop in triode
   The first amplifier took the replica outputs (1.6 to 1.75 V) directly, and its pfet mirror held
   the pair's drains at 0.47 V, so the loop settled at a replica gain of 0.58. The outputs and the
   input step are now summed through resistors down to about 1 V.

Second state of the gain loop
   With vbp near vdd the loads turn off, the replica pair goes into triode and the error changes
   sign, and the operating point latched there (cell gain 3.05). A start-up pfet now turns the
   output stage off while the replica output sits a threshold below vdd.

Post reach at ss
   With the cell gain held, the post tap reached 1.10 times the main tap at ss. The reach is
   measured with the main tap at code 0, and there the main tap's dummy pair ran at twice the
   signal pairs' current density, pulled its source to 0.10 V and starved the tail segments
   (340 µA against 489 µA at code 24). y0's load, near saturation at ss, then had less current and
   less resistance, so the post path was measured into a weaker y0 than the main tap. The dummy
   pair is now at the signal pairs' density (1.5 µm), the reach is 1.42 to 1.50 and y0's common
   mode moves at most 21 mV with the codes (150 mV before).

Peaking at ss
   With the reach restored, the peaking at ss was still 15.2 dB. The main tap alone kept only 0.47
   of its DC gain at 1 GHz, because D6's gate capacitor (75 of y0's 125 fF) sat on a 2.4 kΩ load.
   Each delay cell's node capacitor now sits at its input instead of its output, and the post tap
   carries the one for x3, so the six post-path nodes keep their capacitance and y0 carries none.
   The main tap alone now keeps 0.79 of its DC gain at 1 GHz at ss, and the tap bench gives 19.8 dB.

Post weight steps
   Segments 0 to 2 of the taps shared minimum-width short pairs, which made the weight
   non-monotonic (code 16 gave less than code 15) and compressed 2 to 4 dB at 0.3 V. Segments 0
   and 1 are now longer (0.9 and 0.42 µm) so that each has one unit's gm. Every segment compresses
   at most 0.7 dB at 0.3 V.

Tap delay at ss (open)
   With the taps' current conserved, the post step sees the same 2.4 kΩ at y0 as the main step,
   and the delay at ss rose to 620 ps, 591 ps after the capacitor move and 580 ps after the trim
   (425 to 575 ps). The delay is about six cell time constants, 95.4 ps at ss against 71.6 ps at
   ff, a ratio of 1.33, while the window allows 1.35 for the whole path, so no single trim fits
   both corners. A narrower cell pair (725 and 527 ps), a 5 µm pair (ratio 1.29, but the cell
   compresses at 0.48 Vppd at ff), 7.5 µm load pfets (cell gain 1.053 at sc, outside the loop's
   hold), a larger cell diode (583 ps) and a pfet clamp at the tap outputs (581 ps) were tried and
   none was kept. Meeting it needs the cell's time constant to follow the ring more closely over
   temperature.

Band overlap
   The tt model's ring table gave 0.99% between bands 7 and 8, whose current step (3.8%) is
   larger than the others (about 3.2%). The fine reference diode went from 29 to 26 units, which
   widens the fine range by 12%, so that every adjacent pair overlaps by more.

Tails at the edge of saturation
   At ss the ring's tails sat at the edge of saturation. The tails' drains sit one pair V_GS
   (1.06 V at ss) below the ring's common mode, 0.19 to 0.21 V, while V_DSAT was 0.177 V at
   l=0.5, and at band 15 fine 255 the ring stage's tail read −3.0 mV of V_DS − V_DSAT at its lowest
   over a period, the tail copy 24.9 mV and the replica half-tail (xgn) 0.1 mV (development run of
   the tail bench at ss, schematic). In a trial the ring stage's tail was eight cell tails wide at the same
   length and current, and the copy and the replica half-tail follow it at their ratios, so V_DSAT
   is 0.085 V. The delay cell keeps its tail, because its current comes from iffe and its outputs
   sit half the ring's load drop higher. With the width alone the tail bench read 112.4, 106.7 and
   89.4 mV at ss, because the replica half-tail's drain sat 22 mV below the ring tail's, as the
   loop's and the feed-forward's currents add to the replica's load drop. The replica's pair half (xgp) is
   made 14% wider, which put that drain within 2 mV of the ring tail's at the balanced operating
   point.

Ring against vddr behind the tails
   With the tails at the edge of saturation the ring moved 185 ppm/mV with vddr at ss at band 15
   fine 255 (review runs, schematic). The eight-times tails alone gave 51.2 ppm/mV there and 33.3 at band 13 fine 232
   (development frequency runs 10 mV apart on ideal supplies, schematic). At the balanced operating
   point the replica half-tail's current then rose 97 ppm/mV with vddr against the ring tail's 30,
   because its drain was nearer the knee, and grep, and with it the ring's trim gate, followed vddr
   by only 0.965. With xgp widened the replica's current rises 12 ppm/mV, the trim gate follows by
   0.993, and the ring reads 32.1 and 18.7 ppm/mV at the same codes. With the tail copy at half a
   tail (see below) the ring moves 23.2, 30.9, 34.8 and 32.4 ppm/mV at band 15 fine 255 at tt, ss,
   sc and ff, and 7.9 to 15.3 ppm/mV at the codes where each corner trains (blocks bench,
   development runs, schematic). What remains is the ring's own supply (+760 ppm/mV at ss) against
   the bias's (−716). At the balanced operating point the tail copy's drain follows vddr by 0.78
   and the ring tail's by 0.86, so the ring's tails gain 25 ppm/mV of current against the copy's 4.
   A cascode at l=0.25 in place of the pair-like l=0.15 device (xmr) followed by 0.76 and put the
   copy's drain 44 mV above the ring tail's, and was not kept. vddc alone moves the ring −15 ppm/mV
   at ss, through the clock buffers.

vbn's pole after the wide tails
   The eight-times tails put about 15 pF of gate on vbn, and with the vbn diode at an eighth of a
   tail the ring's bias kept settling for tens of nanoseconds: most short frequency runs fell back
   on the long run, and a step run at tt still drifted by 113% of a fine step over the eight
   periods before its step at 50 ns (development step run, schematic). The vbn diode was given
   half a tail (96 pfet units on gp0), and the drift read 0.6%. vbn then set the tail's pace, and
   the sum diode's MIM (xcg) serves only to dilute the steering switches' charge at the 127 to 128
   carry, the worst of the three steps. The table gives the worst fraction of the change at 16 ns
   and the worst wrong-way excursion (development step runs at tt band 8 fine 73, band 7 fine 143
   for 0.2 pF, and ss band 14 fine 148, against frequency runs at the codes, schematic).

   ========  ==============  ==============
   xcg       tt              ss
   ========  ==============  ==============
   0.2 pF    0.578, 81%      0.520, 109%
   1.6 pF    0.566, 67%      0.552, 96%
   3.2 pF    0.570, 55%      0.629, 89%
   6.3 pF    0.600, 46%      0.710, 88%
   ========  ==============  ==============

   The one-LSB steps slow as xcg grows (0.682 at 16 ns at tt with 6.3 pF, against 0.725 with
   1.6 pF), so a much larger xcg would make a one-LSB step the worst. With xcg at 6.3 pF the
   blocks bench reads 0.583, 0.695, 1.129 and 0.511 at 16 ns and 45, 86, 439 and 0.6% the wrong way
   at tt, ss, sc and ff (development runs, schematic).

Ring speed after the wide tails
   The wider tails moved the ring's frequency by corner and band, while the tail current at the
   balanced operating point moved by 1.4% or less at the codes below. Band 0 fine 0 at ff went from 481.1 to 489.8 MHz,
   2.0% below 500 MHz against a margin of 3%, and band 15 fine 255 at sc from 682.2 to 677.4 MHz
   (development frequency runs before and after, schematic). The ring's fixed node capacitor
   was made 3.3% wider, and band 0 fine 0 ran at 481.9 MHz at ff. The cells' fixed capacitor grew by
   7.5% with it, because a spacing bench run with 4.2% read 0.952 at band 15 fine 255 at sc (0.95 to
   1.05, schematic).

Ring's trim gate at sc
   With the wide tails the logic trained at band 5 fine 192 at sc, where the ring's trim gate
   (vbp) sits at 0.121 V, against 0.152 V at the old circuits' band 5 fine 99. In the sign-off run
   of 8c2b9ec the lane at sc then made 13 errors in 127 checked bits: its ring ran near its
   snapshot's frequency until the first fine step (192 to 193 at 14 ns) and then 2000 to 5700 ppm
   fast for the rest of the run, while the snapshot at the same codes ran 200 ppm from 500 MHz
   with vbp steady. The lane part alone was run again on that run's trained state (development
   runs, schematic): the sum diode's MIM at 0.2 or 1.6 pF in place of 6.3 pF changed nothing (13
   errors both), while the follower's sink (xgfs), which held vbp with 4.6 µA, gave 1 error at
   18.4 µA and 0 errors at 37 and 74 µA, with the ring over the checked bits at its snapshot's
   frequency. The sink's units keep the reference's density, so its floor stays near 0.12 V. Its current also moves the ring's frequency at given codes (500.103, 500.226,
   500.290 and 500.367 MHz in the snapshots for 4.6, 18.4, 37 and 74 µA), which the ring table
   takes from the same circuit.

Wide tails withheld
   The trial's circuits above (eight-times tails, the wider replica pair half, the tail copy at half
   a tail, the retrimmed node capacitors and xcg at 6.3 pF) ran a whole sign-off of 8c2b9ec alone
   on the machine. Every row was met but the lane at sc (the note above), and the run took 255 CPU
   minutes against 171 to 192 for the narrow tails, with the ring and FFE decks taking about twice
   their CPU seconds a time point; the cause of that was not found. With xgfs at 74 µA (01722fd)
   the logic trained at band 5 fine 189 at sc, and the lane there made 3 errors in 127 checked
   bits with its sampling instant 0.145 UI from the eye's centre (limit 0.1), a margin of 30.1 mV
   against the model's 25.9 mV, and the ring 35 ppm from the model; the cause was not found
   either. The ring's circuits on the tree therefore keep the narrow tails (ring_tails at ss
   −3.0 mV, ring_vddr_worst 185 ppm/mV at ss band 15 fine 255), and both rows stand in
   ``signoff/pending``. A ring deck of the wide tails later took the same CPU seconds a time point
   as the narrow tails' when the two ran side by side beside one development lane run (tails bench
   at tt, 20.6 against 21.7 CPU seconds for 3784 and 3727 time points, development runs on a shared
   machine), so the circuits do not double a deck's cost; the doubling in that run is put down to
   the machine's load, which was not recorded. Scratch restarts of the wide-tail lane at sc (band 5 fine
   189) traced its drift to the trim gate near its floor (note below, and
   ``doc/attempts/ring_tails_2.rst``); four-times tails are attempt 3.

Load law and capacitor bands
----------------------------

The figures in this section come from development runs on the schematics (the bench or a deck of
the block that a note names), unless a note names a sign-off run.

Spacing against the ring stage's gain
   The ring's loads followed a swing law (R = Vswing/I from ring_bias's replica) and the cells' a
   gain law (R = 1.02/gm from ffe_bias's loop), so the ratio of the cell's time constant to the
   ring's period was the ring stage's gain, which goes as the square root of mobility over current.
   The spacing in the ring's own UI ran from 0.83 to 1.18 over the corners and band ends (review
   runs, schematic), and the tap delay reached 580 ps at ss (sign-off run of 0ac5bec, schematic). Every load is now a gain-law load: segments of a res_high_po
   resistor (w=0.35, l=15.5) with a triode pfet trim in parallel, 15 a side in a cell and 7 in a ring
   stage, whose pair and tail are the cell's. The bands switch gate capacitance in the ring stages
   and the same fraction on every post-path node, and the fine code trims the tail current.

Trim conductance at two drops
   At one gate-to-drain voltage a trim pfet at the ring's drop (about 0.34 V at tt) and one at the
   cell's (0.18 V) did not give one conductance a width: at l=0.15 short-channel effects gave up to
   +30%, and at l=0.25 to 0.4 mobility loss gave −3 to −7%. At l=0.18 the two nearly cancel. Each
   supply's gate generator is a full half-stage replica of its own load at its own drop, with a pfet
   level diode from the replica's output to the trim gate that carries the loop's current.

Replica scaling and the loop current's drop
   Replicas built from width-scaled single-finger copies of the tail carried 9% more than a
   half-tail, which put 20 mV between the two generators' gate-to-drain voltages and 2 to 4% into
   the load ratio. The replicas are now full half-stages with the stages' own finger geometry. The
   loop current flows through each replica and adds its own drop, so the vddr generator takes
   exactly 7/15 of it into its 7-segment replica, which makes that drop equal on both supplies.

Copy into the ring's level diode
   The copy of the loop current into the vddr generator has its drain at the ring's trim gate, 0.12
   to 0.17 V at sc, which follows vddr. A plain l=1 copy left that gate 31 µV/mV behind an ideal
   copy, about 30 ppm/mV of ring load conductance. A wide self-cascode (w=32 over w=4, both gates on
   the diode) gives 3.7 µV/mV.

Ring tail copy against vddr
   The vbn diode's drain sat at its own gate voltage (0.75 V) while the ring's tails sit at 0.21 to
   0.61 V and follow vddr, so the tail current moved +150 to +180 ppm/mV and ran 3.5% low. A
   pair-density nfet whose gate is on the vddr generator's replica common mode now holds the copy's
   drain at the ring's tail node. The reference's cascoded bottoms first sat 55 mV into saturation,
   where their output conductance defeated the cascode; a 5.6 kΩ gate resistor and l=1 cascodes
   moved them 0.07 to 0.14 V in. The 34 nA fine units then needed their own resistor-biased cascode
   gate, because at a lower gate-source voltage their bottoms took more drain voltage and left the
   fine diode's cascode out of saturation at ss. A ring tail at l=1 halved the ring's slope against
   vddr with vbn held, but raised the spread of the tuning exponent over the corners from 1.19 to
   1.27, and was not kept.

Fine range with the loop open
   A first measurement of the fine range held the loop current fixed, so the load trim did not
   follow the tail current as the gain loop makes it, and the exponent read 0.15 to 0.18. With the
   loop following the tail it is 0.28 to 0.30, and every ring run in the benches now has the FFE's
   gain loop in the deck.

Band steps of a binary bank
   A bank switches steps of capacitance, so the bands' frequency steps grow about 1.5 times from
   band 0 to band 15 (2.4% to 3.5% at tt, model of a development blocks run, schematic). The fine range must span the largest step plus 1%. A DAC
   spanning 14.5% of the tail current left adjacent bands 0.06% apart at tt, and one spanning 22% left
   0.97% at ss and raised the model's wander at tt to 0.083 UIpp through the larger fine step
   (blocks bench, development runs, schematic and model). The fine diode now takes units in the
   bank's own weights, so the fine LSB goes as 1 / (1 + unit x bank) like the band step.

Bank weights above binary
   The bank's weights were first drawn as 1 : 2.03 : 4.14 : 8.42, so that the bands' frequency
   ratios would come out even, but the step where a higher bit turns over then carries the excess of
   every weight below it: the step from band 7 to band 8 was 1.25 units, 3.4% at ss against 2.8% for
   its neighbours, and left bands 7 and 8 only 0.76% apart at ss and 0.97% at sc (blocks bench,
   development runs, schematic and model). The weights are now exactly binary, and the smallest
   overlap is 1.14% at ss and 1.27% at sc in the sign-off run of 0eaf2d1 (schematic and model).

Fine step against the band step
   The fine step must stay at or under 160 ppm while each band's fine span exceeds its step to the
   next band by 1%. Three fine DACs were tried on the new ring: one spanning 14.5% of the tail
   current in every band (bands 0.06% apart at tt), one spanning 22% (0.97% apart at ss, wander
   0.083 UIpp at tt), and one whose span follows the bank's units (fine step 194 to 240 ppm, overlap
   at least 1.14%). The frequency follows the current only as I^0.28 to I^0.31, and 16 bands over
   the ring's spread step 2.4 to 3.7% in frequency, so the top bands need a span of about 4.5% at
   the corner with the smallest exponent, which puts the first code's step near 190 ppm there and
   higher where the exponent is larger. A bank graded to equal frequency steps (2.7% each) would
   still need about 165 ppm. Meeting 160 ppm needs more bands than the specification's 16. The
   figures are from development blocks runs and the sign-off run of 0eaf2d1 (schematic and model).

Model ring table across bands
   The model's ring frequency with no bank was first taken from every ring run, mapped through the
   bank's unit. Runs in mid bands landed up to 0.19% off the end bands' curve, because the bank's
   capacitance is not exactly linear in its weights, so the table's segments varied in slope from
   0.20 to 0.31 and two runs 0.03% apart in current gave a falling frequency, which stopped the
   blocks bench at every corner (development runs, schematic). The curve now comes from the end
   bands' runs alone, runs within
   0.01% of one current are one point, and each band's row takes a factor from its own runs.

Ring range at ff
   With the ring's and the cells' node capacitors as first sized, band 0 at fine 0 ran at 513.5 MHz
   at ff (blocks bench, development run, schematic), so 500 MHz lay outside the range. Both were made 9.3%
   larger, and band 0 at fine 0 runs at 470.5 MHz at ff.

Band 0 beyond the frequency run's window
   With the larger node capacitors, band 0 at fine 0 at ss runs near 338 MHz (blocks bench, development run,
   schematic), and the short
   frequency run, sized for periods of at most 2.6 ns, held only five of the six rising crossings
   that its fit needs, which stopped the blocks bench at ss. A run with too few crossings is now
   followed by a long run sized for periods of 4 ns, so only the slowest band ends pay for it.

Threshold depth and the post code
   On the load-law circuits the post code trained one or two codes below the code of the largest
   margin (13 against 15 at tt), with the threshold at the lower edge where one in 17 ones falls
   below it. Deeper thresholds bring the low ones closer to the worst patterns: a weight of 127
   with a limit of 64 trained 0, -1, -1 and 0 codes off at tt, ss, sc and ff, but a low one then
   stepped the threshold at once and it swept 4 codes (9 to 12) in lock_adapt_mission. A weight of
   32 with a limit of 127 (one in 33 ones below, four low ones a step) trains -1, 0, 0 and -1 off,
   and every logic-bench case passes (training on each corner's blocks model and the logic bench,
   development runs). The threshold's vote sum is now 11 bits wide, since four low ones at a weight
   of 32 or more overflowed the 9-bit sum.

Correction windows near half a count
   With the ring's fine step at 176 ppm near 500 MHz, the miscount case ended every correction
   window one count off, at fine 155 and 156 in turn, and acquisition restarted until its time-out
   (logic bench, model of the tt blocks run). The last correction window now hands over when it
   reads one count off, and the loop pulls in from there. FINE_GAIN is 2.75 codes a count, from the
   same model. The calibration-failure case slowed the ring by 0.8, which the wider bank still
   covers; it now slows the ring until band 15 at fine 255 runs 5% below 500 MHz.

Ring's bias settles after the start
   A ring run's period settles in two steps: the swing within about five periods, then a second
   mode with a ratio of 0.7 to 0.85 a period, which the short run's single-ratio fit rejects, so
   most short runs at sc and ff fall back on the long run. The second mode is the ring's bias: once
   the ring oscillates, vbn rises 2.4 mV (766.2 to 768.5 mV) and the ring's trim gate falls 2.3 mV
   with a time constant of about 3 ns, the tails' gate capacitance against the bias diode
   (development run at tt, band 15 fine 255, 34 ns, schematic). Even the long run, which times six periods
   after 16 ns, reads 26 to 185 ppm below the last periods of its own run. A lower impedance at
   vbn, or a run that starts from the oscillating bias, would cut both the error and the cost.

Planted fault below the kit's width
   The first third-load patch drew bank segments 0.302 µm wide, under the kit's 0.42 µm least
   width, and ngspice found no model bin for them. Segments narrower than 0.42 µm are now drawn at
   0.42 µm with the length cut to keep their area.

Gain loop under mismatch
   The half-size replica's pair offset (σ about 9.5 mV) against its 60 mV step put about 20% σ
   into the loop's gain, and 30 mismatch samples at tt read 0.48 to 1.59. A plain 0.4 V step cut
   the mismatch spread but spread the corners by 8%, because the trim carries about 40% of the load
   at sc and compresses differently. The step is now one load segment carrying two segments'
   current, twice the cell's own drop at every corner, and the replica is two cells wide; the
   corners agree within ±0.2%. A replica four cells wide gave σ 2.1% against 2.4%. The rest is the
   replica pair's offset (1.8%), the step segment (0.7%), the cell itself (0.6%) and the amplifier
   and bridge (0.4%); a chopped replica or about eight times the replica current would be needed.

Gain loop amplifier and bridge
   An nfet pair with a pfet mirror sat in triode at the bridge's 1.5 to 1.75 V, because a sky130
   pfet diode drops 1.2 to 1.3 V, and the loop gain collapsed; the amplifier is now a folded
   cascode with long pfet sources 0.25 V below vdd. The old resistor sums divided to ground, so a
   0.24% divider mismatch turned the 1.6 V common mode into about 3% of gain; the bridge has no
   path to ground. A step larger than about twice the drop left a stable state with the trims off,
   and a 0.8 pF compensation capacitor gave −22° of phase margin at ff with the bridge poles near
   4 MHz; the step is fixed at twice the drop and a 7.2 pF MIM gives at least 64°.

Kit devices in parallel
   In ngspice ``m=N`` on a kit device draws one mismatch value for the whole group at the single
   device's σ, because the kit's mismatch formulas divide by the square root of ``mult``: two
   15-segment resistors read a ratio σ of 1.26% with ``m=15`` alone and 0.30% with ``mult=15``.
   Every multiplied device in the new netlists carries ``m=N mult=N``.

The fine code as the CDR's actuator
-----------------------------------

The figures in this section come from development runs on the schematics (ring step decks of the
blocks bench's ring run, 70 ns with a step at 30 ns against a run with the codes held, and operating
points of the ring bias over fine 0, 128 and 255 at the band of each corner's 500 MHz codes), unless
a note names a bench run.

Fine step through the gain loop
   The fine DAC switched each unit at its source, so a code edge moved the gate charge of the
   switched units on g1 and vcf, and the ring's loads followed the tail only through ffe_bias's
   gain loop (about 180 ns to half of a one-LSB step, after a wrong-way kick of 8 to 16%). Each
   unit now conducts at every code and is steered between the sum diode and a dump, a copy of the
   sum diode with its own base current, which sits within 6 mV of gp0 over the fine range at tt.
   Twins of the fine units on g1 sink the same code's current through a resistor at each gate
   generator, so both trim gates step with the tail at once, and the gain loop's current moves 3
   to 11% as far over the fine range as it used to (2.3 to 2.6 µA at tt where it moved 3.6 to
   7.7 µA).

Feed-forward at grep
   The first twins sank their current from each generator's grep. The ring's grep is also the gate
   of the tail copy's cascode (xmr), which holds the copy's drain at the ring's tail node: grep fell
   70 mV over the fine range at tt, and the tail at fine 255 rose 1%. The twins now sink from the
   level device's source through a resistor (ffs, xgs) when their bit is set and from grep when it
   is not, so grep carries one current at every code and only the level device's source steps.

Trim gate on a diode at a microampere
   With the feed-forward in, the ring's trim gate still followed with a time constant of about
   10 ns at tt, where the level diode carries about 1 µA into some 250 fF, and for the first few
   nanoseconds the frequency moved with the tail alone. The level device's gate is now driven by a
   source follower from its drain, a loop that puts the gate where the device carries the loop's
   copy, and the trim gate follows ffs within 2 to 3 ns. With the follower at about 1.2 µA/µm the
   level device kept only 0.05 to 0.07 V across it at ss, out of saturation, and the ring's trim
   gate sat 6 to 12 mV off the cells'; at about 0.07 µA/µm (64 µm at 4.6 µA) it keeps 0.2 to 0.4 V.
   A follower at 256 µm and 18 µA put so much gate on the drain node that the trim gate lagged the
   tail again (the frequency dipped to −0.7 of the step at 5 ns at tt).

Cells' copy a volt above its diode
   Behind the follower the vdda generator's copy of the loop current (xgis) sat about 0.8 V above
   its diode and carried a few percent more than it, so the cells' level device ran denser than
   the ring's and the ring's trim gate sat 5 mV high at tt and 17 mV at ss. Both generators' copies
   are now cascoded on their diodes' own gates.

Ring's load at sc
   The ring's old copy of the loop current ran about 4.5% dense at sc, where its wide cascode sat
   near triode at vbp = 0.12 V, and that had put the ring's load about 2% above the cells' there.
   With both copies exact the load ratio read −3.1% at sc. A 2.3 kΩ resistor in the ring's
   level-device path alone (xgx) lowers its trim gate by the loop's copy, which is large only at the
   slow cold corner, and the load ratio reads −0.24 to +0.77% at the four corners (the load figure
   of the blocks bench run on its own).

Ring span at the slow corners
   With the ring's feed-forward at the cells' density, the ring's fine range came out 4% short of
   its old range at ss and 11% short at sc, because the old copy had gone further into triode as
   the loop current rose over the codes; the fine span over the band step fell to 0.65% at ss
   (row at least 1%). The ring's feed-forward resistor (xgs) is now 20% longer than the cells'
   density gives, so its range is 4 to 8% wider than before at tt, ss and ff and 4% short at sc.

Switch charge on the steered nodes
   One steering switch for each unit (``m`` equal to the bit's weight) coupled several millivolts
   into ffs at a carry. Each bit now has one switch on each side and a dummy on each steered node
   driven by the complement. The dummy on ffs is off at that node's level, so its two overlaps
   cancel the saturated switch's drain overlap at every corner; the switch into gp0 is in triode,
   and the share of its channel charge that reaches gp0 changes with the corner, so its half-size
   dummy cancels the charge at the one-LSB steps but not at every carry. At 127 to 128 gp0 still
   moves 0.2 mV the wrong way at tt, twice the step's own change, and the ring's frequency follows
   it (open, rows ``fine_step_settle`` and ``fine_step_wrong_way``).

Slow edges on the steering switches
   Weak inverters gave the switches 2 ns edges, so that a triode switch's charge divides evenly. The
   two gates then crossed near mid-rail with both switches off, the twins' drains collapsed, and
   ffs moved 55 mV at the carry 63 to 64 at ss. The switches take the code's own edges again.

Cascodes above the switches
   With each unit's switch pair below a cascode on each side, the switches' charge stays off gp0,
   but the idle side's cascode source floats up, and at 127 to 128 the MSB's 128 units spent about
   4 ns recharging it: gp0 moved 4.6 mV and the ring 3000 ppm the wrong way at tt. The cascode stays
   below the switches.

Twins' ratio at a carry
   The twins' drains sat at their steering switch's source, which moves with each bit's current, so
   a 7-bit carry (63 to 64 at ss) put about an LSB's error into the feed-forward and left a slow
   remainder on the gain loop. The twins now have the fine units' cascode on vcf.

Tail ahead of the trims
   Once the trims followed within a few nanoseconds, the tail still led them after a step and the
   frequency dipped at 5 ns (to 0.14 of the step at tt). A 1.6 pF MIM from the sum diode to vdd slows
   the tail to the trims' pace, and the one-LSB steps rise without a dip at tt and sc.

Band table at a band-dependent tail
   The twins' current through grep follows the band's fine LSB, and grep is the tail copy's
   cascode gate, so the tail at fine 0 now rises 0.29% from band 0 to band 15 (ss). The band table
   took the bank unit at fine 0 from bands 0 and 15 as at one current, and its points of the ring
   with no bank crossed (frequency not rising with current). Band 15's fine-0 run is now brought to
   band 0's current along the band's own power, as its fine-255 run already was.

Ring runs after the start
   The new bias rings for about 20 ns after the ring starts, so a frequency run reads five periods
   from 28 ns and the long run six from 40 ns, and a run whose periods already agree within 4 ppm
   reads their mean rather than a geometric fit.

Ring in the lane against the half lane
   With the table read after the bias settled, the lane's ring at tt still ran 154 ppm below the
   model (row ±150). The half lane's vdda fed only the FFE bias and the buffer's bias diode, while
   in the lane the front end and the FFE cells draw about 7 mA more through the same bond wires:
   vdda sat 4 mV lower, the gain loop's current moved with it, and the ring ran 142 ppm slow in a
   half lane with a 10 mA load on vdda. The half lane now carries the front end's and the cells'
   mean current on vdda (the front-end operating point's current less the FFE bias's own), and
   the lane at tt reads −45 ppm (development run of the lane bench). The lane's snapshot is taken
   at 40 ns and carries both bias blocks' nodes, so that the lane does not start from the bias's
   operating point.

Supply offset in another band
   In the sign-off run of 60b8cb2 the lane's ring at ss ran 1670 ppm below the model. The model put
   the trained ring at band 14 fine 58 and took the half lane's supply offset there (−743 ppm), but
   the logic's search kept band 13 and trained at fine 232, where the half lane at the search's
   codes (band 13 fine 223) read −2337 ppm: at ss the ring's offset on its filtered supply grows
   with the tail current. When training ends more than 16 fine codes or a band from the model's
   offset run, the lane bench now runs the ring and the half lane at the logic's codes and compares
   with the offset found there; the sign-off run of 1829f4b reads +58 ppm at ss.

An idle tap's leakage
   The post tap's weight at code 0 read +1.7 × 10⁻⁹ at ss, and the parameter check, which refused
   any positive post weight, stopped the blocks bench. A weight within 10⁻⁶ of zero is now an idle
   tap's.

Overshoot past the model's bound
   The model refused step responses beyond twice the change as a wrong unit, and the mean of the
   one-LSB steps at ss reaches about 2.7 times its change at 4 ns, as the trims move ahead of the
   tail. The bound is five times the change.

Front end and FFE core
----------------------

Termination head resistance
   The res_high_po head resistance of a 5.73 µm device (60 to 75 Ω) is already more than a 50 Ω
   leg. Each leg is six 296 Ω devices in parallel.

Buffer peaking
   Tail junction capacitance against the degeneration gave 3.7 dB of peaking at 8.7 GHz. Shorter,
   narrower tail fingers leave about 2 dB above 5 GHz.

Buffer gain spread
   The gain ran from −0.1 to −3.5 dB over the corners because the tail's output resistance sat in
   parallel with the degeneration near the triode edge at ss. The input common mode was raised to
   0.76 vdd and the tails lengthened to 0.35 µm, for −2.7 to −3.2 dB.

Buffer output level
   Resistors sized from the sheet value alone came out 20% high because of the head resistance, and
   x0 sat 0.6 V below the line's common mode. The loads are now 240 Ω and the degeneration 480 Ω.

Tap linearity
   One shared signal pair gave a transconductance that went as the square root of the code, a post
   reach of 1.14 and coarse steps near the peaking floor. Each code segment now has its own pair at
   the same current density.

Threshold DAC
-------------

Simulation cost
   The first DAC, a 126-unit string with two pfet binary-tree selectors, was static but its 276
   transistors were evaluated at every time point of the lane, about 30 CPU seconds per 40 ns. It is
   now a pair of R-2R ladders with 24 transistors, monotonic with a 5.0 to 5.6 mV step over the
   corners.

Head resistance ratio
   res_high_po's head has no temperature coefficient and its own corner factor, so resistors of
   different length hold their ratio to only about 0.03%. Every ratio that sets the zero level or
   the binary weights is made from nearly equal lengths.

Samplers and demux
------------------

Latch memory
   A NAND latch driven straight from the StrongARM's output nodes changed their load with the last
   decision, a 10.9 mV systematic offset. Inverters now buffer a NOR latch.

Slow first StrongARM
   Clock-to-q was 460 ps at tt and 600 ps at ss, because all current flows through the long input
   pair. A shorter, wider pair (4.7/0.3) and smaller regenerating nodes brought it to 317 and
   406 ps.

Double-tail latch
   It was faster, but its pfet latch mismatch reached the input at 0.77 V/V, 11.9 mV rms over 30
   samples. The plain StrongARM was kept.

Hysteresis at sc
   Removing the pair-drain reset left nodes partly charged at sc, an 8.4 mV offset that followed the
   last decision. A 0.5 µm drain reset and a 1 µm reset on the output nodes were kept.

Offset on the lane's clock
   Clocked through clock_buffer in the lane's instance order (bench offset_clocked), the data
   sampler with a 4.7/0.3 pair, 2.5/0.3 latch nfets and a 10 µm tail read 21.8 mV at sc (sample 2
   of 1 to 30, rms 8.7 mV) and 24.7 mV at tt (sample 34), over the 20 mV limit. The offset deck,
   whose sampler follows two inverters, draws other values and had read 16.7 mV at worst. Shifting
   one device's threshold by 10 mV on the nominal models moved the input threshold by 1.03 to
   1.06 V/V for the pair, 0.77 to 0.80 V/V for a latch nfet and under 0.05 V/V for any pfet, so
   the latch nfets (5.3 mV sigma each) spread the offset as much as the pair (3.6 mV). The strong
   tail ran the pair at a high overdrive, so y0's difference had grown little when the latch
   nfets turned on. The pair is now 8/0.3 (2.66 mV), the latch nfets 5/0.3 (3.5 mV) and the tail
   7 µm, which brought the latch's share down to 0.51 to 0.62 V/V. The resets grew with the nodes
   (1.5 and 0.75 µm), because 10 µm latch nfets on the old resets left the nodes partly charged at
   sc and showed about 1 mV of offset that followed the last decision at tt. A 9.4/0.3 pair on the
   10 µm tail gave about the same spread (5.75 mV rms at tt over samples 1 to 30, against 5.58) for
   20 fF of input load, and a 7/0.3 pair with 7.5 µm latch nfets widened the aperture to 62 ps at
   tt. With the sampler decks of the blocks bench at nominal models, the input load rose from 10.2
   to 17.3 fF a side and the aperture from 45.6 to 51.2 ps at tt (61.6 ps at ss, from 53.9), with
   clock-to-q unchanged (312 ps at tt, 400 ps at ss); these screening figures are from scratch
   decks of the schematic. In the sign-off run of 59b862a (schematic) the offset rows read 10.8 mV
   (offset, 30 samples at tt), 16.2 mV (offset_clocked, 60 at tt) and 13.2 mV (30 at sc) at worst,
   and the larger load took y0's eye height in the lane from 128.9 to 105.9 mV at ss and from
   132.1 to 108.1 mV at sc (sign-off run of 5e69892 before it).

Logic bench record after the sampler change
   The logic bench's parameters recorded again from a tt blocks run on the grown sampler (aperture
   51.2 against 45.6 ps, and the half lane's supply offset a few ppm apart; schematic) made the
   lost_lock case fail in a development run of the logic bench (model). After lost lock at fine 255, the logic ran two band searches and their correction windows
   with the ring still drifting at −25.45 ppm/µs and reached the fail state as a third search began
   (band 12 fine 128 at 896.7 µs), while the
   record made before the change reacquires at band 8 fine 136 at 875.8 µs after the same two
   searches. A correction window of 16.4 µs sees about 420 ppm of drift, so which search converges
   depends on small differences in the ring's table. The committed record is the earlier one, and
   the miss stands in ``signoff/pending`` (``logic-record-lost-lock``).

Shorter offset runs
   To cut the cost of offset_clocked, a deck that bisected over ±50 mV in 12 steps and read the
   decision at 3.1 ns (the second clock edge) in place of 5 ns was run on samples 31 to 60 at tt
   (development run, schematic). Sample 36 read 4.6 mV against 11.0 mV in the sign-off run of
   cc154ec, and four others moved by 0.6 to 1.0 mV, so the decision still depends on the start of
   the run at the second edge. The deck keeps its 5 ns runs and 14 steps.

Blocks bench time-out
   In the sign-off run of cc154ec the blocks bench took 2668 CPU seconds at tt and did not finish
   within its 45 minutes at ss, sc and ff. The time-out is now 90 minutes, as the lane's. In the
   sign-off run of 59b862a, on the same machine, the bench took 2542 to 2656 CPU seconds a corner,
   and the benches took 1.15 to 2.9 times their CPU seconds of the sign-off run of 5e69892.

Demux hold
   Capturing the early half on clk7 gave 0.37 ns of hold against 0.77 ns of setup. Capture moved to
   clk6 and clk2 through two more inverters, which balances the window (0.67 ns setup, 0.51 ns hold
   at tt).

Demux flip-flops
   The 41 static transmission-gate flip-flops with keepers took 16 transistors each, half of the
   lane's. Without keepers a flip-flop takes 8, and its master and slave nodes float for at most
   half a clk250 or clk125 period. In the demux deck the inner margins at tt are now 0.66 ns of
   setup and 0.53 ns of hold, with the outputs 1.73 ns and 2.21 ns from the rise of clk250, and the
   words come out right at every corner. The flip-flops lose their state when the clocks stop, which
   the logic must treat as no data.

Clock buffers, divider and supply
---------------------------------

Buffer skew with load
   A three-stage buffer with a 6 µm nfet driver moved 18 ps between 20 and 55 fF of load. Four stages
   with a fan-out of about 2 move 4.2 to 5.8 ps at every corner.

Missed edges at sc
   A cross-coupled pair right after the self-biased first stage added hysteresis, and at sc with
   0.3 V of input the buffer passed every third clock. Only a weak pair after the second stage was
   kept. The duty and delay measurements now reject irregular periods, which had hidden this.

Divider delay
   Three gates after the slave latch put clk250 208 ps after clk0 at tt. It is now driven from the
   slave node, 108 to 190 ps over the corners.

Ring filter drop
   A 10 Ω ring filter dropped 30 mV and moved the ring 1 to 1.5%. It is now 5 Ω with 150 pF, about
   15 mV.

Inline comments
   A trailing ``*`` comment on a device line made ngspice report an empty netlist. Size reasons are
   written after ``$``.

Offset bench common mode
   The offset bench biased the sampler at 1.1 V through 50 Ω legs, while y0 sits at the FFE
   summing load's common mode (1.384 V at tt, 1.129 V at ss, 1.356 V at sc and 1.573 V at ff with
   the main tap at 24). For the same 30 mismatch draws of the sampler at tt, the worst offset rose
   from 13.2 mV at 1.1 V to 15.5 mV at y0's common mode through y0's own network. The deck now
   drives the sampler from a copy of y0's network (D6 and the main tap on D6's load, the input
   buffer for x0's level), and the clock and sampler come first in it because mismatch is drawn in
   instance order.

FFE gain loop under mismatch (open)
   With ffe_bias in the offset deck, its replica's gain settled anywhere from 0.48 to 1.59 over 30
   mismatch samples at tt, against its target of 1.02, and y0's common mode from 0.59 to 1.62 V
   (the sampler's offset read 209 mV at 0.59 V). The loop compares levels near 1.6 V through
   resistor sums against a 62 mV replica step, so 3 mV of amplifier offset or 1% in one summing
   resistor moves the gain by 10 to 15%. The offset deck holds vbn and vbp at ffe_bias's nominal
   outputs for each corner, so it measures the sampler alone. The loop needs a larger replica step,
   larger devices and wider resistors, and a row of its own over mismatch samples.

Data's pull on the ring
   Clocking half-lane runs at sc give −40 ppm for PRBS7 against rest, with 0.1 ps of clock-buffer
   delay between them. Splitting the supplies one at a time puts that residue on the samplers' and
   demux's current on the shared clock supply (samplers and demux on their own supply: +6 ppm;
   clock buffers on their own: −20 ppm; the ring on its own ground wire: −61 ppm). In every run
   the first 8 ns ran up to 15,000 ppm slow while the clock buffers' coupled bias and the supply
   network settled, so the first lane's 660 ppm and 18 ps compared that start-up with the settled
   ring. No coupling path was removed, and the model's supply offset, taken with PRBS7 flowing,
   carries the −40 ppm.

Crossed corners
---------------

Each block's shortest bench ran once, outside CI, at six crossings of process, supply,
temperature and passives that the specification's ranges allow: ff at 1.71 V and 105 °C with
res and cap low, ss at 1.89 V and −40 °C with res and cap high, ss with res and cap low and ff
with res and cap high at their own corners' supply and temperature, and tt at 1.71 V and 105 °C
(high) and at 1.89 V and −40 °C (low), with sf at 1.89 V and −40 °C (low) as a seventh. On the
load-law circuits the runs were the ring's band ends and codes, the stage gain and load ratio and
the delay cell (a development bench of those calls), the tap bench and ffe_op. Three cases fail
and stand in ``signoff/pending`` (crossed-ffe-line, crossed-spacing-ff, crossed-ffe-gain); the
band margins there are 3.55% (ss, res low, band 15) and at least 13.1% at band 0, the tap delay
481.6 to 494.8 ps, ffe_headroom 385.6 to 651.2 mV and the load ratio −1.14 to +1.41%
(development runs, schematic).

Ring current follows the supply (mended)
   On the circuits before the load law the ring's control current rose about 12% between 1.71 V
   and 1.89 V (680 ppm a mV at ss, −40 °C), through channel-length modulation in the three l=1 nfet
   copies of ring_bias, and band 0 at fine 0 reached 500.0 MHz at sf, 1.89 V, −40 °C. With the
   cascoded ring_bias and its own gate generator on vddr, band 0 at fine 0 runs 14.3% and 15.1%
   below 500 MHz at tt and sf, 1.89 V, −40 °C (development runs, schematic).

Input line at ss with res low (open)
   At ss with res and cap low, 1.71 V, 105 °C the six-cell line gain at DC is 0.69 and the post
   tap reaches only 0.97 of the main tap. x0 sits 64 mV off balance with no input and at 1.35 V of
   common mode, 0.16 V below the line's, so D1's tail node falls to 0.32 V against 0.45 V in the
   other cells. ffe_op does not check D1's pair. The tap delay there is 483.1 ps (development
   runs, schematic).

Cell gain at ff, hot and low supply (open)
   At ff with res and cap low, 1.71 V, 105 °C the delay cell's DC gain is 1.042 and the ring
   stage's 2.057 while the gain loop balances (its bridge inputs 0.3 mV apart), so the cells'
   small-signal gain departs from the replica's gain over its step of twice the cell's drop. Which
   part of the cell or the load makes the difference there is not isolated yet (development runs,
   schematic).

x0 follows the resistor corner
   x0's common mode followed the rx_buffer's res_high_po loads, 0.1 V higher at res low, because
   the tail was a plain copy of iref. At ss with res and cap low, 105 °C, the FFE had 48.9 mV of
   headroom (at least 50). The tail is now a reference voltage across 20 res_high_po units of the
   loads' own size, so the loads drop 31/80 of that voltage at every resistor corner, and x0's
   common mode holds within 1.2 mV over res low, typical and high at each process corner (1.448 V
   at tt). The reference is iref's diode at 12 µA/µm, the nfet's temperature-stable point, which
   drifts 5 mV from −40 to 105 °C. ffe_op at that crossing now gives 117.9 mV (50.8 mV with the
   old buffer in the same development run), and at the locked ss corner 106.9 mV, down from 172 mV,
   because x0 no longer falls with res high (schematic, development runs). The tap delay at the
   crossing, 586.7 ps, comes from the FFE's spacing law and not from x0: moving x0 by 50 mV moved it
   by 1 ps.

Buffer reference mismatch and supply
   With one bias-diode finger behind the new reference, x0's common mode spread 16.6 mV (σ, 60
   mismatch samples at tt) against 11.8 mV before, because the reference amplifier and its pfet
   copy add their mismatch to the diode's; two fingers bring it to 12.1 mV. The tail current first
   rose 142 to 223 ppm/mV of vdd, because the tails' drains ride on the pads' common mode while
   the bias diode's drain sat at its gate. A replica of the pair device, gated by the pads' common
   mode, now holds the diode at the tails' drain voltage, and the tail moves −3.7 to +7.3 ppm/mV
   (schematic, development runs at the four corners and two crossings).

Measurements
------------

Eye centre on a flat top
   The first eye measurement picked the first phase of a flat top, 0.06 UI in place of 0.5. It now
   takes the middle of the run of phases at the best height.

Eye width at the slot edge
   When the bit slot started inside the eye, the width came out at about half. The zero-level margin
   is now extended one slot either side with the same bit's labels.

Records of unmet rows
   The first records of the fine step's and the cell gain's three attempts were written as text in
   the rows' out_of_reach lists, and the sign-off run of 0eaf2d1 reported each as a missing file.
   Each attempt is now a short record under ``doc/attempts/``, which the lists name.

Logic
-----

Fine correction gain
   The first acquire stepped the fine code by a fixed 3 codes a count, which assumed 156 ppm a
   code. The ring at tt moves about 115 ppm a code (the model of the tt blocks run), so the
   corrections fell short and ran out of windows even 0.2% from a band centre. The correction now
   takes a secant step: the first step uses 4.25 codes a count, and later steps use the count
   change per code change measured over the last two windows, clamped to half and twice that.

Count quantisation in the secant
   A window count can read one high or low, and a slope taken over one or two counts pulled the
   gain to its limits and cost a retry (acquire took 179 µs on synthetic parameters). The slope is
   now taken only over at least 4 counts, and an error of one count steps by half the gain.

Lock on a slipping loop
   A loop that slips sweeps the whole UI, so its early and late votes cancel, and the balance of
   1/16 over 1024 words passed a loop slipping at 1277 ppm (3 to 8% imbalance) while it failed a
   locked one whose data-dependent jitter biased the balance to 7%. A locked loop samples at the
   eye centre, where its edge samples sit on the transitions and the votes of a word are mixed,
   while a slipping loop spends most words where every transition votes the same way. Lock now
   also needs at most an eighth of the window's words to be one-sided (two or more votes, all
   agreeing), and the balance limit is 1/4. In a word-level emulation on the tt model a locked
   loop showed under 1% one-sided words, with and without random jitter, and a loop slipping at
   ±1277 ppm showed 51 to 56%.

Pull-in from a count's residue
   With an integrator step of 2^-8 LSB a word, a word-level emulation on the tt model took 180 to
   190 µs to pull in from 1277 ppm, longer than the lock time-out. The integrator now steps 2^-4
   LSB a word in lock and halves its step every 256 words down to 2^-8 after lock (gear shifting,
   as in Van Lombergen, Burst-mode Electronic Equalization for Future Optical Access Networks,
   section 2.7). The ±1277 ppm hand-overs now pull in within 13 to 14 µs in the RTL.

Post adaptation dither
   With an accumulator of 16 agreeing signs the post code wandered one code either side of its
   best value, the last-window check failed and adapt timed out. The accumulator is now 64.

Post adaptation past the largest eye
   With the step runs taken with the samplers firing, sign-sign LMS on the first post-cursor
   settled the post code at 18 on the tt model, where the largest eye is at 12 (112 against
   156 mV), because the post path's six cell poles spread the post tap's pulse over the first two
   post-cursors. The post vote now takes only samples whose two earlier bits agree, so it cancels
   their sum, and the code settles at 15 (139 mV) in the logic bench and at 14 in training at
   every corner.

Post adaptation against the largest margin
   Cancelling the sum of the first two post-cursors against the median level of the ones is not
   the largest margin when six cell poles spread the post tap's pulse over two UI: on the tt model
   it settled on post 15 where the largest eye is at 12 (139 against 157 mV), 2 to 4 codes high
   over channels of 8 to 21.5 dB, and the reset code of 8 left a closed eye from 20 dB on. The
   threshold now moves by sign-sign LMS with a one below it weighing 16 against a one above it, so
   it settles on the lower edge of the ones, and only those low ones vote on the post tap, against
   the majority of their three earlier bits. The reset post code is 13. On the tt model the post
   code trains to 12, the code of the largest margin, and within one code of it from 8 to 23 dB
   (development runs of the logic bench on the model of ``tests/cases/model_tt.json``; the figures
   before the change are from the same bench on the old rule).

Vote on two equal earlier bits
   With the threshold at the lower edge of the ones, the lowest ones on long channels follow a
   single zero after ones, which the post tap lowers most, but a vote taken only on two equal
   earlier bits skipped them, so the code settled one high from 11 to 23 dB (at 17 dB, 14 against
   13, 53 against 55.5 mV, development run of the logic bench, model). Voting against the majority
   of the three earlier bits gives every sample its sign.

Threshold sweep in adaptation
   With a low one stepping the threshold down on every vote, the threshold swept 4 codes (13 to 17)
   and failed the settled check of lock_adapt_mission. A low one now weighs 16 against an
   accumulator limit of 64, and the threshold sweeps 1 to 2 codes (development runs of the logic
   bench, model).

Constant selects in Icarus
   Sign-extending an accumulator by concatenation inside ``always_comb`` drew Icarus's "sorry:
   constant selects in always_* processes", which fails the lint. A size cast of the signed value
   extends the same way in Icarus and Verilator.

Flat top of the margin
   At 8 dB the worst one hardly depends on the post code (159.1 to 159.2 mV over codes 9 to 11 in
   a development run of the logic bench, model), so
   the largest margin names a code 2 away with nothing lost. The code error is taken against the
   nearest code within 1 mV of the largest margin, which is below what the 5 mV threshold step can
   tell apart, and the strict figure is printed beside it.

Icarus cost
   Per-bit loops in the phase detector's and PRBS checker's combinational blocks cost about
   0.75 ms of CPU a word. Vector operations and an adder tree brought it to about 0.4 ms.

Lost-lock ramp
   A loop following a frequency ramp leans to one side (a balance of 0.12 at a quarter of the rate
   the integrator follows, 0.26 at half), so the lost-lock case ramps the ring at a quarter of
   that rate and checks that lost lock is flagged at the fine code's end.

Jitter-tolerance search
   After a first failed trial the search reacquired, and the old lock rule passed a slipping loop,
   so every smaller amplitude failed too and the estimate read 0. Each trial now starts from the
   trained state, restored by backdoor, and runs a fixed count of words.

Model and its parameters
------------------------

Non-monotonic tap weights
   The main tap's weight rose 0.109, 0.159 and 0.268 for codes 1 to 3 and then fell to 0.208 at
   code 4, because segments 0 to 2 shared minimum-width pairs at two and four times the current
   density of segments 3 and 4. Longer channels on segments 0 to 2 and a wider dummy pair made
   the weights monotonic at tt, ss and ff (0.0504 a code at tt).

Tap bench's operating point
   The tap bench ran the same FFE operating-point sweep as the ffe_op bench, at its own ring
   codes, and printed four figures that no row read. The sweep took 17 to 195 CPU seconds a corner
   in the sign-off run of d52dfb5 (schematic), and again under the planted delay-cell fault. The ffe_op bench
   alone runs it now.

KLU and DC sweeps
   Under KLU every DC point of a deck that holds ffe_core or ring_bias fell back on gmin stepping
   (121 points took 38 s), where the sparse solver's fresh solve at every point converged at tt and
   ss, so the FFE DC decks of the model run on it. At ff (−40 °C) every point fell back under both
   solvers, even for a source that drives nothing (138 s). The cause is the fresh solve at every
   point (note above, DC sweeps solved afresh at every point).

Pulse run stalled with a short fine reference
   With the fine reference diode drawn at 16 units in place of 26 the blocks bench's x0 pulse run
   at ss did not pass 0.2 ns in 400 s under KLU (development rerun of the deck, schematic), and
   CI's run of the planted fault on 368609d ended without a wander figure. At 8 units the same
   deck stalled at tt under the sparse solver too, taking 23
   Newton iterations a time point in its first 50 ps. It ran with method=gear, or with a 1 TΩ shunt
   at every node (``rshunt=1e12``), in 19 to 31 s. With KLU and the shunt, the deck of the design
   as drawn then stalled at ff in a CI run of b134963 (20 CPU minutes and unfinished, stopped),
   while the sparse solver with
   the shunt ran it in 24 s, and ran the decks of tt, ss and sc, of the lanes and of the planted
   fault at every corner (43 to 52 s, ten at once). The pulse deck now runs the sparse solver with
   the shunt; x0 moved by under 25 µV in pulses of 256 to 288 mV against KLU alone.

Planted fine-unit fault
   Figures here are from development blocks runs of copies patched with each unit count
   (schematic block runs, model wander). With 16 units in place of 26 in the fine reference (a
   fine step 1.6 times too large) the blocks bench gave 0.070 UIpp of wander at tt, under the
   0.08 limit, and CI's run of the fault on 368609d ended with no value at ss (the stall above).
   With 12 units wander reached 0.092 at tt but 0.076 and 0.074 at ss and sc, and at ff the logic's
   acquisition ran out of time. Its fine step there was 334 ppm, 2.1 times the nominal 159 ppm,
   past the correction gain's clamp at half the nominal codes per count; the run was not traced
   further. With 8 units acquisition failed at tt as well. None of these unit counts both let
   the logic train at every corner and moved the wander row past its limit at one, and a bench
   that stops on a failed training gives no figure at all. The fault now draws the reference at
   52 units, which halves every band's fine range and opens gaps between the bands: the band
   overlap went to −0.15, −0.13, −0.25 and −0.18% at tt, ss, sc and ff (development blocks runs),
   against at least 1%, and CI's run of the fault on 43b12e3 caught it. The blocks bench now
   prints its block figures and ``training_failed = 1`` when the logic does not train (as at ss
   with this fault), and the rows that need a trained logic get no figure.

Idle samplers under KLU
   A transient of ffe_core with the nine samplers idle on y0 took 47 CPU s a simulated ns under
   KLU against 3.3 s under the sparse solver, so the step deck runs on the sparse solver. The
   clocked half lane runs twice as fast under KLU and stays on it.

Printed values in the log
   ngspice's gmin-stepping notes can interleave with printed values in the merged log
   (``6.6953620335e-0Note: ...``). The model's runs read raw files only.

x0 pulse length
   The channel delays the pulse by 7.4 ns, so a 24 UI record ended at 2.4% of the peak. The pulse
   run now records 32 UI.

Supply offset of the ring
   The clocking half-lane run puts the ring 4615 ppm below its ideal-supply frequency at tt, 6228
   at ss and 5210 at ff (schematic), most of it the supply filter's drop (vddr 15.7 mV below vddc
   at tt). The model carries it, so the logic's codes land the lane's ring near 500 MHz without a
   code move.

Ring row on a model that training did not use
   The model held one supply offset, measured at the codes where it expected training to settle.
   At ss those were band 14 fine 58 (−743 ppm), while training settled at band 13 fine 232, where
   the tails sat at the edge of saturation and the offset was −2470 ppm, and the lane bench then
   ran the offset again at the trained codes and compared the lane with that second model, on which
   the logic never trained. The model now holds the offset at the 500 MHz codes of both bands that
   reach them and follows the tail current between the two, and the lane compares its ring with
   the model that training used. On the circuits before the wide tails (development lane run of
   fdbeb88 at ss, schematic) the search's codes (band 13 fine 223) gave −2337 ppm, band 13 fine 242
   −2615 ppm and band 14 fine 58 −743 ppm, training kept band 14 at fine 50, and the lane's ring
   ran 50 ppm from the training model. With the wide tails the two offsets at ss read −468 ppm
   (band 14 fine 148) and −373 ppm (band 15 fine 19), and the lane's ring ran −43 ppm from the
   training model (development lane run of the merged circuits at ss, schematic).

Lane with the logic
-------------------

d_cosim outputs at the operating point
   d_cosim holds every output at 0 through the operating point and sends the logic's time-zero
   values one delay later, so the analog side would see every code at 0 at time zero. Each code
   bit now passes a d_dlatch whose initial value is the trained bit, enabled by an output that the
   logic raises at time zero. The lane then checks that the logic's first outputs equal the trained
   codes, so the latch cannot hide a preload fault.

Inputs from ngspice at start
   Icarus's link to ngspice sets every input to 0 at the start, so an rst_n taken from the deck
   would start asserted. rst_n, hold and the register port are tied inside the lane's wrapper.

Time step with XSPICE devices
   With any XSPICE device in the deck, ngspice cuts trtol from 7 to 1, which doubled the time
   points (1892 against 893 in 5 ns at tt). The adc_bridges alone caused it. The logic's deck lines
   set ``xtrtol=7``, the tolerance every other lane deck uses.

Pulse run at sc
   With the samplers clocked by the lane's clock buffers on the bond-wired vddc, the lane's pulse
   run at sc had not finished 2 ns after 24 CPU minutes, while the same deck with the clocking on
   its own supply ran 2 ns in 22 s. The pulse run's clocking now has its own supply, because the
   latency that it gives does not depend on the clock supply.

Ring against the model at ss and sc
   In the sign-off run of 61d9e42 the lane's ring at the logic's codes ran 42, 325, 584 and 162 ppm
   above the model's frequency at the same codes at tt, ss, sc and ff. At sc the search's highest
   measured point was 494.4 µA (500.6 MHz on ideal supplies), and training settled at band 9, fine
   199, 504.2 µA, above it. There the model followed the line in log-log to band 15, fine 255
   (616 µA), a slope of 0.39 against the ring's 0.45 near 500 MHz, about 600 ppm low. The supply
   offset was also taken at the search's codes. The blocks bench now finds the codes at which the
   model puts the ring at 500 MHz +300 ppm in the lane (the data offset that training runs at),
   and runs the ring there on ideal supplies and in the clocking half lane. The model then holds a
   measured point and the supply offset at that current. In the sign-off run of 43b12e3 the lane's
   ring ran −0.02, +0.6, −54 and −20 ppm from the model at tt, ss, sc and ff (training settled at
   band 11, fine 138 at ss and band 9, fine 193 at sc, against the predicted band 11, fine 141 and
   band 10, fine 66, which carry about the same current).

Sampling drift at sc
   The lane sends its data at exactly 2.0 GBd, while the logic was trained with the data 300 ppm
   fast, so its integrator holds the ring about 300 ppm above the lane's data, plus the model's
   ring error. In the sign-off run of 61d9e42 that was 780 ppm at sc, which moved the sampling
   phase about 0.11 UI over the 143 bits of the run, and the mean instant stood 0.122 UI from the
   eye centre (0 errors of 127). With the ring's run at the lane's codes (note above) the ring ran
   187 ppm above the data at sc, and in the sign-off run of 43b12e3 the instant stood 0.040, 0.074,
   0.057 and 0.006 UI from the centre at tt, ss, sc and ff.

Logic's PRBS checker in the lane
   In the sign-off run of 61d9e42 the logic's PRBS7 checker read 115, 167 and 79 errors at ss, sc
   and ff, and was out of sync at ss, while the samplers' decisions held 0 errors of 127 at every
   corner. The preload had set the checker to its state at the end of training, in sync with the
   model's stream, whose phase the lane's PRBS7 does not share, so it counted every word until it
   lost sync and needed four clean words to find the lane's stream again. The lane now starts the
   checker from its reset state; in the sign-off run of 43b12e3 it came into sync and counted 0
   errors at every corner.

Lane pulse runs at tt
   In the sign-off run of 43b12e3 the lane's two pulse runs (front end and samplers clocked, the
   probed bit 0 and 1) took 1436 CPU seconds at tt against 282 to 365 at ss, sc and ff, which put
   the lane's own part at 12.3 CPU seconds a bit. The probed-bit-0 deck of that run, rerun alone
   (development runs at tt): it spent 2148 of its 6360 time points in the first 50 ps, at steps
   of 10 to 40 fs. To 60 ps it ran in 4 s and to 1 ns it had not finished after 15 minutes, so the
   trouble depends on the step sequence. With the nine samplers left out it ran 1 ns in 16 s, with
   the divider left out it still stalled, and it stalled too with the bench ring started at 0 ps
   or started 30 mV off its common level. Until the data arrive, 6 ns into the run, y0 is balanced
   to the last bit, so each sampler's decision resolves from round-off alone. With 1 µA across y0
   (2.8 mV at tt, 4.1 mV at ss), alike in both runs and so absent from the pulse, the whole deck
   ran in 154 CPU seconds at tt and 155 at ss (165 before). The bench ring's phases are now sine
   sources: the 40-point PWL of each phase set a breakpoint every 50 ps, and each cut the next
   step tenfold; with sines the deck at ss took 2904 time points against 4193 and 19% less CPU.
   With sines and the current but the channel ladder still in the deck, the tt deck stalled again
   (more than 9 CPU minutes for one run); with the channel's own run in place of the ladder (next
   note) the two runs took 103 CPU seconds at tt.
   A 1 TΩ shunt at every node, tried first, did not help at ss (21,372 iterations against
   20,070).

Channel in the lane decks
   The stripline ladder (1750 inductors, 1758 resistors and 1762 capacitors for the two sides)
   cost about 1.7 ms of each 9 ms iteration of a lane snapshot, and with the data in flight its
   reactances held the step down: the snapshot at ss took 77 CPU seconds with the pads tied to the
   driver against 110 with the ladder. The channel now runs on its own into rx_term, rx_buffer
   and the pads, and a B source's pwl() of its differential pad voltage drives the pads of the lane,
   snapshot and pulse decks through the line's common-mode termination (25 Ω and both coupling
   capacitors). A B source sets no breakpoint: a PWL source of the same 18,200 points took 80,376
   time points where the B source took 9,114. The receiver's differential load is the same
   in both runs; the buffer's bias in the channel's run is an ideal 50 µA, and its supply ideal, as
   only the differential voltage is kept. On the same codes at ss the pulse runs took 90 CPU seconds
   against 223 with the ladder, the eye centre stayed at 7510 ps after the bit leaves the driver,
   the pulse's peak moved from 298.5 to 298.9 mV and its pattern eye from 131.2 to 132.3 mV; at tt
   they took 103 CPU seconds. The model's x0 pulse run takes its pads the same way: at ss it moved
   by at most 44 µV in 288 mV and took 12 CPU seconds against 22.

Lane cost (attempts on the plan's 3 CPU seconds a bit)
   The lane's own part (snapshot, pulse runs and the lane with the logic) took 5.2 to 6.2 CPU
   seconds a bit at ss, sc and ff and 12.3 at tt in the sign-off run of 43b12e3. Tried since, each
   on the lane's own decks at one corner (development runs, schematic):

   * the pulse runs decided before the data and on sine phases (note above): 1436 to about 120 CPU
     seconds at tt;
   * the channel's own run in place of the ladder (note above): the lane run at ss took 366 CPU
     seconds against 523, and its snapshot 72 to 79 against 108;
   * a 20 ps largest step: the snapshot at ss took 1620 time points against 2136 and 16% less CPU,
     but its ring ran 210 ppm slower (500.048 against 500.153 MHz), so the step stays at 10 ps, as in
     the ring runs whose model the lane is held to;
   * ngspice's device bypass: 25% less CPU, but the ring ran at 503.514 MHz against 500.153 MHz, so
     it is not used;
   * the pulse and lane decks started 5 ns into the channel's own run, where the first bit is still
     on the line (note below): the pulse runs took 59 CPU seconds at tt against 101, and the lane
     run 86 ns against 91.
   * the driver placed on the model's eye centre in place of the two clocked pulse runs (note
     below): 80 to 90 CPU seconds less a corner;
   * the snapshot started from the end state of a ring run on ideal supplies at the same codes, with
     its pads driven from 5 ns into the channel's run, so that it could end at 11.5 ns in place of
     18.5 (development runs at tt and sc, schematic): it took 58 and 56 CPU seconds against 80 and
     84, but its ring read 500.029 against 500.154 MHz at tt and 499.958 against 500.088 MHz at sc,
     250 to 260 ppm slow, and its period was still falling at the run's end. The cause was not
     isolated: that run's ring sits on an ideal 1.8 V where the lane's vddr is about 15 mV lower,
     and its clock buffers drive 15 fF in place of the samplers and the demux;
   * the snapshot started the same way from the end state of the blocks part's clocking half-lane
     run nearest the trained codes, whose ring and clock buffers run on the lane's own supply
     network and loads (development runs at tt, ss and sc with the driver on the model's eye
     centre, schematic): it took 65, 46 and 50 CPU seconds against 75 to 84, and the ring in the
     lane read +12, −54 and −14 ppm against the model, but the sampling instant sat 0.057, 0.074
     and 0.093 UI from the eye centre against 0.037, 0.052 and 0.071 with the snapshot from a kick,
     which left sc 0.007 UI inside the row. With the driver also aimed at the middle of the checked
     bits (note below) the instant sat 0.031, 0.041, 0.075 and 0.015 UI from the eye centre at tt,
     ss, sc and ff, but at ff the snapshot took 91 CPU seconds, no less than from a kick, and its
     ring read +283 ppm against the model: over the two periods that an 11.5 ns snapshot times, the
     data on the supplies move the ring's period by up to 0.4 ps at ff. The snapshot stays as it was;
   * ngspice's tolerances on the lane deck of a development lane run at ff, cut to 30 ns and run
     alone in ngspice (schematic), each against the same deck unchanged, with the ring's frequency
     over 12 to 30 ns, y0 and the demux outputs compared point by point:

     - a node tolerance (``vntol``) of 0.1 mV in place of 1 µV: 12,967 Newton iterations against
       13,966 on 3,344 time points against 3,343, the ring 2.5 ppm faster, y0 within 0.57 mV and
       the demux edges within 0.08 ps. Every kit transistor brings near-ground body and diffusion nodes, which
       the default held far tighter than reltol holds any other node. The snapshot and lane decks
       now take it (``lane.NODE_TOLERANCE``), and the model's block runs keep the default (note
       Model figures against ngspice's node tolerance);
     - ``vntol`` of 1 mV: 12,451 iterations, but the ring ran 448 ppm faster, so it is not used;
     - ``abstol`` of 1 nA or 0.1 nA: the same iterations to within two;
     - ``chgtol`` of 0.1 pC: no rejected time points (150 before) and 8% fewer points, but the ring ran
       125 ppm slower, so it is not used;
     - largest steps of 12.5 and 15 ps: 15% and 26% fewer points and about 10% and 15% less CPU, but
       the ring ran 140 and 222 ppm slower, so the step stays at 10 ps;
     - nodesets from the snapshot's state at 16 ns on the lane deck's 592 external nodes (2 ns of
       the ff lane deck): its operating point still needed dynamic gmin stepping, 937 iterations
       against 920 without, so it is not used. The cause was not isolated; the demux's dynamic
       flip-flop nodes, which float while their transmission gates are off, are a likely one;
     - the logic's share, from 12 ns of the ff lane deck: with the logic in d_cosim it took 1,346
       time points and 5,121 iterations, and with every code on a DC source and no XSPICE device
       1,325 and 5,077. The CPU time of two runs of the unchanged deck (46.3 and 51.8 s) differed
       by more than that, so the logic and its bridges are not where the lane's time goes.

   The same decks give different CPU times with the machine's load. The 30 ns deck above took 170.6
   CPU seconds with six other simulations on the 8 cores and 126.1 with four, and in development
   lane runs at ff (schematic) the lane run took 455 CPU seconds while up to seven other simulations
   ran and 308 (with the node tolerance) beside one other lane bench.

   With the first two the lane's own part took 3.02, 2.90, 3.00 and 3.22 CPU seconds a bit at tt,
   ss, sc and ff in the sign-off run of 37cb5ab, and with the third 2.95, 2.77, 2.80 and 3.003 in
   the sign-off run of d52dfb5. With the driver on the model's eye centre it took 2.84, 2.58, 2.78
   and 3.06 in the sign-off run of 55c62fd and 2.93, 2.81, 2.88 and 3.23 in that of 5a3854b, where
   the blocks parts' own decks, unchanged, took 10% and 18% more CPU time than in the run of d52dfb5
   (and 40% more in that of a9e45ae): CPU time on this machine moves with the machine, and ff stays
   near the plan's 3. The lane run itself takes 1.9 to 2.6 a bit in those two runs: about 9,100
   time points held near the 10 ps largest step, about 4 Newton iterations each, and about 6.5 ms
   to load the lane's 1,150 transistors at each iteration (ngspice's own times for 20 ns of the tt
   lane deck, development run: 75% of the run in loading the devices, 11% in factoring). Gear
   integration took 25% more time points and 18% more CPU on the same deck, and dropping
   ``ngbehavior=hsa`` changed neither. The channel's own run for the lane could not take a
   20 ps largest step: its pad voltage moved by up to 9.4 mV (3.1 mV rms) in 693 mV at ff.

   With the node tolerance in the snapshot and lane decks the lane's own part took 2.64, 2.59, 2.74
   and 2.93 CPU seconds a bit at tt, ss, sc and ff in the sign-off run of 8c81932 (schematic), where
   every bench whose decks had not changed took 4% less CPU time than in the run of 5a3854b. In the
   spec check of 8cfb327, whose model block runs took the node tolerance too and whose planted faults
   were stopped unrun, it took 2.73, 2.56, 2.58 and 2.994, and in the sign-off run of ca107d1, on the
   decks of 8c81932, 2.94, 2.75, 2.84 and 3.10, where the unchanged benches took 6.5% more CPU time
   than in the run of 8c81932. ff stays within the machine's own spread of the plan's 3.

   On the load-law circuits the lane's own part took 3.98, 3.66, 4.08 and 4.23 CPU seconds a bit
   in the sign-off run of 0eaf2d1, whose benches shared the machine with other work, and 1.99,
   1.81, 1.92 and 2.16 in the sign-off run of dee5e4e on the same decks with nothing else on the
   machine (schematic). The snapshot took 51 to 62 CPU seconds and the lane run 229 to 284 in the
   second run. The plan's 3 CPU seconds a bit is met in a run alone, and a cost figure is quoted
   only from such a run.

Ring ripple read as printed
   With the node tolerance of 0.1 mV the ring supply's ripple over the checked bits read 0.93 and
   0.82 mVpp at ss and sc (sign-off run of 8c81932, schematic), and signoff took the 0.93 mVpp at
   ss, against the row's limit of 30 mVpp, for a unit slip and left the row unmeasured (development
   run at ss). The figure is a real one in mVpp, so the lane bench declares ``ring_ripple_mvpp`` as
   printed.

Model figures against ngspice's node tolerance
   The node tolerance of 0.1 mV (note above) was first given to the ring and half-lane runs of the
   model as well. At ff the model's ring table moved by at most 2.9 ppm and its supply offset by 0.5
   ppm (spec check of 8cfb327 against a development run before the change, schematic), but the
   seeded training and mission runs on the model followed other paths: the wander read 0.0642,
   0.0403, 0.0518 and 0.057 UIpp at tt, ss, sc and ff against 0.051, 0.025, 0.053 and 0.058 in the
   sign-off run of 5a3854b, the reset to mission at sc 126.1 µs against 117.9, and training at ff
   settled on fine 148 against 146. The wander is the peak-to-peak phase over 2600 words of one
   seeded run, so it moved by up to 0.015 UIpp with that small change to the model, within the limit
   of 0.08 but across the plan's budget of 0.06. The block runs of the model keep ngspice's default,
   so that the model and the recorded tt case stay as they were. In the sign-off run of 8c81932,
   with the default back in the block runs, the wander read 0.0509, 0.0254, 0.0527 and 0.0584 UIpp
   and the reset to mission, the pattern eye and the band overlap matched those of 5a3854b.

Driver placed on the model's eye centre
   The lane's two clocked pulse runs gave the delay from a bit at the driver to its eye centre at y0
   on a 10 ps grid, and took 80 to 90 CPU seconds a corner in the sign-off run of d52dfb5. The
   model's pattern eye over the lane's own bits at the trained codes gives that delay from runs that
   the blocks part has made already. Against the lane's own eye centre over the checked bits in that
   sign-off run (model against schematic), the model's centre lay −6.8, −7.8, +1.0 and +23.1 ps off
   at tt, ss, sc and ff, and the pulse runs' −15.6, −23.4, −7.8 and +15.6 ps. With the driver placed
   on the model's centre (sign-off run of 55c62fd, schematic) the lane checked 127 bits with 0
   errors at every corner, the sampling instant sat 0.037, 0.052, 0.071 and 0.011 UI from the eye
   centre (0.052, 0.084, 0.084 and 0.004 before), and the model's margin agreed with the lane's
   within 13.4, 0.08, 6.9 and 11.2%. The pulse runs' pattern eye is gone from the figures, and the
   model's pattern eye over the checked bits (``model_eye_mv``) stands in its place.

Driver aimed at the middle of the checked bits
   The trained ring runs about 300 ppm above the data rate (training holds it at the data's +300
   ppm, and the lane's data are at 2.0 GBd exactly), so the data samplers' instants move earlier
   against the bit centres by about 0.15 ps a bit through the run. In the sign-off run of 55c62fd
   (schematic) the instants started within 0.02 UI of the eye centre at tt, ss and ff and drifted by
   10 to 20 ps over the 127 checked bits, which put their mean 18, 26, 35 and −5 ps early at tt, ss,
   sc and ff (sc started 30 ps early). The driver is now placed so that the instant of the middle
   checked bit meets its centre, from the ring's period in the snapshot and the data samplers'
   firing every quarter period. In the sign-off run of 5a3854b (schematic) the instants' mean sat
   0.026, 0.018, 0.052 and 0.026 UI from the eye centre, with 0 errors of 127 at every corner.

Channel run shorter than its deck
   The first development lane runs at tt and ss with the channel's own run stopped in the lane
   deck's drive: that run's end was written with six digits (9.11086e-08 s) and fell 0.04 ps short
   of the deck's end, which the check on its length caught. The channel's run now goes 50 ps past
   the deck it drives, its end written with nine digits, and the check asks only that it reach the
   deck's end.

Decks that start during the bit's flight
   A bit reaches the pads about 6.3 ns after it leaves the driver, and the pulse and lane decks
   simulated that flight with the front end idle. They now start 5 ns into the channel's own run,
   which must be quiet there (under 1 mV at the pads, else the run fails), and their times are put
   back on the driver's, so the lane's driver starts up to 4 ns before the deck does. y0's common
   mode settles within 3 ns of a deck's start (its means over 2 ns agree within 0.6 mV with a run
   started 5 ns earlier). The pulse changed, though: at tt its main cursor read 230.8 mV against 240.0 and
   its pattern eye 148.7 against 153.6 mV, with the eye centre 10 ps earlier. A run with no skip
   and 5 ns more before the first bit read 231.1 and 148.4 mV, and one that skips 3 ns 231.2 and
   148.8 mV (development runs at tt, band 5, fine 106, main 24, post 14). Each of those moves the
   bench ring by half a period against the probed bit, so the pulse depends on which sampler
   phase meets the probed bit (the error sampler fires on clk0 alone), not on how long the front
   end ran first. Neither alignment is the lane's own, which the snapshot's clock phase sets.

Plain-reset case's pulse run
   The first run of ``make lane_reset`` stopped in the pulse run: the case drove 44 bits, and the
   pattern eye that places the driver's start asked for 16 warm-up and 127 checked bits of them.
   The case now places the driver with the preloaded lane's bits and drives their first 44.

Logic outputs at the end of a run
   Verilog ``final`` blocks do not run when ngspice ends, so the logic's outputs are read from a
   VCD written by ``eprvcd``.

Pads driven through the line's impedance
   The lane, snapshot and x0 pulse decks drove their pads with the differential pad voltage of the
   channel's own run into rx_term and rx_buffer, a source of zero differential impedance, and held
   no pad capacitance, so nothing the receiver drew could move its pads. The channel now runs into
   a matched 100 Ω with the pads left out, whose voltage is the line's incident wave, and each pad
   of a deck is driven by twice its side's incident wave behind 50 Ω, with the pads and ESD (200 fF
   a side) in the deck. The two sides return to ground through both coupling capacitors, so the
   termination sets the pads' common mode, as it does on the line.

   This Thevenin equivalent errs by the product of the line's and the receiver's reflection
   coefficients, which moves with the termination, so it was compared at ss and ff with a lane
   whose snapshot and lane decks hold the driver, the whole stripline ladder and the pads. The
   Thevenin lanes are the development lane runs of 077022d at ss and ff (schematic), and the ladder
   lanes ran on the trained state, aperture and model eye centre of those runs' blocks parts
   (development runs, schematic). Each lane placed its driver from its own snapshot, and the
   ladder decks simulate the first bit's flight.

   ===================================  ============  ==========  ============  ==========
   figure                               ss, Thevenin  ss, ladder  ff, Thevenin  ff, ladder
   ===================================  ============  ==========  ============  ==========
   eye height at y0 (mV)                127.55        127.14      122.57        122.47
   sampling margin (mV)                 62.79         61.29       59.54         60.81
   errors in 127 checked bits           0             0           0             0
   sampling instant from the eye (UI)   0.008         0.003       0.030         0.021
   lane's own part (CPU seconds a bit)  1.84          3.07        2.27          3.82
   ===================================  ============  ==========  ============  ==========

   On the driver's time the differential pad voltage over the checked bits differed by at most
   2.7 mV (1.1 mV rms) in 416 mV at ss and 3.1 mV (1.2 mV rms) in 348 mV at ff, and y0 by 1.4 and
   1.2 mV rms. The two lanes' sampling instants differ by up to 13 and 21 ps, because the logic
   moves the fine code differently in each. Taken at the Thevenin lane's instants, the ladder
   lane's margin reads 61.71 mV at ss and 59.64 mV at ff, 1.08 mV below and 0.10 mV above the
   Thevenin lane's. Both runs of each corner shared the machine with one other simulation, and
   the ladder put the lane's own part over the plan's 3 CPU seconds a bit, so the decks keep the
   Thevenin drive.

   At tt the former replay ran on the trained state of the Thevenin lane's run in the same way
   (development runs, schematic). Its pads differed from the Thevenin lane's by at most 0.34 mV in
   383 mV, the eye height read 125.45 against 125.40 mV, the margin 62.48 against 62.52 mV, with 0
   errors in both, and the lane's own part took 2.75 against 2.74 CPU seconds a bit.

Trim gate's follower after the lane's restart
   The sign-off run of 2ef919d made 7 errors in 127 checked bits in the lane at ss (schematic), with the
   sampling instant 0.098 UI from the eye's centre and a margin of 20.5 mV against the model's
   26.1 mV (27%, at most 20); a development lane run of the same tree at ss gave the same figures
   (trained at band 14 fine 51). The lane starts from its snapshot's state at 40 ns, where the
   ring ran 335 ppm fast of 500 MHz, but over the lane run it ran 6700 ppm slow for its first 8 ns,
   5700 ppm fast at 35 ns and still 3200 ppm fast at 81 ns. The same deck restarted from the
   snapshot's state with the codes tied (scratch deck, schematic) did the same, and so did a
   restart from all 834 node voltages of the lane: the capacitors' and bond wires' currents start
   from the operating point, and vssc bounces about 7 mV over the first 2 ns. Holding one bias node
   at its mean over the snapshot's last 2 ns showed where the error lives (ring over 33 to 41 ns,
   scratch decks at ss band 14 fine 51, schematic):

   ==================================  ===========
   node held                           ring (ppm)
   ==================================  ===========
   none                                +5791
   g1 (fine units' gate)               +3231
   iload (gain loop)                   −266
   vbp (ring's trim gate)              −925
   g1, iload and vbp                   +232
   ==================================  ===========

   The trim gate's follower (xgf) ran on a 4.6 µA sink (xgfs) and took the trim gate's loop more
   than 80 ns to recover. With the sink at 37 µA the restarted ring ran 1082 to 1739 ppm fast over
   60 ns against 1445 ppm in its snapshot, and at 74 µA 2139 to 2960 against 2612 (same codes,
   scratch decks, schematic). The sink is now 37 µA. Its current moves the ring at given codes
   (+1110 ppm at ss band 14 fine 51), which the ring table takes from the same circuit. The
   restart remains a disturbance that a running lane never sees; at tt, sc and ff the lane's ring
   had run 5, 86 and −621 ppm from 500 MHz over the checked bits before the change (development
   lane runs of 2ef919d, schematic). With the sink at 37 µA the development lane runs (schematic,
   127 checked bits each) gave 0 errors at every corner, the ring over the checked bits −92, +632,
   +55 and −570 ppm from 500 MHz, the sampling instant 0.008, 0.007, 0.008 and 0.019 UI from the
   eye's centre and the model's margin within 7.0, 10.3, 0.6 and 3.7% of the lane's at tt, ss, sc
   and ff (trained at band 7 fine 141, band 13 fine 238, band 5 fine 98 and band 0 fine 188; ss and
   ff ran with the long fine-step record of the 4.6 µA sink, whose time constants differ from the
   new record's by at most 2.6 ns). The level device xgd keeps 0.18 V at ss and 0.46 V at sc at band
   15 fine 255 with the 37 µA sink, at the DC operating point of a frequency deck (schematic), but
   that operating point also puts vbp at 0.094 V at sc, under the 0.12 V at which the sink's units
   stay saturated; the running ring was not checked there.

Recorded model read a run left from before
   Recording tests/cases/model_tt.json again stopped with "ring1/ring_long ran 0 times, not
   once": the folder under build/cases held a long ring run's deck from an earlier recording, and
   a ring measurement counts the long run whenever its deck is there. benches/record_case.py now
   empties its folder before it starts.

Long frequency runs on a nearly settled ring
   The sign-off run of 2d31caa took 286.8 CPU minutes alone on the machine, against 171.1 for
   484fac6. Its ring runs each took about 1.6 times their CPU seconds in a development blocks run
   of fdbeb88 the evening before (model/ring1 at tt 33.9 against 20.9, that run sharing the machine;
   a tails run at tt alone after the sign-off run read 26.2 CPU seconds, and 24.0 to 29.2 as one of
   eight at once, all on the schematic), and 60 of its frequency runs fell back on the
   long run, 58 of them listed in the benches' runs.json with 2495 CPU seconds (ffe_op lists none), 532 of them in the blocks bench at ss (10 in the lane bench
   at ss, against 2 in a development lane run of fdbeb88 with the trim-gate sink at 4.6 µA), each
   because the short window's geometric fit was refused. Read back from the first 43.6 ns of those
   long runs (the short run's window, on the long deck's own time points), the five periods after
   28 ns lay within 2.9 to 15.8 ppm of each other, most fits reached a ratio of 0.6 to 0.95 a
   period, and the mean of the window's last two periods stood within 5.1 ppm of each long run's
   reading (mean −0.9 ppm; the last period alone
   4.8 ppm, the mean of all five 6.7 ppm), while the geometric fit with a ratio at its grid's
   0.95 missed by up to 28.6 ppm. A short run whose fit is refused but whose five periods lie
   within 20 ppm now reads its last two periods, and only a wider spread takes the long run.
