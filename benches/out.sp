out block bench
* ==============================================================================
* out.sp  output mirror levels and time constant
* ==============================================================================

vdd     vdd     0 {vdd}
vdd_out vdd_out 0 {vdd}
ven     en      0 {vdd}
venb    enb     0 0

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------

* Summing current of five rectifiers, 10 uA with no input and 45 uA at the
* top of range, stepped at 2 us with a 1 ns edge.
isum isum 0 pwl(0 10u 2u 10u 2.001u 45u 4u 45u)

xdut  isum vout en enb vdd_out 0 pawl_out
cload vout 0 1p

.control
set num_threads=1
save v(vout) i(vdd_out)
tran 0.5n 4u 0 0.5n
linearize v(vout) i(vdd_out)
let out = v(vout)
let vout_zero_v = mean(out[3000,3999])
let vout_top_v  = mean(out[7000,7999])
let out_ua = -mean(i(vdd_out)[7000,7999])*1e6

* time constant, first crossing of 63.2 percent after the step
let target = vout_zero_v + 0.632*(vout_top_v - vout_zero_v)
let k = 4002
let tau_ns = 0
while k < 8000
  if tau_ns = 0
    if out[k] >= target
      let tau_ns = (k - 4002)*0.5 + 0.5*(target - out[k-1])/(out[k] - out[k-1])
    end
  end
  let k = k + 1
end
let isum_zero_ua = 10
let isum_top_ua = 45
print vout_zero_v vout_top_v tau_ns out_ua isum_zero_ua isum_top_ua

* static transfer, for the detector model
set vout_nominal = "$&vout_top_v"
dc isum 10u 50u 10u
let curve = v(vout)
let curve_10ua_v = curve[0]
let curve_20ua_v = curve[1]
let curve_30ua_v = curve[2]
let curve_40ua_v = curve[3]
let curve_50ua_v = curve[4]
print curve_10ua_v curve_20ua_v curve_30ua_v curve_40ua_v curve_50ua_v

* mirror ratio over the supply range
* Benches share no results and the corner fixes one supply, so the deck runs
* its own pair at the corner's process and temperature.
alterparam vdd = 1.62
reset
save v(vout)
tran 0.5n 4u 0 0.5n
linearize v(vout)
let vout_low_v = mean(v(vout)[7000,7999])
set vout_low = "$&vout_low_v"
alterparam vdd = 1.98
reset
save v(vout)
tran 0.5n 4u 0 0.5n
linearize v(vout)
let vout_high_v = mean(v(vout)[7000,7999])
let vout_low_v = $vout_low
let mirror_supply_change_pct = 100*abs(vout_high_v - vout_low_v)/$vout_nominal
print vout_low_v vout_high_v mirror_supply_change_pct
.endc
.end
