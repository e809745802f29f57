* three fingers of one pair half, a swapped finger, a dummy and a resistor
.subckt cell a b tail bias vdd vss
X0 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.5
X1 tail b a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.0 ps=0.0 w=2 l=0.5
X2 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.0 pd=0.0 as=0.3 ps=2.6 w=2 l=0.5
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X4 a a a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1 l=0.26
X5 a a a vss sky130_fd_pr__nfet_01v8 ad=0.0 pd=0.0 as=0.2 ps=1.8 w=1 l=0.26
X6 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.6
X7 vdd a vss sky130_fd_pr__res_high_po_0p35 l=26.43
C0 a b 1.5e-15
.ends cell
