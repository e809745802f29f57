===========================
PAWL design review findings
===========================

1. Findings on the plan
=======================

The plan was broken by working concrete cases through it before any circuit was drawn. Each finding
below names the failing case, how serious it is, what the design does about it, and the bench or test
that shows the fix. The later items (C1 to C4) came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, -40 C and 1.62 V an NMOS follower under a PMOS diode needs about 1.85 V, so the V-to-I loop
       opens and I_REF falls by 30 %, which takes the slope below 7.5 mV/dB.
     - serious
     - An OTA with an lvt PMOS input pair drives a PMOS pass device whose drain holds VREF (0.5 V)
       across R_BIAS.
     - ``stability`` and ``startup`` at all corners, slope rows at ss
   * - R2
     - An OTA tail made as (VREF - VGS)/R vanishes at ss, -40 C, so the loop slews for about 1 us, or its
       bandwidth spreads tenfold and the phase margin fails at ff.
     - serious
     - The OTA tail comes from I_GM.
     - ``startup`` at ss, ``stability`` at ff
   * - R3
     - Bias nodes at fixed fractions of VDD leave the PGA and LA tails with 0 to 0.1 V at ss, -40 C,
       1.62 V, so the range 0 top compresses and the span falls to about 46 dB.
     - serious
     - VB_PGA and VB_LA are a replica VGS plus a margin, the hold switches are lvt transmission gates,
       and the output mirror is lvt so ISUM keeps the unit devices saturated.
     - ``conformance`` at ss, PGA compression block row
   * - R4
     - With a constant tail current gm/ID follows 1/T, each LA loses 1.5 dB at 85 C and the span at ff
       falls to 47 to 52 dB.
     - serious
     - The PGA and LA tails come from a constant-gm cell on res_high_po, with a start-up circuit.
     - ``conformance`` at ff, LA gain block row at all corners, ``startup``
   * - R5
     - A line-plus-ripple model cannot follow the transistors within 1 dB past the span, at the floor or
       under PGA compression.
     - serious
     - The model is a sum of five rectifier terms fed by the PGA and four limiting stages, with the PGA
       expansion and output limit, the last stage's own gain, and the summing load's curvature.
     - ``model`` bench at every corner, ``model_agreement`` row, design notes 1.22
   * - R6
     - The free-running 32 MHz clock toggles about 18 flip-flops in power-down, 12 to 16 uA at ff, 85 C.
     - serious
     - CLK passes a kit AND cell with EN ahead of every flip-flop, and ``powerdown`` holds the
       synthesised sequencer on kit-cell transistors with CLK running.
     - ``powerdown`` at ff
   * - R7
     - A hold of (COUNT + 1) x 8 cycles makes VALID later than 2 us for COUNT 5 to 15, and COUNT 0 and 1
       release before the bias has settled.
     - serious
     - The hold is 24 + COUNT cycles and VALID follows the release by 16 cycles.
     - ``wakeup`` at COUNT 0 and 15, ``logic`` bench
   * - R8
     - RANGE switched the PGA at once but reached VALID only through a synchroniser, so VALID stayed high
       over an output several dB off.
     - moderate
     - RANGE is registered in the sequencer and drives the PGA as RANGE_Q; a change clears VALID and
       repeats the hold.
     - ``logic`` bench range cases, one whole-circuit run with a RANGE change in the design notes
   * - R9
     - The coupling capacitors recharge through 10 kohm with a time constant of 110 to 220 ns, leaving
       up to 70 mV at release at ss.
     - moderate
     - The bias-node buffers recharge the coupling capacitors within 65 ns.
     - ``wakeup`` at ss, COUNT 0
   * - R10
     - The range shift depends on 1/gm through R_DEG, and the intercept lies 60 to 70 dB from the data,
       so a 1 % slope difference between ranges moves it by 0.6 dB.
     - moderate
     - Constant-gm PGA bias, and PGA compression at least 4 dB above the range 0 window.
     - ``range_shift`` at all corners, PGA ratio block row
   * - R11
     - The CI time table left out the response sweeps and the cost of faults aimed at slow rows.
     - moderate
     - 0.8 us a level, 2 ns maximum step, VOUT saved alone, response at 6 dB steps, faults aimed at block
       benches; one conformance run is timed.
     - CI time printed by the CI script, README
   * - R12
     - 0.12 V per stage gave 9.2 mV/dB at typical and 7.9 mV/dB at ss.
     - moderate
     - A rectifier step of 0.14 V at 14 dB a stage, both set by resistor ratios.
     - slope rows at all corners
   * - C1
     - Nothing compared VALID with settling. With COUNT 0 at ss and an output that needs 0.8 us after
       release, settling ends at 1.64 us and VALID rises at 1.34 us, so both rows pass while VALID marks an
       output more than 1 dB off.
     - serious
     - A row of the project's own requires VALID less settling time to be at least 0, at COUNT 0 and 15, in
       both ranges, at the bottom, middle and top of each window, at every corner, and after a RANGE change.
     - ``valid_after_settling`` and ``range_change_valid_after_settling`` rows
   * - C2
     - With RANGE registered once and compared raw against RANGE_Q, a RANGE edge just before a CLK edge can
       be captured by RANGE_Q while the compare path still sees no change, so the gain moves by 20 dB with
       no hold and VALID stays high.
     - serious
     - RANGE passes two synchronising flip-flops, and RANGE_Q, the VALID clear and the hold restart derive
       from the synchronised bit alone. The pin table states the delay from RANGE to VALID falling.
     - ``logic`` bench range cases, ``range_change_valid_clear`` row
   * - C3
     - A corner whose sweep is straight from -88 to -38 dBV passes the 50 dB row on range 1 although only
       42 dB lie above the noise floor, and the 40 uV noise target is short by itself, since the coupling
       resistors, the source and the degeneration give about 48 uV before any transistor noise.
     - serious
     - The noise bench gives the equivalent input noise of each range from .noise, and the conformance
       measurement counts it as power before it fits the line (finding N1).
     - ``noise`` bench rows, conformance rows with the noise counted
   * - C4
     - The pin table did not say when VREF must be present. A bench that holds VREF constant passes every
       row while a radio whose reference settles 1.2 us after EN would see VALID over a wrong output.
     - moderate
     - The pin table requires VREF within 0.1 % of 0.5 V no later than 100 ns after EN rises. The wakeup,
       startup and range_change benches start from VREF at 0 V and apply that latest timing.
     - ``wakeup``, ``startup``, ``range_change`` benches

