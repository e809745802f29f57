PAWL active power at the top of range 0
* ==============================================================================
* power.sp  supply power with a full-scale input
* ==============================================================================

.include benches/if_source.inc
.include spice/pawl_analog.spice

* top of the range 0 window at 10 MHz
.param freq  = 10e6
.param level = -10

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

xsrc   inp inn pawl_if_source first={level} step=0 levels=1 dwell=10u start=0 freq={freq}
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1
save i(vdd) v(vdd)
tran 5n 2.5u 0 5n
meas tran idd avg i(vdd) from=2u to=2.5u
if idd > 0
  echo "error: supply current has the wrong sign"
  quit 1
end
let active_mw = -idd * v(vdd)[0] * 1e3
echo "active_mw = $&active_mw"
.endc
.end
