Logic
=====

The logic of the slice is synthesisable SystemVerilog under ``rtl/``, one module a file, with
``tautap_logic`` at the top. It builds 16-bit words from the demux, runs the bang-bang CDR on the
word clock, finds the ring's band and fine code against the reference, adapts the post tap and the
error threshold, and checks PRBS7 on the data. Three clocks drive it. clk250 and clk125 are the
recovered clocks from the lane's divider, and ref_clk is the 125 MHz reference from the bench. The
sequencer, the acquisition and the register port run on ref_clk. Everything that handles words runs
on clk125, and every code that leaves the logic is a clk125 register.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - port
     - width
     - meaning
   * - ref_clk
     - 1
     - 125 MHz reference
   * - clk250, clk125
     - 1
     - recovered clocks. clk125 rises about 0.1 ns after every second rise of clk250.
   * - rst_n
     - 1
     - asynchronous reset, active low, released through a synchroniser in each clock domain
   * - data_in, edge_in
     - 8
     - demux data and edge bits, launched on the falling edge of clk250, bit 0 first in time
   * - err_in
     - 2
     - error sampler decisions taken with data_in[0] and data_in[4]
   * - hold
     - 1
     - asynchronous level that freezes the loops (see Hold)
   * - reg_write, reg_addr, reg_wdata, reg_rdata
     - 1, 6, 16, 16
     - register port on ref_clk
   * - main_code, post_code
     - 5, 5
     - tap codes (reset 24 and 13)
   * - band, fine
     - 4, 8
     - ring codes (reset 0 and 128)
   * - thr
     - 6
     - error threshold code (reset 16)
   * - state, fail_step
     - 3, 3
     - sequencer state and the state whose time-out failed
   * - locked
     - 1
     - the last lock judgement passed
   * - prbs_sync, prbs_errors
     - 1, 16
     - PRBS7 checker in sync, and its saturating bit error count since sync

The state codes are 0 reset, 1 acquire, 2 lock, 3 adapt, 4 mission, 5 fail and 6 hold.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - module
     - clock
     - function
   * - capture
     - clk250, clk125
     - takes the demux bits on the rising edge of clk250 and pairs two captures into a word
   * - phase_detector
     - clk125
     - Alexander votes on the 16 data pairs of a word, the word's vote for the loop, and the
       registered vote counts
   * - cdr_loop
     - clk125
     - second-order bang-bang loop with a first-order delta-sigma on the fine code, and the band
       register
   * - gray_counter
     - clk125
     - Gray-coded count of word clocks for the frequency count
   * - acquire
     - ref_clk
     - band search and fine correction windows
   * - vote_monitor
     - clk125
     - vote balance and fine-end flags over a window of words
   * - adapt
     - clk125
     - sign-sign LMS on the post tap and the threshold, and the main tap register
   * - sequencer
     - ref_clk
     - calibration states, time-outs, lock judgement and hold
   * - prbs_checker
     - clk125
     - PRBS7 checker with a saturating error count
   * - registers
     - ref_clk, clk125
     - register port, with its crossings to and from the word clock
   * - synchroniser
     - any
     - two flip-flops a bit, used on every crossing
   * - handshake
     - any two
     - toggle handshake for a value of several bits

Words
-----

A word holds two captures of clk250 with the earlier one in bits 0 to 7, so bit 0 is first in time.
Edge bit n lies between data bits n and n+1, and edge bit 15 lies between data bit 15 and bit 0 of
the next word. Error bit k of the word goes with data bit 4k.

The capture closes a pair on the clk250 rise that falls midway between two clk125 rises. It finds
that edge from a clk125 toggle taken through a synchroniser, so the pair is right whichever clk250
edge the divider paired with clk125 after reset. The pair then stays still for about 4 ns on each
side of the clk125 rise that takes it. Note that the path from the pair register to the clk125 word
register is a timed path between related clocks with half a clk125 period of setup, not a crossing.

The phase detector votes on each data pair (d[n], e[n], d[n+1]) whose bits differ. The vote is late
when e[n] equals d[n+1] and early when e[n] equals d[n]. The first pair of a word uses bit 15 and
edge 15 of the previous word. The word votes up when its late votes outnumber its early votes, which
raises the fine code, and down in the opposite case. The loop takes this vote combinationally from
the word register, while the early and late counts are registered for the vote monitor.

CDR loop
--------

