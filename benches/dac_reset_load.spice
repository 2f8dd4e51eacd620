*------------------------------------------------------------------------------
* dac_reset_load.spice  The DAC in its reset state, as a load on the top plates
*------------------------------------------------------------------------------
* Benches in which the DAC holds its reset state throughout take this in
* place of gruvic_cdac. On each side the a halves of weights 6 to 0 sit at
* VREF through their PMOS drivers and the b halves at VSSA through their NMOS
* drivers, and the coarse dither unit and the fine dither capacitors, or
* their fixed copies, are tied to VSSA. The drivers stay, because the kickback
* and the sampling charge reach the top plates through their resistance.
* Each half is split into weights 6 to 3 (120 units) and weights 2 to 0
* (7 units), whose minimum drivers settle faster, and each group has one
* driver with the summed width and junctions of the conducting drivers. One
* driver for all 127 units moved the nominal offset at slow_cold by two
* search steps of the comparator testbench.
* The groups draw no capacitor mismatch, because with m a group would take
* the draw of one unit. The cell's 257 units a side average theirs to about
* 0.04%, a few microvolts on the held value.
* The wire loads are the cell's: top-plate straps and the run to the sampler
* and comparator, and the bottom plates of the large weights.

.subckt dac_reset_load topp topn vdda vref vssa

* P side
xcref_upper_p  topp  bottom_ref_upper_p    cap_cmim  w=2u    l=2u    m=120  mm_ok=0
xcref_lower_p  topp  bottom_ref_lower_p    cap_cmim  w=2u    l=2u    m=7    mm_ok=0
xcgnd_upper_p  topp  bottom_gnd_upper_p    cap_cmim  w=2u    l=2u    m=120  mm_ok=0
xcgnd_lower_p  topp  bottom_gnd_lower_p    cap_cmim  w=2u    l=2u    m=7    mm_ok=0
xcfixed_p      topp  vssa                  cap_cmim  w=2u    l=2u    m=3    mm_ok=0
xcdither_p     topp  vssa                  cap_cmim  w=1.4u  l=1.4u         mm_ok=0
xmref_upper_p  bottom_ref_upper_p    vssa  vref  vref  sg13_lv_pmos  w=7.5u   l=0.13u  as=2.55p   ad=2.55p   ps=17.72u  pd=17.72u
xmref_lower_p  bottom_ref_lower_p    vssa  vref  vref  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=5.04u   pd=5.04u
xmgnd_upper_p  bottom_gnd_upper_p    vdda  vssa  vssa  sg13_lv_nmos  w=1.95u  l=0.13u  as=0.663p  ad=0.663p  ps=6.62u   pd=6.62u
xmgnd_lower_p  bottom_gnd_lower_p    vdda  vssa  vssa  sg13_lv_nmos  w=0.45u  l=0.13u  as=0.153p  ad=0.153p  ps=2.94u   pd=2.94u
cwref_p        bottom_ref_upper_p    vssa  27f
cwgnd_p        bottom_gnd_upper_p    vssa  27f
cwtop_p        topp                  vssa  15f

* N side
xcref_upper_n  topn  bottom_ref_upper_n    cap_cmim  w=2u    l=2u    m=120  mm_ok=0
xcref_lower_n  topn  bottom_ref_lower_n    cap_cmim  w=2u    l=2u    m=7    mm_ok=0
xcgnd_upper_n  topn  bottom_gnd_upper_n    cap_cmim  w=2u    l=2u    m=120  mm_ok=0
xcgnd_lower_n  topn  bottom_gnd_lower_n    cap_cmim  w=2u    l=2u    m=7    mm_ok=0
xcfixed_n      topn  vssa                  cap_cmim  w=2u    l=2u    m=3    mm_ok=0
xcdither_n     topn  vssa                  cap_cmim  w=1.4u  l=1.4u         mm_ok=0
xmref_upper_n  bottom_ref_upper_n    vssa  vref  vref  sg13_lv_pmos  w=7.5u   l=0.13u  as=2.55p   ad=2.55p   ps=17.72u  pd=17.72u
xmref_lower_n  bottom_ref_lower_n    vssa  vref  vref  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=5.04u   pd=5.04u
xmgnd_upper_n  bottom_gnd_upper_n    vdda  vssa  vssa  sg13_lv_nmos  w=1.95u  l=0.13u  as=0.663p  ad=0.663p  ps=6.62u   pd=6.62u
xmgnd_lower_n  bottom_gnd_lower_n    vdda  vssa  vssa  sg13_lv_nmos  w=0.45u  l=0.13u  as=0.153p  ad=0.153p  ps=2.94u   pd=2.94u
cwref_n        bottom_ref_upper_n    vssa  27f
cwgnd_n        bottom_gnd_upper_n    vssa  27f
cwtop_n        topn                  vssa  15f

.ends dac_reset_load
