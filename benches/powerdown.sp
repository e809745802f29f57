PAWL power-down current with the clock running
* ==============================================================================
* powerdown.sp  supply current with enable low and VREF at 0 V
* ==============================================================================

.include benches/if_source.inc
.include build/rtl/pawl_seq_gates.spice
.include spice/pawl_analog.spice

* ------------------------------------------------------------------------------
* supply, clock and pins
* ------------------------------------------------------------------------------

* the sequencer's supply is measured apart from the analog supply
vdd    vdd    0 {vdd}
vddseq vddseq 0 {vdd}
vss    vss    0 0

vvref  vref_src 0 0
rvref  vref_src vref 1k
vclk   clk_src 0 pulse(0 {vdd} 5n 1n 1n 14.6n 31.25n)
rclk   clk_src clk 100
ven    en_src 0 0
ren    en_src en 100
vrange range_src 0 0
rrange range_src range 100
vc0    c0 0 0
vc1    c1 0 0
vc2    c2 0 0
vc3    c3 0 0

* ------------------------------------------------------------------------------
* detector, gate-level sequencer, source and load
* ------------------------------------------------------------------------------

xseq   clk en c0 c1 c2 c3 range hold range_q valid vddseq vss pawl_seq_gates
xsrc   inp inn pawl_if_source first=-40 step=0 levels=1 dwell=10u start=0 freq=10e6
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1
save i(vdd) i(vddseq)
tran 2n 1.5u 0 2n
meas tran ianalog avg i(vdd)    from=1u to=1.5u
meas tran iseq    avg i(vddseq) from=1u to=1.5u
let idd_ua = -(ianalog + iseq) * 1e6
let analog_ua = -ianalog * 1e6
let sequencer_ua = -iseq * 1e6
echo "idd_ua = $&idd_ua"
echo "analog_ua = $&analog_ua"
echo "sequencer_ua = $&sequencer_ua"
.endc
.end
