* ==============================================================================
* pawl_analog.spice  whole analog detector with control buffers
* ==============================================================================

.subckt pawl_analog inp inn vout vref en hold range_q vdd vss

* ------------------------------------------------------------------------------
* control buffers
* ------------------------------------------------------------------------------

* buf_4 and inv_4 because each control net fans out to tens of switch gates
xbuf_en      en         vss vss vdd vdd en_int       sky130_fd_sc_hd__buf_4
xinv_en      en_int     vss vss vdd vdd enb_int      sky130_fd_sc_hd__inv_4
xbuf_hold    hold       vss vss vdd vdd hold_int     sky130_fd_sc_hd__buf_4
xinv_hold    hold_int   vss vss vdd vdd holdb_int    sky130_fd_sc_hd__inv_4
xbuf_range   range_q    vss vss vdd vdd range_int    sky130_fd_sc_hd__buf_2
xinv_range   range_int  vss vss vdd vdd rangeb_int   sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* bias and bias nodes
* ------------------------------------------------------------------------------

xbias  vref ibias_pga ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_cm
+      iref_r0 iref_r1 iref_r2 iref_r3 iref_r4 iref_cm en_int enb_int vdd vss  pawl_bias
xcmref ibias_cm iref_cm vb_pga vb_la en_int enb_int vdd vss                     pawl_cmref

* ------------------------------------------------------------------------------
* signal path
* ------------------------------------------------------------------------------

xcin   inp inn pga_inp pga_inn vb_pga hold_int holdb_int vdd vss        pawl_couple_in
xpga   pga_inp pga_inn pga_outp pga_outn range_int rangeb_int ibias_pga
+      en_int enb_int vdd vss                                           pawl_pga
xcore  pga_outp pga_outn isum vb_la hold_int holdb_int
+      ibias_la1 ibias_la2 ibias_la3 ibias_la4
+      iref_r0 iref_r1 iref_r2 iref_r3 iref_r4 en_int enb_int vdd vss   pawl_core
xout   isum vout en_int enb_int vdd vss                                 pawl_out

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------

* control nets run along the whole macro
cw_en_int      en_int      vss  40f
cw_enb_int     enb_int     vss  40f
cw_hold_int    hold_int    vss  40f
cw_holdb_int   holdb_int   vss  40f
cw_range_int   range_int   vss  10f
cw_rangeb_int  rangeb_int  vss  10f

* bias branches cross from the bias block to each stage
cw_ibias_pga   ibias_pga   vss  15f
cw_ibias_la1   ibias_la1   vss  20f
cw_ibias_la2   ibias_la2   vss  25f
cw_ibias_la3   ibias_la3   vss  30f
cw_ibias_la4   ibias_la4   vss  35f
cw_ibias_cm    ibias_cm    vss  10f
cw_iref_r0     iref_r0     vss  20f
cw_iref_r1     iref_r1     vss  25f
cw_iref_r2     iref_r2     vss  30f
cw_iref_r3     iref_r3     vss  35f
cw_iref_r4     iref_r4     vss  40f
cw_iref_cm     iref_cm     vss  10f
cw_vb_pga      vb_pga      vss  20f
cw_vb_la       vb_la       vss  60f

* Bottom plates of the input coupling capacitors on the source side. The kit's
* MIM model has none, and this block is not drawn, so the met3 area
* capacitance of a 27 x 27 um plate plus fringe stands in.
cpar_cin_p     inp         vss  15f
cpar_cin_n     inn         vss  15f

* signal nets between blocks
cw_pga_inp     pga_inp     vss  5f
cw_pga_inn     pga_inn     vss  5f
cw_pga_outp    pga_outp    vss  8f
cw_pga_outn    pga_outn    vss  8f
cw_isum        isum        vss  60f
cw_vout        vout        vss  10f

.ends pawl_analog