2. Findings on the first cut
============================

The first cut was read as netlists and waveforms, run at its corners, at crossings and with .noise, and the
plan's noise and drawn-core sections were rewritten. The findings of that reading are listed below with
what the design now does and where it is shown.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The transient sweeps carry no device noise, and with the .noise input noise added as power the
       spans of the first cut fell from 64 to 70 dB to 48 to 52 dB.
     - serious
     - The conformance deck runs .noise on each range before its sweeps, and the measurement reads the
       noiseless curve at the level of signal plus noise power before it fits. The noise was brought down
       by the PGA current, a bandwidth limit at the PGA output and R_DEG (design notes 1.14).
     - ``noise`` bench rows, conformance span rows at every corner and in mismatch
   * - N2
     - The first levers left the kT/C noise of the Cin and C0 bias resistors and could not reach the first
       range 1 target.
     - serious
     - Targets of 100 µV and 700 µV, with the levers chosen from the .noise contributions. The Cin bias
       resistors still give 21 % of the range 1 noise, and a larger Cin is a lever not used yet. Range 1
       sweeps 6 dB past its first rectifier's saturation. Range 0 stays over 700 µV, and range 1 over
       100 µV at ff, both pending.
     - ``noise_range0`` and ``noise_range1`` rows at every corner
   * - N3
     - A seeded noise source in every transient would multiply the CI time by four to eight.
     - serious
     - CI transients stay noiseless. The seeded transient is the make target ``noise-transient``,
       outside CI, and its record is in the design notes.
     - ``make noise-transient``, CI time printed by the CI script
   * - N4
     - A noiseless model reads 1.5 to 3 dB low at the bottom of each sweep once the transistor sweep
       counts the noise.
     - serious
     - The model adds the equivalent input noise of each range in power at its input. The model bench
       takes it from the noise bench at the same corner and counts it in both sweeps before comparing.
     - ``model`` bench, ``model_agreement`` and ``model_slope_range0`` rows
   * - N5
     - The first noise targets gave 52.4 dB, not 55 dB, and a single 0.4 µs reading at the window edge
       scatters.
     - moderate
     - Function, wakeup and range_change levels lie at least 10 dB above their range's noise floor at every
       corner, and the seeded make target records the spread of a single reading.
     - ``make noise-transient``, the benches' level comments, datasheet
   * - N6
     - Probes of stage4_p and stage4_n inside pawl_core would be lost on an unlabelled extraction.
     - moderate
     - Every probed net of the core is labelled in the layout's top cell, and the whole-circuit benches run
       on the extracted core.
     - ``noise`` and ``conformance`` benches on the extracted core, ``signoff/pawl_core.toml``
   * - N7
     - The range shift of the first cut was 19.03 dB at the crossing ss, 85 °C, 1.62 V.
     - moderate
     - The PGA step is held at both temperature ends of each process corner by a row. The crossing table
       of the design notes gives the range shift at each crossing.
     - ``pga_gain_ratio_temperature`` row, design notes 2.6
   * - N8
     - The block benches took their bias from constants keyed by the supply, so the PGA margin that
       pawl_cmref gives at ss had no row.
     - moderate
     - The block benches take their bias from pawl_bias and pawl_cmref, which showed the PGA compressing
       at -5.7 dBV (design notes 1.6 and 1.15).
     - ``pga``, ``la`` and ``rect`` rows at every corner and at the crossings

