* ==============================================================================
* pawl_la.spice  resistor-loaded limiting amplifier stage
* ==============================================================================

.subckt pawl_la inp inn outp outn ibias en enb vdd vss

* ------------------------------------------------------------------------------
* tail bias
* ------------------------------------------------------------------------------

* tail unit diode, 10 uA
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down clamp
xclamp ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 20 tail units, 200 uA
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.38 as=6.38 pd=50.4 ps=50.4

* ------------------------------------------------------------------------------
* input pair
* ------------------------------------------------------------------------------

* 10 pair units a side, gm/ID 13 at 100 uA. Each unit is 2.6 x 0.6 um for
* gate area against flicker, and a W/L of 43 narrows the gain spread of the
* corners.
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=26 l=0.6 nf=10 ad=4.52 as=4.52 pd=34.7 ps=34.7
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=26 l=0.6 nf=10 ad=4.52 as=4.52 pd=34.7 ps=34.7

* ------------------------------------------------------------------------------
* neutralization
* ------------------------------------------------------------------------------

* Each device has its drain and source on the opposite output, so its two
* overlaps cancel the Miller capacitance of the pair's gate to drain. That
* keeps the previous stage's bandwidth with the larger pair.
xneut_p outp inp outp vss sky130_fd_pr__nfet_01v8 w=24 l=0.26 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9
xneut_n outn inn outn vss sky130_fd_pr__nfet_01v8 w=24 l=0.26 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------

* About 15 dB a stage with the next stage attached. The rectifier knee is
* near 0.19 V, so 14 dB a stage left the bottom of each range short.
* Each load is 5.4 kohm, drawn as two 1.41 um segments in series so that the
* two loads interdigitate. The generator draws no 1 um width.
xload_p1 vdd   mid_p vss sky130_fd_pr__res_high_po w=1.41 l=10.6
xload_p2 mid_p outp  vss sky130_fd_pr__res_high_po w=1.41 l=10.6
xload_n1 vdd   mid_n vss sky130_fd_pr__res_high_po w=1.41 l=10.6
xload_n2 mid_n outn  vss sky130_fd_pr__res_high_po w=1.41 l=10.6

.ends pawl_la
