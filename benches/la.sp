la block bench
* ==============================================================================
* la.sp  limiting stage gain, bandwidth and limit as in the core
* ==============================================================================

* ------------------------------------------------------------------------------
* supplies and pins
* ------------------------------------------------------------------------------

vdd    vdd      0 {vdd}
vdd_la vdd_la   0 {vdd}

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
* stimulus and driving stage
* ------------------------------------------------------------------------------

* The driving LA gives the real source impedance. The sine amplitude steps
* to 0.5 V peak differential at the DUT input after 1 us.
* The transfer curve steps the drive through eight 0.5 us levels instead.
.param curve = 0
vamp   amp   0 pwl(0 0 1u 0 1.001u 0.1 2u 0.1)
vsteps steps 0 pwl(0 0.005 0.5u 0.005 0.501u 0.01 1u 0.01 1.001u 0.02 1.5u 0.02
+ 1.501u 0.03 2u 0.03 2.001u 0.04 2.5u 0.04 2.501u 0.06 3u 0.06 3.001u 0.1 3.5u 0.1
+ 3.501u 0.2 4u 0.2)
bsp  sp  0 v = 1.3 + 0.5*(curve > 0.5 ? v(steps) : v(amp))*sin(6.283185307e7*time)
bsn  sn  0 v = 1.3 - 0.5*(curve > 0.5 ? v(steps) : v(amp))*sin(6.283185307e7*time)
vacp sp  spa dc 0 ac 0.5
vacn sn  sna dc 0 ac -0.5
rsp  spa s_p 100
rsn  sna s_n 100

xc_drive s_p s_n d_p d_n vb_la hold holdb vdd 0 pawl_couple
xdrive   d_p d_n e_p e_n ibias_la1 en enb vdd 0 pawl_la
cw_e_p   e_p 0 5f
cw_e_n   e_n 0 5f

* ------------------------------------------------------------------------------
* device under test, loaded as in the core
* ------------------------------------------------------------------------------

xc_in   e_p e_n in_p in_n vb_la hold holdb vdd 0 pawl_couple
xr_in   in_p in_n vdd iref_r1 en enb vdd 0 pawl_rect
xdut    in_p in_n out_p out_n ibias_la2 en enb vdd_la 0 pawl_la
cw_in_p  in_p  0 5f
cw_in_n  in_n  0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
xc_out  out_p out_n next_p next_n vb_la hold holdb vdd 0 pawl_couple
xr_out  next_p next_n vdd iref_r2 en enb vdd 0 pawl_rect
xnext   next_p next_n f_p f_n ibias_la3 en enb vdd 0 pawl_la

.control
set num_threads=1

* ------------------------------------------------------------------------------
* current, gain and bandwidth
* ------------------------------------------------------------------------------

* Newton and gmin stepping fail at ss and -40 C, and the transient fallback
* would leave the bias state unconfirmed, so the operating point comes from
* adaptive source stepping. The ac and tran runs repeat it under the same
* options, and options do not outlive a reset.
option sparse gminsteps=0 srcsteps=1 itl2=500
op
if v(xbias.vng) < 0.3
  echo "error: the bias cell is off at the operating point"
  quit 1
end
let la_ua = -i(vdd_la)*1e6
print la_ua

ac lin 1 10meg 10meg
let gain_db = db(v(out_p)-v(out_n)) - db(v(in_p)-v(in_n))
let stage_gain_db = db(v(next_p)-v(next_n)) - db(v(in_p)-v(in_n))

print gain_db stage_gain_db

ac dec 50 1meg 3g
let g = db(v(out_p)-v(out_n)) - db(v(in_p)-v(in_n))
let f = real(frequency)
let n = length(g)
let g10 = g[50]
let k = 0
let bandwidth_mhz = 0
while k < n - 1
  if g[k] >= g10 - 3
    if g[k+1] < g10 - 3
      if f[k] > 20e6
        let bandwidth_mhz = (f[k] + (f[k+1] - f[k])*(g[k] - g10 + 3)/(g[k] - g[k+1]))/1e6
      end
    end
  end
  let k = k + 1
end
print bandwidth_mhz

* ------------------------------------------------------------------------------
* limit at large input
* ------------------------------------------------------------------------------

save v(out_p) v(out_n) v(in_p) v(in_n) v(xbias.vng)
tran 0.5n 2u 0 0.5n
if v(xbias.vng)[0] < 0.3
  echo "error: the bias cell is off at the start of the limit run"
  quit 1
end
linearize v(out_p) v(out_n) v(in_p) v(in_n)
let vo = v(out_p) - v(out_n)
let vi = v(in_p) - v(in_n)
let limit_mv = 500*(vecmax(vo[3400,3999]) - vecmin(vo[3400,3999]))
let input_mv = 500*(vecmax(vi[3400,3999]) - vecmin(vi[3400,3999]))
print limit_mv input_mv

* ------------------------------------------------------------------------------
* transfer curve
* ------------------------------------------------------------------------------

* Peak amplitudes at the DUT input and at the next stage input, over eight
* 0.5 us levels of the drive, for the limiter shape of the detector model.
alterparam curve = 1
reset
option sparse gminsteps=0 srcsteps=1 itl2=500
save v(next_p) v(next_n) v(in_p) v(in_n) v(xbias.vng)
tran 0.5n 4u 0 0.5n
if v(xbias.vng)[0] < 0.3
  echo "error: the bias cell is off at the start of the transfer curve"
  quit 1
end
linearize v(next_p) v(next_n) v(in_p) v(in_n)
let vo = v(next_p) - v(next_n)
let vi = v(in_p) - v(in_n)
let a_in  = vector(8)
let a_out = vector(8)
let k = 0
while k < 8
  let first = 1000*k + 400
  let last  = 1000*k + 999
  let a_in[k]  = 500*(vecmax(vi[first,last]) - vecmin(vi[first,last]))
  let a_out[k] = 500*(vecmax(vo[first,last]) - vecmin(vo[first,last]))
  let k = k + 1
end
let curve_in_0_mv = a_in[0]
let curve_in_1_mv = a_in[1]
let curve_in_2_mv = a_in[2]
let curve_in_3_mv = a_in[3]
let curve_in_4_mv = a_in[4]
let curve_in_5_mv = a_in[5]
let curve_in_6_mv = a_in[6]
let curve_in_7_mv = a_in[7]
let curve_out_0_mv = a_out[0]
let curve_out_1_mv = a_out[1]
let curve_out_2_mv = a_out[2]
let curve_out_3_mv = a_out[3]
let curve_out_4_mv = a_out[4]
let curve_out_5_mv = a_out[5]
let curve_out_6_mv = a_out[6]
let curve_out_7_mv = a_out[7]
print curve_in_0_mv curve_in_1_mv curve_in_2_mv curve_in_3_mv
print curve_in_4_mv curve_in_5_mv curve_in_6_mv curve_in_7_mv
print curve_out_0_mv curve_out_1_mv curve_out_2_mv curve_out_3_mv
print curve_out_4_mv curve_out_5_mv curve_out_6_mv curve_out_7_mv
.endc
.end
