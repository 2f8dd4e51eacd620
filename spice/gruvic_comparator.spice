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
* Holds the tail below 0.5 V at the start of evaluation, slow_cold.
xmtail tail  clkd  vssa vssa  sg13_lv_nmos w=6.0u  l=0.13u  as=2.04p ad=2.04p ps=12.68u pd=12.68u

* input pair
* 12/0.25 gives 3.2 mV offset sigma and keeps overdrive at slow_cold.
xmin1  fp    inp   tail vssa  sg13_lv_nmos w=12u   l=0.25u  as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmin2  fn    inn   tail vssa  sg13_lv_nmos w=12u   l=0.25u  as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cross-coupled latch
* 8/0.2 is the 1.6 um2 area floor at the shortest length that keeps regeneration fast.
xmln1  san   sap   fp   vssa  sg13_lv_nmos w=8.0u  l=0.2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmln2  sap   san   fn   vssa  sg13_lv_nmos w=8.0u  l=0.2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlp1  san   sap   vdda vdda  sg13_lv_pmos w=8.0u  l=0.2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlp2  sap   san   vdda vdda  sg13_lv_pmos w=8.0u  l=0.2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u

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

* wire loads
* StrongARM outputs: short runs to the output inverters, about 3 fF each.
cwsap  sap   vssa 3f
cwsan  san   vssa 3f
* Latch outputs: the route to the control logic, about 10 fF each.
cwoutp outp  vssa 10f
cwoutn outn  vssa 10f
* Clock line from the buffer to the tail and reset gates, about 4 fF.
cwclk  clkd  vssa 4f

.ends gruvic_comparator
