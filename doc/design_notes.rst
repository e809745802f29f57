=================
PAWL design notes
=================

1. Design failures
==================

Each failure met while the first cut was brought up is listed here with its cause and its fix. Figures are
from the schematic.

1.1 Constant-gm cell stuck near zero current
--------------------------------------------

The first start-up circuit sensed the gate of the gm unit to end its kick. The kick raised that gate itself,
so it ended within about 15 ns while the cascode gate was still at VDD, and the cell rested at nanoampere
levels at tt and ss. The kick now ends only when a PMOS copy of the cell current has charged a run node, and
it also pulls the cascode gate down. The startup bench shows both currents within 1 % after 0.16 µs at tt
and 0.31 µs at ss.

1.2 Simulator mode changed multi-finger currents
------------------------------------------------

signoff runs ngspice with ``ngbehavior=hsa``. In that mode a device with nf = 4 carried 4.0 times the unit
current, against 4.64 times in the default mode, so I_GM came out 12 % low under signoff and the PGA drew
6 % more than in the first hand runs. The constant-gm resistor was retuned in hsa mode, and the gm/ID
script now runs ngspice in hsa mode as well.

1.3 Rectifier knee far above plan
---------------------------------

The unit devices of the rectifier first ran at the pair-unit density, so their current swing fell in strong
inversion and the knee sat at 0.35 V peak. The rectifier tails were cut to 10 µA a pair and the devices
widened to W = 3 µm, which puts them in weak inversion with a knee of 0.18 to 0.23 V. That is still twice
the plan's 0.1 V, and K from 3 to 8 gave 0.14 to 0.19 V, so the stage gain was raised instead (1.4).

1.4 Bottom of the range short with 14 dB stages
-----------------------------------------------

With the planned 14 dB stage gain and the wider rectifier knee, range 0 reached only 56 dB at tt because
the last rectifier ran out of gain at the bottom. The LA loads were raised to about 5.9 kohm for a stage
gain of 15.3 dB, which gives 60 to 66 dB at every corner. The rectifier current then fell to 20 µA a
rectifier, so ROUT became 20 kohm with COUT of 2 pF for the 0.14 V step and a 62 ns time constant.

1.5 Range shift of 17.5 dB
--------------------------

The first whole-circuit conformance run gave a range shift of 17.5 dB, and the PGA block ratio moved from
18.4 to 20.9 dB over the corners. The output resistance of each 1 µm tail (about 30 kohm) sat in parallel
with half of R_DEG in range 0, and body effect added to it. The tails are now two tail units stacked, and
R_DEG in range 1 was cut to gm x R_DEG of about 4. The ratio is now 19.58 to 20.15 dB and the range shift
19.62 to 19.81 dB.

1.6 Range 0 gain expansion near the top
---------------------------------------

At -6 dBV the range 0 gain rose by up to 1.5 dB, because the PGA tails entered triode on the low swing of
the sources and added current in the sense of the signal. The PGA load drop was reduced and the first PGA
block bench biased vb_pga at VGS + 0.70 V from a constant keyed by the supply. Once the block benches took
their bias from pawl_bias and pawl_cmref, the same PGA compressed at -5.7 dBV at tt, because pawl_cmref
gave only VGS + 0.41 V at ss and body effect lifted the pair VGS by about 0.1 V over the replica. The
repair is in section 1.15.

1.7 LA bandwidth at ss
----------------------

The loaded LA first reached 135 MHz at ss, below 150 MHz. The cause was a bottom-plate estimate of 36 fF
per coupling capacitor plus the rectifier input. The estimate was set to 15 fF from the kit's met3 area and
fringe capacitance, and the rectifier devices were narrowed, which gives 160 MHz at ss.

1.8 HOLD released one cycle early
---------------------------------

When EN rises while CLK is high, the AND clock gate passes a shortened first pulse, and the EN synchroniser
counts it. HOLD is then released after 26 cycles instead of 27 for COUNT 0. The AND gate is kept, because it
stops every flip-flop in power-down, and the bench's reference model counts that edge. VALID still comes at
most 58 cycles, 1.81 µs, after EN.

1.9 Unknown outputs in the reset test
-------------------------------------

Icarus reported a concatenation of outputs as unknown under ``$isunknown`` even when each bit was known. The
reset test now checks each output bit on its own.

1.10 Level means across a dwell boundary
----------------------------------------

The synthetic sweeps of the measurement tests put the sample that lies exactly on a dwell boundary into the
next level, which moved whole-cycle means by up to 0.05 dB. The test signals now change level 20 ns into
the dwell, as a continuous output would.

1.11 Whole-circuit level error at 1.07 dB
-----------------------------------------

The first whole-circuit function run read 1.07 dB at tt against the 1 dB limit, from the ripple of the log
curve before the stage gain and rectifier were settled (1.3, 1.4). After those changes it read 0.98 dB,
and after the change in 1.12 it reads 0.38 dB at tt, 0.53 dB at ss and 0.06 dB at ff.

1.12 Mismatch spans at the 50 dB edge
-------------------------------------

With every rectifier alike, four of the ten mismatch samples gave exactly 50 dB on range 0. The bottom of
each range is carried by the last rectifier alone, and in the nominal run its foot already sat 0.7 to
0.8 dB above the line. Any mismatch that lowered that rectifier's share (its own tail current, the I_GM and
I_REF branch mirrors, or a last stage with more gain than the others) pushed the foot past 1 dB, and the
span lost a whole stage. Runs of one sample with the mismatch of single blocks removed showed the bias
mirrors as the largest single source. The last rectifier now has a 20 % larger tail (a ``weight``
parameter of pawl_rect), and the rectifier tails are four times larger in area. The mismatch spans are now
60 to 70 dB on range 0 and 62 to 70 dB on range 1, the nominal spans 64 to 70 dB, and the ripple about
±0.6 dB. A weight of 1.25 overcorrected and dipped one sample to -1.0 dB at -64 dBV.

1.13 Thin VALID margin at the top of range 0
--------------------------------------------

At ss with COUNT 15 and the input at the top of range 0 (-10 dBV), the output of the first cut settled
within 1 dB only 0.03 µs before VALID, against 0.14 µs or more in every other case. Two causes add there.
At release, each coupling capacitor keeps the charge of the instantaneous signal on its driving side, so
every coupling node starts with an offset of up to the signal peak, which decays with the 0.8 µs coupling
time constant. With COUNT 15 the release falls at a different signal phase than with COUNT 0. At the top
of range 0 the PGA of the first cut also sat in its expansion (1.6), where that offset moved the reading
most. After the PGA repair (1.15) the same case settles 0.19 µs before VALID. The thinnest case is now the
middle of range 0 at ss with COUNT 15, at 0.085 µs. Eight runs of that case with the input phase moved in
steps of 45° and 12.5 ns (wakeup deck at ss_n40c_1v62, schematic core) gave margins from 0.085 to
0.203 µs, so the margin stays positive at every phase tried. The coupling offset itself is not removed,
because a shorter coupling time constant would raise the high-pass corner and the bias-resistor noise.

1.14 Range 0 noise over its target
----------------------------------

The first .noise runs gave an equivalent input noise of 1381 µV on range 0 and 146.6 µV on range 1 at tt
(noise bench, schematic), against targets of 700 µV and 100 µV. Counted as power, that noise cut the
spans to 48 to 52 dB. The per-device totals put 71.5 % of the range 0 noise power in the four PGA tail
devices and 13.4 % in the LA1 pair. Three attempts followed, each judged by the noise bench at tt on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Attempt
     - Range 0 (µV)
     - Range 1 (µV)
     - Cost
   * - First cut, PGA at 0.5 mA
     - 1381
     - 146.6
     - 3.0 mW in all
   * - 1. PGA current doubled to 1.0 mA, pair and tails 50 units a side, R_DEG halved
     - 991
     - 120
     - 0.9 mW
   * - 2. Two 1 pF MIM capacitors across the PGA output
     - 838
     - 104
     - 20 MHz response, see 2.4
   * - 3. R_DEG lowered by 15 % for 0.5 dB more PGA gain, with the headroom repair of 1.15
     - 862
     - 94
     - none

The first attempt bought 2.9 dB on range 0 for 0.9 mW, about 3.2 dB per mW, and 1.7 dB on range 1. The
headroom repair of 1.15 and 1.18 then widened the tails, which added about 40 µV on range 0. On the
extracted core the wiring capacitance narrows the noise bandwidth a little further. The final figures at
each corner are in 2.3. Range 0 stays over 700 µV at every corner and range 1 just over 100 µV at ff, and
both rows stand in the pending list with their best figures. The next levers are LA1, with more current or
a pole at its output, which needs a change to the drawn core, and on range 1 a larger Cin. The spans with the noise counted hold at 58 dB or more at every corner and in
every mismatch sample, and at 52 dB or more at the crossings.

1.15 PGA headroom at the top of range 0
---------------------------------------

With its bias from pawl_cmref, the PGA of the first cut compressed at -5.7 dBV at tt and -7.3 dBV at ss,
short of the -2 dBV of the plan. The sources sat near 0.46 V, and on the low swing of a large input the
tails entered triode. Four changes moved the sources up and gave the tails room.

- The pair is now nfet_01v8_lvt, with its own lvt replica in pawl_cmref, so vb_pga fits under 1.62 V at
  ss and -40 °C.
- The PGA margin comes from a new I_REF branch of pawl_bias through a 74 kohm res_high_po, so it is VREF
  times a resistor ratio, 0.65 to 0.73 V over the corners. A margin from I_GM had spread from 0.48 V at ss
  to 0.82 V at ff.
- The tail units are three fingers wide instead of one, with the same stack and the same current, which
  lowers their saturation voltage.
- The divider taps that hold vb_pga and vb_la in power-down moved to the new typical values.

The first 1 dB change of the range 0 gain now lies at -0.89 dBV at tt, -0.95 dBV at ss and -1.99 dBV at
ff (PGA block bench, schematic), so the plan's -2 dBV holds at every corner, at ff with 0.01 dB to spare.

1.16 Bias cell off at the .noise operating point
------------------------------------------------

Some mismatch samples at ss reported an equivalent input noise of several kilovolts. Their DC solution had
failed in Newton iteration and ngspice had fallen back to a transient solution at time zero, where EN was
still low, so the bias cell was off and the gain was nearly zero. The same DC solution also showed a real
weakness of the start-up circuit. With the cell off and EN high, the run node was held only by leakage, and
the lvt sense device out-leaked the clear device, so run drifted high and held the kick off. An off lvt
device on run now out-leaks the sense device at every corner. The conformance deck holds the enabled state
in its waveforms until the sweeps start, gives the DC solver more steps after every reset, and stops with
an error if the bias cell is off at a .noise operating point. The measurement also refuses a noise floor
above the whole sweep.

1.17 Bias nodes slower than 0.3 µs at ss
----------------------------------------

With the PGA margin on I_REF, vb_pga waited on the V-to-I loop and settled 0.40 µs after enable at ss,
against 0.3 µs. The pass gate slewed from VDD on a 5 µA OTA tail. The tail is now one mirror device,
10 µA, which raised the loop's unity-gain frequency from 18.5 to 26.7 MHz with 67.6° to 69.8° of phase
margin, and the vb_pga buffer has six tail units instead of four. The bias nodes now settle in 0.28 µs at
ss.

1.18 Range shift at ff on the extracted core
--------------------------------------------

The first sign-off run on the extracted core gave a range shift of 21.07 dB at ff, against 21 dB. The
shift is the PGA step plus the difference of the two lines' intercepts, which lie about 35 dB below the
data, and the range 0 line came out 2.4 % steeper at ff because its top still bent up under the PGA's
expansion. Two changes were tried at ff without mismatch samples. A centre arm of R_DEG 2 % shorter gave
20.92 dB. Tail units three fingers wide instead of two gave 20.64 dB with a flatter top and 4.7 % more
range 0 noise, and were kept.