Each word the loop moves an integrator by one step in the direction of the word's vote and leaves it
alone when the early and late votes are equal. The integrator holds the fine code with
FRACTION_BITS fractional bits and stops at either end of its range. The proportional step
(PROPORTIONAL, in units of 2^-FRACTION_BITS of a code, one code by default) is added in the vote's
direction, and a first-order delta-sigma turns the sum into the fine code. A residue register
carries the fraction that each code leaves out into the next word, so the fine code's mean over the
words is the integrator plus the proportional steps, and the integrator's fraction reaches the ring.
The code is clamped to 0 to 255. The loop flags the fine code at its ends when the integrator,
rounded to the nearest code, is 0 or 255.

The residue restarts at one half whenever the fine code is loaded. A code that stays put then
rounds to itself, and the first vote after a load moves the code on its own word clock.

A fine code made of the rounded integrator plus the proportional step reaches the integrator's
fraction only through an unequal share of up and down votes, which the loop finds by leaning its
phase. That slow limit cycle sets most of the wander, and the delta-sigma removes it. The table
gives the worst wander of seeds 1 to 4 from development training runs on the model (RTL in Icarus,
data 300 ppm off, 0.02 UI rms of random jitter) with the parameters of ``tests/cases/model_tt.json``
at tt and of a development blocks run at ff on the decks of 6efa59a, each with the ring's step
response set by hand. The ring answered either at once or after a dead time of one word through a
first-order lag of two words.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - loop, words from the votes to the code
     - ring response
     - wander at tt
     - wander at ff
   * - rounded integrator, 4 words
     - at once
     - 0.053 UIpp
     - 0.078 UIpp
   * - rounded integrator, 4 words
     - 1 word dead, 2 words lag
     - 0.070 UIpp
     - 0.078 UIpp
   * - delta-sigma, 3 words
     - at once
     - 0.039 UIpp
     - 0.044 UIpp
   * - delta-sigma, 3 words
     - 1 word dead, 2 words lag
     - 0.038 UIpp
     - 0.042 UIpp

In the same runs a proportional step of half a code gave 0.023 to 0.027 UIpp, but at ff it timed
out in lock on a ring that answers after 3 words with a lag of 2, or after 1 word with a lag of 5,
where a step of one code locked. The proportional step therefore stays at one code.

The second half of a word reaches the capture during the next word, and the pair is taken into the
word register on the word clock after that. The loop's registers take the word's vote straight from
the word register on the following word clock, and the fine code that they set runs the ring from
that edge on. The votes of word N therefore set the fine code of word N+3 (the logic bench's
loop_latency case counts it). The next integrator, fine code and residue are formed for an up vote,
a down vote and no vote from registers alone, so the path from the word register through the phase
detector's counts only selects among them.

In adapt and mission the integrator step is one fractional LSB (2^-FRACTION_BITS of a fine code).
In lock it is 2^-PULL_IN_BITS of a code. A bang-bang loop that slips pulls in at a rate set by the
integrator step times the proportional step over the offset, so with the fine step alone a pull-in
from 1277 ppm took about 190 µs on the tt model, longer than the lock time-out. After lock the step
halves every GEAR_WORDS words until it reaches the fine step. The integrator hunts by up to about a
code under the coarse step, which is close to the proportional step's reach, so the step is brought
down gradually rather than all at once. The integrator keeps its value when the step changes.

The loop runs in lock, adapt and mission. In the other states, and in hold, the proportional step
is dropped and the fine code follows the integrator through the delta-sigma. A code from the
acquisition or a write to FINE sets the integrator to that code with a zero fraction.

Acquisition
-----------

The acquisition counts word clocks against the reference. A Gray-coded counter on clk125 is taken
into the ref_clk domain through synchronisers, and the count of a window is the difference of its
binary values at the end and the start. Every code change is sent to clk125 through a handshake,
and the window starts SETTLE_CYCLES reference cycles after the handshake completes.

#. The band is searched from the most significant bit at fine 128, with windows of 250 reference
   cycles (2 µs) against a target of 250. A trial bit is kept while the count is at or below the
   target, because a higher band runs faster.
#. The band above the result is counted too, unless a trial already counted it, and the band whose
   count is nearer the target is kept. On a tie the lower band is kept.
#. From fine 128, correction windows of 2048 reference cycles (one count is 488 ppm) step the fine
   code by a gain times the counted error, until a count equals 2048.

The gain is held in sixteenths of a code per count. The first step uses FINE_GAIN. Every later step
uses the slope measured over the last two windows (the change of the fine code over the change of
the count), worked out by a serial divider in 12 reference cycles and kept within half and twice
FINE_GAIN. The ring's fine step varies with the corner and the band, so the measured slope replaces
the default from the second step on.

A window's count reads one high or one low depending on where the window falls against the word
clock, so a count of 2049 can come from a ring less than one count fast. For that reason a slope
over fewer than four counts, or of the wrong sign, keeps the previous gain, and an error of one
count steps the fine code by half the gain.

