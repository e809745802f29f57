PAWL range change while valid, with the sequencer
* ==============================================================================
* range_change.sp  RANGE step while valid, output and valid
* ==============================================================================

.include benches/if_source.inc
.include benches/pawl_seq_cosim.inc
.include spice/pawl_analog.spice

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------

* -50 dBV lies inside both windows and 10 dB above the range 0 noise floor.
* RANGE rises 1 us after valid.
.param freq  = 10e6
.param level = -50
.param count = 0

* ------------------------------------------------------------------------------
* supply, reference, clock and pins
* ------------------------------------------------------------------------------

vdd    vdd 0 {vdd}
vss    vss 0 0

vvref  vref_src 0 pwl(0 0 200n 0 280n 0.5)
rvref  vref_src vref 1k

vclk   clk_src 0 pulse(0 {vdd} 5n 1n 1n 14.6n 31.25n)
rclk   clk_src clk 100
ven    en_src 0 pwl(0 0 200n 0 201n {vdd})
ren    en_src en 100
* RANGE edge away from a clock edge, so the two-flip-flop delay is the nominal one
vrange range_src 0 pwl(0 0 2.5u 0 2.501u {vdd})
rrange range_src range 100
vc0    c0 0 {vdd*(count - 2*floor(count/2))}
vc1    c1 0 {vdd*(floor(count/2) - 2*floor(count/4))}
vc2    c2 0 {vdd*(floor(count/4) - 2*floor(count/8))}
vc3    c3 0 {vdd*floor(count/8)}

* ------------------------------------------------------------------------------
* detector, sequencer, source and load
* ------------------------------------------------------------------------------

xseq   clk en c0 c1 c2 c3 range hold range_q valid vdd vss pawl_seq_cosim
xsrc   inp inn pawl_if_source first={level} step=0 levels=1 dwell=10u start=0 freq={freq}
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1
save v(vout) v(valid) v(vdd)

* the wake-up measurement applies, counted from the RANGE edge
echo "frequency_hz = 10e6"   > schedule.txt
echo "en_s = 2.5005e-6"     >> schedule.txt
echo "final_s = 4.0e-6"     >> schedule.txt
tran 5n 4.5u 0 5n
wrdata wakeup.txt v(vout) v(valid)
let supply = v(vdd)[0]
echo "vdd = $&supply" >> schedule.txt
meas tran valid_fall when v(valid)=0.9 fall=1 from=2.5u
let valid_fall_ns = (valid_fall - 2.5005e-6) * 1e9
echo "valid_fall_ns = $&valid_fall_ns"
.endc
.end
