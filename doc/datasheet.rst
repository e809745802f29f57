=============================================
PAWL linear-in-dB IF power detector datasheet
=============================================

1. Design
=========

PAWL converts the power of a differential IF signal into an output voltage that is linear in dB. A
two-range PGA feeds four identical limiting amplifiers. Five full-wave rectifiers sample the signal at the
input of each amplifier and at the output of the last one, and each rectifier adds one step of current once
its input limits. Because the amplifiers have equal gain, the summed current grows by one step for every
stage gain of input, so the output voltage follows the logarithm of the input amplitude. The rectifiers are
pairs of unbalanced source-coupled pairs of width ratio 8, after Kimura. The last rectifier has a 20 %
larger tail current than the others, because it alone carries the bottom of each range.

Two currents bias the circuit. I_GM comes from a constant-gm cell on res_high_po and sets the PGA and
amplifier tails, so that the stage gain is a resistor ratio at every corner. I_REF is VREF divided by a
res_high_po resistor and sets the rectifier tails, so the slope is VREF times a resistor ratio. A wake-up
sequencer holds every coupling node at its bias while the bias settles, releases the nodes, and asserts
VALID 18 clock cycles later.

The PGA is an lvt NMOS pair with a tail on each side and R_DEG between the sources, and RANGE_Q shunts
part of R_DEG. Its input bias is a replica VGS plus a margin of VREF times a resistor ratio, so the top of
range 0 keeps its headroom at every corner. Two MIM capacitors of 7.5 x 7.5 µm across each LA output set
the top edge of the band with four equal poles, so the noise of LA1 is filtered with that of the PGA. The
input coupling, pawl_couple_in, has its high-pass corner near 20 kHz, a decade under the
couplings of the cascade, so the noise of its bias resistors lies mostly below the band. Its hold switches
keep the PGA input quiet during the hold, and for a few hundred nanoseconds after the release a 100 kohm
path keeps each plate on its bias, so the input phase at the release leaves no lasting offset. The
limiting cascade with its rectifiers and couplings, pawl_core, is drawn with the kit's device generators,
and every whole-circuit figure below is simulated on its extraction.

The block diagram below shows the signal path and the blocks that serve it.

.. code-block:: text

            VREF                                  vb_pga, vb_la          HOLD
             |                                          |                  |
     [pawl_bias: V-to-I loop, constant-gm]        [pawl_cmref]     [pawl_couple_in, pawl_couple x 5]
             |
     INP/INN --[Cin]--[PGA]--[C0]--+--[LA1]--[C1]--+--[LA2]--[C2]--+--[LA3]--[C3]--+--[LA4]--[C4]--+
     200 ohm          RANGE_Q      |               |               |               |               |
                                 [R0]            [R1]            [R2]            [R3]            [R4]
                                   +---------------+------ ISUM ---+---------------+---------------+
                                                            |
                                                 [pawl_out: lvt mirror, ROUT || COUT] -- VOUT -- 1 pF
     EN, CLK, COUNT[3:0], RANGE --[pawl_seq]-- HOLD, RANGE_Q, VALID


2. Pins
=======

2.1 Pin table
-------------

The macro has the pins listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - input
     - IF input, AC coupled on chip, driven from a 200 ohm differential source
   * - VOUT
     - output
     - detector output, loaded by the 1 pF sampling capacitor; read as the mean over whole IF cycles
   * - VREF
     - input
     - 0.5 V reference, 0 V in power-down. It may rise together with EN and must be within 0.1 % of
       0.5 V no later than 100 ns after EN rises.
   * - EN
     - input
     - enable, asynchronous to CLK
   * - RANGE
     - input
     - 0 for high levels, 1 for 20 dB more gain; asynchronous to CLK
   * - CLK
     - input
     - 32 MHz, free running, gated inside by EN
   * - COUNT[3:0]
     - input
     - hold length, 22 + COUNT clock cycles after the enable synchroniser
   * - VALID
     - output
     - the output is within 1 dB of its final value

2.2 Timing rules
----------------

The timing rules of the pins are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Rule
     - Value
     - Note
   * - CLK frequency
     - 32 MHz
     - free running, also in power-down
   * - VREF after EN rises
     - within 0.1 % of 0.5 V by 100 ns
     - VREF may rise together with EN
   * - COUNT[3:0]
     - held steady while EN is high
     - sampled when the hold starts and at each RANGE restart
   * - EN falling
     - no minimum low time
     - clears every sequencer register at once, without CLK
   * - RANGE change to VALID low
     - 62.5 ns to 94 ns
     - two synchroniser cycles and the restart cycle
   * - EN rise to VALID
     - 42 + COUNT to 43 + COUNT cycles
     - 1.31 µs to 1.81 µs at 32 MHz
   * - Output read
     - mean over whole IF cycles after VALID
     - a single 0.4 µs reading near the floor scatters by about 1 dB rms