The acquisition reports done when a count equals the target, or when the last of CORRECTION_LIMIT
windows reads one count off it: with a fine step near half a count, neither of two neighbouring codes
may read the target in every window, and the loop pulls in from one count. It reports failed when
a step would take the fine code past either end, or when the last window reads further off.
The sequencer then starts it again from the band search until its time-out.

Sequencer
---------

After reset the sequencer goes straight to acquire, then to lock, adapt and mission. Each step has
its own time-out counted on ref_clk. When a time-out runs out the sequencer raises fail_step to the
state that timed out and stops in the fail state until reset or a write to STATE. In the fail state
the loops and the adaptation stop.

Lock is judged from the votes, never from the integrator alone. The vote monitor counts the early
and late votes over LOCK_WINDOW words, and the one-sided words, whose two or more votes all agree. A
window passes when all of the following hold:

* the difference of the early and late totals is at most their sum shifted right by BALANCE_SHIFT,
* the sum is at least LOCK_WINDOW, so a channel with no transitions cannot pass,
* at most LOCK_WINDOW shifted right by SIDED_SHIFT of the words are one-sided,
* the fine code was off its ends throughout.

The balance alone cannot tell a slipping loop from a locked one, because a slip sweeps both halves
of the UI and its early and late votes cancel. A locked loop's edge samplers sit on the
transitions, so data-dependent and random jitter mix the votes within most words. A slipping loop
spends most words away from the transitions, where every vote of a word agrees. On the tt model a
locked loop gave fewer than 1% one-sided words, with 0.02 UI rms of random jitter and with none,
and a loop slipping at 1277 ppm gave about 53%.

The balance is loose because the loop settles where as many words vote up as down, not where the
votes themselves cancel. With strong data-dependent jitter the two differ by several percent, and a
loop that follows a slow drift of the ring leans to one side by about a tenth.

In lock, the first passing window sets locked and moves on to adapt.

In mission the same windows keep running. MISS_LIMIT failing windows in a row clear locked and send
the sequencer back to acquire. A fine code held at an end fails every window, so a drift that runs
the fine code out of range is caught this way.

Each window starts LATENCY_WORDS plus SETTLE_WORDS words after the loop starts to run, and a word
taken while the loop was held never counts.

Adaptation
----------

The adaptation maximises the sampling margin, the smallest of the ones and the negated zeros at
the data samplers' instants. The error sampler compares y0 with the positive threshold, so only the
samples whose data bit is 1 are used, and the zeros follow from the symmetry of the differential
path.

The threshold tracks the lower edge of the ones by sign-sign LMS with unequal weights. Each one
above the threshold adds 1 to its accumulator and each one below it subtracts THRESHOLD_WEIGHT, so
the threshold settles where one in THRESHOLD_WEIGHT + 1 of the ones falls below it. Its code then reads the
eye's lower edge in DAC steps.

Only the ones below the threshold vote on the post tap. A vote is +1 (a larger code) when at most
one of the three previous data bits is 1, and -1 otherwise. The majority of the three previous bits
gives the sign of the post tap's share of the sample, because the six cell poles of the post path
spread the tap's pulse over the first two post-cursors and a long channel adds a third. A larger
code raises a low one that follows zeros and lowers a low one that follows ones. The post code
therefore settles where the lowest ones of the two kinds are equal, which is the largest margin
within one code.

Each accumulator steps its code by one when it reaches plus or minus its limit (POST_LIMIT and
THRESHOLD_LIMIT) and then clears. The post code stays within 0 to 31 and the threshold within 1 to
63, so the threshold stays positive.

The post code resets to 13, at which the model's eye is open from 8 to 23 dB of channel loss at
1 GHz (143 mV of margin at 8 dB and 14 mV at 23 dB), so that lock holds before the adaptation has
run. The threshold resets to 16.

A run takes ADAPT_WORDS words. Over its last CHECK_WORDS words the post code must move by at most
one code (the largest minus the smallest code seen). A run that passes the check sets done, and the
codes then stay where they are. A run that fails starts again from a word count of zero, and the
adapt time-out bounds the repeats. The main tap is not adapted and only changes through MAIN.

PRBS checker
------------

The checker predicts each bit as b[n-6] xor b[n-7] (x^7 + x^6 + 1). Out of sync it predicts from the
received bits and goes into sync after SYNC_WORDS clean words that are not all zeros, which clears
the error count. In sync it predicts from its own generator, so each received bit error counts
once. It drops out of sync after LOSS_WORDS words in a row with LOSS_ERRORS or more errors each. The
error count saturates at 65535 and is kept when sync is lost.

