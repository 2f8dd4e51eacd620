*------------------------------------------------------------------------------
* gruvic_sampler.spice  Bootstrapped top-plate sampling switches
*------------------------------------------------------------------------------
.subckt gruvic_sampler inp inn topp topn track vdda vssa

*==============================================================================
* Track buffer and phase logic
*==============================================================================

* Sequence at the track edge: late and off fall, then on rises.
* Sequence at the hold edge: on falls, off rises, then late rises.
xmp_track1  track1  track   vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_track1  track1  track   vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u  as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmp_track2  track2  track1  vdda  vdda  sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_track2  track2  track1  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_track4  track4  off     vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_track4  track4  off     vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u  as=0.10p ad=0.10p ps=1.28u pd=1.28u

* off drives both pull-downs and keepers and sets the sampling edge.
xmp_off     off     track2  vdda  vdda  sg13_lv_pmos w=4u    l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_off     off     track2  vssa  vssa  sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* on, NOR of track1 and off
xmp_on1     on_mid  track1  vdda  vdda    sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_on2     on      off     on_mid  vdda  sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_on1     on      track1  vssa  vssa    sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_on2     on      off     vssa  vssa    sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* late, NOR of track2 and track4
* The bottom plates are grounded only after the gates have fallen, and released
* before the gates rise, so the follower never pulls the input while the
* switch still conducts.
xmp_late1   late_mid  track2  vdda  vdda      sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_late2   late      track4  late_mid  vdda  sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_late1   late      track2  vssa  vssa      sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_late2   late      track4  vssa  vssa      sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

*==============================================================================
* P switch
*==============================================================================

* main switch
* Two fingers share one drain, which halves the drain junction on the top
* plate. 8 um keeps the tracking time constant near 0.6 ns at slow_hot and
* C_P/C_T under 3.7% at fast_hot.
xmain_p     topp  gate_p  inp  vssa  sg13_lv_nmos w=8u  l=0.13u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* boost capacitor, 20 x 20 um
* About 600 fF against the 50 fF gate node, so the gate gets about 0.9 of VDDA.
xcboost_p   top_p  bottom_p  cap_cmim w=20u l=20u

* refresh while holding
* Small devices, because the capacitor has 110 ns to recharge.
xmcharge_p  vdda  gate_p  top_p  top_p      sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmground_p  bottom_p  late  vssa  vssa      sg13_lv_nmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate connection while tracking
* The PMOS charges the 50 fF gate node in a few hundred picoseconds.
xmtop_p     gate_p  pull_p  top_p  top_p    sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_p  bottom_p  gate_p  inp  vssa     sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate of the top PMOS
* Minimum devices, because they drive only the 2 um gate.
xmkick_p    pull_p  on      bottom_p  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkeep_p    pull_p  gate_p  bottom_p  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrelease_p pull_p  on      vdda  vdda      sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate discharge
* The keeper holds the cascode source at VDDA while tracking, so the cascode
* sees about 1 V. At the hold edge the pull-down is kept weak against the
* cascode, so the cascode source stays near VDDA less a threshold while the
* boosted gate falls. A strong pull-down would put the whole boosted gate
* across the cascode.
* The keeper also precharges the gate through the cascode at the track edge.
* The boost capacitor then gives the gate less charge, so the floating bottom
* plate dips about 50 mV below ground rather than 350 mV.
xmcascode_p gate_p  vdda  discharge_p  vssa sg13_lv_nmos w=12u   l=0.13u  as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmoff_p     discharge_p  off  vssa  vssa    sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmkeeper_p  discharge_p  off  vdda  vdda    sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* feedthrough cancellation, 1.88 x 1.88 um, about 5.6 fF
* The gate falls by the input plus a threshold after the switch opens, which
* lowers the held value by about 0.3% of the input through the overlap
* capacitance. The same fall coupled into the other side's top plate cancels
* it differentially. The capacitor scales with the switch width.
xcross_p    topn  gate_p  cap_cmim w=1.88u l=1.88u

*==============================================================================
* N switch, the mirror image of the P switch
*==============================================================================

xmain_n     topn  gate_n  inn  vssa  sg13_lv_nmos w=8u  l=0.13u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcboost_n   top_n  bottom_n  cap_cmim w=20u l=20u
xmcharge_n  vdda  gate_n  top_n  top_n      sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmground_n  bottom_n  late  vssa  vssa      sg13_lv_nmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtop_n     gate_n  pull_n  top_n  top_n    sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_n  bottom_n  gate_n  inn  vssa     sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkick_n    pull_n  on      bottom_n  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkeep_n    pull_n  gate_n  bottom_n  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrelease_n pull_n  on      vdda  vdda      sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcascode_n gate_n  vdda  discharge_n  vssa sg13_lv_nmos w=12u   l=0.13u  as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmoff_n     discharge_n  off  vssa  vssa    sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmkeeper_n  discharge_n  off  vdda  vdda    sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xcross_n    topp  gate_n  cap_cmim w=1.88u l=1.88u

.ends gruvic_sampler
