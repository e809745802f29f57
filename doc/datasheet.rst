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
94 ns). VALID rises again 22 + COUNT + 18 cycles later. The range_change bench measured VALID falling 68 ns
after the RANGE edge, the output settled within 1 dB 1.15 µs after the edge and VALID back 1.32 µs after
it, at tt_27c_1v80 and COUNT 0.

3.3 Power-down
--------------

With EN low every tail and mirror gate is held at its off rail, HOLD is asserted, and an always-on divider
of 6 Mohm keeps the bias nodes near their active values, so the coupling capacitors stay charged. The clock
may keep running, because no flip-flop sees it.

4. Electrical characteristics
=============================

4.1 Figures at the sign-off corners
-----------------------------------

The tables of this section were written for the three-corner build before the lower PGA loads, the band
edge after the LA stages and the new input coupling. The figures of the present build at the four corners,
ff_85c_1v62 included, are those of the README's results table and of the design notes, section 2.3, from
the CI run of that build. The figures below come from one run of ``signoff run signoff/pawl.toml``, the run
that CI made then, unless the Run column names another. Whole-circuit figures are simulated with the drawn core extracted with
capacitance and the other blocks from their schematics, with junction areas and estimated wire loads
(view "extracted"). Block figures come from block benches on the schematic (view "schematic"). The model
rows hold the Verilog-A model against the extracted transistor sweep (view "model"), and the sequencer
rows come from its RTL and its routed netlist (view "routed"). The input level is the rms of the
differential open-circuit voltage of the 200 ohm source, at 10 MHz unless stated. Slope, span and range
shift are taken from the least-squares line of the longest run of 2 dB sweep points that stays within
±1 dB of its own line. The input noise is an estimate from .noise, counted as power in the span, slope and
range shift before the line is fitted. Each cell gives the figure and, in brackets, its margin to the
limit, negative where the limit is missed. Rows marked "own" are the project's own limits, and the
stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 10 10 10

   * - Figure
     - Limit
     - View
     - Run
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
   * - Span with the noise, range 0 (dB)
     - ≥ 50
     - extracted
     - sign-off
     - 60 (10)
     - 62 (12)
     - 58 (8)
   * - Span with the noise, range 1 (dB)
     - ≥ 50
     - extracted
     - sign-off
     - 60 (10)
     - 60 (10)
     - 58 (8)
   * - Span without the noise, range 0 / range 1 (dB)
     - none
     - extracted
     - sign-off
     - 74 / 72
     - 76 / 70
     - 68 / 72
   * - Slope, range 0 (mV/dB)
     - 7.5 to 12.5
     - extracted
     - sign-off
     - 10.30 (2.20)
     - 9.97 (2.47)
     - 10.57 (1.93)
   * - Slope, range 1 (mV/dB)
     - 7.5 to 12.5
     - extracted
     - sign-off
     - 10.19 (2.31)
     - 9.92 (2.42)
     - 10.39 (2.11)
   * - Range shift (dB)
     - 19 to 21
     - extracted
     - sign-off
     - 20.59 (0.41)
     - 20.35 (0.65)
     - 20.64 (0.36)
   * - Level error after VALID, -50, -30 and -10 dBV (dB)
     - ≤ 1
     - extracted
     - sign-off
     - 0.63 (0.37)
     - 0.76 (0.24)
     - 0.24 (0.76)
   * - Wake-up to 1 dB, COUNT 0 / 15 (µs)
     - ≤ 2
     - extracted
     - sign-off
     - 1.12 / 1.59 (0.41)
     - 1.10 / 1.69 (0.31)
     - 1.07 / 1.51 (0.49)
   * - EN to VALID, COUNT 0 / 15 (µs)
     - ≤ 2
     - extracted
     - sign-off
     - 1.31 / 1.77 (0.23)
     - 1.31 / 1.77 (0.23)
     - 1.31 / 1.77 (0.23)
   * - VALID less wake-up, worst over both ranges and three levels (µs)
     - ≥ 0, own
     - extracted
     - sign-off
     - 0.18 (0.18)
     - 0.09 (0.09)
     - 0.21 (0.21)
   * - Power-down current (µA)
     - ≤ 2
     - extracted
     - sign-off
     - 0.30 (1.70)
     - 0.26 (1.74)
     - 0.47 (1.53)
   * - Active power at the top of range 0 (mW)
     - ≤ 5.2 at tt
     - extracted
     - sign-off; power bench alone at ss and ff
     - 3.99 (1.21)
     - 2.75
     - 5.75
   * - Equivalent input noise, range 0 (µV)
     - ≤ 700, own
     - extracted
     - sign-off
     - 854 (-154)
     - 756 (-56)
     - 934 (-234)
   * - Equivalent input noise, range 1 (µV)
     - ≤ 100, own
     - extracted
     - sign-off
     - 91.0 (9.0)
     - 79.0 (21.0)
     - 103.0 (-3.0)
   * - Bias loop phase margin (°)
     - ≥ 60
     - schematic
     - sign-off
     - 68.3 (8.3)
     - 67.6 (7.6)
     - 69.8 (9.8)
   * - Bias start-up to 1 % (µs)
     - ≤ 0.5
     - schematic
     - sign-off
     - 0.11 (0.39)
     - 0.20 (0.30)
     - 0.09 (0.41)
   * - 20 MHz against 2 MHz response, range 0 (dB)
     - ≤ 1, stretch
     - extracted
     - sign-off
     - 1.86 (-0.86)
     - 2.98 (-1.98)
     - 1.03 (-0.03)
   * - Model agreement, worst level (dB)
     - ≤ 1
     - model
     - sign-off
     - 0.29 (0.71)
     - 0.75 (0.25)
     - 0.41 (0.59)
   * - Model slope difference, either range (%)
     - ≤ 5, own
     - model
     - sign-off
     - 0.56 (4.44)
     - 0.27 (4.73)
     - 0.85 (4.15)
   * - Model intercept difference, either range (dB)
     - ≤ 1, own
     - model
     - sign-off
     - 0.45 (0.55)
     - 0.63 (0.37)
     - 0.49 (0.51)
   * - Sequencer bench failures, unknowns after reset
     - 0, 0
     - routed
     - sign-off
     - 0, 0
     - no corner
     - no corner
   * - Sequencer route violations, setup and hold slack (ns)
     - 0, ≥ 0, ≥ 0
     - routed
     - sign-off
     - 0, 22.34, 0.148 at ss 100 °C 1.60 V and ff -40 °C 1.95 V with a 5 % derate
     -
     -

