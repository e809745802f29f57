* ==============================================================================
* pawl_out.spice  rectifier current mirror and RC output load
* ==============================================================================

.subckt pawl_out isum vout en enb vdd vss

* ------------------------------------------------------------------------------
* mirror
* ------------------------------------------------------------------------------

* 1.1 uA/um at the top of range keeps isum above 0.7 V at 1.62 V and -40 C,
* and L = 2 holds the ratio to a few percent over the output swing.
xdiode  isum isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=4.35 as=4.35 pd=31.7 ps=31.7
xmirror vout isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=4.35 as=4.35 pd=31.7 ps=31.7
* power-down clamp
xclamp isum en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* output load
* ------------------------------------------------------------------------------

* ROUT, 20 kohm, 0.14 V a rectifier step. Two 0.35 um strips in parallel, the
* width of RBIAS, so that the slope, VREF times ROUT over RBIAS, is a ratio of
* like resistors at every process corner. A 1 um ROUT over the 0.35 um RBIAS
* moved that ratio by +2.2 % at ss and -2.3 % at ff, over 1 dB of reading at
* mid-range.
xrout_a vout vss vss sky130_fd_pr__res_high_po w=0.35 l=39
xrout_b vout vss vss sky130_fd_pr__res_high_po w=0.35 l=39
* COUT, 2 pF, tau near 60 ns with the 1 pF load
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends pawl_out