Hold
----

Hold freezes the integrator, the post tap and the threshold, and drops the proportional step, so
the fine code's mean stays at the integrator. It also stops the time-out, the lock window, the
adaptation count and the mission watch. The hold input is synchronised separately into clk125 for
the loops and into ref_clk for the sequencer, which stores the state in which hold was entered and
shows state 6.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - hold entered in
     - on release
   * - acquire
     - acquire starts its search again, with the time-out counting on from where it stopped
   * - lock
     - lock goes on with the time-out where it stopped, and the lock window starts from zero
   * - adapt
     - adapt goes on with its word count and time-out, and its check window starts from zero
   * - mission
     - the sequencer goes to lock with a fresh time-out and clears locked, and a passing window
       returns it to mission without a new adaptation
   * - fail or reset
     - hold has no effect

Every window, and the adaptation count, starts again only after LATENCY_WORDS plus SETTLE_WORDS
words with the loop running, so no check uses a word taken while the proportional step was off.

Registers
---------

A write takes effect on the next reference cycle for the fields on ref_clk. A write to a field on
clk125 crosses through a handshake and takes effect within about 6 reference cycles. A second such
write inside that time is dropped and sets the dropped flag in FLAGS, so you must leave at least 8
reference cycles between writes to those fields. A read returns the field selected by reg_addr one
reference cycle later. The clk125 fields are copied to ref_clk continuously, so a read shows a value
at most about 12 reference cycles old.

.. list-table::
   :header-rows: 1
   :widths: 8 20 10 8 54

   * - address
     - name
     - clock
     - access
     - fields
   * - 0x00
     - STATE
     - ref_clk
     - read, write
     - [2:0] state, [6:4] fail_step, [8] locked, [14:12] state in which hold was entered, [15] lock
       returns to mission. A write also clears the mission miss count.
   * - 0x01
     - TIMER
     - ref_clk
     - read, write
     - time-out count of the current state in reference cycles
   * - 0x02
     - MAIN
     - clk125
     - read, write
     - [4:0] main tap code
   * - 0x03
     - POST
     - clk125
     - read, write
     - [4:0] post tap code
   * - 0x04
     - THR
     - clk125
     - read, write
     - [5:0] threshold code
   * - 0x05
     - BAND
     - clk125
     - read, write
     - [3:0] band code
   * - 0x06
     - FINE
     - clk125
     - read, write
     - [7:0] fine code. A write sets the integrator to the code with a zero fraction, and the
       residue to one half.
   * - 0x07
     - FRACTION
     - clk125
     - read, write
     - fraction of the loop integrator, FRACTION_BITS wide. Write it after FINE.
   * - 0x08
     - PRBS_ERRORS
     - clk125
     - read, write
     - bit error count of the checker
   * - 0x09
     - POST_ACCUMULATOR
     - clk125
     - read, write
     - [7:0] post tap vote accumulator, two's complement
   * - 0x0A
     - THR_ACCUMULATOR
     - clk125
     - read, write
     - [7:0] threshold vote accumulator, two's complement
   * - 0x0B
     - ADAPT_WORDS
     - clk125
     - read, write
     - words counted in the current adaptation run
   * - 0x0C
     - ACQUIRE_COUNT
     - ref_clk
     - read
     - count of the last acquisition window
   * - 0x0D
     - ACQUIRE_STATUS
     - ref_clk
     - read
     - [2:0] step, [4:3] phase (0 search, 1 lower band, 2 upper band, 3 correction), [7:5]
       correction windows used, [11:8] band being counted, [12] done, [13] failed
   * - 0x0E
     - EARLY_VOTES
     - clk125
     - read
     - early votes of the last finished window
   * - 0x0F
     - LATE_VOTES
     - clk125
     - read
     - late votes of the last finished window
   * - 0x10
     - FLAGS
     - both
     - read, write
     - [0] prbs_sync, [1] fine at 0, [2] fine at 255, [3] last window balanced, [4] last window saw
       a fine end, [5] adaptation done, [6] a clk125 write is crossing, [7] a clk125 write was
       dropped, [9:8] mission miss count, [10] hold on ref_clk, [11] hold on clk125, [12] last
       window had few enough one-sided words. A write of any value clears bit 7.
   * - 0x11
     - SIDED_WORDS
     - clk125
     - read
     - [11:0] one-sided words of the last finished window
   * - 0x12
     - RESIDUE
     - clk125
     - read
     - fraction carried by the fine code's delta-sigma, FRACTION_BITS wide