Active power is the supply power at the top of range 0. The specification sets its limit at typical only,
and the constant-gm currents are 34 % above typical at ff and 1.98 V. The wakeup levels lie at -50, -30
and -10 dBV on range 0 and -68, -48 and -28 dBV on range 1, at least 10 dB above each range's noise floor
at every corner.

4.2 Mismatch
------------

The conformance bench runs ten fixed-seed mismatch samples at tt_27c_1v80 in the sign-off run. The spread
of its figures over the samples, with the noise counted, is given in the following table, written by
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
     - 58.00
     - 60.00
     - 62.00
     - 1.33
   * - Span with the noise, range 1 (dB)
     - 58.00
     - 60.60
     - 62.00
     - 1.35
   * - Slope, range 0 (mV/dB)
     - 9.50
     - 10.12
     - 10.75
     - 0.41
   * - Slope, range 1 (mV/dB)
     - 9.39
     - 9.99
     - 10.64
     - 0.42
   * - Intercept, range 0 (dBV)
     - -99.67
     - -94.31
     - -89.10
     - 3.32
   * - Intercept, range 1 (dBV)
     - -120.25
     - -114.95
     - -109.48
     - 3.40
   * - Range shift (dB)
     - 20.38
     - 20.64
     - 20.98
     - 0.22

4.3 Crossing corners
--------------------

Each block bench and the conformance bench ran once at five crossing corners, without mismatch samples,
in ``make crossings``. The locked whole-circuit figures there are given in the following table. The ss
and ff corners use typical resistors and capacitors unless named. The design notes give every row of that
run, with the misses of the project's own block rows.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - ss 85 °C 1.62 V
     - ff -40 °C 1.98 V
     - ff 85 °C 1.62 V
     - ss -40 °C 1.62 V, low R and C
     - ff 85 °C 1.98 V, high R and C
   * - Span with the noise, range 0 / range 1 (dB)
     - 54 / 58
     - 62 / 60
     - 52 / 58
     - 62 / 58
     - 54 / 60
   * - Slope, range 0 / range 1 (mV/dB)
     - 10.50 / 10.46
     - 9.91 / 9.89
     - 10.27 / 10.20
     - 10.33 / 10.32
     - 9.99 / 9.96
   * - Range shift (dB)
     - 19.23
     - 20.33
     - 20.07
     - 19.48
     - 20.48

4.4 Response against frequency
------------------------------

The 20 MHz response of range 0 lies 1.03 to 2.98 dB from the 2 MHz response over the sweep, against the
stretch target of 1 dB. The two 1 pF capacitors across the PGA output that set the noise bandwidth cause
it, and the design notes record both figures. The model records of 5.2 give the response from 1 to 30 MHz.