1.19 PGA step at the ss, 85 °C, 1.62 V crossing
-----------------------------------------------

At the crossing ss, 85 °C and 1.62 V with typical resistors, the PGA block bench gave a range 1 gain of
4.95 dB and a step of 19.07 dB, under their 5 dB and 19.3 dB rows. The step falls with temperature because
the tail output resistance shunts the range 0 degeneration more at 85 °C. The row
``pga_gain_ratio_temperature`` now holds the step at -40 °C and 85 °C on each process corner of the
sign-off. The crossing figures are in 2.6.

1.20 Model not loaded from .spiceinit
-------------------------------------

The first model bench wrote ``pre_osdi`` into the ``.spiceinit`` of its model run. That is a command of
the ngspice input file and not of ``.spiceinit``, so the compiled model was not loaded for the model
run. The bench now writes the ``osdi`` command, which ``.spiceinit`` runs before the deck is read.

1.21 Uneven model sweep at 20 MHz
---------------------------------

The first 1 to 30 MHz records of the model read spans of 26 to 56 dB at 20 and 30 MHz, with steps of
several millivolts between neighbouring levels. The limiting stages and rectifiers of the model are
functions inside one device, not nodes, so the time-step control cannot see their edges, and a step of
1.56 ns, 32 points a cycle at 20 MHz, sampled the rectified pulses unevenly. The model decks now run with at
least 64 points a cycle and at most 1 ns, and the spans at 20 and 30 MHz came back to 58 to 62 dB.

1.22 Model agreement over 1 dB
------------------------------

The model bench compares the model's conformance sweep with the transistor sweep on the extracted core,
both with their input noise counted, at every level of both ranges. Five attempts were recorded, each
judged by the model bench at tt_27c_1v80, and the last two also at ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Attempt
     - Change
     - Agreement
   * - 1
     - Every parameter from the block benches on the schematic. The model's slope was 1.9 % low and it
       fell from 0.2 dB high at the bottom of each range to 1 dB low at the top.
     - 1.97 dB, range 0 at +4 dBV
   * - 2
     - Small-signal gains from the .ac of the noise bench in place on the extracted core, which gave
       15.10 dB a stage against 15.29 dB in the LA bench and 15.6 dB for LA4, which drives R4 alone. The
       summing load's static curve with a square term, since the incremental gain of ROUT and the mirror
       falls by 6 % from 10 to 50 µA. The bottom of each range then agreed within 0.05 dB.
     - 2.36 dB, range 0 at +4 dBV
   * - 3
     - A tail-current gradient in the rectifier terms. A rectifier driven by a flattened 1.19 V wave gave
       9.91 µA against 9.74 µA for the model, because the tail node follows the larger input. The rect
       bench now has a last level of that shape, and the fit takes a gradient of 2.5 % per volt from it.
     - 1.29 dB, range 0 at +4 dBV
   * - 4
     - The PGA output limit from a +6 dBV level in the PGA bench, 0.68 V peak at the LA1 input, with the
       fourth-power expansion fitted at 0 dBV.
     - 1.34, 1.53 and 1.36 dB at tt, ss and ff, range 0 at +4 dBV
   * - 5
     - The range 0 expansion split between a part that follows the amplitude and a part that follows the
       instantaneous input, with its power, share and scale fitted to the PGA bench's gain change at 0
       and +3 dBV and to the current of an R0 in place at 0, +3 and +6 dBV.
     - 0.29, 0.75 and 0.41 dB at tt, ss and ff

A probe run of range 0 on the extracted detector at tt, with every stage input saved, showed the cause of
the miss after attempt 4. Fed with the transistor waveforms, the model's rectifiers and summing load came
within 0.33 µA of the transistors, but the model's own LA1 input was too peaked at +2 and +4 dBV. A
fourth-power law on the instantaneous input gives the right fundamental with the wrong shape, so R0 read
0.6 µA low. The transistor PGA's gain rises partly with the amplitude as a whole, but an expansion
that follows the mean square alone read 0.8 dB high. The R0 current of the PGA
bench now sets the share, 0.61 at tt, 0.64 at ss and 0.51 at ff. The row is met at every corner. The
largest differences are 0.29 dB at -46 dBV on range 0 at tt, 0.75 dB at +4 dBV on range 0 at ss, where
every level reads about 0.4 dB low, and 0.41 dB at -2 dBV on range 0 at ff.

1.23 Sequencer flow stalled, clock gate unpowered
-------------------------------------------------

With the stock clock-tree arguments, which add dummy loads, the final report step of the sequencer's flow
did not finish within eight minutes, so the clock-tree script passes ``-dont_use_dummy_load``. Marking the
AND clock gate dont-touch at first also skipped its global connections, which left its supply pins
unconnected in the database. The floorplan script now connects them before it marks the gate.

1.24 Records bench without the kit cells
----------------------------------------

The first run of the model records stopped at once on an unknown subcircuit, sky130_fd_sc_hd__buf_4. The
block benches buffer EN and HOLD through kit cells, and the cell list of the records bench named only the
analog blocks, so signoff gave the decks no netlist of those cells. The records bench now lists the four
kit cells, as the model bench does.

1.25 Operating point of the noise runs at ss
--------------------------------------------

At ss the noise bench and the .noise runs of the conformance deck reached their operating point only
through ngspice's transient fallback. Newton iteration from the zero start fails at every corner. The V-to-I
loop of pawl_bias rings between its pass device fully on and fully off, and the resistor-loaded pairs of the
PGA and the limiting stages ring between a cut-off pair and a tail in triode. The decks asked for 20 gmin
steps and 20 source steps, and any count above 1 makes ngspice use its fixed-step methods in place of the
adaptive ones. Fixed gmin stepping failed at all four corners, and fixed source stepping failed at ss near
30 % of the supply, where the constant-gm cell and its start-up leave weak inversion. The circuit itself
holds one state: Newton started from the zero-current state of the constant-gm cell still converged to the
running cell.

The noise, noise_transfer and conformance decks now take the operating point from adaptive source stepping
alone, with up to 500 iterations a step (``gminsteps=0 srcsteps=1 itl2=500``). With 200 iterations, three
of eight mismatch samples at ss still fell back to the transient. Every operating point of the noise bench
now converges without the transient at the four corners on both ranges and in eight mismatch samples at
each corner (``signoff sim signoff/pawl.toml noise --samples 8`` at each corner), and so do the .noise runs
of the conformance deck.

On the netlist signed before this change the fallback had found the same state as the DC solution, 755.7 µV
and 79.0 µV at ss. With the input coupling of 1.28 (a time constant near 8 µs) it did not. The following
table compares three operating points of the noise bench at ss_n40c_1v62 with that coupling and the PGA of
1.26, before the band edge of 1.27. The lower two rows come from the ss deck run by hand.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Operating point
     - Range 0 (µV)
     - Range 1 (µV)
     - Range 0 gain at 10 MHz (dB)
   * - Adaptive source stepping
     - 708.9
     - 72.06
     - 46.72
   * - End state of an 8 µs transient, loaded as .nodeset
     - 708.9
     - 72.07
     - 46.71
   * - Transient fallback from zero, 10 µs
     - 697.0
     - 71.31
     - 46.84

1.26 Range 0 noise and the fourth corner
----------------------------------------

With ff_85c_1v62 signed, the range 0 noise read 854 µV at tt and 934 µV at both ff corners, the range 1
noise 107 µV at ff_85c_1v62, and range 0 kept 52 dB there (noise bench and conformance bench on the
extracted core). At tt the PGA tails gave 41 % of the range 0 noise power, the LA1 pair 21 % as thermal and
17 % as flicker noise, and the core's resistors about 8 %. The tails cannot be made quieter in place,
because at the top of range 0 the sources swing by about 0.5 V a side and leave the tails 0.2 V at 1.62 V.
Three attempts followed in the order of the plan, levers without power first. Each was judged by the noise
bench at the four corners, ranges 0 and 1.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Attempt
     - Range 0, tt / ff_85c_1v62 (µV)
     - Range 1, tt / ff_85c_1v62 (µV)
   * - Signed build
     - 854 / 934
     - 91.0 / 107.3
   * - 1. PGA loads 19 % lower with the degeneration scaled, which lowers the input-referred tail noise
       and gives the pair 0.06 V more room at 1.62 V
     - 789 / 869
     - 82.4 / 97.5
   * - 2. LA pair of 1.73 times the gate area with neutralisation (1.29), alone against the signed build
     - 817 / 899
     - 87.5 / 103.5
   * - 3. Band edge moved from the PGA output to the four LA outputs (1.27), with 1, 2 and the input
       coupling of 1.28
     - 605 / 657
     - 59.5 / 69.0

The third attempt meets both rows at every corner. A longer PGA pair (0.75 µm) tried between the first
and the third lost 0.4 dB of range 1 gain and raised the noise, and was dropped. The PGA current stayed at
1 mA, so the active power at tt is 4.0 mW, inside the 4.2 mW budget of the IF path.

1.27 Band edge after LA1
------------------------

The two 1 pF capacitors across the PGA output filtered only the PGA's noise, while LA1's thermal noise
reached the last rectifier through the 200 MHz stages behind it. The same pole after LA1 filters both. Runs
of the noise bench on the schematic core compared the placements at tt, ss_n40c_1v62 and ff_85c_1v62. One
pair of capacitors after LA1 alone had to be small (0.2 pF), because the LA load is five times the PGA load,
and gave 718, 620 and 802 µV on range 0 with 1.2 to 1.9 dB between the 2 MHz and 20 MHz gains. Two
capacitors of 9 x 9 µm after LA1 and LA2 gave 643, 563 and 713 µV. One pair of 7 x 7 µm after each of the
four stages gave 632, 550 and 703 µV with 0.8 to 2.7 dB, the best of the three at equal loss, and keeps the
four stage tiles identical. The core now has two 7.5 x 7.5 µm MIM capacitors across each LA output, drawn
inside each tile. The PGA output capacitors were removed. The capacitors sit outside pawl_la, so the
la_bandwidth row still judges the stage alone.

1.28 Input coupling corner a decade lower
-----------------------------------------

The input coupling now has its own cell, pawl_couple_in, with 1.46 pF and 5.45 Mohm a side, so that the
kT/C noise of its resistors leaves the band. It gave 21 % of the range 1 noise power before. With that time
constant a hard release would leave the instantaneous input on the plates for the whole burst, so 100 kohm
keeps each plate on vb for a while after HOLD falls, through switches whose gates follow HOLD through a
500 kohm and MIM delay. The hold switches are larger than the core's, so that the PGA input stays quiet
while the core is held.

1.29 LA stage gain short at ff_85c_1v62
---------------------------------------

The la bench gave 14.49 dB at ff_85c_1v62 against the 14.5 dB row. The constant-gm bias gives the pair only
11 % more gm at ff and 85 °C than at ss and -40 °C, while the res_high_po loads fall by 24 %, and at 1.62 V
the pair runs with a higher gds. The pair's W/L was raised from 36 to 43 and its gate area by 1.73 against
flicker noise (2.6 x 0.6 µm units), and the loads were shortened from 11.68 to 10.6 µm segments. The larger
pair cut la_bandwidth at ss from 177 to 148 MHz through its Miller capacitance, so a neutralisation device
a side (w 24, l 0.26, drain and source on the opposite output, gate on the input) cancels the gate-drain
term. The stage gain now reads 14.67 to 15.89 dB and the bandwidth 168 to 227 MHz over the four corners. Its
gate pads first broke the metal1 minimum area (64 KLayout and 192 Magic errors), and each finger now has a
via1 at both pad rows joined by metal2.

1.30 Range 1 gain and range shift at 1.62 V
-------------------------------------------

