PAWL bias V-to-I loop phase margin
* ==============================================================================
* stability.sp  loop gain of the VREF-to-current loop in pawl_bias
* ==============================================================================

* ------------------------------------------------------------------------------
* supplies and pins
* ------------------------------------------------------------------------------

vddb   vddb   0 {vdd}
vddl   vddl   0 {vdd}

vvref  vref_src 0 dc 0.5 ac 1
rvref  vref_src vref 1k
ven    en_src 0 {vdd}
ren    en_src en_pin 100

xbuf_en en_pin 0 0 vddl vddl en  sky130_fd_sc_hd__buf_2
xinv_en en_pin 0 0 vddl vddl enb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* block and receiving loads
* ------------------------------------------------------------------------------

xbias  vref ibias_pga ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_cm
+      iref_r0 iref_r1 iref_r2 iref_r3 iref_r4 iref_cm en enb vddb 0 pawl_bias

* tail/diode units as in the receiving blocks
xl_pga ibias_pga ibias_pga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_la1 ibias_la1 ibias_la1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_la2 ibias_la2 ibias_la2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_la3 ibias_la3 ibias_la3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_la4 ibias_la4 ibias_la4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_cm  ibias_cm  ibias_cm  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_r0  iref_r0   iref_r0   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_r1  iref_r1   iref_r1   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_r2  iref_r2   iref_r2   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_r3  iref_r3   iref_r3   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_r4  iref_r4   iref_r4   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PGA replica of pawl_cmref on the I_REF branch to it
xl_cm_res iref_cm cm_gs 0 sky130_fd_pr__res_high_po w=0.35 l=72.5
xl_cm_gs  cm_gs cm_gs 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18

* ------------------------------------------------------------------------------
* loop gain
* ------------------------------------------------------------------------------

* The loop has no pin, so it cannot be cut from outside the cell. VREF and the
* RBIAS node are the two OTA inputs, so the closed-loop response H from the VREF
* pin to the RBIAS node gives the loop gain as T = H / (1 - H).
.control
set num_threads=1

* Newton and gmin stepping fail at ss and -40 C, and the transient fallback
* would leave the bias state unconfirmed, so the operating point comes from
* adaptive source stepping. The ac run repeats it under the same options.
option sparse gminsteps=0 srcsteps=1 itl2=500
op
if v(xbias.vng) < 0.3
  echo "error: the bias cell is off at the operating point"
  quit 1
end

save v(vref) v(xbias.vfb)
ac dec 50 1k 1g

let h     = v(xbias.vfb) / v(vref)
let t     = h / (1 - h)
let t_db  = db(t)
let t_deg = 180 / pi * cph(t)
let ugf = 0
meas ac ugf when t_db=0 fall=1
if ugf > 0
  meas ac phase_at_ugf find t_deg at=ugf
  let phase_margin_deg = 180 + phase_at_ugf
  let unity_gain_mhz = ugf / 1e6
  let dc_gain_db = t_db[0]
  print phase_margin_deg unity_gain_mhz dc_gain_db
else
  echo "error: the loop gain never crosses 0 dB"
end
.endc

.end
