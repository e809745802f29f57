* ==============================================================================
* pawl_core.spice  limiting cascade with its rectifiers
* ==============================================================================

.subckt pawl_core inp inn isum vb_la hold holdb ibias_la1 ibias_la2 ibias_la3 ibias_la4
+ iref_r0 iref_r1 iref_r2 iref_r3 iref_r4 en enb vdd vss

* ------------------------------------------------------------------------------
* stage 0
* ------------------------------------------------------------------------------

xc0 inp inn stage0_p stage0_n vb_la hold holdb vdd vss pawl_couple
xr0 stage0_p stage0_n isum iref_r0 en enb vdd vss pawl_rect
xla1 stage0_p stage0_n amp1_p amp1_n ibias_la1 en enb vdd vss pawl_la

* ------------------------------------------------------------------------------
* stage 1
* ------------------------------------------------------------------------------

* Band edge. Each LA output carries two 7.5 x 7.5 um MIM caps across it, one
* bottom plate on each side, so the LA1 noise is filtered with the PGA's and
* four equal poles hold 20 MHz better than one at the PGA output.
xbw1_p amp1_p amp1_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xbw1_n amp1_n amp1_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xc1 amp1_p amp1_n stage1_p stage1_n vb_la hold holdb vdd vss pawl_couple
xr1 stage1_p stage1_n isum iref_r1 en enb vdd vss pawl_rect
xla2 stage1_p stage1_n amp2_p amp2_n ibias_la2 en enb vdd vss pawl_la

* ------------------------------------------------------------------------------
* stage 2
* ------------------------------------------------------------------------------

* band edge, as stage 1
xbw2_p amp2_p amp2_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xbw2_n amp2_n amp2_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xc2 amp2_p amp2_n stage2_p stage2_n vb_la hold holdb vdd vss pawl_couple
xr2 stage2_p stage2_n isum iref_r2 en enb vdd vss pawl_rect
xla3 stage2_p stage2_n amp3_p amp3_n ibias_la3 en enb vdd vss pawl_la

* ------------------------------------------------------------------------------
* stage 3
* ------------------------------------------------------------------------------

* band edge, as stage 1
xbw3_p amp3_p amp3_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xbw3_n amp3_n amp3_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xc3 amp3_p amp3_n stage3_p stage3_n vb_la hold holdb vdd vss pawl_couple
xr3 stage3_p stage3_n isum iref_r3 en enb vdd vss pawl_rect
xla4 stage3_p stage3_n amp4_p amp4_n ibias_la4 en enb vdd vss pawl_la

* ------------------------------------------------------------------------------
* last output
* ------------------------------------------------------------------------------

* band edge, as stage 1
xbw4_p amp4_p amp4_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xbw4_n amp4_n amp4_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xc4 amp4_p amp4_n stage4_p stage4_n vb_la hold holdb vdd vss pawl_couple

* The last rectifier alone carries the bottom of each range, and with the
* common step its foot sits near the 1 dB edge. A 20% larger step keeps the
* bottom inside the line when mismatch lowers its share.
xr4 stage4_p stage4_n isum iref_r4 en enb vdd vss pawl_rect weight=1.2

.ends pawl_core