The PGA step read 19.18 dB at ff_85c_1v62 against the 19.3 dB row, because the range 1 gain falls at 1.62 V
and 85 °C. The first attempt with lower loads gave 21.12 dB of range shift at tt, over the 21 dB limit, and
the next, with four arm units, left the step at 18.92 dB at ff_85c_1v62. The range 1 shunt now has twice
the width, which takes its on-resistance at 1.62 V out of most of the supply term, and each outer arm of
R_DEG is five 2 x 6.1 µm units in parallel. The arms were 0.375 squares before, so their heads set most of
the range 1 degeneration, and now the body sets 82 % of each unit. The step now reads 19.41 to 20.14 dB over
the four corners and both temperature ends. A PGA bias margin 50 mV higher halved the gain expansion at tt
but put bias_pga_margin at 0.773 V at ff_85c_1v98 against 0.75 V, so the margin rose by 10 mV only.

1.31 VALID margin set by the release phase
------------------------------------------

The VALID margin was 0.086 µs at ss_n40c_1v62, COUNT 15, middle of range 0, while every other case had
0.14 µs or more. The wakeup deck starts its input at a fixed phase, so each COUNT releases HOLD at one
fixed signal phase, and at release every coupling capacitor keeps the instantaneous signal on its plates
as an offset that decays with the coupling time constant. A sweep of the input phase in eight steps of
12.5 ns at ss_n40c_1v62, COUNT 15, middle of range 0, with the PGA and band edge of 1.26 and 1.27 and the
hard release, gave margins from 0.126 to 0.320 µs, so the bench's own phase had hidden a case under
0.15 µs. The input coupling of 1.28 now keeps the PGA input on its bias through its large hold switches
while the core is held, so the core couplings see no signal then, and after the release a 100 kohm path
lets the Cin offset decay within a few hundred nanoseconds. The sequencer releases HOLD two cycles
earlier (22 + COUNT cycles) and asserts VALID 18 cycles after the release, so VALID keeps its time of
42 + COUNT cycles. The same phase sweep on the final input coupling of 1.32 gives 0.190 to 0.210 µs.
The row valid_after_settling is raised from 0 to 0.15 µs.

1.32 Top of range 0 bent by the input hold switches
---------------------------------------------------

With the first input coupling of 1.28, whose PMOS hold switches were lvt devices of 20 µm, range 0 at
ff_85c_1v62 read 2.8 dB high at -2 dBV and kept 54 dB with the noise counted, against 56 dB with the old
input coupling in the same tree (conformance bench on the schematic core). At the top of range 0 the
plates swing about 0.55 V above vb_pga, past the supply at 1.62 V, and an lvt PMOS conducts at each peak,
which pulls the PGA input down through the 5.45 Mohm. The PMOS halves are now regular-threshold devices.
On the extracted core range 0 keeps 56 dB there, and the phase sweep of 1.31 holds 0.19 µs or more.

1.33 Model agreement after the PGA and band changes
---------------------------------------------------

The model bench on the build of 1.26 to 1.32 (sign-off run of ``signoff/pawl.toml``, core extracted) gave
an agreement of 1.03 dB at tt, 1.28 dB at ss_n40c_1v62, 0.91 dB at ff_85c_1v98 and 1.90 dB at
ff_85c_1v62, each at the top of range 0 (+2 dBV, and -2 dBV at ff_85c_1v62), and an intercept difference
of 1.48 dB at ss. An earlier model run at tt on the same circuit before the core was redrawn with its band
edge gave 0.73 dB. Two parts of the model no longer describe the circuit. Its PGA expansion was fitted to
the PGA bench's gain change at 0 and +3 dBV with the old loads, and at ff_85c_1v62 the range 0 top now
bends within 2 dB of the window's end. Its band is one high-pass and one low-pass pole, fitted to the gains
at 2, 10 and 20 MHz, while the path now has four equal poles after the LA stages, and at ss the fit misses
those gains by 0.24 dB. The model rows ``model_agreement`` and ``model_intercept_difference`` stand in the
pending list with these figures. One attempt gave the model four equal low-pass poles, fitted to the same
three gains. The model bench at the four corners (``signoff sim signoff/pawl.toml model --samples 0``)
then gave 1.28, 1.34, 1.28 and 2.13 dB of agreement at tt, ss, ff_85c_1v98 and ff_85c_1v62, worse than
with one pole, and intercept differences up to 1.56 dB, so it was withdrawn. The poles sit in the model
ahead of its PGA expansion, while in the circuit they follow the LA stages, and the expansion fitted with
the old loads sets the top of range 0 where the differences lie. Those two parts are the next step.

1.34 Model time step, band placement and PGA law
------------------------------------------------

The model deck was run again on the stored block and transistor results of the model bench runs of 1.33,
one part changed at a time. Three causes were found, and the model now has all three fixes.

The first cause was the model's time step. The deck took 64 points a cycle at 10 MHz, so every cycle was
sampled at the same phases. The rectifier terms of a limited stage have gaps of a few ns at each zero
crossing, and their mean depended on where the samples fell. Moving the range 0 band edges by 1 % at tt, a
shift of well under a degree at 10 MHz, moved the readings at -20 dBV by 0.3 dB, and the model's range 0
read up to 3 mV above its range 1 at the same LA1 input. At 256 points a cycle both ranges agree within
0.1 mV at equal LA1 input, and a step of 0.1 ns changes no reading by more than 0.03 dB. The model sweep
then costs about 5 s of CPU time.

The second cause was the place of the band. The model filtered the input by one pole, while in the circuit
the band-edge capacitors load each LA output, after its limit. The rectifier of the next stage therefore
sees a rounded limited wave, which gives less current than the square that the model formed. With the fine
step the model read 0.4 to 0.9 dB high over the upper two thirds of both ranges at tt. The model now has
one low-pass pole after each limiting stage, fitted with the input high-pass to the noise bench's gains at
2, 10 and 20 MHz, and the stage gains measured through the poles are scaled back by the pole's loss at
10 MHz. The input noise now passes the poles too, so its density is set from the noise bandwidth of four
equal poles and the high-pass, referred to 10 MHz, and the model's .noise figure lies within 2.2 % of the
transistors' at every corner.

The third cause was the PGA law. It was fitted to the gain change at 0 and +3 dBV, and at ff_85c_1v62 the
gain change rises from 0.73 dB at -3 dBV to 4.54 dB at 0 dBV. The PGA bench now prints the signed change
at every level from -12 to +3 dBV, and the fit takes all six. At the top of range 0 only R0 still follows
the level, so the fit weighs each R0 current error by the 2 dB of reading that 1 uA makes at the summing
load. At ff_85c_1v62 the model's agreement went from 0.96 dB with equal weights to 0.63 dB, and its
intercept difference from 1.19 dB to 0.30 dB.

With the three fixes the model bench at ss_n40c_1v62 (``signoff sim signoff/pawl.toml model --samples 0``)
gave an agreement of 0.83 dB and an intercept difference of 0.33 dB. The runs on the stored results gave
0.61 and 0.11 dB at tt, 0.37 and 0.64 dB at ff_85c_1v98, and 0.63 and 0.30 dB at ff_85c_1v62. Both model
rows left the pending list.

1.35 Seeded transient at the fourth corner
------------------------------------------

``make noise-transient`` failed twice on its first run at two corners. Each corner writes its own noise
source to a setup file, but the deck read one fixed path, which no corner wrote, so every sweep stopped at
its include. The setup step now copies the corner's file to that path, and the corners run one after the
other from a loop, so that a parallel make cannot mix them. The range 1 noisy sweep at tt then stopped at
the enable edge at 100 ns with "timestep too small" on the range source's branch. That deck ran with the
sparse solver, while the conformance sweeps, which start from the same power-down state, select KLU. With
KLU the sweep ran through, and all eight sweeps of 2.5 finished. The cause inside the sparse solver was
not traced.

1.36 Reading against the datasheet line over supply
---------------------------------------------------

The reading bench reads three levels of each range through the datasheet's line and runs its own pairs
at 1.62 V and 1.98 V and at -40 °C and 85 °C. On the build of 1.35 at tt it gave a supply move of
2.75 dB and a temperature move of 1.04 dB, both against rows of 0.5 dB (``signoff sim signoff/pawl.toml
reading --corner tt_27c_1v80``, extracted core). The block benches at tt with ``--at vdd=1.62,1.98``
split the supply move. The LA stage gain rose by 0.42 dB a stage, 1.7 dB over the four stages, because
I_GM rose by 4.5 % and the LA tails with it. The PGA's range 1 gain rose by 0.29 dB and its range 0 gain
by 0.03 dB, and the output mirror gave 10 mV at 30 uA, about 1 dB. The rectifier step moved by 0.3 %.
Three attempts followed.

1. A wide-swing cascode on the output mirror, with its gate from a long diode, held the mirror ratio
   within 0.3 % over the supply at every corner and cut the supply move to 2.01 dB. It also cut the
   range 0 span with the noise counted at ff_85c_1v62 from 56 to 54 dB, under the 55 dB own row, in the
   conformance bench with the bias of attempt 3 and with the old bias alone. The cause was not traced in
   the time, and the cascode was withdrawn. With it the out bench's DC sweep also landed on a false
   solution above 30 uA, with the ideal source pulling isum to -900 V, while a transient staircase
   followed the true one. The plain mirror has no such solution, so the bench keeps its DC sweep. The output bench keeps the supply pair that measured it,
   with a row of 0.5 % on the mirror's move, which the plain mirror misses.
2. An NMOS cascode on the wide device of the constant-gm cell, with its gate from a resistor-fed diode,
   held the wide device's drain off vdd, but the gate itself moved by 0.1 V over the supply, and I_GM
   still rose by 3.2 %.
3. The same cascode with its gate from a half-unit copy of I_GM into a long diode, which the start-up
   kick also lifts, cut the rise of I_GM to 1.1 % and that of the LA stage gain to 0.23 dB a stage. RGM
   was shortened from 7 to 6.4 um to keep I_GM at 9.9 uA at tt. With the output cascode of attempt 1 the
   reading bench at tt gave a supply move of 1.31 dB and a temperature move of 1.01 dB.

The terms left at tt after attempt 3 are the LA stage gain, 0.92 dB over the cascade, of which the LA
tail mirror adds 1.1 % of current through its VDS and the pair's output conductance the rest, the range 1
PGA gain, 0.22 dB, and the output mirror, about 1 dB. The sf and fs corners and the supply ends at the
fourth corner were not run for the budget.

The build keeps attempt 3 without the output cascode. The reading bench at the four corners in the CI
run of commit a2c477b (extracted core) then gave the figures below,
against the nominal line of 4.6 in the datasheet. The constant-gm cascode raised the temperature move at
tt from 1.04 to 1.48 dB, a side effect that was found too late to trace. The reading rows and the output
mirror row stand in the pending list with these figures.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure (dB)
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
   * - Largest error against the line
     - 0.58
     - 0.73
     - 2.06
     - 4.12
   * - Largest supply move, 1.62 to 1.98 V
     - 2.21
     - 2.65
     - 2.25
     - 2.25
   * - Largest temperature move, -40 to 85 °C
     - 1.48
     - 1.71
     - 1.29
     - 1.37

1.37 Range shift centred at tt
------------------------------

The range shift read 20.28 dB at tt after attempt 3 of 1.36 (conformance bench, extracted core). The
centre arm of the range 0 degeneration was shortened from 26 to 25.4 um, which raises the range 0 gain by
0.17 dB, and the range shift then read 20.11 dB at tt, 20.06 dB at ss_n40c_1v62, 20.16 dB at ff_85c_1v98
and 19.65 dB at ff_85c_1v62. In the CI run of that build the PGA bench's own ``pga_gain_ratio`` row then
read 19.25 dB at ff_85c_1v62, under its 19.3 dB, so the arm went back to 26 um. The range shift is not
centred within 0.2 dB of 20 dB at tt, and the supply still moves it by about 0.5 dB at ff and 85 °C. The
reading bench's nominal line of the datasheet's section 4.6 was taken with the 25.4 um arm, so on range 0
it lies about 0.17 dB off the present tt fit.

1.38 Conformance step against the span window
---------------------------------------------

