* ==============================================================================
* pawl_couple_in.spice  input AC coupling with a two-step release
* ==============================================================================

.subckt pawl_couple_in inp inn outp outn vb hold holdb vdd vss

* ------------------------------------------------------------------------------
* coupling capacitors
* ------------------------------------------------------------------------------

* 27 x 27 um, 1.46 pF, as in the core. A larger plate would lift the range 1
* gain more than the range 0 gain, because the PGA input capacitance is larger
* in range 1, and so move the range shift. The top plate faces the PGA and the
* met3 bottom plate the source.
xcap_p outp inp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcap_n outn inn sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* ------------------------------------------------------------------------------
* bias resistors
* ------------------------------------------------------------------------------

* 5.45 Mohm against 1.46 pF puts the high-pass corner near 20 kHz, a decade
* under the core couplings, so most kT/C noise of these resistors leaves the band
xres_p outp vb vss pawl_couple_in_bias
xres_n outn vb vss pawl_couple_in_bias

* ------------------------------------------------------------------------------
* hold switches
* ------------------------------------------------------------------------------

* The PGA input must stay quiet while the core is held. Switches of the core
* size pass half of the input, and every core coupling then keeps the signal
* phase at release as an offset. These keep the node within 3 % of the input
* at 10 MHz. The PMOS half carries the hold at 1.62 V, where vb sits 0.27 V
* under the supply, and the NMOS half helps at 1.98 V. The PMOS halves are
* standard-threshold devices. At the top of range 0 the plates swing above the
* supply, and an lvt PMOS conducts at each peak, which pulled the PGA input
* down by 100 mV through the 5.45 Mohm and bent the top of the range.
xhold_np outp hold  vb vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15
+        ad=1.45 as=1.45 pd=10.58 ps=10.58
xhold_pp outp holdb vb vdd sky130_fd_pr__pfet_01v8     w=20 l=0.15 nf=4
+        ad=2.9  as=4.35 pd=21.16 ps=31.74
xhold_nn outn hold  vb vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15
+        ad=1.45 as=1.45 pd=10.58 ps=10.58
xhold_pn outn holdb vb vdd sky130_fd_pr__pfet_01v8     w=20 l=0.15 nf=4
+        ad=2.9  as=4.35 pd=21.16 ps=31.74

* ------------------------------------------------------------------------------
* soft release
* ------------------------------------------------------------------------------

* A hard release leaves the instantaneous input on the plates, and with the
* 8 us time constant that offset would outlast VALID. After HOLD falls, 100 kohm
* keeps each plate on vb, so the offset decays with 150 ns while 10 MHz passes.
* The soft switches open slowly on their delayed gates, 0.45 to 0.85 us after
* HOLD falls, which leaves a fifth of the input peak or less at 10 MHz.
xsoft_rp outp soft_p vss pawl_couple_in_soft
xsoft_rn outn soft_n vss pawl_couple_in_soft

* small transmission gates, a few kohm against 100 kohm
xsoft_np soft_p late_hold  vb vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
+        ad=0.244 as=0.244 pd=2.26 ps=2.26
xsoft_pp soft_p late_holdb vb vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15
+        ad=0.29  as=0.29  pd=2.58 ps=2.58
xsoft_nn soft_n late_hold  vb vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
+        ad=0.244 as=0.244 pd=2.26 ps=2.26
xsoft_pn soft_n late_holdb vb vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15
+        ad=0.29  as=0.29  pd=2.58 ps=2.58

* 500 kohm and a 27 x 27 um plate, 0.73 us at tt, for each delayed gate
xdelay_r  hold  late_hold  vss pawl_couple_in_delay
xdelay_rb holdb late_holdb vss pawl_couple_in_delay
xdelay_c  late_hold  vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xdelay_cb late_holdb vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends pawl_couple_in

* ==============================================================================
* input bias resistor, 40 segments in series
* ==============================================================================

* Forty straight 0.35 x 136 um segments give 5.45 Mohm with the heads counted.
.subckt pawl_couple_in_bias a b vss
xseg1  a   n1  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg2  n1  n2  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg3  n2  n3  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg4  n3  n4  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg5  n4  n5  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg6  n5  n6  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg7  n6  n7  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg8  n7  n8  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg9  n8  n9  vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg10 n9  n10 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg18 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg19 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg20 n19 n20 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg21 n20 n21 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg22 n21 n22 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg23 n22 n23 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg24 n23 n24 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg25 n24 n25 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg26 n25 n26 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg27 n26 n27 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg28 n27 n28 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg29 n28 n29 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg30 n29 n30 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg31 n30 n31 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg32 n31 n32 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg33 n32 n33 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg34 n33 n34 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg35 n34 n35 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg36 n35 n36 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg37 n36 n37 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg38 n37 n38 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg39 n38 n39 vss sky130_fd_pr__res_high_po w=0.35 l=136
xseg40 n39 b   vss sky130_fd_pr__res_high_po w=0.35 l=136
.ends pawl_couple_in_bias

* ==============================================================================
* soft-release resistor, 100 kohm
* ==============================================================================

.subckt pawl_couple_in_soft a b vss
xseg1  a   b   vss sky130_fd_pr__res_high_po w=0.35 l=99.5
.ends pawl_couple_in_soft

* ==============================================================================
* gate delay resistor, 5 segments in series
* ==============================================================================

* Five straight 0.35 x 99.5 um segments give 500 kohm with the heads counted.
.subckt pawl_couple_in_delay a b vss
xseg1  a   n1  vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xseg2  n1  n2  vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xseg3  n2  n3  vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xseg4  n3  n4  vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xseg5  n4  b   vss sky130_fd_pr__res_high_po w=0.35 l=99.5
.ends pawl_couple_in_delay