3. Findings after the specification stood
=========================================

The signed build was run again from a clean clone, at twelve corners and in 30 mismatch samples, and the
plan's sections on the reading and the mixer were read by a reviewer who had no part in them. The findings
are listed in the following table with what the design does about each. Findings marked as not built yet
belong to the reading and mixer parts that follow, and stand as such until those parts land.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - At ff, 85 °C, 1.62 V with low resistors range 0 kept 52 dB with the noise counted, and no locked
       corner covered it.
     - serious
     - ff_85c_1v62 is a fourth sign-off corner of both configurations. Lower PGA loads, the band edge
       after the LA stages and a regular-threshold PMOS in the input hold switches keep each range to
       55 dB or more there (design notes 1.26, 1.27 and 1.28).
     - ``log_conformance``, ``span_margin_range0`` and ``span_margin_range1`` rows at four corners, the
       10-sample run at ff_85c_1v62 in the design notes
   * - B2
     - The mid-range reading moves by more than 1 dB with supply and process against the datasheet line.
     - serious
     - The reading bench holds the reading to the datasheet line. ROUT now has the width of RBIAS, which
       took the ff_85c_1v62 error from 4.58 to 3.72 dB, and the bias cell of design notes 1.39 took the
       temperature move at tt from 1.56 to 0.88 dB. The three rows stand in the pending list after the
       attempts of design notes 1.36, 1.41 and 1.42.
     - ``reading_error``, ``reading_supply_move`` and ``reading_temperature_move`` rows at four corners,
       and the reading bench in 10 samples at tt in the datasheet's section 4.6
   * - B3
     - The slope spreads with a sigma of 3.4 % in mismatch and the range shift sits near 20.5 dB.
     - serious
     - The block benches in mismatch and a gate-offset run named the constant-gm cell and the I_REF mirrors
       as the shared terms, and their resizing took the slope sigma in 10 samples from 5.0 % to about
       1.4 % (design notes 1.39). The range shift lies in 19.5 to 20.5 dB at the four corners. Its centre
       at tt stands in the pending list after the attempts of design notes 1.37 and 1.40.
     - ``slope_mismatch_range0`` and ``slope_mismatch_range1`` rows in the 10-sample run,
       ``range_shift_band`` at four corners, ``range_shift_centre`` at tt
   * - B4
     - The noise and conformance benches reached their operating point at ss only through the
       transient fallback.
     - moderate
     - The decks take the operating point from adaptive source stepping, which converges at every corner
       and in mismatch. A long transient's end state gives the same .noise figure (design notes 1.25).
     - ``noise`` and ``conformance`` run logs at four corners
   * - B5
     - The VALID margin was 0.086 µs at ss, COUNT 15, middle of range 0.
     - moderate
     - The margin depended on the signal phase at release. The input coupling now releases softly
       through 100 kohm and the core couplings see no offset at release (design notes 1.31). The row is
       raised to 0.15 µs.
     - ``valid_after_settling`` row at four corners, phase sweep in design notes 1.31
   * - B6
     - The outer R_DEG arms were 0.375 squares, so their heads set the range 1 degeneration.
     - moderate
     - Each arm is five 2 x 6.1 µm units in parallel, whose bodies set 82 % of their value (design notes
       1.30).
     - ``pga_gain_range1``, ``pga_gain_ratio`` and ``pga_gain_ratio_temperature`` rows
   * - B7
     - ``make detect`` failed on a clean clone without the core's layout.
     - serious
     - The target builds the layout, and the CI script runs it first on the clean checkout.
     - CI script
   * - B8
     - A summing resistor of another mix than R_BIAS puts a coefficient into the slope's ratio.
     - serious
     - ROUT and RBIAS are both 0.35 µm res_high_po, so the slope is a ratio of like resistors at every
       corner (design notes 1.42). The two-type unit cell is not built, because ngspice gives the kit's
       res_xhigh_po no temperature coefficient (design notes 2.11), and its cell stands in the pending list
       with a 'tool:' reason.
     - ``output_top`` and ``bias_iref`` rows at four corners, the ratio deck of design notes 1.42
   * - B9
     - Most of the reading's supply and process moves have no named source.
     - serious
     - ``make reading-budget`` splits each reading change into block terms at both supply ends, sf, fs and
       the two ff corners, and names a lever or its absence for every term over 0.3 dB. Its supply columns
       close on the reading bench within 0.4 dB and its temperature column does not (design notes 2.15).
     - reading budget table in design notes 2.15
   * - B10
     - The seeded transient gave range 0 a span 2 dB shorter than the power rule.
     - serious
     - The 55 dB target leaves that margin, and the seeded make target also runs ff_85c_1v62.
     - ``make noise-transient`` record in the design notes
   * - B11
     - Supply and temperature moves need readings that differ in one condition only.
     - serious
     - The reading deck runs its own supply and temperature pairs at its corner's process.
     - ``reading`` bench
   * - B12
     - A band edge that holds 20 MHz within 1 dB at ss leaves range 0 over 700 µV within the power budget.
     - serious
     - The noise rows came first. The band edge sits after the four LA stages, which meets both noise rows
       at 4.0 mW, and the 20 MHz stretch row is missed with its trade recorded (design notes 2.4).
     - ``noise_range0``, ``noise_range1``, ``active_power`` and ``response_20mhz_vs_2mhz`` rows
   * - M1
     - LO edges of a tenth of a period would take the mixer mode past 5.2 mW.
     - serious
     - Not built yet. It belongs to the mixer.
     - none yet
   * - M2
     - The image and the carrier leakage of a low-IF transmitter move the reading.
     - serious
     - Not built yet. It belongs to the mixer and the REHOLD pin.
     - none yet
   * - M3
     - The top of range 0 cannot pass the quad at 1.62 V, ss and -40 °C.
     - serious
     - Not built yet. It belongs to the mixer.
     - none yet
   * - M4
     - A held quad shows its open RF capacitors to .noise.
     - moderate
     - Not built yet. It belongs to the mixer's noise estimate.
     - none yet
   * - M5
     - The mixer mode was never compared with the model away from tt.
     - serious
     - Not built yet. It belongs to the mixer-mode runs.
     - none yet