A 5 ns step in the conformance deck took the range 0 span at ff_85c_1v62 from 56 to 54 dB, under its 55 dB
own row, and a 3 ns step moved the range shift at tt by 0.23 dB on the circuits with the new LA replica.
The cause is the same in both. The span is a run of 2 dB points, and a point whose error against the line
lies near 1 dB enters or leaves the window with a few hundredths of a dB of change, which moves the fitted
intercept by up to 0.3 dB. The deck keeps its 2 ns step, and only the dwell is shortened, which moved no
span and no range shift by more than 0.02 dB at the four corners (2.12).

1.39 Slope spread in mismatch
-----------------------------

In the 10 mismatch samples at tt of the CI run of commit 779fcbd the range 0 slope spread from 9.34 to
10.78 mV/dB, a sigma of 5.0 %. The slope is the rectifier step times the output mirror ratio and ROUT,
over the LA stage gain in dB, so an error that all stages or all rectifiers share moves it whole. The
block benches in mismatch (``signoff sim signoff/pawl.toml BENCH --corner tt_27c_1v80 --samples 10`` on
that build) gave a sigma of 21 % on I_GM and 4.1 % on I_REF in the bias bench, 0.59 dB on the LA stage
gain, 2.8 % on the rectifier step and 1.0 % on VOUT at 45 µA in the out bench. I_GM feeds every LA stage
and I_REF every rectifier, so these two were the terms to cut.

A 1 mV source in series with one gate at a time in the bias bench at tt gave each device's share of the
two currents. Times the kit's Pelgrom constant for the device's area (3.36 mV·µm for nfet_01v8 and
10.89 mV·µm for pfet_01v8_lvt), it gives each device's part of the sigma, as the following table shows.
The cell's offset moved I_GM by 1.6 % a mV at K = 4, because only 72 mV stood across RGM.

.. list-table::
   :header-rows: 1
   :widths: 30 20 13 17 20

   * - Device
     - Before (W x L µm)
     - Sigma before
     - After (W x L µm)
     - Sigma after
   * - Constant-gm unit
     - 1.8 x 0.5
     - 5.8 % of I_GM
     - 3.6 x 1
     - 1.4 % of I_GM
   * - Constant-gm wide device
     - 7.2 x 0.5, K = 4
     - 2.9 % of I_GM
     - 57.6 x 1, K = 16
     - 0.4 % of I_GM
   * - Cell mirror, left and right
     - 6 x 1
     - 4.5 and 8.1 % of I_GM
     - 4 x 2
     - 1.1 and 2.7 % of I_GM
   * - One I_GM output
     - 6 x 1
     - 3.3 % of its current
     - 4 x 2
     - 1.6 % of its current
   * - OTA pair, each
     - 8 x 1
     - 0.8 % of I_REF
     - 10 x 1.2
     - 0.6 % of I_REF
   * - OTA NMOS diodes and copies, each
     - 1 x 1
     - 0.5 % of I_REF
     - 3 x 2
     - 0.3 % of I_REF
   * - OTA PMOS mirror, each
     - 3 x 1
     - 0.8 % of I_REF
     - 9 x 1
     - 0.7 % of I_REF
   * - Pass device, and each I_REF copy
     - 6 x 1
     - 3.3 % of I_REF
     - 12 x 4
     - 0.8 % of I_REF

Summed in power, the shared part of I_GM falls from 11.3 % to 3.3 % and that of I_REF from 3.8 % to
1.7 %. K = 16 doubles the voltage across RGM, which halves every share of the cell, and RGM went from
6.4 to 12 µm to keep I_GM at 9.9 µA. The cell mirror and its outputs went to W/L = 2, where the same
offset gives less current. The first sizes, 32 µm² in the cell mirror and a 30 µA OTA without its
capacitor, held the bias nodes 0.58 µs at ss_n40c_1v62 against the 0.3 µs row and left the loop at
36° of phase, since the larger OTA pair put a pole near the unity gain on vfb behind 50 kohm of RBIAS.
The sizes in the table keep the 10 µA OTA, drop its 1 pF capacitor because the gate capacitance of the
I_REF mirrors now sets the dominant pole, and meet every bias, startup and stability row at the four
corners (phase margin 62.9° to 69.0°, unity gain 10.9 to 14.3 MHz, bias nodes settled in 0.153 to
0.287 µs).

The bias bench in 10 samples then gave a sigma of 4.6 % on I_GM and 1.7 % on I_REF (``signoff sim``
with these sizes). In the sign-off run of commit dc5a246, which also holds the PGA of 1.40 and the ROUT
of 1.42, the conformance bench in 10 samples at tt gave range 0 slopes from 9.90 to 10.23 mV/dB and range
1 slopes from 9.87 to 10.22 mV/dB, a sigma of 1.32 % on each against 5.0 % before, and range shifts from
19.87 to 20.44 dB with a sigma of 0.17 dB against 19.88 to 20.76 dB and 0.32 dB before (extracted core).
The new rows ``slope_mismatch_range0`` and ``slope_mismatch_range1`` hold the sigma over the mean at 2 %
or less.

The new cell also changed how the LA gain follows temperature. The la bench at tt gave a stage gain of
15.139 dB at -40 °C and 15.447 dB at 85 °C before, and 15.379 and 15.297 dB after, and the reading bench's
temperature move at tt fell from 1.56 to 0.87 dB. Its I_GM at ff_85c_1v62 is 2.7 % lower, and the LA
stage gain there 14.60 dB against 14.73 dB, above the 14.5 dB row.

1.40 Range shift centred at tt, second and third attempts
---------------------------------------------------------

After 1.39 the range shift read 20.27 dB at tt, 20.21 dB at ss_n40c_1v62, 20.53 dB at ff_85c_1v98 and
19.80 dB at ff_85c_1v62 (conformance bench, extracted core). The PGA bench's gain ratio read 19.97,
20.12, 19.72 and 19.39 dB there, so the ratio spreads 0.73 dB over the corners and the range shift adds
0.09 to 0.81 dB to it, which depends on where each range's fit window ends.

2. The range switch was made twice as wide, about 5 ohm. Pinning its gate at 1.8 V had shown that its
   on-resistance gives 0.1 dB of the range 1 gain's 0.22 dB move from 1.62 V to 1.98 V. The wider switch
   raised the ratio by 0.07 to 0.10 dB at every corner but left its spread over the corners at 0.73 dB,
   since the rest comes from the pair's 1/gm share of the range 1 degeneration.
3. The wider switch with the range 0 centre arm at 25.4 µm gave a ratio of 19.89, 20.06, 19.64 and
   19.34 dB, the last 0.04 dB over the 19.3 dB row. The range shift then read 20.40 dB at tt, 20.14 dB at
   ss_n40c_1v62, 20.42 dB at ff_85c_1v98 and 19.76 dB at ff_85c_1v62. Every corner lies in the band of
   19.5 to 20.5 dB, but at tt the range 1 window grew from 62 to 64 dB with its worst point at 0.988 dB,
   which moved that range's intercept by 0.31 dB instead of the 0.08 dB of the ratio.

The build keeps attempt 3. The row ``range_shift_band`` holds the four corners in 19.5 to 20.5 dB, and
``range_shift_centre`` at tt stands in the pending list. The range shift is a difference of two fitted
intercepts whose windows move in 2 dB steps, so a centre within 0.2 dB needs a flatter ratio over the
corners first, which needs more gm in the PGA pair and therefore power.

1.41 Output mirror cascode, second attempt
------------------------------------------

Both mirror devices of pawl_out were put under PMOS cascodes with the mirror gates on isum, so that they
share one drain voltage. The cascode gate sat one long-diode VSG under vdd, fed by a 1/40 copy of isum, so
that the mirror's VSD followed its own overdrive. The mirror devices went to 80 x 3 µm. The out bench had
to start each run from power-down, because an enabled operating point with the ideal current source found
false solutions with isum thousands of volts below ground, and its static curve came from a transient
staircase. On the bias before 1.39 the results were as follows.

- The mirror's supply move fell from 1.54 % to 0.11 % at tt and to 0.14 % at the other three corners.
- The isum node rose by about 30 mV at every corner, to 0.72 V at 45 µA at ss_n40c_1v62, and VOUT at
  50 µA kept 0.54 V or more under 1.62 V.
- The output time constant rose to 78.0 ns at ss_n40c_1v62, against the 80 ns row, from the mirror's gate
  capacitance on isum.
- The reading bench's supply move fell from 2.16 to 1.32 dB at tt and from 2.29 to 1.55 dB at
  ff_85c_1v62, and its temperature move from 1.56 to 1.08 dB at tt.
- The range 0 span with the noise counted fell from 56 to 54 dB at ff_85c_1v62, under the 55 dB own row,
  and from 60 to 58 dB at ff_85c_1v98.

The span loss was traced. The plain mirror's ratio falls by about 5 % from 10 to 50 µA at 1.62 V as VOUT
rises, and that compression straightened the bowed range 0 curve of the fast corners, where the noise
lifts the bottom and the top rises above the line. The sweep of the cascoded build passed through the
plain mirror's measured static curve scored 56 dB again. A PMOS mirror's output depends only on VDD less
VOUT, so no compression tied to VOUT can be kept without a supply move, and a source resistor that would
mimic it adds about 1 dB of temperature move. The cascode was withdrawn, since the span row holds, and the
output mirror row stays in the pending list. The bow of range 0 at 1.62 V is the place for the next lever.

1.42 Reading against the datasheet line over process
---------------------------------------------------

After 1.39 and 1.40 the reading bench read the largest error against the nominal line of its own tt
fit as 0.59 dB at tt, 0.94 dB at ss_n40c_1v62, 2.56 dB at ff_85c_1v98 and 4.58 dB at ff_85c_1v62, with
temperature moves of 0.88, 1.28, 1.16 and 1.15 dB (``signoff sim`` at each corner, extracted core). Three
attempts followed, on the process and temperature terms of the budget of 2.15.

1. ROUT in pawl_out was one strip 1 µm wide and RBIAS in pawl_bias one strip 0.35 µm wide. The kit's
   corner files move the two widths apart, so the ratio ROUT/RBIAS, and the slope with it, read 0.3997
   at tt, 0.4086 at ss_n40c_1v62 and 0.3905 at both ff corners, +2.2 % and -2.3 %, in an ngspice deck of
   the two resistors under each corner's header. ROUT is now two 0.35 µm strips of 39 µm in parallel,
   and the same deck gives a ratio of 0.3899 at every corner within 0.02 %. The reading error then read
   0.56, 2.16, 1.65 and 3.72 dB. The ss corner grew worse because the old ratio had offset the LA gain's
   process spread there. The LA stage gain reads 15.74 dB at ss_n40c_1v62, 14.60 dB at ff_85c_1v62 and
   15.31 dB at tt, and the slope goes as its inverse. The build keeps the like widths for the pure ratio
   and the lower worst case.
2. The constant-gm unit went from 3.6 x 1 µm to 7.2 x 2 µm (W x L) with RGM at 11.5 µm. The LA stage gain then
   read 15.26, 15.44, 15.01 and 14.71 dB at the four corners, a spread of 0.73 dB against 1.14 dB. But the
   LA gain's temperature drift at tt came back to +0.24 dB a stage from -40 °C to 85 °C, against -0.08 dB
   at L = 1, and the bias nodes took 0.333 µs to settle at ss_n40c_1v62 against the 0.3 µs row. The cell
   went back to L = 1.
3. The output mirror of 1.41 with its cascode, aimed at the supply share of the ff_85c_1v62 error, read
   that corner 3.44 dB from its own tt line against 4.01 dB, and its temperature move at tt 1.08 dB
   against 1.56 dB, but it was withdrawn for the range 0 span there. A plain mirror twice as long,
   80 x 4 µm, gave a supply move of 0.81 % at tt and 0.98 % at ss_n40c_1v62, over the 0.5 % row, and a
   time constant of 81.2 ns at ss_n40c_1v62, over the 80 ns row, so it was not kept either.

