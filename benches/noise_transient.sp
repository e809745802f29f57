PAWL seeded noisy 10 MHz sweep of one range
* ==============================================================================
* noise_transient.sp  seeded noisy level sweep of one range
* ==============================================================================

.include benches/if_source.inc
.include spice/pawl_analog.spice

* The level plan is the .param block of benches/conformance.sp, and the noise
* source comes from the noise_transfer run at the same corner. The setup step
* of measure/noise_transient.py writes both to this file before the sweeps.
.include build/noise_transient/setup.inc

.param rangesel = 0
.param noisy    = 1
.param holding  = 0

* ------------------------------------------------------------------------------
* noise source and bottom hold
* ------------------------------------------------------------------------------

* A noiseless run keeps the source at zero with one hold step longer than the
* run, so it adds no breakpoint.
.param noise_sigma = {noisy > 0.5 ? (rangesel > 0.5 ? noise_sigma1 : noise_sigma0) : 0}
.param noise_step  = {noisy > 0.5 ? (rangesel > 0.5 ? noise_step1 : noise_step0) : 1}
.param noise_floor = {rangesel > 0.5 ? noise_floor1 : noise_floor0}

* The window edge is the sweep level nearest 5.9 dB above the floor, where
* the power rule puts the mean reading 1 dB high.
.param hold_readings = 10
.param hold_dwell    = {settle + hold_readings*(dwell - settle)}
.param hold_edge     = {first + step*min(levels - 1, max(0, floor((noise_floor + 5.9 - first)/step + 0.5)))}
.param source_step   = {holding > 0.5 ? hold_edge - first : step}
.param source_levels = {holding > 0.5 ? 2 : levels}
.param source_dwell  = {holding > 0.5 ? hold_dwell : dwell}

* values for the schedule
.csparam plan_freq      = {freq}
.csparam plan_dwell     = {dwell}
.csparam plan_settle    = {settle}
.csparam plan_step      = {step}
.csparam plan_levels    = {levels}
.csparam plan_start     = {start}
.csparam plan_first0    = {first0}
.csparam plan_first1    = {first1}
.csparam plan_stop      = {tstop}
.csparam plan_range     = {rangesel}
.csparam plan_noisy     = {noisy}
.csparam source_sigma   = {noise_sigma}
.csparam source_step_s  = {noise_step}
.csparam floor_dbv      = {noise_floor}
.csparam hold_first_db  = {first}
.csparam hold_edge_db   = {hold_edge}
.csparam hold_dwell_s   = {hold_dwell}
.csparam hold_count     = {hold_readings}
.csparam hold_stop      = {start + 2*hold_dwell}

* ------------------------------------------------------------------------------
* supply, reference and controls
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vss    vss    0  0

* reference rises with enable and is settled 100 ns later
vvref  vref_src 0  pwl(0 0 100n 0 180n 0.5)
rvref  vref_src vref 1k

ven    en_src    0  pwl(0 0 100n 0 101n {vdd})
ren    en_src    en 100
* hold released 0.9 us after enable
vhold  hold_src  0  pwl(0 {vdd} 1.0u {vdd} 1.001u 0)
rhold  hold_src  hold 100
vrange range_src 0  {rangesel > 0.5 ? vdd : 0}
rrange range_src range_q 100

* ------------------------------------------------------------------------------
* source, series noise, detector and load
* ------------------------------------------------------------------------------

* Half of the noise voltage is added on each side, so the open-circuit
* differential voltage carries all of it and no common mode. The draw is
* seeded by the .option seed of the signoff header, because signoff refuses a
* deck that sets its own seed.
xsrc    srcp srcn pawl_if_source first={first} step={source_step} levels={source_levels}
+       dwell={source_dwell} start={start} freq={freq}
vnoise  noise 0     dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
enoisep inp   srcp  noise 0  0.5
enoisen inn   srcn  noise 0 -0.5
xdut    inp inn vout vref en hold range_q vdd vss pawl_analog
cload   vout 0 1p

.control
set num_threads=1
save v(vout)

* ------------------------------------------------------------------------------
* schedule
* ------------------------------------------------------------------------------

echo "frequency_hz = $&plan_freq"        > schedule.txt
echo "dwell_s = $&plan_dwell"           >> schedule.txt
echo "settle_s = $&plan_settle"         >> schedule.txt
echo "step_db = $&plan_step"            >> schedule.txt
echo "levels = $&plan_levels"           >> schedule.txt
echo "first_db_range0 = $&plan_first0"  >> schedule.txt
echo "first_db_range1 = $&plan_first1"  >> schedule.txt
echo "start_s = $&plan_start"           >> schedule.txt
echo "range = $&plan_range"             >> schedule.txt
echo "noisy = $&plan_noisy"             >> schedule.txt
echo "noise_sigma_v = $&source_sigma"   >> schedule.txt
echo "noise_step_s = $&source_step_s"   >> schedule.txt
echo "noise_floor_dbv = $&floor_dbv"    >> schedule.txt
echo "hold_first_db = $&hold_first_db"  >> schedule.txt
echo "hold_edge_db = $&hold_edge_db"    >> schedule.txt
echo "hold_dwell_s = $&hold_dwell_s"    >> schedule.txt
echo "hold_readings = $&hold_count"     >> schedule.txt

* ------------------------------------------------------------------------------
* level sweep
* ------------------------------------------------------------------------------

* KLU as in the conformance sweeps, since sparse stalls at the enable edge
option klu
tran 2n $&plan_stop 0 2n
wrdata sweep.txt v(vout)
let sweep_points = length(time)
print sweep_points

* ------------------------------------------------------------------------------
* bottom hold, noisy runs only
* ------------------------------------------------------------------------------

* two long dwells, lowest sweep level then window edge
if plan_noisy > 0.5
  alterparam holding = 1
  reset
  option klu
  tran 2n $&hold_stop 0 2n
  wrdata hold.txt v(vout)
  let hold_points = length(time)
  print hold_points
end
.endc
.end