4. Findings after the fourth corner
===================================

The build of the fourth corner was run again from a clean clone on two machines, and its netlists, pending
list and logs were read. The plan's sections on CI time and on the drawn macro were then read by a
reviewer who had no part in them. The findings are listed in the following table with what the design
does about each. Findings marked as not built yet belong to the drawn signal path and the reading's
mismatch budget, and stand as such until those parts land.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - CI took 14 129 s of CPU on the reference machine and 31 385 s on a slower one, past what a 2-core
       machine can run in CI's time limit.
     - serious
     - The levers of the plan's section on CI time, taken in its order: the model bench runs its
       simulations one after another, the wake-up rows share the own grid's runs, the model's planted
       fault is aimed at the short ``model_card`` bench, the transients run with the time steps and
       lengths of design notes 2.12, the response takes 9 levels, and the core's parallel fingers are
       merged (design notes 2.13).
     - CI CPU time and the speed probe's factor in the README, section 4
   * - D2
     - A budget as a ratio to ``make detect`` grows as blocks are drawn.
     - serious
     - The budget is set in reference-machine seconds through the speed probe.
     - README, section 4
   * - D3
     - Fingers merged with nf, or with m alone, change the threshold shift or copy one random draw.
     - moderate
     - Each merged device is written at the finger's width with m and mult both at the finger count,
       with its junction areas summed by node. Every figure at four corners and the mean and sigma over
       30 samples were compared with Magic's own netlist before the merge was used (design notes 2.13).
     - ``tests/test_merge_fingers.py``, design notes 2.13
   * - D4
     - R_BIAS far from the bias pass device adds a track to the loop's second pole.
     - moderate
     - Not built yet. It belongs to the drawn summing resistor block.
     - none yet
   * - D5
     - The planted fault rout_half would miss a drawn summing resistor.
     - moderate
     - The fault now fails the model's slope row on the short ``model_card`` bench. The layout half of
       the fix belongs to the drawn summing resistor block, not built yet.
     - the fault check of ``signoff/pawl.toml``
   * - D6
     - The la, pga, rect and stability benches found their operating point at ss only through the
       transient fallback.
     - moderate
     - Each deck takes its operating point from adaptive source stepping and stops when the bias cell is
       off there or at the start of its transient. No run log at the four corners, nor of the PGA at
       -40 °C, shows the fallback (design notes 2.14).
     - those benches' run logs at four corners
   * - D7
     - The pending reason of the slope's mismatch gave the figures of an older build.
     - moderate
     - Every pending reason gives the figures of the run that it names.
     - ``signoff/pending`` against the CI log
   * - D8
     - The datasheet's transfer figure left out ff_85c_1v62.
     - moderate
     - Every datasheet figure shows the four sign-off corners.
     - ``make datasheet-figures``
   * - D9
     - The LA replica in pawl_cmref did not match the LA pair unit.
     - low
     - The replica is the pair unit, 2.6 by 0.6 µm. vb_la falls by about 30 mV, and the always-on divider
       is retapped to the new typical vb_la and vb_pga (design notes 2.14).
     - ``bias_la_margin`` row at four corners
   * - D10
     - The temperature-compensated summing resistor was not built, and ngspice gives res_xhigh_po no
       coefficient and no noise.
     - serious
     - Not built yet. It belongs to the drawn summing resistor block.
     - ``pawl_res_unit`` in the pending list
   * - D11
     - The 20 MHz response reads up to 5.5 dB below the 2 MHz response.
     - moderate
     - Not built yet. The reading against IF frequency belongs to the drawn signal path's datasheet.
     - ``response_20mhz_vs_2mhz`` stretch row
   * - D12
     - The mid-range reading scatters with a sigma of 2.65 dB in mismatch, about half of it from a
       standing offset at zero signal.
     - serious
     - Not built yet. It belongs to the reading's mismatch budget, which covers the zero-signal VOUT and
       the slope.
     - ``slope_mismatch`` in the pending list