3. Operation
============

3.1 Wake-up
-----------

EN powers the analog blocks at once. Inside the sequencer, CLK passes a kit AND cell with EN, and EN rising
is synchronised in two flip-flops. HOLD is released 22 + COUNT cycles after the synchroniser and VALID rises
18 cycles after the release. When EN rises while CLK is high, the AND cell passes a shortened first pulse
that the synchroniser counts, so the release comes one cycle earlier. The resulting times are given in the
following table, from the sequencer bench and the wakeup bench at tt_27c_1v80.

.. list-table::
   :header-rows: 1

   * - Event after EN rises
     - COUNT = 0
     - COUNT = 15
   * - HOLD released
     - 24 to 25 cycles, 0.75 to 0.78 µs
     - 39 to 40 cycles, 1.22 to 1.25 µs
   * - VALID
     - 42 to 43 cycles, 1.31 to 1.34 µs
     - 57 to 58 cycles, 1.78 to 1.81 µs

3.2 Range change
----------------

RANGE passes two synchronising flip-flops. The synchronised bit drives RANGE_Q to the PGA, clears VALID and
restarts the hold in the same cycle, so VALID falls on the third CLK edge after a RANGE edge (62.5 ns to
94 ns). VALID rises again 22 + COUNT + 18 cycles later. In the sign-off run of commit dc5a246 the
range_change bench measured VALID falling 68 ns after the RANGE edge, the output settled within 1 dB
1.08 µs after the edge and VALID back 1.32 µs after it, at tt_27c_1v80 and COUNT 0, on the extracted core.

3.3 Power-down
--------------

With EN low every tail and mirror gate is held at its off rail, HOLD is asserted, and an always-on divider
of 6 Mohm keeps the bias nodes near their active values, so the coupling capacitors stay charged. The clock
may keep running, because no flip-flop sees it.

4. Electrical characteristics
=============================

4.1 Figures at the sign-off corners
-----------------------------------

The figures of this section come from the sign-off run of commit dc5a246 at the four sign-off corners
tt_27c_1v80, ss_n40c_1v62, ff_85c_1v98 and ff_85c_1v62. That run was ``make all`` followed by
``signoff run signoff/pawl.toml`` and ``signoff run signoff/pawl_core.toml`` on a clean clone with an
empty HOME on an otherwise idle machine. It ended in SIGNOFF OPEN with 56 of 61 spec items met and 4 of 4
planted faults caught. The five rows it missed stand in the pending list. They are the reading error, the
supply and temperature moves of the reading, the range shift centre and the output mirror's supply move.
Whole-circuit figures are simulated with the drawn core extracted with capacitance and its parallel
fingers merged (design notes 2.13), and the other blocks from their schematics, with junction areas and
estimated wire loads (view "extracted"). The sign-off report words every analog row as met on the
schematic, but the run folders of these benches hold the core as extracted by Magic. Block figures come
from block benches on the schematic (view "schematic"). The model rows hold the Verilog-A model against
the extracted transistor sweep (view "model"), and the sequencer rows come from its RTL and its routed
netlist (view "routed").

