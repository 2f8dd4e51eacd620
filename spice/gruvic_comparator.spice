*------------------------------------------------------------------------------
* gruvic_comparator.spice  StrongARM comparator with SR output latch
*------------------------------------------------------------------------------
.subckt gruvic_comparator inp inn clk outp outn vdda vssa

* clock buffer
xmpc1  clkb  clk   vdda vdda  sg13_lv_pmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmnc1  clkb  clk   vssa vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
* Sized for an edge of about 100 ps into the tail and reset gates.
xmpc2  clkd  clkb  vdda vdda  sg13_lv_pmos w=2.5u  l=0.13u  as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xmnc2  clkd  clkb  vssa vssa  sg13_lv_nmos w=1.2u  l=0.13u  as=0.41p ad=0.41p ps=3.08u  pd=3.08u

* tail switch
* Holds the tail below 0.5 V at the start of evaluation, slow_cold. Two
* fingers with the drain between them, so the tail node sits on the centre line.
xmtail  tail  clkd  vssa  vssa  sg13_lv_nmos w=6.0u  l=0.13u  ng=2  as=2.04p ad=1.02p ps=13.36u pd=6.68u

* input pair, four units a side
* 4 x 3/0.25 gives 3.2 mV offset sigma and keeps overdrive at slow_cold.
* Each unit is its own instance, so each draws its own mismatch.
xmin1a  fp    inp   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmin1b  fp    inp   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmin1c  fp    inp   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmin1d  fp    inp   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmin2a  fn    inn   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmin2b  fn    inn   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmin2c  fn    inn   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmin2d  fn    inn   tail  vssa  sg13_lv_nmos w=3.0u  l=0.25u  as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* cross-coupled latch, four units a device
* 4 x 2/0.2 is the 1.6 um2 area floor at the shortest length that keeps
* regeneration fast.
xmln1a  san   sap   fp    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmln1b  san   sap   fp    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmln1c  san   sap   fp    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmln1d  san   sap   fp    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmln2a  sap   san   fn    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmln2b  sap   san   fn    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmln2c  sap   san   fn    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmln2d  sap   san   fn    vssa  sg13_lv_nmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp1a  san   sap   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp1b  san   sap   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp1c  san   sap   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp1d  san   sap   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp2a  sap   san   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp2b  sap   san   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp2c  sap   san   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmlp2d  sap   san   vdda  vdda  sg13_lv_pmos w=2.0u  l=0.2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* reset switches
* Narrow to save energy, since they have the whole 5 ns low phase.
xmrp1  san   clkd  vdda vdda  sg13_lv_pmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmrp2  sap   clkd  vdda vdda  sg13_lv_pmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmrp3  fp    clkd  vdda vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmrp4  fn    clkd  vdda vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* output inverters
* Small and equal, to load both regeneration nodes alike.
xmpi1  setp  san   vdda vdda  sg13_lv_pmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmni1  setp  san   vssa vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmpi2  setn  sap   vdda vdda  sg13_lv_pmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmni2  setn  sap   vssa vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* SR latch of two NOR gates
* Series PMOS at twice the width to rise in about 150 ps into the output wire.
xmps1  nsp   setp  vdda vdda  sg13_lv_pmos w=2.0u  l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmps2  outn  outp  nsp  vdda  sg13_lv_pmos w=2.0u  l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmns1  outn  setp  vssa vssa  sg13_lv_nmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmns2  outn  outp  vssa vssa  sg13_lv_nmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmps3  nsn   setn  vdda vdda  sg13_lv_pmos w=2.0u  l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmps4  outp  outn  nsn  vdda  sg13_lv_pmos w=2.0u  l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmns3  outp  setn  vssa vssa  sg13_lv_nmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmns4  outp  outn  vssa vssa  sg13_lv_nmos w=1.0u  l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends gruvic_comparator
