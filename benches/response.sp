PAWL response at 2 MHz and 20 MHz, range 0
* ==============================================================================
* response.sp  level sweep of range 0 at 2 MHz and 20 MHz
* ==============================================================================

.include benches/if_source.inc
.include spice/pawl_analog.spice

* 6 dB steps from -70 to -22 dBV, 1 us a level. The 20 MHz loss is largest in
* the lower half of the range 0 window, and the top levels only dilute the
* slope. The 2 MHz run takes a 5 ns step, 100 points a cycle.
.param freq   = 2e6
.param dwell  = 1u
.param step   = 6
.param levels = 9
.param start  = 1.6u
.param first  = -70

vdd    vdd 0 {vdd}
vss    vss 0 0
vvref  vref_src 0 pwl(0 0 100n 0 180n 0.5)
rvref  vref_src vref 1k
ven    en_src 0 pwl(0 0 100n 0 101n {vdd})
ren    en_src en 100
vhold  hold_src 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)
rhold  hold_src hold 100
vrange range_src 0 0
rrange range_src range_q 100

xsrc   inp inn pawl_if_source first={first} step={step} levels={levels} dwell={dwell}
+      start={start} freq={freq}
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1
save v(vout)

echo "frequency_low_hz = 2e6"     > schedule.txt
echo "frequency_high_hz = 20e6"  >> schedule.txt
echo "frequency_hz = 2e6"        >> schedule.txt
echo "dwell_s = 1e-6"            >> schedule.txt
echo "settle_s = 0.5e-6"         >> schedule.txt
echo "step_db = 6"               >> schedule.txt
echo "levels = 9"                >> schedule.txt
echo "first_db_range0 = -70"     >> schedule.txt
echo "start_s = 1.6e-6"          >> schedule.txt

tran 5n 10.6u 0 5n
wrdata resp_2mhz.txt v(vout)

alterparam freq = 20e6
reset
tran 1n 10.6u 0 1n
wrdata resp_20mhz.txt v(vout)
.endc
.end