The input level is the rms of the differential open-circuit voltage of the 200 ohm source, at 10 MHz
unless stated. Slope, span and range shift are taken from the least-squares line of the longest run of
2 dB sweep points that stays within ±1 dB of its own line. The input noise is an estimate from .noise,
counted as power in the span, slope and range shift before the line is fitted. Each cell gives the figure
and, in brackets, its margin to the nearer limit, negative where the limit is missed. Rows marked "own"
hold the project's own limits, and rows marked "stretch" gate nothing. The figures are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 29 12 10 13 13 13 13

   * - Figure
     - Limit
     - View
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
   * - Level error after VALID, -50, -30 and -10 dBV (dB)
     - ≤ 1
     - extracted
     - 0.75 (0.25)
     - 0.92 (0.08)
     - 0.31 (0.69)
     - 0.19 (0.81)
   * - Span with the noise, range 0 (dB)
     - ≥ 50
     - extracted
     - 62 (12)
     - 62 (12)
     - 60 (10)
     - 56 (6)
   * - Span with the noise, range 1 (dB)
     - ≥ 50
     - extracted
     - 64 (14)
     - 62 (12)
     - 62 (12)
     - 62 (12)
   * - Span with the noise, range 0 (dB)
     - ≥ 55, own
     - extracted
     - 62 (7)
     - 62 (7)
     - 60 (5)
     - 56 (1)
   * - Span with the noise, range 1 (dB)
     - ≥ 55, own
     - extracted
     - 64 (9)
     - 62 (7)
     - 62 (7)
     - 62 (7)
   * - Span with the noise, range 0 / range 1 (dB)
     - ≥ 60 at tt, stretch
     - extracted
     - 62 / 64 (2)
     - not judged
     - not judged
     - not judged
   * - Span without the noise, range 0 / range 1 (dB)
     - none
     - extracted
     - 74 / 70
     - 74 / 68
     - 70 / 70
     - 64 / 70
   * - Slope, range 0 (mV/dB)
     - 7.5 to 12.5
     - extracted
     - 10.07 (2.43)
     - 9.62 (2.12)
     - 10.52 (1.98)
     - 10.49 (2.01)
   * - Slope, range 1 (mV/dB)
     - 7.5 to 12.5
     - extracted
     - 9.99 (2.49)
     - 9.61 (2.11)
     - 10.38 (2.12)
     - 10.40 (2.10)
   * - Slope spread in 10 mismatch samples, sigma over mean, range 0 / range 1 (%)
     - ≤ 2, own
     - extracted
     - 1.32 / 1.32 (0.68)
     - not in this run
     - not in this run
     - not in this run
   * - Range shift (dB)
     - 19 to 21
     - extracted
     - 20.40 (0.60)
     - 20.14 (0.86)
     - 20.42 (0.58)
     - 19.77 (0.77)
   * - Range shift centre (dB)
     - 19.8 to 20.2 at tt, own
     - extracted
     - 20.40 (-0.20)
     - not judged
     - not judged
     - not judged
   * - Range shift band (dB)
     - 19.5 to 20.5, own
     - extracted
     - 20.40 (0.10)
     - 20.14 (0.36)
     - 20.42 (0.08)
     - 19.77 (0.27)
   * - Wake-up to 1 dB, COUNT 0 / 15, worse range (µs)
     - ≤ 2
     - extracted
     - 1.05 / 1.53 (0.47)
     - 1.10 / 1.57 (0.43)
     - 1.01 / 1.48 (0.52)
     - 1.01 / 1.48 (0.52)
   * - EN to VALID, COUNT 0 / 15 (µs)
     - ≤ 2
     - extracted
     - 1.31 / 1.77 (0.23)
     - 1.31 / 1.77 (0.23)
     - 1.31 / 1.77 (0.23)
     - 1.31 / 1.77 (0.23)
   * - VALID less wake-up, worst over both ranges, COUNT 0 and 15 and three window positions (µs)
     - ≥ 0.15, own
     - extracted
     - 0.24 (0.09)
     - 0.20 (0.05)
     - 0.27 (0.12)
     - 0.27 (0.12)
   * - VALID less settling after a RANGE change (µs)
     - ≥ 0, own
     - extracted
     - 0.24 (0.24)
     - 0.21 (0.21)
     - 0.30 (0.30)
     - 0.30 (0.30)
   * - RANGE edge to VALID falling (ns)
     - ≤ 100, own
     - extracted
     - 67.9 (32.1)
     - 67.7 (32.3)
     - 67.6 (32.4)
     - 67.6 (32.4)
   * - Power-down current (µA)
     - ≤ 2
     - extracted
     - 0.31 (1.69)
     - 0.26 (1.74)
     - 0.44 (1.56)
     - 0.36 (1.64)
   * - Active power at the top of range 0 (mW)
     - ≤ 5.2 at tt
     - extracted
     - 3.94 (1.26)
     - not in this run
     - not in this run
     - not in this run
   * - Equivalent input noise, range 0 (µV)
     - ≤ 700, own
     - extracted
     - 592 (108)
     - 530 (170)
     - 648 (52)
     - 641 (59)
   * - Equivalent input noise, range 1 (µV)
     - ≤ 100, own
     - extracted
     - 59.2 (40.8)
     - 51.7 (48.3)
     - 66.9 (33.1)
     - 68.2 (31.8)
   * - Bias loop phase margin (°)
     - ≥ 60
     - schematic
     - 65.0 (5.0)
     - 62.9 (2.9)
     - 67.5 (7.5)
     - 69.0 (9.0)
   * - Bias start-up to 1 % (µs)
     - ≤ 0.5
     - schematic
     - 0.16 (0.34)
     - 0.24 (0.26)
     - 0.12 (0.38)
     - 0.14 (0.36)
   * - 20 MHz against 2 MHz response, range 0 (dB)
     - ≤ 1, stretch
     - extracted
     - 3.14 (-2.14)
     - 5.31 (-4.31)
     - 2.03 (-1.03)
     - 2.08 (-1.08)
   * - Model agreement, worst level (dB)
     - ≤ 1
     - model
     - 0.56 (0.44)
     - 0.80 (0.20)
     - 0.37 (0.63)
     - 0.60 (0.40)
   * - Model slope, range 0 (mV/dB)
     - 7.5 to 12.5, own
     - model
     - 10.03 (2.47)
     - 9.59 (2.09)
     - 10.51 (1.99)
     - 10.46 (2.04)
   * - Model slope, range 1 (mV/dB)
     - 7.5 to 12.5, own
     - model
     - 9.99 (2.49)
     - 9.56 (2.06)
     - 10.33 (2.17)
     - 10.34 (2.16)
   * - Model slope difference, either range (%)
     - ≤ 5, own
     - model
     - 0.34 (4.66)
     - 0.53 (4.47)
     - 0.53 (4.47)
     - 0.56 (4.44)
   * - Model intercept difference, either range (dB)
     - ≤ 1, own
     - model
     - 0.18 (0.82)
     - 0.20 (0.80)
     - 0.37 (0.63)
     - 0.35 (0.65)
   * - Model ripple over transistor ripple, worst range
     - 0.5 to 2, own
     - model
     - 0.765 (0.265)
     - 0.799 (0.299)
     - 0.772 (0.272)
     - 0.745 (0.245)
   * - Model settling over transistor settling, worst range
     - 0.5 to 2, own
     - model
     - 1.037 (0.537)
     - 1.012 (0.512)
     - 1.038 (0.538)
     - 1.050 (0.550)
   * - Sequencer bench failures, unknowns after reset
     - 0, 0
     - routed
     - 0, 0
     - no corner
     - no corner
     - no corner
   * - Sequencer route violations, setup and hold slack (ns)
     - 0, ≥ 0, ≥ 0
     - routed
     - 0, 22.54, 0.143
     - no corner
     - no corner
     - no corner

