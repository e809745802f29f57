pga block bench
* ==============================================================================
* pga.sp  PGA gain per range, ratio and range 0 compression
* ==============================================================================

* ------------------------------------------------------------------------------
* supplies and pins
* ------------------------------------------------------------------------------

vdd     vdd      0 {vdd}
vdd_pga vdd_pga  0 {vdd}

vvref   vref_src 0 0.5
rvref   vref_src vref 1k
ven     en_src   0 {vdd}
ren     en_src   en_pin 100
vhold   hold_src 0 0
rhold   hold_src hold_pin 100

xbuf_en   en_pin   0 0 vdd vdd en    sky130_fd_sc_hd__buf_4
xinv_en   en       0 0 vdd vdd enb   sky130_fd_sc_hd__inv_4
xbuf_hold hold_pin 0 0 vdd vdd hold  sky130_fd_sc_hd__buf_4
xinv_hold hold     0 0 vdd vdd holdb sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* bias, one set for each chain
* ------------------------------------------------------------------------------

* pawl_bias has one PGA branch, so each chain has its own bias and cmref.
xbias0  vref ibias_pga0 ibias_la0 open_la2_0 open_la3_0 open_la4_0 ibias_cm0
+       iref_rect0 open_r1_0 open_r2_0 open_r3_0 open_r4_0 iref_cm0 en enb vdd 0 pawl_bias
xcmref0 ibias_cm0 iref_cm0 vb_pga0 vb_la0 en enb vdd 0 pawl_cmref

xbias1  vref ibias_pga1 ibias_la1 open_la2_1 open_la3_1 open_la4_1 ibias_cm1
+       iref_rect1 open_r1_1 open_r2_1 open_r3_1 open_r4_1 iref_cm1 en enb vdd 0 pawl_bias
xcmref1 ibias_cm1 iref_cm1 vb_pga1 vb_la1 en enb vdd 0 pawl_cmref

* range inputs through 1 kohm
vrq0  rq0_src  0 0
vrqb0 rqb0_src 0 {vdd}
vrq1  rq1_src  0 {vdd}
vrqb1 rqb1_src 0 0
rrq0  rq0_src  rq0  1k
rrqb0 rqb0_src rqb0 1k
rrq1  rq1_src  rq1  1k
rrqb1 rqb1_src rqb1 1k

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------

* Peak differential amplitude steps every 0.5 us through -30, -12, -9, -6, -3,
* 0, +3 and +6 dBV, rms of the open-circuit differential voltage.
vamp amp 0 pwl(0 0.04472 0.5u 0.04472 0.501u 0.3554 1u 0.3554 1.001u 0.5020 1.5u 0.5020
+ 1.501u 0.7091 2u 0.7091 2.001u 1.0017 2.5u 1.0017 2.501u 1.4142 3u 1.4142 3.001u 1.9976 3.5u 1.9976
+ 3.501u 2.8214 4u 2.8214)
bsp0 sp0 0 v = 0.5*v(amp)*sin(6.283185307e7*time)
bsn0 sn0 0 v = -0.5*v(amp)*sin(6.283185307e7*time)
vsp1 sp1 0 dc 0 ac 0.5
vsn1 sn1 0 dc 0 ac -0.5

* 200 ohm differential source
vacp0 sp0 sp0a dc 0 ac 0.5
vacn0 sn0 sn0a dc 0 ac -0.5
rsp0 sp0a inp0 100
rsn0 sn0a inn0 100
rsp1 sp1 inp1 100
rsn1 sn1 inn1 100

* ------------------------------------------------------------------------------
* range 0 chain, also the AC reference for range 0
* ------------------------------------------------------------------------------

xcin0  inp0 inn0 gp0 gn0 vb_pga0 hold holdb vdd 0 pawl_couple
xdut0  gp0 gn0 op0 on0 rq0 rqb0 ibias_pga0 en enb vdd_pga 0 pawl_pga
cw_op0 op0 0 5f
cw_on0 on0 0 5f
xc0_0  op0 on0 sp_0 sn_0 vb_la0 hold holdb vdd 0 pawl_couple
xla_0  sp_0 sn_0 lp_0 ln_0 ibias_la0 en enb vdd 0 pawl_la
xr0_0  sp_0 sn_0 r0_sum iref_rect0 en enb vdd 0 pawl_rect

* R0 drains into a source at the summing-node voltage of the upper half of
* the range, so that its current shows the shape of the PGA output.
vr0    r0_sum 0 1.05

* ------------------------------------------------------------------------------
* range 1 chain
* ------------------------------------------------------------------------------

xcin1  inp1 inn1 gp1 gn1 vb_pga1 hold holdb vdd 0 pawl_couple
xdut1  gp1 gn1 op1 on1 rq1 rqb1 ibias_pga1 en enb vdd 0 pawl_pga
cw_op1 op1 0 5f
cw_on1 on1 0 5f
xc0_1  op1 on1 sp_1 sn_1 vb_la1 hold holdb vdd 0 pawl_couple
xla_1  sp_1 sn_1 lp_1 ln_1 ibias_la1 en enb vdd 0 pawl_la
xr0_1  sp_1 sn_1 vdd iref_rect1 en enb vdd 0 pawl_rect

