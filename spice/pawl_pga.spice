* ==============================================================================
* pawl_pga.spice  two-range degenerated input amplifier
* ==============================================================================

.subckt pawl_pga inp inn outp outn range_q range_qb ibias en enb vdd vss

* ------------------------------------------------------------------------------
* tail bias
* ------------------------------------------------------------------------------

* Each tail is a stack of two tail-unit layers, because a single L = 1 um
* device shunts the range 0 degeneration and moves the range step with corner.
* The local diode is the same stack, three fingers wide, so the ratio stays exact.
xdiode_top    ibias  ibias diode_mid vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdiode_bottom diode_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=0.58 as=0.87 pd=5.16 ps=7.74
cw_diode_mid  diode_mid vss 2f

* power-down clamp
xclamp ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 50 stacked tail units a side, 500 uA, each unit three fingers wide so that
* the tails keep out of triode as the range 0 top swings the sources down
xtail_top_p    source_p ibias tail_mid_p vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=150 ad=43.9 as=44.8 pd=352 ps=360
xtail_bottom_p tail_mid_p ibias vss vss  sky130_fd_pr__nfet_01v8 w=300 l=1 nf=150 ad=43.9 as=44.8 pd=352 ps=360
xtail_top_n    source_n ibias tail_mid_n vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=150 ad=43.9 as=44.8 pd=352 ps=360
xtail_bottom_n tail_mid_n ibias vss vss  sky130_fd_pr__nfet_01v8 w=300 l=1 nf=150 ad=43.9 as=44.8 pd=352 ps=360
cw_tail_mid_p  tail_mid_p vss 6f
cw_tail_mid_n  tail_mid_n vss 6f

* ------------------------------------------------------------------------------
* input pair
* ------------------------------------------------------------------------------

* 50 lvt pair units a side, gm/ID 12 at 500 uA, lvt for range 0 headroom
xpair_p outn inp source_p vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.5 nf=50 ad=13.3 as=13.8 pd=107 ps=110
xpair_n outp inn source_n vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.5 nf=50 ad=13.3 as=13.8 pd=107 ps=110
cw_source_p source_p vss 6f
cw_source_n source_n vss 6f

* ------------------------------------------------------------------------------
* degeneration and range switch
* ------------------------------------------------------------------------------

* Each outer arm is five units of the loads' width in parallel, so that the
* body and not the heads sets the range 1 degeneration and it tracks the loads.
xdeg_p1 source_p middle_p vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_p2 source_p middle_p vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_p3 source_p middle_p vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_p4 source_p middle_p vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_p5 source_p middle_p vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_n1 source_n middle_n vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_n2 source_n middle_n vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_n3 source_n middle_n vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_n4 source_n middle_n vss sky130_fd_pr__res_high_po w=2 l=6.1
xdeg_n5 source_n middle_n vss sky130_fd_pr__res_high_po w=2 l=6.1
cw_middle_p middle_p vss 3f
cw_middle_n middle_n vss 3f

* Centre arm sized against the tail output resistance and body effect, which
* take about 4 dB off the range 0 degeneration, and for a range shift near
* 20 dB at tt.
xdeg_c middle_p middle_n vss sky130_fd_pr__res_high_po w=1 l=25.4

* Range 1 shunt, about 5 ohm. Its on-resistance at 10 ohm moved the range 1
* gain by 0.1 dB from 1.98 V to 1.62 V and took 0.08 dB off the gain ratio at
* every corner, which left no room to centre the range shift.
xrange middle_p range_q middle_n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=17.4 as=17.4 pd=126.8 ps=126.8

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------

* +6 dB in range 1, about 1.03 kohm, so the pair keeps 0.45 V of VDS at 1.62 V
* and 85 C
xload_p vdd outp vss sky130_fd_pr__res_high_po w=2 l=5.1
xload_n vdd outn vss sky130_fd_pr__res_high_po w=2 l=5.1

.ends pawl_pga
