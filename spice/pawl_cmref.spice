* ==============================================================================
* pawl_cmref.spice  replica bias voltages for the PGA and LA inputs
* ==============================================================================

.subckt pawl_cmref ibias iref vb_pga vb_la en enb vdd vss

* ------------------------------------------------------------------------------
* I_GM input
* ------------------------------------------------------------------------------

* tail/diode unit, 10 uA
xin_diode  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* replica of the pair device
* ------------------------------------------------------------------------------

* tail unit copy and PMOS mirror, 10 uA into the LA replica
xrep_sink  rep_pg ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pdi   rep_pg rep_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_pout  rep_la rep_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* about 30 kohm, LA margin, 0.30 V at 10 uA
xrep_rla   rep_la rep_gs vss sky130_fd_pr__res_high_po w=0.35 l=29.5
* LA pair-device unit at its own density
xrep_pair  rep_gs rep_gs vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.6 ad=0.754 as=0.754 pd=5.78 ps=5.78

* I_REF from pawl_bias feeds the PGA replica, so the margin is VREF times the
* ratio of this resistor to R_BIAS and holds at every corner. The PGA sources
* sit about 0.1 V under it from body effect, and the range 0 top needs them
* near 0.6 V for the tails. About 75 kohm, 0.75 V at 10 uA.
xrep_rpga  iref rep_gs_pga vss sky130_fd_pr__res_high_po w=0.35 l=73.5
* PGA pair-device unit, lvt as in the PGA, so vb_pga fits under 1.62 V at ss
xrep_plvt  rep_gs_pga rep_gs_pga vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18

* ------------------------------------------------------------------------------
* vb_la buffer
* ------------------------------------------------------------------------------

* six tail units, 60 uA, 1/gm near 3 kohm for the 16 pF of couplings
xla_tail   la_src ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* lvt pair, gm/ID about 12, keeps the tail saturated at ss and -40 C
xla_inp    la_pd rep_la la_src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xla_inn    vb_la vb_la la_src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* wide lvt load for headroom near vdd
xla_pdi    la_pd la_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xla_pout   vb_la la_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* vb_pga buffer
* ------------------------------------------------------------------------------

* six tail units, 60 uA, 1/gm near 3 kohm, so vb_pga follows I_REF at ss
xpga_tail  pga_src ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* same pair as the vb_la buffer
xpga_inp   pga_pd iref pga_src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpga_inn   vb_pga vb_pga pga_src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* wide lvt load, saturated with vb_pga at 1.2 V and 1.62 V
xpga_pdi   pga_pd pga_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpga_pout  vb_pga pga_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* always-on divider
* ------------------------------------------------------------------------------

* 6 Mohm in all, taps at the typical vb_pga and vb_la
xdiv_top   vdd vb_pga vss sky130_fd_pr__res_high_po w=0.35 l=1440
xdiv_mid   vb_pga vb_la vss sky130_fd_pr__res_high_po w=0.35 l=1060
xdiv_bot   vb_la vss vss sky130_fd_pr__res_high_po w=0.35 l=3500

* ------------------------------------------------------------------------------
* power-down switches
* ------------------------------------------------------------------------------

* minimum switches, the buffer outputs float onto the divider
xpd_tail   ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_rep    rep_pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_la     la_pd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_pga    pga_pd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

cw_rep_pg  rep_pg  vss 3f
cw_rep_top iref    vss 3f
cw_rep_la  rep_la  vss 3f
cw_rep_gs  rep_gs  vss 2f
cw_rep_gs_pga rep_gs_pga vss 2f
cw_la_src  la_src  vss 3f
cw_la_pd   la_pd   vss 3f
cw_pga_src pga_src vss 3f
cw_pga_pd  pga_pd  vss 3f

.ends pawl_cmref