.control
set num_threads=1

* ------------------------------------------------------------------------------
* current and gain
* ------------------------------------------------------------------------------

* Newton and gmin stepping fail at -40 C on the tt and ss corners, and the
* transient fallback would leave the bias state unconfirmed, so the operating
* point comes from adaptive source stepping. The ac and tran runs repeat it
* under the same options.
option sparse gminsteps=0 srcsteps=1 itl2=500
op
if v(xbias0.vng) < 0.3 | v(xbias1.vng) < 0.3
  echo "error: a bias cell is off at the operating point"
  quit 1
end
let pga_ua = -i(vdd_pga)*1e6
let vb_pga_v = v(vb_pga0)
print pga_ua vb_pga_v

ac lin 1 10meg 10meg
let g0 = db(v(op0)-v(on0))
let g1 = db(v(op1)-v(on1))
let gain_range0_db = g0
let gain_range1_db = g1
let ratio_db = gain_range1_db - gain_range0_db
print gain_range0_db gain_range1_db ratio_db

* ------------------------------------------------------------------------------
* range 0 compression
* ------------------------------------------------------------------------------

save v(op0) v(on0) v(sp_0) v(sn_0) i(vr0) v(xbias0.vng)
tran 0.5n 4u 0 0.5n
if v(xbias0.vng)[0] < 0.3
  echo "error: the bias cell is off at the start of the compression run"
  quit 1
end
linearize v(op0) v(on0) v(sp_0) v(sn_0) i(vr0)
let vd = v(op0)-v(on0)
let vs = vd*sin(6.283185307e7*time)
let vc = vd*cos(6.283185307e7*time)

* fundamental over the last three cycles of each 0.5 us level
let a0 = 2*sqrt(mean(vs[400,999])^2 + mean(vc[400,999])^2)
let a1 = 2*sqrt(mean(vs[1400,1999])^2 + mean(vc[1400,1999])^2)
let a2 = 2*sqrt(mean(vs[2400,2999])^2 + mean(vc[2400,2999])^2)
let a3 = 2*sqrt(mean(vs[3400,3999])^2 + mean(vc[3400,3999])^2)
let a4 = 2*sqrt(mean(vs[4400,4999])^2 + mean(vc[4400,4999])^2)
let a5 = 2*sqrt(mean(vs[5400,5999])^2 + mean(vc[5400,5999])^2)
let a6 = 2*sqrt(mean(vs[6400,6999])^2 + mean(vc[6400,6999])^2)

* gain change against the -30 dBV level, either sign
let d1 = db(a0/0.04472) - db(a1/0.3554)
let d2 = db(a0/0.04472) - db(a2/0.5020)
let d3 = db(a0/0.04472) - db(a3/0.7091)
let d4 = db(a0/0.04472) - db(a4/1.0017)
let d5 = db(a0/0.04472) - db(a5/1.4142)
let d6 = db(a0/0.04472) - db(a6/1.9976)

* signed gain change at each level, positive when the gain grows
let change_m12dbv_db = -d1
let change_m9dbv_db  = -d2
let change_m6dbv_db  = -d3
let change_m3dbv_db  = -d4
let change_0dbv_db   = -d5
let change_3dbv_db   = -d6
print change_m12dbv_db change_m9dbv_db change_m6dbv_db change_m3dbv_db
print change_0dbv_db change_3dbv_db

* swing at the LA1 input at +6 dBV, where the PGA output runs out of room
let swing = v(sp_0) - v(sn_0)
let limit_range0_mv = 500*(vecmax(swing[7400,7999]) - vecmin(swing[7400,7999]))
print limit_range0_mv

* R0 current at -30, 0, +3 and +6 dBV, over the last three cycles of each level
let r0 = -i(vr0)*1e6
let r0_30dbv_ua = mean(r0[400,999])
let r0_0dbv_ua  = mean(r0[5400,5999])
let r0_3dbv_ua  = mean(r0[6400,6999])
let r0_6dbv_ua  = mean(r0[7400,7999])
print r0_30dbv_ua r0_0dbv_ua r0_3dbv_ua r0_6dbv_ua

let d1 = abs(d1)
let d2 = abs(d2)
let d3 = abs(d3)
let d4 = abs(d4)
let d5 = abs(d5)
let d6 = abs(d6)
print d1 d2 d3 d4 d5 d6

* The gain rises, not falls, as the tails near the triode edge, so the first
* 1 dB change of either sign is taken, interpolated, or the top level when none.
let compression_range0_dbv = 3
if d6 >= 1
  let compression_range0_dbv = 0 + 3*(1 - d5)/(d6 - d5)
end
if d5 >= 1
  let compression_range0_dbv = -3 + 3*(1 - d4)/(d5 - d4)
end
if d4 >= 1
  let compression_range0_dbv = -6 + 3*(1 - d3)/(d4 - d3)
end
if d3 >= 1
  let compression_range0_dbv = -9 + 3*(1 - d2)/(d3 - d2)
end
if d2 >= 1
  let compression_range0_dbv = -12 + 3*(1 - d1)/(d2 - d1)
end
print compression_range0_dbv
.endc
.end
