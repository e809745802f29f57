* ==============================================================================
* pawl_bias.spice  constant-gm and VREF-to-current bias with mirrors
* ==============================================================================

.subckt pawl_bias vref ibias_pga ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_cm
+ iref_r0 iref_r1 iref_r2 iref_r3 iref_r4 iref_cm en enb vdd vss

* ------------------------------------------------------------------------------
* constant-gm cell
* ------------------------------------------------------------------------------

* Unit and wide device, K = 16. Each mV of offset between them moved I_GM by
* 1.6 % at K = 4 with 0.9 um2 units, 21 % sigma in mismatch and every LA gain
* with it, so K went to 16, which doubles the voltage across RGM, and the
* unit to 3.6 um2 at the same W/L.
xgm_unit   vng vng vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xgm_wide   gm_drain vng gm_src vss sky130_fd_pr__nfet_01v8 w=57.6 l=1 nf=16 ad=8.352 as=9.396 pd=62.24 ps=70.02
* The cascode holds the wide device's drain near 0.25 V. Without it that drain
* followed vdd, and its channel-length modulation moved I_GM by 4.5 % from
* 1.62 V to 1.98 V, and every LA gain with it.
xgm_ncas   vpg vnc gm_drain vss sky130_fd_pr__nfet_01v8 w=57.6 l=0.5 nf=16 ad=8.352 as=9.396 pd=62.24 ps=70.02
* RGM, 13 kohm, sets I_GM to 10 uA at tt
xgm_res    gm_src vss vss sky130_fd_pr__res_high_po w=0.35 l=12

* Cell mirror, same devices as the I_GM outputs. W/L = 2, because
* the lvt offset of the right-hand device moves I_GM by 0.7 % a mV even at
* K = 16, and a lower gm/ID takes less current error from the same offset.
xgm_mir_l  gm_mid_l vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_cas_l  vng vpc gm_mid_l vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgm_mir_r  gm_mid_r vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_cas_r  vpg vpc gm_mid_r vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS cascode gate, a half-unit copy of I_GM into a long diode, so that it
* does not follow vdd. A resistor-fed diode moved it by 0.1 V over the supply.
xnc_mir    nc_mid vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc_cas    vnc vpc nc_mid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc_diode  vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------

* The run node is charged only by a copy of the cell current and is cleared in
* power-down. While it is low and en is high, the kick gate pushes current into
* the gm unit and pulls the cascode gates down, so no zero-current state
* survives. Once the cell runs, run sits at vdd and the start-up draws nothing.
xsu_sense  run vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_clear  run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The lvt sense device leaks more than the clear device, so with the cell off
* and en high, run drifted up and held the kick off, which a DC solution of a
* mismatch sample at ss showed. This off lvt device outleaks the sense device
* at every corner and stays far under its 0.5 uA once the cell runs.
xsu_leak   run vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kick gate, en and not run, minimum logic devices
xsu_pu_en  su_pu enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_pu_run kick run su_pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_pd_run kick run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_pd_en  kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak, long device limits the kick current
xsu_kick   vdd kick vng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_casc   vpc kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_ncas   vdd kick vnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* cascode bias
* ------------------------------------------------------------------------------

* half a gm unit, 5 uA
xpc_sink   vpc vng vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* narrow long diode, VSG about 0.3 V above the mirror devices
xpc_diode  vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* V-to-I OTA
* ------------------------------------------------------------------------------

* One mirror device, 10 uA tail from I_GM. The tail also sets the slew of the
* pass gate from vdd after enable, which the PGA margin in pawl_cmref waits on.
xota_tail  ota_src vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair, conducts at VREF = 0.5 V at ss and -40 C. Each mV of its offset is
* 0.2 % of I_REF, so the pair is 12 um2. A larger pair put a pole near the
* loop's unity gain on vfb, with 50 kohm of RBIAS behind it.
xota_inp   ota_da vref ota_src vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xota_inn   ota_db vfb ota_src vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS diodes and their copies, long for a low gm/ID and offset
xota_dia   ota_da ota_da vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xota_dib   ota_db ota_db vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xota_cpa   ota_pd ota_da vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xota_cpb   vgr ota_db vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS mirror to the output, short so that its pole stays far above the loop's
* unity gain
xota_pdi   ota_pd ota_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xota_pout  vgr ota_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* The dominant pole on the pass gate is the gate capacitance of the I_REF
* mirrors, so the loop needs no capacitor of its own.