The reading rows stay in the pending list with the figures of the build. What is left is the LA stage
gain's process and supply spread, the output mirror's supply move and the rectifier knee, which is
proportional to absolute temperature.

1.43 Rectifier bench operating point at ss after the bias change
----------------------------------------------------------------

The sign-off run of commit dc5a246 noted that the rect bench at ss_n40c_1v62 reached the operating point
of its transient only through ngspice's transient fallback. Its own ``op`` had converged by adaptive
source stepping, but the transient repeats the solve, and with the larger constant-gm cell of 1.39 that
stepping ran out of its 500 iterations a step. The deck now allows 1000. A copy of that run folder gave
the same step and knee to six digits without the fallback, and ``signoff sim`` of the rect bench at the
four corners then showed no fallback in any run log.

2. Records
==========

2.1 Range change in the whole circuit
-------------------------------------

The range_change bench runs pawl_analog with the sequencer in d_cosim at -50 dBV, which lies inside both
windows, and raises RANGE 1 µs after VALID. At tt_27c_1v80 with COUNT 0, VALID fell 68 ns after the RANGE
edge, the output settled within 1 dB of its new value 1.15 µs after the edge, and VALID rose again 1.32 µs
after it, so VALID never marked an output that was still moving. In the sign-off run on the extracted core,
at -50 dBV, 10 dB or more above the range 0 noise floor at every corner, VALID came 0.17, 0.09 and 0.26 µs
after settling at tt, ss and ff.

2.2 Bias loop stability
-----------------------

The V-to-I loop of pawl_bias has no pin at which a bench could break it. The stability bench therefore
drives VREF with a small AC signal, reads the closed-loop response H from VREF to the node across R_BIAS,
and takes the loop gain as T = H / (1 - H), which holds because those are the two inputs of the OTA. A
copy of the cell with an L/C break at the OTA input gave 76.7° to 77.6° at the three corners, against 73°
from the bench, so the bench reads slightly low.

2.3 Equivalent input noise
--------------------------

The noise bench runs .noise and .ac on pawl_analog in each range. The equivalent input noise is the
integrated .noise at the input of the last rectifier, 10 kHz to 3 GHz, divided by the 10 MHz gain from the
200 ohm source to that node. The conformance deck runs the same .noise before its sweeps and counts the
result as power. The figures below come from the CI run of ``signoff/pawl.toml`` on commit 2d83c96, with
the core extracted and the other blocks from the schematic, at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
   * - Equivalent input noise, range 0 (µV)
     - 603
     - 541
     - 660
     - 655
   * - Equivalent input noise, range 1 (µV)
     - 59.5
     - 52.1
     - 67.1
     - 68.9
   * - Span without and with the noise, range 0 (dB)
     - 74, 62
     - 74, 64
     - 72, 60
     - 64, 56
   * - Span without and with the noise, range 1 (dB)
     - 70, 62
     - 68, 62
     - 72, 60
     - 70, 62
   * - Range 0 gain at 2, 10 and 20 MHz (dB)
     - 46.25, 45.66, 43.20
     - 47.60, 46.55, 43.06
     - 45.04, 44.84, 43.24
     - 43.28, 43.08, 41.50
   * - Range 1 gain at 2, 10 and 20 MHz (dB)
     - 66.26, 65.65, 63.15
     - 67.77, 66.70, 63.14
     - 64.82, 64.60, 62.96
     - 62.72, 62.50, 60.88

The table that follows is that of the three-corner build before 1.26, kept for comparison.

The per-device totals of the noise bench at tt, grouped by block, are given in the following table. The
extracted core is flat, so its devices are counted together. Its largest part is the LA1 pair.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - Range 0 (%)
     - Range 1 (%)
   * - PGA tails
     - 47.9
     - 19.3
   * - Core, LA1 pair first
     - 45.6
     - 41.1
   * - Cin bias resistors
     - 0.4
     - 21.1
   * - PGA R_DEG
     - 1.0
     - 6.8
   * - PGA pair
     - 0.1
     - 6.0
   * - PGA loads
     - 5.0
     - 4.1

Active power at the top of range 0 rose from 3.01 mW in the first cut to 3.99 mW at tt, almost all of it in
the PGA. Over the same steps the range 0 noise fell from 1381 µV to 854 µV and the range 1 noise from
146.6 µV to 91.0 µV, 4.2 dB and 4.1 dB for 0.98 mW, or about 4.2 dB per mW counted with the bandwidth
limit of 2.4, which costs no power.

2.4 Noise bandwidth against the 20 MHz response
-----------------------------------------------

The top edge of the band first came from two 1 pF capacitors across the PGA output, which took the range 0
noise from 991 µV to 838 µV and the range 1 noise from 120 µV to 104 µV at tt in the second attempt of
1.14, and left the stretch row ``response_20mhz_vs_2mhz`` at 1.86 dB at tt, 2.98 dB at ss and 1.03 dB at
ff_85c_1v98. The band edge now lies after each LA stage (1.27), which met both noise rows at 4.0 mW. Its
cost is the 20 MHz response. The noise bench gives 3.05, 4.54, 1.80 and 1.78 dB less range 0 gain at
20 MHz than at 2 MHz at tt, ss, ff_85c_1v98 and ff_85c_1v62, and the stretch row reads 3.38, 5.58, 1.97 and
2.14 dB in the CI run of commit 2d83c96. On the schematic core, two capacitors of 6 x 6 µm a stage would
have given 0.96 dB and 1.67 dB between the 2 and 20 MHz gains at tt and ss, with 754 µV of range 0 noise at
ff_85c_1v62, over the 700 µV row. The noise rows come first, so the stretch row stays missed with this
trade.

2.5 Seeded noisy transient
--------------------------

``make noise-transient`` ran one seeded sweep of each range at tt_27c_1v80 and at ff_85c_1v62, with the
core extracted and a trrandom source in series with the 200 ohm source, held for 4 ns a step and sized
from the noise_transfer run so that the last rectifier sees the .noise total. Its report compares the
noisy sweep with the estimate of the conformance measurement, the noiseless curve read at
10 log(S + N^2). The results are given in the following table, from the reports in
``build/noise_transient/<corner>/report.txt`` of that run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, range 0
     - tt, range 1
     - ff_85c_1v62, range 0
     - ff_85c_1v62, range 1
   * - Input noise from .noise (µV)
     - 603.1
     - 59.5
     - 654.7
     - 68.9
   * - Span noiseless, estimated, noisy (dB)
     - 74, 62, 56
     - 70, 62, 52
     - 64, 56, 52
     - 70, 62, 52
   * - Largest noisy less estimate over the sweep (dB)
     - -2.79
     - -2.04
     - -3.10
     - -1.39
   * - Single readings 6 dB above the floor, mean less estimate and sigma (dB)
     - -1.56, 1.47
     - -1.55, 1.45
     - -1.59, 1.42
     - -1.65, 1.47
   * - CPU time of the noisy and the noiseless sweep (s)
     - 296 and 107
     - 296 and 104
     - 271 and 111
     - 276 and 121

The noisy spans are 4 to 10 dB shorter than the estimate, and at both corners they reach the
specification's 50 dB but not the 55 dB of the own span rows, which are judged by the estimate. On the
three-corner build they were 58 and 60 dB at tt. The sweep reads each level once, over 0.4 µs, and near
the floor a single reading now scatters by about 1.45 dB rms against 1.0 dB before. The band-edge
capacitors cut the noise bandwidth at the rectifiers to about 21 MHz for four poles near 43 MHz, against
about 52 MHz for the one pole near 33 MHz before, so 0.4 µs holds about 2.5 times fewer independent
samples of the noise, and the scatter of its mean rises by about 1.6 times. The best run of the noisy
sweep then ends where one reading falls more than 1 dB off the line. Its mean still lies under the power
rule near the floor, by 1.6 dB at 6 dB above it, so the estimate stays the pessimistic side for the mean
reading, and a radio that reads near the bottom of a range needs to average several readings. The sweeps
ran with KLU, as 1.35 gives.

2.6 Crossing corners
--------------------

``make crossings`` ran each block bench and the conformance bench once at five crossing corners, without
mismatch samples, through ``benches/crossings.toml``, with the core extracted and the other blocks from the
schematic. The ss and ff corners there use typical resistors and capacitors unless named. The fourth
sign-off corner took the place of the ff, 85 °C, 1.62 V crossing, which is now run with high resistors and
capacitors instead. Each row gives its worst case, and a row with temperature cases runs them at every
crossing too. The table was written by ``scripts/crossings_table.py`` from that run, which took about
8 minutes of wall time with four runs at once.

.. table::
   :widths: auto

   =========================== ===================== ================ ================= =================== ======================= ===================
   Row                         Limit                 ss_85c_1v62      ff_n40c_1v98      ff_85c_1v62_high_rc ss_n40c_1v62_low_rc     ff_85c_1v98_high_rc
   =========================== ===================== ================ ================= =================== ======================= ===================
   bias_igm                    >= 7, <= 14.5 uA      11.97            7.908             8.654               11.08                   9.005              
   bias_iref                   >= 9, <= 11.5 uA      10.04            9.957             8.244 missed        12.46 missed            8.255 missed       
   bias_la_margin              >= 0.2, <= 0.42 V     0.3429           0.265             0.3296              0.2452                  0.3693             
   bias_loop_phase_margin      >= 60 deg             69.44            66.51             72.56               65.08                   71.65              
   bias_loop_unity_gain        >= 10, <= 35 MHz      23.62            31.66             17.46               36.77 missed            19.71              
   bias_nodes_startup          <= 0.3 us             0.1811           0.1694            0.1955              0.189                   0.1665             
   bias_off_current            <= 0.1 uA             0.00131          6.168e-05         0.06461             4.199e-05               0.0669             
   bias_pga_margin             >= 0.38, <= 0.75 V    0.6453           0.7315            0.6846              0.6281                  0.7411             
   bias_startup                <= 0.5 us             0.1107           0.1128            0.1228              0.1379                  0.1052             
   la_bandwidth                >= 150 MHz            191              195.1             167.1               225.6                   169.5              
   la_limit                    >= 600 mV             1220             786.6             1047                965.2                   1106               
   la_stage_gain               >= 14.5, <= 16 dB     15.44            15.16             15.19               15.45                   15.6               
   log_conformance_60db_range0 >= 60 dB              56 missed        62                56 missed           64                      62                 
   log_conformance_60db_range1 >= 60 dB              62               62                62                  62                      62                 
   log_conformance_range0      >= 50 dB              56               62                56                  64                      62                 
   log_conformance_range1      >= 50 dB              62               62                62                  62                      62                 
   output_time_constant        <= 80 ns              63.87            60.89             79.01               47.27                   79.77              
   output_top                  >= 0.75, <= 1.15 V    0.9112           0.8916            1.055               0.7314 missed           1.074              
   pga_compression_range0      >= -6 dBV             -2.563           1.058             -2.327              -1.664                  -0.8574            
   pga_gain_range0             >= -15, <= -13 dB     -13.73           -14.13            -14.02              -13.93                  -13.99             
   pga_gain_range1             >= 5, <= 7 dB         5.711            6.088             5.955               5.779                   6.227              
   pga_gain_ratio              >= 19.3, <= 20.7 dB   19.44            20.21             19.97               19.71                   20.22              
   pga_gain_ratio_temperature  >= 19.3, <= 20.7 dB   19.44 at temp=85 20.21 at temp=-40 20.16 at temp=-40   18.96 missed at temp=85 20.35 at temp=-40  
   range_shift                 >= 19, <= 21 dB       19.86            20.26             20.24               19.79                   20.65              
   rect_knee                   <= 260 mV             226              178.7             217.2               188.1                   216                
   rect_step                   >= 5.5, <= 8.5 uA     6.862            7.018             5.658               8.724 missed            5.677              
   slope_range0                >= 7.5, <= 12.5 mV/dB 10.37            9.781             9.943               10.11                   9.901              
   slope_range1                >= 7.5, <= 12.5 mV/dB 10.29            9.772             9.894               10.1                    9.827              
   span_margin_range0          >= 55 dB              56               62                56                  64                      62                 
   span_margin_range1          >= 55 dB              62               62                62                  62                      62                 
   =========================== ===================== ================ ================= =================== ======================= ===================

