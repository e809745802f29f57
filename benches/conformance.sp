PAWL log conformance at 10 MHz, both ranges, with the input noise
* ==============================================================================
* conformance.sp  .noise and 10 MHz level sweep of both ranges
* ==============================================================================

.include benches/if_source.inc
.include spice/pawl_analog.spice

* ------------------------------------------------------------------------------
* sweep plan
* ------------------------------------------------------------------------------

* 2 dB steps, 0.6 us a level, from below each range's noise floor to 6 dB past
* its top (PGA compression on range 0, first rectifier saturation on range 1)
.param freq     = 10e6
.param dwell    = 0.6u
.param settle   = 0.3u
.param step     = 2
.param levels   = 40
.param start    = 1.6u
.param first0   = -74
.param first1   = -88
.param rangesel = 0
.param first    = {rangesel > 0.5 ? first1 : first0}
.param tstop    = {start + levels*dwell}

* ------------------------------------------------------------------------------
* supply, reference and controls
* ------------------------------------------------------------------------------

* The dc values hold the enabled state for .noise. With from_off at 0 the
* waveforms hold it too, so that ngspice's transient fallback for a hard DC
* solution also finds the bias running. The sweeps set from_off to 1 and start
* from power-down.
.param from_off = 0
vdd    vdd    0  {vdd}
vss    vss    0  0

* reference rises with enable and is settled 100 ns later
vvref  vref_src 0  dc 0.5 pwl(0 {0.5*(1 - from_off)} 100n {0.5*(1 - from_off)} 180n 0.5)
rvref  vref_src vref 1k

ven    en_src    0  dc {vdd} pwl(0 {vdd*(1 - from_off)} 100n {vdd*(1 - from_off)} 101n {vdd})
ren    en_src    en 100
* hold released 0.9 us after enable
vhold  hold_src  0  dc 0 pwl(0 {vdd*from_off} 1.0u {vdd*from_off} 1.001u 0)
rhold  hold_src  hold 100
vrange range_src 0  {rangesel > 0.5 ? vdd : 0}
rrange range_src range_q 100

* ------------------------------------------------------------------------------
* detector, source and load
* ------------------------------------------------------------------------------

* The noiseless E-sources put the AC input of .noise in series with the sweep
* source, with the open-circuit differential voltage at 1 V.
xsrc   sweep_p sweep_n pawl_if_source first={first} step={step} levels={levels} dwell={dwell}
+      start={start} freq={freq}
vac    ac_in  0  dc 0 ac 0.5
eacp   sweep_p inp ac_in 0 -1
eacn   sweep_n inn ac_in 0 1
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1

echo "frequency_hz = 10e6"        > schedule.txt
echo "dwell_s = 0.6e-6"          >> schedule.txt
echo "settle_s = 0.3e-6"         >> schedule.txt
echo "step_db = 2"               >> schedule.txt
echo "levels = 40"               >> schedule.txt
echo "first_db_range0 = -74"     >> schedule.txt
echo "first_db_range1 = -88"     >> schedule.txt
echo "start_s = 1.6e-6"          >> schedule.txt

* ------------------------------------------------------------------------------
* equivalent input noise of each range
* ------------------------------------------------------------------------------

* .noise at the last rectifier over the 10 MHz gain, with the sparse solver
* because KLU gives wrong .noise results. The operating point comes from
* adaptive source stepping, as in the noise bench, and options do not outlive
* a reset. Each .noise run checks that the bias cell runs, since a DC solution
* with it off reads as a huge noise.
option sparse gminsteps=0 srcsteps=1 itl2=500
op
if v(xdut.xbias.vng) < 0.3
  echo "error: the bias cell is off at the .noise operating point"
  quit 1
end
ac lin 1 10meg 10meg
let gain10 = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
set gain10 = "$&gain10"
noise v(xdut.xcore.stage4_p, xdut.xcore.stage4_n) vac dec 20 10k 3g
let floor = onoise_total / $gain10
echo "noise_range0_v = $&floor"  >> schedule.txt

alterparam rangesel = 1
reset
option sparse gminsteps=0 srcsteps=1 itl2=500
op
if v(xdut.xbias.vng) < 0.3
  echo "error: the bias cell is off at the .noise operating point"
  quit 1
end
ac lin 1 10meg 10meg
let gain10 = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
set gain10 = "$&gain10"
noise v(xdut.xcore.stage4_p, xdut.xcore.stage4_n) vac dec 20 10k 3g
let floor = onoise_total / $gain10
echo "noise_range1_v = $&floor"  >> schedule.txt
destroy all

* ------------------------------------------------------------------------------
* noiseless sweeps
* ------------------------------------------------------------------------------

alterparam from_off = 1
reset
option klu
save v(vout)
tran 2n 25.6u 0 2n
wrdata range1.txt v(vout)

alterparam rangesel = 0
reset
option klu
save v(vout)
tran 2n 25.6u 0 2n
wrdata range0.txt v(vout)
.endc
.end