Other addresses read as zero. The fields at 0x0C to 0x0F, 0x11 and 0x12, and the flags, are results that the logic
recomputes every window or every cycle, so a write to them would not hold. Every flip-flop can still
be set by the backdoor preload below.

Parameters
----------

The time-outs were sized from model runs of the worst cases with margin.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - parameter
     - default
     - meaning
   * - FRACTION_BITS
     - 8
     - fractional bits of the loop integrator (one step is 2^-8 of a fine code a word)
   * - PULL_IN_BITS
     - 4
     - integrator step in lock is 2^-4 of a fine code a word
   * - GEAR_WORDS
     - 256
     - words between halvings of the integrator step after lock
   * - PROPORTIONAL
     - 256
     - proportional step in units of 2^-FRACTION_BITS of a fine code (one code)
   * - BAND_WINDOW, BAND_TARGET
     - 250, 250
     - band search window in reference cycles, and its target count
   * - FINE_WINDOW, FINE_TARGET
     - 2048, 2048
     - correction window in reference cycles, and its target count
   * - FINE_GAIN
     - 44
     - first correction gain in sixteenths of a fine code per count (2.75 codes, from the tt model of
       ``tests/cases/model_tt.json``, 176 ppm a code around 500 MHz)
   * - CORRECTION_LIMIT
     - 5
     - correction windows before the acquisition fails
   * - SETTLE_CYCLES
     - 64
     - reference cycles between a code change and its window
   * - LOCK_WINDOW
     - 1024
     - words in a lock or mission window (at most 4095)
   * - BALANCE_SHIFT
     - 2
     - a window passes when the vote difference is at most a quarter of the votes
   * - SIDED_SHIFT
     - 3
     - a window passes when at most 1/8 of its words are one-sided
   * - LATENCY_WORDS, SETTLE_WORDS
     - 3, 256
     - words before a window or the adaptation count starts after the loop runs again
   * - MISS_LIMIT
     - 2
     - failing mission windows in a row that count as lost lock
   * - POST_LIMIT
     - 8
     - net votes of low ones for one step of the post code
   * - THRESHOLD_WEIGHT, THRESHOLD_LIMIT
     - 32, 127
     - weight of a one below the threshold against a one above it, and the accumulator's limit for
       one step of the threshold code. Both must not exceed 127.
   * - ADAPT_WORDS, CHECK_WORDS
     - 3072, 1024
     - words in an adaptation run, and in its final check window
   * - ACQUIRE_TIMEOUT
     - 25000
     - acquire time-out in reference cycles (200 µs)
   * - LOCK_TIMEOUT
     - 18750
     - lock time-out in reference cycles (150 µs)
   * - ADAPT_TIMEOUT
     - 12500
     - adapt time-out in reference cycles (100 µs)

The PRBS checker's SYNC_WORDS, LOSS_WORDS and LOSS_ERRORS (4, 4 and 8) are parameters of
``prbs_checker`` alone.

Preload
-------

The lane bench sets every flip-flop by name at time zero. Every flip-flop is therefore a plain
``logic`` scalar or packed vector assigned only in an ``always_ff`` block with an asynchronous
active-low reset. There are no memories, structures, initial blocks or system tasks under ``rtl/``.
The loop integrator is ``cdr_loop.integrator``, and its fine code, residue and flags are registers
beside it.

Checks
------

``make lint`` runs three checks and fails on any warning that the source does not waive:

* Verilator lint with ``-Wall`` on the top.
* A Yosys synthesis of the top through ``read_slang``, with ``check -assert`` before and after
  ``synth``. The cell count is written to ``build/rtl/yosys_stat.txt``.
* An Icarus compile with ``-g2012 -Wall``, which must print nothing.

The one waiver is in ``registers.sv``. The read copy's handshake is sent again as soon as it lands,
so its busy and valid outputs are left unused.

Limitations
-----------

A sudden jump of the ring or the data by much more than the proportional step's reach is not
detected until the votes of a whole window turn one-sided. Sinusoidal jitter that the loop cannot
follow also turns words one-sided, so large jitter can end mission through the lock check. On the
tt model that happened from 0.4 UIpp at 1 MHz. The first correction window runs at the
default gain, so a ring whose fine step is far from FINE_GAIN's needs more windows.

The loop locks only on a ring that follows the fine code within a few words. In the development
training runs above it locked at ff with a dead time of up to 2 words and a lag of 4 (and 3 words
with a lag of 2), and timed out in lock with 3 words and a lag of 4, where it locked with
PULL_IN_BITS at 6. A ring with the 14 words of
dead time and 9 words of lag of the schematic ring's development step run timed out in lock at tt
and ff, and at ff also with PULL_IN_BITS at 6 or 8.