Every locked row holds at every crossing. The range 0 span with the noise counted is 56 to 64 dB and the
range 1 span 62 dB, so the own span rows of 55 dB hold at each crossing. The range shift lies within 19.79
to 20.65 dB. The misses are rows of the project's own, and none is mended yet. They are listed here.

- ``log_conformance_60db_range0`` at ss and ff, 85 °C, 1.62 V, 56 dB, as at the sign-off corner
  ff_85c_1v62.
- ``pga_gain_ratio_temperature`` at ss, -40 °C, 1.62 V with low resistors, 18.96 dB at 85 °C, a case
  outside every corner of the specification.
- ``bias_iref`` at the low and high resistor cases, 12.46 µA and 8.24 µA. I_REF is VREF over a
  res_high_po resistor by design, and its row was set for the sign-off corners.
- ``bias_loop_unity_gain`` at ss, -40 °C with low resistors, 36.8 MHz against 35 MHz, with 65.1° of
  phase margin.
- ``output_top`` and ``rect_step`` at ss, -40 °C with low resistors, 0.731 V and 8.72 µA, from the larger
  I_REF there.

2.7 Detector model
------------------

``model/pawl_detector.va`` is the detector as its equations, compiled by OpenVAF in ``make model``. The
source voltage passes one high-pass pole, scaled to unit gain at 10 MHz, and the PGA gain of the selected
range. Range 0 adds an expansion, part of it following the amplitude through a mean-square node with a
50 ns lag and part the instantaneous input, and a soft output limit. Four limiting stages follow, each a
gain with a soft limit and one low-pass pole after it, and the last with its own gain because it drives
R4 alone. Five rectifier terms take the LA1 input, the three inner stage inputs and the LA4 output, each
as two logistic half-pair currents with a tail gradient, the last with the 20 % larger weight of R4. The
summing load is a static curve with a square term into a first-order lag written with ``ddt``. The
equivalent input noise of the selected range enters at the input through a noise node that is silent in
transient, with the density that gives its figure over the noise bandwidth of the high-pass and the four
poles (1.34).

The model bench runs the pga, la, rect, out and noise decks through the corner's header and netlist, fits
the parameters, and runs the model's sweep and the transistor sweep of ``benches/conformance.sp`` with the
same plan. The parameters it took in the CI run of commit c4967ca (``signoff run signoff/pawl.toml``, core
extracted), as printed in the model bench's log at each corner, are given in the following table. The
names are those of the model. Four more keep their defaults. The range 0 expansion lag ``pga_tau`` is
50 ns, the last rectifier's weight ``rect_weight`` is 1.2, ``band_frequency`` is 10 MHz and ``isum_zero``
is 10 µA.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 15 10

   * - Parameter
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
     - Source
   * - pga_gain0 / pga_gain1
     - 0.1765 / 1.763
     - 0.1800 / 1.830
     - 0.1744 / 1.695
     - 0.1745 / 1.632
     - noise .ac
   * - pga_expansion (V), pga_power, pga_mix
     - 2.116, 4.68, 0.731
     - 2.193, 4.56, 0.795
     - 2.044, 3.96, 0.626
     - 1.521, 4.86, 0.708
     - pga, rect
   * - pga_norm, pga_sign
     - 0.595, 1
     - 0.600, 1
     - 0.627, 1
     - 0.588, 1
     - pga
   * - pga_limit (V), pga_shape
     - 0.581, 6
     - 0.510, 6
     - 0.651, 6
     - 0.606, 6
     - pga, set
   * - high_pass0 / high_pass1 (kHz)
     - 524.7 / 520.5
     - 484.8 / 485.1
     - 591.7 / 585.2
     - 591.1 / 584.6
     - noise .ac
   * - low_pass0 / low_pass1 (MHz)
     - 43.22 / 42.77
     - 35.28 / 34.90
     - 54.55 / 53.99
     - 54.85 / 54.27
     - noise .ac
   * - la_gain, la_gain_last
     - 5.657, 6.006
     - 5.780, 6.119
     - 5.535, 5.904
     - 5.261, 5.613
     - noise .ac
   * - la_limit (V), la_shape
     - 1.006, 2.83
     - 0.852, 2.67
     - 1.161, 2.87
     - 1.058, 2.66
     - la
   * - rect_saturation (µA), rect_offset (mV), rect_scale (mV)
     - 9.79, 109.1, 50.1
     - 8.97, 97.0, 43.6
     - 10.85, 120.8, 56.3
     - 10.80, 121.7, 56.5
     - rect
   * - rect_gradient (1/V)
     - 0.0216
     - 0.0254
     - 0.0233
     - 0.0228
     - rect
   * - out_zero (V), out_gain (kohm)
     - 0.2135, 20.18
     - 0.2292, 21.77
     - 0.1909, 18.20
     - 0.1868, 18.03
     - out
   * - out_curvature (V/mA²), out_tau (ns)
     - -16.38, 62.4
     - -22.50, 71.5
     - -12.79, 52.9
     - -13.50, 52.9
     - out
   * - noise0 / noise1 (µV)
     - 603.1 / 59.5
     - 540.6 / 52.1
     - 659.7 / 67.1
     - 654.7 / 68.9
     - noise

The band fit meets the noise bench's 2 and 20 MHz gains to better than 0.001 dB at every corner. The
largest residual of the PGA law fit is 0.17, 0.12, 0.19 and 0.52 dB at the four corners in the order of
the table, with each R0 current error counted at 2 dB a microampere.

The figures of the same runs are given in the following table, model first and transistors second. Each
slope and intercept is that of the longest run within 1 dB, with the noise counted. Range 0 sets the
ripple ratio at every corner.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure, model / transistors
     - tt_27c_1v80
     - ss_n40c_1v62
     - ff_85c_1v98
     - ff_85c_1v62
   * - Agreement, worst level (dB)
     - 0.61 at -10 dBV, range 1
     - 0.83 at -10 dBV, range 1
     - 0.37 at -10 dBV, range 1
     - 0.63 at +4 dBV, range 0
   * - Span with the noise, range 0 (dB)
     - 62 / 62
     - 62 / 64
     - 60 / 60
     - 54 / 56
   * - Span with the noise, range 1 (dB)
     - 60 / 62
     - 62 / 62
     - 62 / 60
     - 62 / 62
   * - Slope, range 0 (mV/dB)
     - 10.04 / 10.08
     - 9.77 / 9.78
     - 10.29 / 10.31
     - 10.34 / 10.31
   * - Slope, range 1 (mV/dB)
     - 9.99 / 10.03
     - 9.74 / 9.79
     - 10.11 / 10.20
     - 10.20 / 10.24
   * - Intercept, range 0 (dBV)
     - -94.62 / -94.51
     - -96.62 / -96.95
     - -91.94 / -91.76
     - -89.35 / -89.50
   * - Intercept, range 1 (dBV)
     - -114.87 / -114.81
     - -116.94 / -117.00
     - -112.76 / -112.12
     - -109.58 / -109.28
   * - Input noise from .noise, range 0 (µV)
     - 614.5 / 603.1
     - 552.3 / 540.6
     - 670.8 / 659.7
     - 665.7 / 654.7
   * - Input noise from .noise, range 1 (µV)
     - 60.7 / 59.5
     - 53.3 / 52.1
     - 68.2 / 67.1
     - 70.1 / 68.9
   * - VOUT ripple, range 0 (mV)
     - 27.8 / 36.3
     - 23.9 / 30.2
     - 33.5 / 44.1
     - 34.3 / 46.8
   * - Level-step settling, range 0 (ns)
     - 206.8 / 199.4
     - 227.8 / 222.6
     - 184.9 / 177.0
     - 184.8 / 179.9
   * - Level-step settling, range 1 (ns)
     - 206.8 / 200.8
     - 226.8 / 224.7
     - 184.1 / 179.8
     - 184.6 / 178.7
   * - Slope difference (%), intercept difference (dB)
     - 0.42, 0.11
     - 0.58, 0.33
     - 0.88, 0.64
     - 0.42, 0.30
   * - Ripple ratio, settling ratio
     - 0.765, 1.037
     - 0.791, 1.023
     - 0.759, 1.045
     - 0.734, 1.033

The model's .noise reads 1.7 % to 2.2 % above that of the transistors. Its ripple is 21 % to 27 % lower on
range 0 and 16 % to 21 % lower on range 1, and it settles 1 % to 5 % slower. At 256 points a cycle the
model sweep costs about 5 s of CPU time (1.34), against 107 s and 104 s for the noiseless transistor
sweeps of the two ranges at tt in 2.5. The planted fault ``rout_half`` draws ROUT at half its length. The
out bench then reads half the output gain, and the model's slope falls out of the ``model_slope_range0``
row.

2.8 Long model records
----------------------

``make model-records`` ran the records bench of ``benches/model_records.toml`` once at each of ten
corners, the four sign-off corners and tt at -40 °C, 27 °C and 85 °C with 1.62 V and 1.98 V, without
mismatch samples. At each corner the bench characterised the blocks through the corner's header and
netlist, with the core extracted, fitted the model of 1.34, and ran the model alone. The conformance sweep
used 0.5 dB steps, and the response sweeps ran the 2 dB plan at 1, 2, 5, 10, 20 and 30 MHz. A response
figure is the largest shift from the 10 MHz sweep, in dB of its slope, inside the 10 MHz span. The table
below was written by ``scripts/model_records_table.py`` from that run. No corner failed. The whole run
took about 5 minutes of wall time with three corners at once. Its CPU time was not measured.

=============================================== =========== ============ =========== =========== ============ =========== =========== ============ =========== ===========
Figure                                          tt_27c_1v80 ss_n40c_1v62 ff_85c_1v98 ff_85c_1v62 tt_n40c_1v62 tt_27c_1v62 tt_85c_1v62 tt_n40c_1v98 tt_27c_1v98 tt_85c_1v98
=============================================== =========== ============ =========== =========== ============ =========== =========== ============ =========== ===========
Span with the noise, range 0 (dB), 0.5 dB steps 64.0        64.0         62.0        55.0        64.0         63.5        62.0        63.5         64.5        63.5       
Span with the noise, range 1 (dB), 0.5 dB steps 62.5        63.0         62.0        63.5        62.5         62.5        63.0        63.5         63.0        63.0       
Slope, range 0 (mV/dB)                          10.04       9.76         10.30       10.32       9.89         10.15       10.33       9.79         9.98        10.18      
Slope, range 1 (mV/dB)                          9.98        9.74         10.13       10.19       9.86         10.04       10.10       9.77         9.94        10.05      
Intercept, range 0 (dBV)                        -94.6       -96.7        -91.9       -89.5       -93.9        -92.8       -91.7       -97.4        -96.2       -95.0      
Intercept, range 1 (dBV)                        -115.0      -116.9       -112.6      -109.6      -114.1       -113.2      -112.6      -117.7       -116.5      -115.7     
Largest error inside the span, range 0 (dB)     0.89        0.94         0.94        0.97        0.98         0.90        0.91        0.96         0.98        1.00       
Largest error inside the span, range 1 (dB)     0.91        0.97         0.93        0.99        0.94         0.96        1.00        0.98         0.94        0.94       
Response at 1 MHz against 10 MHz, range 0 (dB)  -0.42       +0.63        -0.99       -1.09       -0.43        -0.46       -1.00       -0.45        -0.43       -0.37      
Response at 1 MHz against 10 MHz, range 1 (dB)  -0.40       +0.82        -0.96       -0.94       +0.43        -0.37       +0.40       -0.43        -0.41       +0.36      
Response at 2 MHz against 10 MHz, range 0 (dB)  +0.60       +1.02        +0.27       +0.30       +0.73        +0.62       +0.62       +0.77        +0.62       +0.58      
Response at 2 MHz against 10 MHz, range 1 (dB)  +0.72       +1.12        +0.46       +0.48       +0.86        +0.76       +0.82       +0.84        +0.72       +0.78      
Response at 5 MHz against 10 MHz, range 0 (dB)  +0.63       +0.98        +0.37       +0.39       +0.62        +0.62       +0.64       +0.62        +0.62       +0.65      
Response at 5 MHz against 10 MHz, range 1 (dB)  +0.64       +1.00        +0.42       +0.43       +0.65        +0.64       +0.67       +0.63        +0.64       +0.68      
Response at 20 MHz against 10 MHz, range 0 (dB) -2.39       -3.46        -1.53       -1.54       -2.44        -2.38       -2.44       -2.36        -2.41       -2.46      
Response at 20 MHz against 10 MHz, range 1 (dB) -2.44       -3.53        -1.62       -1.81       -2.50        -2.45       -2.73       -2.41        -2.47       -2.54      
Response at 30 MHz against 10 MHz, range 0 (dB) -6.09       -8.81        -3.77       -4.15       -6.42        -6.32       -6.19       -5.86        -5.83       -6.28      
Response at 30 MHz against 10 MHz, range 1 (dB) -6.26       -8.97        -4.39       -4.55       -6.55        -6.53       -6.94       -5.93        -5.95       -6.51      
=============================================== =========== ============ =========== =========== ============ =========== =========== ============ =========== ===========