The whole-circuit level error is judged at tt_27c_1v80 twice, once alone and once with the other corners,
and both rows read the same run. The stretch span of 60 dB and the range shift centre are judged at
tt_27c_1v80 only, and the range shift band holds the other corners. The slope spread is the sigma over
the mean of the ten mismatch samples of section 4.2, which run at tt_27c_1v80 alone. The specification
sets active power at typical only, so the run has no transistor figure for it at the other corners. At
ff_85c_1v98 the constant-gm current is 31 % above typical and the I_REF current 10 % above, from the bias
figures of section 4.5. The flow times the routed sequencer at its own corners, ss 100 °C 1.60 V and ff
-40 °C 1.95 V with a 5 % derate, so its slacks are the worst over those two and are listed under
tt_27c_1v80.

The wakeup cases place the input at the bottom, middle and top of each range's window, at -50, -30 and
-10 dBV on range 0 and -68, -48 and -28 dBV on range 1. The bottom lies at least 10 dB above each range's
noise floor at every corner. The wake-up and EN to VALID rows use the middle of each range, and their
cells give the slower of the two ranges.

4.2 Mismatch
------------

The conformance bench runs ten fixed-seed mismatch samples at tt_27c_1v80 in the sign-off run of commit
dc5a246, for the rows ``log_conformance_range0_mismatch``, ``log_conformance_range1_mismatch``,
``slope_mismatch_range0`` and ``slope_mismatch_range1``. That run simulates the core with its parallel
fingers merged (design notes 2.13), so its samples are other dies than those of runs before that merge,
and its bias cell and I_REF mirrors are those resized for mismatch in design notes 1.39. Every sample
keeps 62 dB or more on range 0 and 60 dB or more on range 1 with the noise counted, against the limit of
50 dB. The slope's sigma over its mean is 1.32 % on each range, against the own limit of 2 %. The spread
of its figures over the samples is given in the following table, written by
``scripts/datasheet_figures.py`` from that run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Least
     - Mean
     - Greatest
     - Sigma
   * - Span with the noise, range 0 (dB)
     - 62.00
     - 63.00
     - 66.00
     - 1.41
   * - Span with the noise, range 1 (dB)
     - 60.00
     - 62.00
     - 64.00
     - 1.63
   * - Slope, range 0 (mV/dB)
     - 9.90
     - 10.08
     - 10.23
     - 0.13
   * - Slope, range 1 (mV/dB)
     - 9.87
     - 10.06
     - 10.22
     - 0.13
   * - Intercept, range 0 (dBV)
     - -96.68
     - -94.50
     - -92.90
     - 1.32
   * - Intercept, range 1 (dBV)
     - -116.70
     - -114.54
     - -112.77
     - 1.37
   * - Range shift (dB)
     - 19.87
     - 20.04
     - 20.44
     - 0.17

