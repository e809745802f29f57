PAWL whole circuit with the sequencer, three levels after valid
* ==============================================================================
* function.sp  whole detector and sequencer at three levels
* ==============================================================================

.include benches/if_source.inc
.include benches/pawl_seq_cosim.inc
.include spice/pawl_analog.spice

* ------------------------------------------------------------------------------
* levels
* ------------------------------------------------------------------------------

* Range 0, middle of the window and 20 dB either side, 0.7 us a level from
* 1.6 us. The lowest level stays 10 dB above the range 0 noise floor of the
* noise bench at every corner.
.param freq  = 10e6
.param first = -50
.param step  = 20
.param dwell = 0.7u
.param start = 1.6u
.param count = 0

* ------------------------------------------------------------------------------
* supply, reference, clock and pins
* ------------------------------------------------------------------------------

vdd    vdd 0 {vdd}
vss    vss 0 0

vvref  vref_src 0 pwl(0 0 100n 0 180n 0.5)
rvref  vref_src vref 1k

* 32 MHz clock with 1 ns edges
vclk   clk_src 0 pulse(0 {vdd} 5n 1n 1n 14.6n 31.25n)
rclk   clk_src clk 100
ven    en_src 0 pwl(0 0 100n 0 101n {vdd})
ren    en_src en 100
vrange range_src 0 0
rrange range_src range 100
vc0    c0 0 {vdd*(count - 2*floor(count/2))}
vc1    c1 0 {vdd*(floor(count/2) - 2*floor(count/4))}
vc2    c2 0 {vdd*(floor(count/4) - 2*floor(count/8))}
vc3    c3 0 {vdd*floor(count/8)}

* ------------------------------------------------------------------------------
* detector, sequencer, source and load
* ------------------------------------------------------------------------------

xseq   clk en c0 c1 c2 c3 range hold range_q valid vdd vss pawl_seq_cosim
xsrc   inp inn pawl_if_source first={first} step={step} levels=3 dwell={dwell}
+      start={start} freq={freq}
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1
save v(vout) v(valid)

echo "frequency_hz = 10e6"              > schedule.txt
echo "levels_dbv = -50,-30,-10"        >> schedule.txt
echo "starts_s = 1.6e-6,2.3e-6,3.0e-6" >> schedule.txt
echo "dwell_s = 0.7e-6"                >> schedule.txt
echo "settle_s = 0.35e-6"              >> schedule.txt

tran 5n 3.7u 0 5n
wrdata function.txt v(vout) v(valid)
.endc
.end