The range 1 span with the noise counted stays at 62 to 63.5 dB over the whole temperature and supply
range. The range 0 span is 62 to 64.5 dB except at ff_85c_1v62, where it is 55 dB, as in the transistor
sweep of that corner. The slope stays within 9.74 to 10.33 mV/dB. The range 0 intercept moves by 5.7 dB
over tt, from -97.4 dBV at -40 °C and 1.98 V to -91.7 dBV at 85 °C and 1.62 V, and lies at -89.5 dBV at
ff_85c_1v62. The 20 MHz response falls 1.5 to 3.5 dB below 10 MHz,
which matches the noise bench's gains, since the band edges were fitted to them. The 30 MHz response falls
3.8 to 9.0 dB and the 1 MHz response lies within 1.1 dB. Both lie outside the three gains of the fit, so
they are extrapolations of the model's band and not transistor results.

2.9 Sequencer flow
------------------

The sequencer is placed and routed by the stock ORFS flow on sky130hd through ``flow/sequencer.sh``, which
``make flow`` runs as part of ``make all`` in about a minute on two cores. Synthesis maps at the typical
corner, and every later step repairs and reports at ss 100 °C 1.60 V and ff -40 °C 1.95 V with a 5 %
derate on cells and nets, the hold repair keeping a 0.1 ns margin. The instantiated AND clock gate is
connected to the supplies and marked dont-touch before the floorplan, so no repair step resizes or removes
it, and the build fails if the routed netlist lacks it. EN has no phase to CLK, so its removal and gating
hold checks are false and its recovery and gating setup paths are bounded to one clock period. The routed
sequencer has no route violation, and in the CI run of commit c4967ca a worst setup slack of 22.54 ns and
a worst hold slack of 0.143 ns. The routed netlist also runs the self-checking testbench with the kit's functional cell models,
and the logic bench reports the sum of its RTL and gate-level failures. The planted fault
``valid_kept_on_range`` leaves VALID high through a RANGE restart, and the testbench counts each cycle of
it against the reference model.


2.10 Fourth corner in mismatch
------------------------------

``signoff sim signoff/pawl.toml conformance --corner ff_85c_1v62 --samples 10`` ran the conformance bench
at ff_85c_1v62 in ten mismatch samples, with the core extracted, on the build of commit 2d83c96 (2312 s of
CPU time). The results are given in the following table, with the nominal run beside them.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Nominal
     - Ten samples
   * - Span with the noise, range 0 (dB)
     - 56
     - 54 to 58
   * - Span with the noise, range 1 (dB)
     - 62
     - 60 to 64
   * - Slope, range 0 (mV/dB)
     - 10.31
     - 9.83 to 10.76
   * - Range shift (dB)
     - 19.78
     - 19.72 to 20.05
   * - Equivalent input noise, range 0 (µV)
     - 655
     - 651 to 663

Every sample keeps 54 dB or more on range 0, against 50 to 54 dB in the same run on the build before 1.26,
and two samples read 54 dB, under the 55 dB that the nominal corners keep.


2.11 Summing resistor over temperature
--------------------------------------

ROUT in pawl_out and R_BIAS in pawl_bias are both res_high_po, so the slope, which is VREF times the ratio
ROUT/R_BIAS, holds over temperature while I_REF, ROUT and the output time constant follow the sheet
coefficient. A unit cell of two kit resistor types of opposite coefficient was to hold those absolute
values. Each resistor that the kit models in ngspice was therefore swept from -40 °C to 85 °C at 0.1 V in
the tt, ll and hh sections of the combined models, and its noise was compared with 4kTR in a .noise run
at 1 kHz. These were ngspice decks outside the project's benches. The coefficient below is the change from
-40 °C to 85 °C over the 27 °C value, divided by 125 K, and the noise is the ratio of the simulated noise
voltage density to that of 4kTR. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Type
     - W x L (µm)
     - R at 27 °C, tt
     - Coefficient (ppm/K)
     - Noise over 4kTR
   * - res_high_po
     - 0.35 x 10
     - 10.91 kohm
     - +464
     - 1.00
   * - res_high_po
     - 0.35 x 2
     - 2.95 kohm
     - +376
     - not run
   * - res_high_po
     - 1 x 30
     - 10.12 kohm
     - +482
     - 1.00
   * - res_high_po
     - 5.73 x 160
     - 9.14 kohm
     - +493
     - 1.00
   * - res_xhigh_po
     - 0.35 x 10
     - 73.5 kohm
     - -1
     - 0.055
   * - res_generic_po
     - 1 x 20
     - 1.02 kohm
     - +884
     - 1.00
   * - res_generic_nd
     - 1 x 20
     - 2.36 kohm
     - +1416
     - 1.00
   * - res_generic_pd
     - 1 x 20
     - 3.92 kohm
     - +1203
     - 1.00
   * - rnwell model
     - 2 x 20
     - 17.0 kohm
     - +1413
     - 1.00
   * - res_generic_l1
     - 0.17 x 100
     - 6.58 kohm
     - +608
     - not run

The ll and hh sections move each sheet value by 10 to 35 % and each coefficient by less than 10 ppm/K.
The res_high_po coefficient falls for short resistors because its head carries no coefficient in the
model. res_xhigh_po reads flat because its body is a behavioral resistor, and ngspice applies neither the
body's model coefficient (tc1 of -2.47e-3 /K at the typical sheet) nor its noise, so only the heads
count in both. The same body falls through zero resistance near 130 V at a length of 10 µm, which gives a
current source a second, false solution there. res_iso_pw gave a resistance that stepped with temperature
(26.2, 35.0 and 35.0 kohm at tt) and no noise, so it was not used.

Every resistor that ngspice models with a coefficient has a positive one, and any series or parallel
network of such resistors has a positive coefficient too. No unit cell of the kit's simulated resistors
can therefore hold its absolute value, and a cell with res_xhigh_po would be judged by simulation without
the coefficient that its own model file gives it. From the coefficients written in the model file, about 84 %
res_high_po and 16 % res_xhigh_po by resistance would be flat to first order, but no run here can confirm
that. The summing resistor and R_BIAS stay res_high_po, and the temperature compensation planned for them
is not made.

The moves at tt and 1.8 V on the build before the constant-gm cascode of 1.36 are given in the following
table. I_REF and the time constant come from
``signoff sim signoff/pawl.toml bias`` and ``out`` at tt_27c_1v80 with ``--at temp=-40,27,85``, and the
two resistances from a deck that ran pawl_bias, pawl_out and a copy of the ROUT instance at the same
temperatures. All are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - -40 °C
     - 27 °C
     - 85 °C
     - Change
   * - I_REF (µA)
     - 10.29
     - 10.02
     - 9.72
     - -5.7 %
   * - R_BIAS (kohm)
     - 48.54
     - 49.85
     - 51.46
     - +5.9 %
   * - ROUT (kohm)
     - 19.31
     - 19.87
     - 20.53
     - +6.1 %
   * - VOUT time constant (ns)
     - 59.9
     - 62.4
     - 64.9
     - +8.0 %

The time constant stays under its 80 ns row at 85 °C. The PGA margin of the same bias run holds within
2 mV over temperature, because its replica resistor is res_high_po as well and sees I_REF, which shows
that the ratios still cancel the coefficient where both resistors are of one type.


2.12 Time steps and lengths of the whole-circuit transients
-----------------------------------------------------------

Each whole-circuit transient was run at tt_27c_1v80 and ff_85c_1v62 by ``signoff sim signoff/pawl.toml``
on the circuits of commit 26cbf19 with Magic's netlist of the core. The deck that signoff wrote for each
run was then edited to a longer maximum step, shorter dwells or a shorter run, and run again by hand in a
copy of its folder with signoff's .spiceinit and the bench's own measurement. A setting was kept where
every figure of the bench moved by less than a tenth of its row's margin at both corners. The wakeup
bench was compared over its whole grid of 12 cases at each corner. The settings kept and the largest move
of each bench are given in the following table. The margins are those of the figures before the change.

.. list-table::
   :header-rows: 1
   :widths: 14 30 34 22

   * - Bench
     - Before and after
     - Largest move, tt / ff_85c_1v62
     - Tenth of the margin
   * - conformance
     - 2 ns, 0.8 µs a level, 33.6 µs; now 2 ns, 0.6 µs a level with 0.3 µs to settle, 25.6 µs
     - range shift -0.013 / -0.014 dB, intercepts 0.001 to 0.014 dB, slopes 0.03 %, spans and noise
       unchanged
     - range shift 0.071 / 0.079 dB
   * - wakeup
     - 2 ns, 4 µs, final value from 3.5 µs; now 5 ns, 2.6 µs, final value from 2.2 µs
     - settling -3.1 / +1.7 ns, VALID margin +3.2 / -1.7 ns, VALID time 0.4 ns
     - VALID margin 8.7 / 12.9 ns
   * - function
     - 2 ns, 1 µs a level, 4.6 µs; now 5 ns, 0.7 µs a level with 0.35 µs to settle, 3.7 µs
     - level error +0.005 / -0.001 dB
     - 0.025 / 0.077 dB
   * - range_change
     - 2 ns, 5.5 µs, final value from 5.0 µs; now 5 ns, 4.5 µs, final value from 4.0 µs
     - settling -2.8 / -0.9 ns, VALID margin +2.7 / +1.0 ns, VALID clear +0.2 ns
     - VALID margin 23 / 30 ns, clear 3.2 ns
   * - power
     - 2 ns, 3 µs, mean from 2 to 3 µs; now 5 ns, 2.5 µs, mean from 2 to 2.5 µs
     - 0.0001 mW
     - 0.12 mW
   * - powerdown
     - 1 ns, 2 µs, mean from 1 to 2 µs; now 2 ns, 1.5 µs, mean from 1 to 1.5 µs
     - +0.0007 µA
     - 0.17 µA
   * - response
     - 13 levels from -76 dBV, 2 MHz at 2 ns and 20 MHz at 1 ns, 14.6 µs; now 9 levels from -70 dBV,
       2 MHz at 5 ns and 20 MHz at 1 ns, 10.6 µs
     - flatness -0.10 / -0.05 dB, the 2 MHz slope 2.6 % and 2.7 % higher without the two levels under
       the floor
     - 0.23 / 0.11 dB of the missed stretch margin
   * - reading
     - unchanged, 2 ns and 0.8 µs a level
     - a 5 ns step moved the reading error by +0.13 / +0.09 dB and the temperature move by +0.09 /
       +0.17 dB
     - 0.092 dB of the reading error at tt

