rect block bench
* ==============================================================================
* rect.sp  rectifier step, knee and current
* ==============================================================================

* ------------------------------------------------------------------------------
* supplies and pins
* ------------------------------------------------------------------------------

vdd    vdd      0 {vdd}
vdd_r  vdd_rect 0 {vdd}

vvref  vref_src 0 0.5
rvref  vref_src vref 1k
ven    en_src   0 {vdd}
ren    en_src   en_pin 100
vhold  hold_src 0 0
rhold  hold_src hold_pin 100

xbuf_en   en_pin   0 0 vdd vdd en    sky130_fd_sc_hd__buf_4
xinv_en   en       0 0 vdd vdd enb   sky130_fd_sc_hd__inv_4
xbuf_hold hold_pin 0 0 vdd vdd hold  sky130_fd_sc_hd__buf_4
xinv_hold hold     0 0 vdd vdd holdb sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

xbias  vref ibias_pga ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_cm
+      iref_r0 iref_r1 iref_r2 iref_r3 iref_r4 iref_cm en enb vdd 0 pawl_bias
xcmref ibias_cm iref_cm vb_pga vb_la en enb vdd 0 pawl_cmref

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------

* Peak differential amplitude in 1 us levels of 0, 25, 50, 100, 150, 200, 300
* and 800 mV, from 2 x 2.2 kohm like an LA output. A last level of 1.25 V
* has the flattened shape of a limiting LA output, for the detector model.
vamp amp 0 pwl(0 0 1u 0 1.001u 0.025 2u 0.025 2.001u 0.05 3u 0.05 3.001u 0.1 4u 0.1
+ 4.001u 0.15 5u 0.15 5.001u 0.2 6u 0.2 6.001u 0.3 7u 0.3 7.001u 0.8 8u 0.8
+ 8.001u 1.25 9u 1.25)
bwave wave 0 v = time < 8u ? sin(6.283185307e7*time) : tanh(4*sin(6.283185307e7*time))/tanh(4)
bsp sp 0 v = 1.3 + 0.5*v(amp)*v(wave)
bsn sn 0 v = 1.3 - 0.5*v(amp)*v(wave)
rsp sp s_p 2.2k
rsn sn s_n 2.2k

* ------------------------------------------------------------------------------
* rectifier in its place at an LA input
* ------------------------------------------------------------------------------

xc_in  s_p s_n in_p in_n vb_la hold holdb vdd 0 pawl_couple
cw_in_p in_p 0 5f
cw_in_n in_n 0 5f
xdut   in_p in_n sum_dut iref_r0 en enb vdd_rect 0 pawl_rect
xla    in_p in_n la_p la_n ibias_la1 en enb vdd 0 pawl_la
rla_p  vdd la_p 5.9k
rla_n  vdd la_n 5.9k

* The output mirror sees the other four rectifiers at full scale, so the
* summing node sits at its lowest.
vsense isum sum_dut 0
iother isum 0 36u
xout   isum vout en enb vdd 0 pawl_out
cload  vout 0 1p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* standing current
* ------------------------------------------------------------------------------

* Newton and gmin stepping fail at ss and -40 C, and the transient fallback
* would leave the bias state unconfirmed, so the operating point comes from
* adaptive source stepping. The tran run repeats it under the same options,
* and with the larger constant-gm cell its stepping at ss needed more than 500
* iterations a step before it fell back to a transient.
option sparse gminsteps=0 srcsteps=1 itl2=1000
op
if v(xbias.vng) < 0.3
  echo "error: the bias cell is off at the operating point"
  quit 1
end
let rect_ua = (i(vsense) - i(vdd_r))*1e6
print rect_ua

* ------------------------------------------------------------------------------
* step and knee
* ------------------------------------------------------------------------------

save i(vsense) v(isum) v(in_p) v(in_n) v(xbias.vng)
tran 1n 9u 0 1n
if v(xbias.vng)[0] < 0.3
  echo "error: the bias cell is off at the start of the level run"
  quit 1
end
linearize i(vsense) v(isum) v(in_p) v(in_n)
let sense = i(vsense)

* mean over the last 0.5 us, five whole IF cycles, of each level
let m0 = mean(sense[500,999])
let m1 = mean(sense[1500,1999])
let m2 = mean(sense[2500,2999])
let m3 = mean(sense[3500,3999])
let m4 = mean(sense[4500,4999])
let m5 = mean(sense[5500,5999])
let m6 = mean(sense[6500,6999])
let m7 = mean(sense[7500,7999])
let step_ua = (m7 - m0)*1e6
let isum_low_v = mean(v(isum)[7500,7999])
print step_ua isum_low_v

* mean isum at each level, and the rectifier input over the source amplitude
let curve_0mv_ua   = m0*1e6
let curve_25mv_ua  = m1*1e6
let curve_50mv_ua  = m2*1e6
let curve_100mv_ua = m3*1e6
let curve_150mv_ua = m4*1e6
let curve_200mv_ua = m5*1e6
let curve_300mv_ua = m6*1e6
let curve_800mv_ua = m7*1e6
let vin = v(in_p) - v(in_n)
let input_ratio = (vecmax(vin[7500,7999]) - vecmin(vin[7500,7999]))/1.6
print curve_0mv_ua curve_25mv_ua curve_50mv_ua curve_100mv_ua
print curve_150mv_ua curve_200mv_ua curve_300mv_ua curve_800mv_ua input_ratio
let square_ua = mean(sense[8500,8999])*1e6
let square_peak_mv = 500*(vecmax(vin[8500,8999]) - vecmin(vin[8500,8999]))
print square_ua square_peak_mv

* knee, input at which the step reaches half, interpolated
let half = (m0 + m7)/2
let knee_mv = 800
if m6 > half
  let knee_mv = 200 + 100*(half - m5)/(m6 - m5)
end
if m5 > half
  let knee_mv = 150 + 50*(half - m4)/(m5 - m4)
end
if m4 > half
  let knee_mv = 100 + 50*(half - m3)/(m4 - m3)
end
if m3 > half
  let knee_mv = 50 + 50*(half - m2)/(m3 - m2)
end
print knee_mv
.endc
.end