4.5 Block figures
-----------------

The block figures that the model takes its parameters from are given in the following table, from the
block benches on the schematic, with their bias from pawl_bias and pawl_cmref.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - Bench
   * - PGA gain, range 0 / range 1 (dB)
     - -14.30 / 5.63
     - -14.44 / 5.60
     - -14.10 / 5.57
     - pga
   * - PGA range 0 first 1 dB change (dBV)
     - -0.89
     - -0.95
     - -1.99
     - pga
   * - LA stage gain (dB)
     - 15.29
     - 15.74
     - 14.93
     - la
   * - LA bandwidth (MHz)
     - 203
     - 177
     - 236
     - la
   * - Rectifier step (µA) and knee (mV peak), weight 1
     - 6.98, 197
     - 6.59, 176
     - 7.55, 223
     - rect
   * - Output time constant (ns)
     - 62.4
     - 71.5
     - 52.9
     - out
   * - I_GM and I_REF branch currents (µA)
     - 10.02, 10.02
     - 7.53, 9.32
     - 13.36, 11.03
     - bias
   * - Cascade gain of the core alone, 10 µA bias (dB)
     - 59.9
     - 67.1
     - 53.3
     - core, extracted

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
input noise from the noise bench. Design notes 2.7 list every parameter at the four corners.

5.2 Agreement with the transistors
----------------------------------

The model bench runs the model's sweep and the transistor sweep with the same plan and counts each one's
input noise. Over every level of both ranges the model follows the transistors within 0.29 dB at tt,
0.75 dB at ss and 0.41 dB at ff, against the limit of 1 dB. At ss every level reads about 0.4 dB low. The
error plot of section 7 shows both sweeps.

The model runs the long records that CI does not. In ``make model-records`` its span with the noise
counted, at 0.5 dB steps, was 59 to 63.5 dB on range 0 and 60.5 to 61.5 dB on range 1 at the three
sign-off corners and at tt from -40 °C to 85 °C at 1.62 V and 1.98 V, except 51.5 dB on range 0 at tt,
85 °C and 1.62 V. The slopes were 9.95 to 10.65 mV/dB. Its response at 20 MHz lay 1.5 to 2.7 dB below
10 MHz, and at 30 MHz 2.4 to 4.7 dB below. The 1 MHz and 30 MHz figures extrapolate band edges that were
fitted at 2, 10 and 20 MHz. Design notes 2.8 give the whole table.

6. Sequencer
============

The sequencer is synthesised and routed by the stock OpenROAD flow on sky130hd with ``make flow``. The AND
clock gate is kept as instantiated. The routed netlist has no route or antenna violation, a worst setup
slack of 22.34 ns at ss 100 °C 1.60 V and a worst hold slack of 0.148 ns at ff -40 °C 1.95 V, each with a
5 % derate. The self-checking bench runs on the RTL and on the routed netlist with the kit's functional
cell models and found no failure and no unknown output after reset.

7. Typical curves
=================

The plots below were drawn by ``scripts/datasheet_figures.py`` (``make datasheet-figures``) from the run
folders of the sign-off run of section 4.1. The first gives the error of each range against its own
best-fit line at each corner, for the extracted transistors and for the model, with the noise counted.

.. image:: figures/model_error.png

The transfer with the noise counted is plotted below for both ranges at each corner, extracted core.

.. image:: figures/transfer.png

The wake-up at mid range, tt_27c_1v80 and COUNT 0 and 15, is shown below with HOLD and VALID. EN rises
at 0.2 µs.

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
estimate from .noise, counted as power, and a seeded noisy transient at tt, outside CI, gave a range 0
span 2 dB shorter than that estimate. The equivalent input noise is over its own target of 700 µV on
range 0 at every corner and of 100 µV on range 1 at ff, although the spans with the noise counted hold.
Only the limiting cascade is drawn. The PGA, bias, cmref and output blocks are schematics with estimated
wire loads, and the sequencer is simulated as kit-cell transistors in the power-down bench and through
d_cosim elsewhere.

The following were not run. Mismatch runs only at tt_27c_1v80, on the conformance bench. The crossing
corners ran without mismatch and outside CI. The model's agreement is checked only at 10 MHz, so its 1 to
30 MHz records are model figures with no transistor sweep beside them, and the 50 ns lag of its range 0
expansion is unchecked below 10 MHz. The active power has a transistor figure at ss and ff only from the
power bench run alone. Nothing was measured on silicon.
