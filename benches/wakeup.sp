PAWL wake-up from power-down with the sequencer
* ==============================================================================
* wakeup.sp  enable to settled output and valid
* ==============================================================================

.include benches/if_source.inc
.include benches/pawl_seq_cosim.inc
.include spice/pawl_analog.spice

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------

* Input present before enable. Position 0, 0.5 and 1 put it at the bottom,
* middle and top of the window of the selected range, the bottom 10 dB or more
* above that range's noise floor of the noise bench at every corner.
.param freq     = 10e6
.param count    = 0
.param rangesel = 0
.param position = 0.5
.param range_bit = {rangesel}
.param place     = {position}
.param level     = {-50 - 18*range_bit + 40*place}

* ------------------------------------------------------------------------------
* supply, reference, clock and pins
* ------------------------------------------------------------------------------

vdd    vdd 0 {vdd}
vss    vss 0 0

* latest reference the pin rule allows: rises with enable, settled 100 ns later
vvref  vref_src 0 pwl(0 0 200n 0 280n 0.5)
rvref  vref_src vref 1k

vclk   clk_src 0 pulse(0 {vdd} 5n 1n 1n 14.6n 31.25n)
rclk   clk_src clk 100
ven    en_src 0 pwl(0 0 200n 0 201n {vdd})
ren    en_src en 100
vrange range_src 0 {vdd*range_bit}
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
save v(vout) v(valid) v(vdd) v(hold) v(en)

echo "frequency_hz = 10e6"   > schedule.txt
echo "en_s = 200.5e-9"      >> schedule.txt
echo "final_s = 2.2e-6"     >> schedule.txt
tran 5n 2.6u 0 5n
wrdata wakeup.txt v(vout) v(valid)
wrdata wakeup_pins.txt v(en) v(hold)
let supply = v(vdd)[0]
echo "vdd = $&supply" >> schedule.txt
.endc
.end