* ------------------------------------------------------------------------------
* pass device and RBIAS
* ------------------------------------------------------------------------------

* Pass device and cascode, same devices as the I_REF outputs. The pass device's
* offset to each copy set 4 % of the rectifier step in mismatch at w = 6, l = 1,
* so the mirror is 48 um2 at W/L = 3, which keeps 0.26 V of VSD at ss, -40 C
* and 1.62 V under the cascode.
xref_pass  ref_mid vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xref_cas   vfb vpc ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* RBIAS, 50 kohm, 10 uA at VREF = 0.5 V
xref_res   vfb vss vss sky130_fd_pr__res_high_po w=0.35 l=49

* ------------------------------------------------------------------------------
* I_GM outputs
* ------------------------------------------------------------------------------

* mirror as the cell's, cascode L = 0.5 with about 0.15 V saturation
xgo_pga_m  go_pga vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgo_pga_c  ibias_pga vpc go_pga vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_la1_m  go_la1 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgo_la1_c  ibias_la1 vpc go_la1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_la2_m  go_la2 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgo_la2_c  ibias_la2 vpc go_la2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_la3_m  go_la3 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgo_la3_c  ibias_la3 vpc go_la3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_la4_m  go_la4 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgo_la4_c  ibias_la4 vpc go_la4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_cm_m   go_cm vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgo_cm_c   ibias_cm vpc go_cm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* I_REF outputs
* ------------------------------------------------------------------------------

* copies of the pass device and its cascode
xro_r0_m   ro_r0 vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xro_r0_c   iref_r0 vpc ro_r0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xro_r1_m   ro_r1 vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xro_r1_c   iref_r1 vpc ro_r1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xro_r2_m   ro_r2 vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xro_r2_c   iref_r2 vpc ro_r2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xro_r3_m   ro_r3 vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xro_r3_c   iref_r3 vpc ro_r3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xro_r4_m   ro_r4 vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xro_r4_c   iref_r4 vpc ro_r4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PGA margin in pawl_cmref, a copy of VREF on a resistor ratio
xro_cm_m   ro_cm vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xro_cm_c   iref_cm vpc ro_cm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* power-down switches
* ------------------------------------------------------------------------------

* minimum switches, PMOS gates to vdd and NMOS gates to vss
xpd_vpg    vpg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_vpc    vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_vgr    vgr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_otapd  ota_pd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_vng    vng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_vnc    vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_otada  ota_da enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_otadb  ota_db enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

cw_vpg      vpg      vss 20f
cw_vng      vng      vss 5f
cw_vpc      vpc      vss 20f
cw_vgr      vgr      vss 15f
cw_vfb      vfb      vss 5f
cw_gm_src   gm_src   vss 2f
cw_gm_mid_l gm_mid_l vss 2f
cw_gm_mid_r gm_mid_r vss 2f
cw_kick     kick     vss 2f
cw_run      run      vss 20f
cw_su_pu    su_pu    vss 1f
cw_ota_src  ota_src  vss 2f
cw_ota_da   ota_da   vss 2f
cw_ota_db   ota_db   vss 2f
cw_ota_pd   ota_pd   vss 2f
cw_ref_mid  ref_mid  vss 2f
cw_go_pga   go_pga   vss 2f
cw_go_la1   go_la1   vss 2f
cw_go_la2   go_la2   vss 2f
cw_go_la3   go_la3   vss 2f
cw_go_la4   go_la4   vss 2f
cw_go_cm    go_cm    vss 2f
cw_ro_r0    ro_r0    vss 2f
cw_ro_r1    ro_r1    vss 2f
cw_ro_r2    ro_r2    vss 2f
cw_ro_r3    ro_r3    vss 2f
cw_ro_r4    ro_r4    vss 2f

.ends pawl_bias