Two older records remain and do not describe the present circuits. The 30-sample comparison of design
notes 2.13 ran on the circuits before the bias cell and I_REF mirrors were resized, and there the same
bench gave a range 0 slope of 10.16 ± 0.47 mV/dB and a range shift of 20.22 ± 0.23 dB on the merged
netlist. A run of the conformance bench in ten samples at ff_85c_1v62, outside CI on the build of commit
2d83c96, kept 54 to 58 dB on range 0 and 60 to 64 dB on range 1. Design notes 2.10 give its figures.

4.3 Crossing corners
--------------------

Each block bench and the conformance bench ran once at five crossing corners on the build of commit
c4967ca, without mismatch samples, in ``make crossings``, with the core extracted. The crossings were not
run again on the present circuits. The ss and ff corners use typical resistors and capacitors unless
named. The ff, 85 °C, 1.62 V crossing runs with high resistors and capacitors, because the sign-off corner
ff_85c_1v62 covers the low ones. The whole-circuit figures there are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - ss 85 °C 1.62 V
     - ff -40 °C 1.98 V
     - ff 85 °C 1.62 V, high R and C
     - ss -40 °C 1.62 V, low R and C
     - ff 85 °C 1.98 V, high R and C
   * - Span with the noise, range 0 / range 1 (dB)
     - 56 / 62
     - 62 / 62
     - 56 / 62
     - 64 / 62
     - 62 / 62
   * - Slope, range 0 / range 1 (mV/dB)
     - 10.37 / 10.29
     - 9.78 / 9.77
     - 9.94 / 9.89
     - 10.11 / 10.10
     - 9.90 / 9.83
   * - Range shift (dB)
     - 19.86
     - 20.26
     - 20.24
     - 19.79
     - 20.65

Every locked row holds at every crossing, and the own span rows of 55 dB hold too. The range 0 stretch
span of 60 dB is missed at both 85 °C, 1.62 V crossings with 56 dB, as at ff_85c_1v62. Five of the
project's own block rows miss at the crossing of ss, -40 °C with low resistors and capacitors, and the
I_REF row also misses at the two crossings with high ones. Design notes 2.6 give every row of that run.

4.4 Response against frequency
------------------------------

The 20 MHz response of range 0 lies 2.03 to 5.31 dB from the 2 MHz response over the four corners, 3.14 dB
at tt_27c_1v80, against the stretch target of 1 dB (sign-off run of commit dc5a246, extracted). The
band-edge capacitors across each LA output cause it. They set the noise bandwidth that meets both noise
rows, and design notes 2.4 record the trade. In the same run the noise bench gives 3.04, 4.53, 1.81 and
1.79 dB less range 0 gain at 20 MHz than at 2 MHz at tt_27c_1v80, ss_n40c_1v62, ff_85c_1v98 and
ff_85c_1v62. The model records of 5.2 give the response from 1 to 30 MHz.

4.5 Block figures
-----------------