Four settings were tried and not kept. A 5 ns step with 0.8 µs a level in the conformance deck moved
the range shift at ff_85c_1v62 by +0.32 dB and took its range 0 span from 56 to 54 dB, under the 55 dB
own row, because the compressed top of range 0 is sampled too coarsely there. A 4 ns step with 0.6 µs a
level moved the range shift at tt by -0.076 dB, just past a tenth of its margin. A 3 ns step with 0.6 µs
a level moved no figure by more than 0.032 dB on the circuits of commit 26cbf19, but on the circuits with
the LA replica of 2.14 it let one more 2 dB point into the range 1 window at tt, whose error against the
line was 0.997 dB, and the range shift there read 20.50 dB against 20.27 dB at 2 ns. The conformance
deck therefore keeps its 2 ns step and only the dwell is shortened. On those circuits the 2 ns deck with
0.6 µs a level moved the range shift by at most 0.019 dB and the intercepts by at most 0.03 dB from the
deck with 0.8 µs a level at the four corners, with the same spans. The response with 7
levels at 12 dB steps missed the level of the largest loss at ff_85c_1v62 and read 1.37 dB instead of
2.11 dB. The model bench reads its sweep plan from the conformance deck, so its transistor and model
sweeps take the new dwell too, and its model sweep keeps its own step of 256 points a cycle. Every deck
saves only the nodes that its measurement or the datasheet figures read.


2.13 Core netlist with merged fingers
-------------------------------------

Magic's extraction of pawl_core lists 495 MOS fingers, and every whole-circuit run evaluates each of them.
``make extract`` writes Magic's netlist through ``signoff extract`` and ``scripts/merge_fingers.py``
writes each group of parallel fingers (same model, gate, bulk, width, length and channel nodes) as one of
102 devices at the finger's width with m and mult both set to the finger count, as the kit's schematic
symbols write a multi-finger device. The kit scales a device's threshold shift with its width and its
random part by 1/sqrt(l w mult), so the merged device keeps both. Junction areas and perimeters are summed
by node and shared evenly, since Magic puts a net's whole area on one finger. Resistors, capacitors and
wiring capacitance are copied unchanged. The benches simulate that netlist through signoff's
``extracted`` key, and LVS and DRC of the core stay on Magic's own extraction in its configuration.

The merge was compared with Magic's netlist before it was used. ``signoff sim`` ran the benches that hold
the core (conformance, wakeup, function, range_change, reading, power, powerdown, noise, model,
model_card and response) at the four corners on both netlists, and the conformance bench in 30 mismatch
samples at tt on both. The circuits were those of 2.14, with the deck settings of 2.12 except that the
conformance deck still ran at 3 ns. The largest moves are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Largest move, merged less Magic's
     - Tenth of the margin there
   * - Range shift
     - -0.032 dB (tt)
     - 0.047 dB
   * - Spans with the noise, slopes
     - none, at most 0.02 %
     - 0.1 dB (own row, ff_85c_1v62), 0.22 mV/dB
   * - Wake-up settling and VALID margin
     - 1.3 ns (ss_n40c_1v62, COUNT 15)
     - 4.5 ns
   * - Level error after VALID
     - +0.0026 dB (ss_n40c_1v62)
     - 0.0069 dB
   * - Model agreement
     - -0.029 dB (ss_n40c_1v62 and tt)
     - 0.023 dB (ss_n40c_1v62)
   * - Model slope, intercept and slope difference
     - 0.0004 mV/dB, 0.004 dB, 0.036 %
     - 0.22 mV/dB, 0.03 dB, 0.41 %
   * - Reading error and moves
     - 0.032 dB (supply move, ss_n40c_1v62)
     - 0.066 dB (reading error at tt)
   * - Noise, power, power-down current, 20 MHz response
     - 0.16 µV, 0.0001 mW, 0.00004 µA, 0.007 dB
     - 4 µV, 0.12 mW, 0.15 µA, stretch row

One figure moved past a tenth of its margin. The model agreement at ss_n40c_1v62 fell from 0.775 dB to
0.746 dB, 0.006 dB past a tenth of its margin, toward the safe side. It is the largest single difference
over the 80 sweep points, and the transistor sweep moved by 0.03 dB at that level while the fitted lines
of the same sweep moved by less than 0.01 dB. Over the 30 samples every mean of the two netlists lay within
twice its standard error and every sigma ratio within 1 ± 0.37, twice the standard error of the ratio.
The range shift read 20.28 ± 0.25 dB on Magic's netlist and 20.22 ± 0.23 dB merged, the range 0 slope
10.19 ± 0.47 and 10.16 ± 0.47 mV/dB, and the range 0 span with the noise 62.8 ± 1.9 and 63.3 ± 2.0 dB.
The only sigma outside that band is that of the range 0 span without the noise, 2.9 against 4.2 dB,
which is no row and moves in 2 dB steps. The 84 corner runs took 3527 s on Magic's netlist and 1673 s
merged, summed from the run folders with the two runs side by side, and a wakeup run fell from 25 to 9 s.


2.14 Block bench operating points and the LA replica
----------------------------------------------------

At ss_n40c_1v62, and at tt at -40 °C for the PGA, the la, pga, rect and stability benches reached their
operating point only through ngspice's transient fallback, after gmin and source stepping had failed.
Each deck now takes its operating point from adaptive source stepping, as the conformance and noise decks
do, and stops with an error when the bias cell is off at that point or at the first point of its
transient. ``signoff sim`` of each bench at the four corners, and of the PGA at -40 °C and 85 °C, gave no
fallback in any run log. The figures moved by at most 0.001 dB of gain, 0.0008 dB of compression and
0.001° of phase margin, since the fallback had found the same state.

The LA replica in pawl_cmref was 1.8 by 0.5 µm while the LA pair unit is 2.6 by 0.6 µm, so the row
``bias_la_margin`` understated the margin of the real pair. The replica is now the pair unit. Its VGS falls
by 29 to 33 mV over the four corners and vb_la follows it down, from 1.079 V to 1.050 V at tt, so the row
moves by only 2 to 3 mV (0.309 V at tt and 0.228 V at ss_n40c_1v62 in the bias bench). The LA bench then
loses 0.03 to 0.08 dB of stage gain and about 1 % of tail current from the lower headroom, 15.34 dB at tt
and 14.73 dB at ff_85c_1v62 against its 14.5 dB row. The always-on divider that holds vb_la and vb_pga in
power-down was retapped to the new typical values, 1.050 V and 1.368 V at 1.8 V, with the same 6 Mohm.
The lower LA gain reaches the whole-circuit figures. Against the CI run of commit 26cbf19, the CI run of
commit 779fcbd reads a level error of 0.93 dB at ss_n40c_1v62 against 0.90 dB, a range shift there of
20.21 dB against 20.05 dB, a range 0 span there of 62 dB against 64 dB, and a reading error at tt of
0.83 dB against 0.58 dB. The conformance deck of 2.12 at its old dwell gave the same spans and range
shifts on the new circuits within 0.02 dB, and the function deck at its old settings gave 0.924 dB at
ss_n40c_1v62, so these moves come from the replica and not from the decks. The model agreement at
ss_n40c_1v62 reads 0.80 dB against 0.77 dB, at the top of range 1, where the transistor sweep moved by
0.03 dB with the deck and netlist changes together.


2.15 Reading budget
-------------------

``make reading-budget`` runs the pga, la, rect, out and bias benches at tt_27c_1v80, sf_27c_1v80,
fs_27c_1v80, ff_85c_1v98 and ff_85c_1v62, and at 1.62 V and 1.98 V and at -40 °C and 85 °C at tt, from
the configuration ``benches/reading_budget.toml``, which holds no rows and is not signed. Its script
splits the change of the mid-range reading, 55 dB above the intercept, into block terms. A cascade gain
change moves the intercept dB for dB, counted over the two LA stages ahead of the rectifier that is
halfway through its step at mid-range. The knee moves the intercept. The step and the output mirror with
ROUT move the slope, so their term is the slope change times 55 dB. The zero-signal VOUT is an offset over
the slope. The run of commit 1645866 (block benches on the schematic) gave the table below, where each
column compares two points of one kind.

.. list-table::
   :header-rows: 1
   :widths: 25 11 11 11 10 10 11 11

   * - Term (dB)
     - Supply, tt
     - Supply, ff and 85 °C
     - Temperature, tt
     - sf
     - fs
     - ff_85c_1v98
     - ff_85c_1v62
   * - PGA gain, range 0
     - -0.03
     - -0.07
     - +0.10
     - -0.04
     - +0.05
     - -0.03
     - +0.04
   * - PGA gain, range 1
     - +0.18
     - +0.23
     - -0.19
     - -0.05
     - +0.04
     - -0.28
     - -0.51
   * - LA cascade gain
     - +0.49
     - +0.52
     - -0.16
     - -0.65
     - +0.62
     - -0.82
     - -1.41
   * - Rectifier knee
     - +0.06
     - +0.04
     - -1.84
     - -0.06
     - +0.04
     - -1.10
     - -1.14
   * - Rectifier step
     - +0.16
     - +0.18
     - -4.62
     - +0.27
     - -0.31
     - +4.23
     - +4.04
   * - Output mirror and ROUT
     - +0.70
     - +0.62
     - +3.83
     - -0.29
     - +0.29
     - -4.08
     - -4.64
   * - Zero-signal VOUT
     - +0.24
     - +0.19
     - -0.25
     - +0.00
     - -0.11
     - -0.24
     - -0.43
   * - Sum, range 0
     - +1.63
     - +1.48
     - -2.94
     - -0.78
     - +0.57
     - -2.04
     - -3.54
   * - Sum, range 1
     - +1.83
     - +1.78
     - -3.23
     - -0.78
     - +0.57
     - -2.28
     - -4.08

The supply columns close on the reading bench within 0.4 dB. At the middle levels that bench moved by
1.98 and 2.13 dB (range 0 and 1) from 1.62 V to 1.98 V at tt and by 1.90 and 2.19 dB at ff and 85 °C,
against the sums of 1.63 and 1.83 dB and of 1.48 and 1.78 dB. The temperature column does not close. The
bench moved by -0.23 and -0.16 dB from -40 °C to 85 °C, and the budget sums to -2.94 and -3.23 dB, and
the ff columns carry 58 K of that error. The budget takes the step at a fixed 0.8 V peak, while the LA
output that drives the rectifiers limits at 812 mV at -40 °C and 1214 mV at 85 °C (la bench at tt), so
the step that the cascade really delivers grows with temperature. The temperature and ff columns are
therefore only a guide to their terms, and the step and mirror terms of 4 to 5 dB cancel as the ratio
VREF x ROUT/RBIAS says they must.

The terms over 0.3 dB and their levers are these.

- The LA cascade gain rises 0.49 dB over the supply range, from 1.25 % of I_GM and 1.4 % more of LA tail
  current. The cascode on the constant-gm cell of 1.36 took I_GM's share from 4.5 % down. Its process
  spread, -0.65 dB at sf and +0.62 dB at fs and down to -1.41 dB at ff_85c_1v62, is the LA pair's
  tracking of the constant-gm unit, and 1.42 tried the longer unit.
- The output mirror gives 0.70 dB over the supply range. Its levers, the cascodes of 1.36 and 1.41 and a
  longer mirror in 1.42, each cost another row, and the row stands in the pending list.
- The rectifier step and the output mirror with ROUT cancel as a ratio. The like widths of 1.42 removed
  the ±2.3 % that the unlike widths left at ss and ff.
- The rectifier knee falls 1.84 dB in reading from -40 °C to 85 °C, because the unbalanced pair's knee is
  proportional to absolute temperature. It lies in the drawn core, and no lever was tried.
- The PGA's range 1 gain loses 0.51 dB at ff_85c_1v62, half of it from the supply. The wider range switch
  of 1.40 took 0.1 dB of its supply move.
- The zero-signal VOUT moves 0.43 dB at ff_85c_1v62. No lever was tried.
