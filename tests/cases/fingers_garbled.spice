.subckt cell a b tail vss
X0 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd 2.6 as=0.6 ps=5.2 w=2 l=0.5
.ends cell