The block benches check each block on its schematic, with its bias from pawl_bias and pawl_cmref, and the
model takes its PGA, LA, rectifier and output parameters from the same benches. Their figures in the
sign-off run of commit dc5a246 are given in the following table, with the margin to the nearer limit in
brackets. Every row is the project's own. The cascade gain comes from
``signoff run signoff/pawl_core.toml`` in the same run, on the extracted core alone with 10 µA bias
branches, which ended in SIGNOFF PASS at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 27 12 13 13 13 13 9

   * - Figure
     - Limit
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
     - Bench
   * - I_GM branch current (µA)
     - 7 to 14.5
     - 9.87 (2.87)
     - 7.45 (0.45)
     - 12.91 (1.59)
     - 12.75 (1.75)
     - bias
   * - I_REF branch current (µA)
     - 9 to 11.5
     - 9.94 (0.94)
     - 9.25 (0.25)
     - 10.90 (0.60)
     - 10.88 (0.62)
     - bias
   * - vb_la less the replica VGS (V)
     - 0.20 to 0.42
     - 0.308 (0.108)
     - 0.227 (0.027)
     - 0.387 (0.033)
     - 0.353 (0.067)
     - bias
   * - vb_pga less the replica VGS (V)
     - 0.38 to 0.75
     - 0.710 (0.040)
     - 0.647 (0.103)
     - 0.731 (0.019)
     - 0.649 (0.101)
     - bias
   * - Bias loop unity-gain frequency (MHz)
     - 10 to 35
     - 13.1 (3.1)
     - 14.3 (4.3)
     - 12.1 (2.1)
     - 10.9 (0.9)
     - stability
   * - Bias nodes to 1 % after EN (µs)
     - ≤ 0.3
     - 0.194 (0.106)
     - 0.287 (0.013)
     - 0.153 (0.147)
     - 0.186 (0.114)
     - startup
   * - pawl_bias current with EN low (nA)
     - ≤ 100
     - 0.16 (99.8)
     - 0.045 (99.95)
     - 30.5 (69.5)
     - 29.3 (70.7)
     - startup
   * - PGA gain, range 0 (dB)
     - -15 to -13
     - -13.85 (0.85)
     - -13.75 (0.75)
     - -13.88 (0.88)
     - -13.81 (0.81)
     - pga
   * - PGA gain, range 1 (dB)
     - 5 to 7
     - 6.04 (0.96)
     - 6.31 (0.69)
     - 5.76 (0.76)
     - 5.53 (0.53)
     - pga
   * - PGA step, range 1 less range 0 (dB)
     - 19.3 to 20.7
     - 19.89 (0.59)
     - 20.06 (0.64)
     - 19.64 (0.34)
     - 19.34 (0.04)
     - pga
   * - PGA step at -40 °C / 85 °C (dB)
     - 19.3 to 20.7
     - 20.04 / 19.75 (0.45)
     - 20.06 / 19.70 (0.40)
     - 19.91 / 19.64 (0.34)
     - 19.76 / 19.34 (0.04)
     - pga
   * - PGA range 0 first 1 dB change (dBV)
     - ≥ -6
     - -0.51 (5.49)
     - -0.62 (5.38)
     - -1.59 (4.41)
     - -2.90 (3.10)
     - pga
   * - LA stage gain (dB)
     - 14.5 to 16
     - 15.31 (0.69)
     - 15.74 (0.26)
     - 14.90 (0.40)
     - 14.60 (0.10)
     - la
   * - LA bandwidth (MHz)
     - ≥ 150
     - 192 (42)
     - 167 (17)
     - 225 (75)
     - 223 (73)
     - la
   * - LA output at 0.5 V peak input (mV peak)
     - ≥ 600
     - 1028 (428)
     - 872 (272)
     - 1177 (577)
     - 1129 (529)
     - la
   * - Rectifier step, weight 1 (µA)
     - 5.5 to 8.5
     - 6.89 (1.39)
     - 6.51 (1.01)
     - 7.41 (1.09)
     - 7.39 (1.11)
     - rect
   * - Rectifier knee (mV peak)
     - ≤ 260
     - 200 (60)
     - 179 (81)
     - 227 (33)
     - 228 (32)
     - rect
   * - Output time constant (ns)
     - ≤ 80
     - 62.4 (17.6)
     - 70.1 (9.9)
     - 54.1 (25.9)
     - 54.0 (26.0)
     - out
   * - VOUT at 45 µA of isum (V)
     - 0.75 to 1.15
     - 0.900 (0.150)
     - 0.945 (0.195)
     - 0.831 (0.081)
     - 0.820 (0.070)
     - out
   * - VOUT move at 45 µA of isum, 1.62 to 1.98 V (%)
     - ≤ 0.5
     - 1.54 (-1.04)
     - 1.85 (-1.35)
     - 1.33 (-0.83)
     - 1.35 (-0.85)
     - out
   * - Cascade gain of the core alone, extracted (dB)
     - 52 to 70
     - 59.75 (7.75)
     - 67.18 (2.82)
     - 52.94 (0.94)
     - 52.46 (0.46)
     - core

The PGA step at -40 °C and 85 °C is run on each process corner at its own supply, so at ss_n40c_1v62 the
-40 °C case and at the two ff corners the 85 °C case are the corner itself. The VOUT move over the supply
is the output mirror's ratio change, and it misses its row at every corner. That row stands in the
pending list, and design notes 1.36, 1.41 and 1.42 give the attempts on it.

4.6 Reading through the nominal line
------------------------------------

A radio reads VOUT through one line and has no trim. The nominal line of each range is the least-squares
line of the conformance bench at tt_27c_1v80 with the noise counted and the core extracted, from
``signoff sim`` of commit f8bbf42, whose PGA and bias are those of the present build. It is given in the
following table. The reading in dBV is VOUT over the slope plus the intercept. In the sign-off run of
commit dc5a246, with ROUT drawn at the width of RBIAS, the tt fit of each range lies within 0.008 mV/dB
and 0.004 dB of this line.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Range
     - Slope (mV/dB)
     - Intercept (dBV)
   * - 0
     - 10.061
     - -93.862
   * - 1
     - 9.980
     - -114.265

The reading bench holds three levels of each range, -53, -29 and -8 dBV on range 0 and -73, -47 and
-24 dBV on range 1, and reads them through that line. At each corner's process it also runs the levels at
1.62 V and 1.98 V and at -40 °C and 85 °C, so that each move comes from one run. The figures in the
following table come from the sign-off run of commit dc5a246 (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure (dB)
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
   * - Largest error against the line, limit 1.5, own
     - 0.56
     - 2.16
     - 1.65
     - 3.72
   * - Largest supply move, 1.62 to 1.98 V, limit 0.5, own
     - 2.20
     - 2.65
     - 2.19
     - 2.19
   * - Largest temperature move, -40 to 85 °C, limit 0.5, own
     - 0.88
     - 1.24
     - 1.19
     - 1.18

The ten mismatch samples at tt of the reading bench
(``signoff sim signoff/pawl.toml reading --samples 10`` on commit 1645866, whose circuits are those of
commit dc5a246, extracted core) spread as the following table gives. The error is that of the sample's
reading at its own supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (dB)
     - Least
     - Mean
     - Greatest
     - Sigma
   * - Error at the middle level, range 0
     - -0.23
     - 1.29
     - 4.35
     - 1.32
   * - Error at the middle level, range 1
     - -0.37
     - 1.22
     - 4.37
     - 1.33
   * - Largest error over the six levels
     - 0.54
     - 1.59
     - 4.37
     - 1.09
   * - Largest supply move
     - 2.14
     - 2.22
     - 2.32
     - 0.06
   * - Largest temperature move
     - 0.64
     - 1.26
     - 2.05
     - 0.44

At tt the reading holds within 0.56 dB of the line. At the other corners the LA stage gain, 15.74 dB at
ss_n40c_1v62 and 14.90 and 14.60 dB at the two ff corners against 15.31 dB at tt, moves both the intercept
and the slope. The reading at ff_85c_1v62 is low at every level, by 1.36 to 3.72 dB. At ff_85c_1v98 it is
low at the bottom of each range, by 1.28 and 1.65 dB, and at ss_n40c_1v62 it is lowest at the top of each
range, by 2.16 and 1.73 dB. A one-point calibration at mid-range would still leave 1.76 dB at the top of
range 0 at ss_n40c_1v62 and 1.56 dB at the bottom of range 1 at ff_85c_1v98, so it does not bring every
corner into the 1.5 dB window. Supply moves the reading by 2.19 to 2.65 dB, mostly through the LA gain and
the output mirror, and temperature by 0.88 to 1.24 dB. In mismatch the reading at mid-range scatters with
a sigma of 1.3 dB about a mean 1.2 to 1.3 dB above the nominal line, from 0.37 dB below it to 4.37 dB
above. These rows are not met and stand in the pending list. Design notes 1.36 and 1.39 to 1.42 give the
attempts, and 2.15 the split of each move into block terms.

5. Detector model
=================

5.1 Model and its parameters
----------------------------

``model/pawl_detector.va`` describes the detector by its equations and is compiled by OpenVAF to OSDI for
ngspice with ``make model``. The pins are INP and INN, the range select and VOUT, and a fifth pin gives the
LA4 output. The source voltage passes one high-pass pole and the PGA gain of the selected range, with
the range 0 expansion and output limit. Part of the expansion follows the amplitude and part the
instantaneous input, as the R0 current in the PGA bench shows. Four limiting stages follow, each with one
low-pass pole after its limit, as the band-edge capacitors load each LA output. Five rectifier terms sum
into the summing load, a static curve into a first-order lag. The equivalent input noise of each range
enters at the input with the density that gives its figure over the path's noise bandwidth, and is silent
in transient like the transistors.

The model bench takes every parameter at each corner from the block benches run through the corner's
header and netlist, with the core extracted. The PGA and LA small-signal gains come from the noise bench's
.ac in place on the core, the PGA expansion and limit from the PGA bench, the LA limit from the LA bench,
the rectifier terms from the rect bench, the summing load from the out bench, and the band edges and
input noise from the noise bench. Design notes 2.7 list every parameter at the four corners as the CI
run of commit c4967ca fitted them.

5.2 Agreement with the transistors
----------------------------------

The model bench runs the model's sweep and the transistor sweep with the same plan and counts each one's
input noise. In the sign-off run of commit dc5a246 the model followed the extracted transistors over
every level of both ranges within 0.56 dB at tt_27c_1v80, 0.80 dB at ss_n40c_1v62, 0.37 dB at
ff_85c_1v98 and 0.60 dB at ff_85c_1v62, against the limit of 1 dB. The largest difference lies at
-10 dBV, the top of the range 1 sweep, at the first three corners and at +4 dBV, the top of range 0, at
ff_85c_1v62, with the model reading low at each. Its figures at each corner are given in the following
table, model first and transistors second, with the noise counted.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure, model / transistors
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
   * - Span with the noise, range 0 / range 1 (dB)
     - 62 / 60, 62 / 64
     - 62 / 62, 62 / 62
     - 60 / 62, 60 / 62
     - 56 / 62, 56 / 62
   * - Slope, range 0 (mV/dB)
     - 10.03 / 10.07
     - 9.59 / 9.62
     - 10.51 / 10.52
     - 10.46 / 10.49
   * - Slope, range 1 (mV/dB)
     - 9.99 / 9.99
     - 9.56 / 9.61
     - 10.33 / 10.38
     - 10.34 / 10.40
   * - Intercept, range 0 (dBV)
     - -93.94 / -93.87
     - -95.73 / -95.92
     - -90.90 / -90.77
     - -89.38 / -89.18
   * - Intercept, range 1 (dBV)
     - -114.08 / -114.26
     - -115.99 / -116.06
     - -111.56 / -111.19
     - -109.31 / -108.96
   * - Agreement, worst level (dB)
     - 0.56 at -10 dBV, range 1
     - 0.80 at -10 dBV, range 1
     - 0.37 at -10 dBV, range 1
     - 0.60 at +4 dBV, range 0

The model's spans equal those of the transistors except on range 1 at tt_27c_1v80, where the model keeps
60 dB against 64 dB. The span rows judge only the transistors. The error plot of section 7 shows both
sweeps.

The model runs the long records that CI does not. They were made with ``make model-records`` on the
build of commit c4967ca and were not run again on the present circuits. At the four sign-off corners and
at tt from -40 °C to 85 °C with 1.62 V and 1.98 V, the model's span with the noise counted, at 0.5 dB
steps, was 62 to 64.5 dB on range 0 and 62 to 63.5 dB on range 1, except 55 dB on range 0 at
ff_85c_1v62. The slopes were 9.74 to 10.33 mV/dB. Its response at 20 MHz lay 1.53 to 3.53 dB below
10 MHz, and at 30 MHz 3.77 to 8.97 dB below. The 1 MHz and 30 MHz figures extrapolate band edges that were
fitted at 2, 10 and 20 MHz. Design notes 2.8 give the whole table.

6. Sequencer
============

The sequencer is synthesised and routed by the stock OpenROAD flow on sky130hd with ``make flow``. The AND
clock gate is kept as instantiated. In the sign-off run of commit dc5a246 the routed netlist had no route
violation, a worst setup slack of 22.54 ns and a worst hold slack of 0.143 ns over ss 100 °C 1.60 V
and ff -40 °C 1.95 V, each with a 5 % derate. The self-checking bench runs on the RTL and on the routed
netlist with the kit's functional cell models and found no failure and no unknown output after reset.

7. Typical curves
=================

The plots below were drawn by ``scripts/datasheet_figures.py`` (``make datasheet-figures``) from the run
folders of the sign-off run of commit dc5a246, the run of sections 4.1, 4.2 and 4.5 and of the README's
results table. They show the four sign-off corners. The first gives the error of each range against its
own best-fit line at each corner, for the extracted transistors and for the model, with the noise
counted.

.. image:: figures/model_error.png

The transfer with the noise counted is plotted below for both ranges at each corner, extracted core.

.. image:: figures/transfer.png

The wake-up at the middle of range 0 with COUNT 0 and 15 is shown below at each corner, with EN, HOLD
and VALID at tt_27c_1v80. EN rises at 0.2 µs.

.. image:: figures/wakeup.png

The input-referred noise density of each range, the .noise output at the last rectifier divided by the
10 MHz gain from the source, is plotted below.

.. image:: figures/noise_density.png

The drawn core is shown below, rendered from the GDS by ``scripts/layout_png.py``. It is 491 µm by
83 µm, 40 753 µm².

.. image:: figures/core_layout.png

8. Estimates and limitations
============================

Transient simulation has no device noise. The input noise in every span, slope and range shift is an
estimate from .noise, counted as power. Seeded noisy transients at tt_27c_1v80 and ff_85c_1v62, outside CI
on the build of commit c4967ca, gave spans 4 to 10 dB shorter than that estimate, which reach the
specification's 50 dB but not the 55 dB of the own span rows (design notes 2.5). Only the limiting cascade
is drawn. The PGA, bias, cmref and output blocks are schematics with estimated wire loads, and the
sequencer is simulated as kit-cell transistors in the power-down bench and through d_cosim elsewhere.

The following were not run. Mismatch runs in CI only at tt_27c_1v80, on the conformance bench. Outside CI
the conformance bench ran in mismatch once at ff_85c_1v62, on the build of commit 2d83c96, and the reading
bench once at tt_27c_1v80, on commit 1645866. The crossing corners ran without mismatch and outside CI, on
the build of commit c4967ca. The model's agreement is checked only at 10 MHz, so its 1 to 30 MHz records
are model figures with no transistor sweep beside them, and the 50 ns lag of its range 0 expansion is
unchecked below 10 MHz. The active power has a transistor figure only at tt_27c_1v80. Nothing was measured
on silicon.
