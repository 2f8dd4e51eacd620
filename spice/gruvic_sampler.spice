*------------------------------------------------------------------------------
* gruvic_sampler.spice  Bootstrapped top-plate sampling switches
*------------------------------------------------------------------------------

*==============================================================================
* One bootstrapped switch
*==============================================================================

.subckt gruvic_sampler_switch in out on off late vdda vssa

* main switch
* 10 um keeps the on-resistance near 100 ohm at slow_hot and the drain near 9 fF.
xmain   out   gate   in     vssa  sg13_lv_nmos w=10u   l=0.13u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* boost capacitor, 20 x 20 um
* About 600 fF against the 50 fF gate node, so the gate gets about 0.9 of VDDA.
xcboost boost_top  boost_bottom  cap_cmim w=20u l=20u

* refresh while holding
* Small devices, because the capacitor has 110 ns to recharge.
xmcharge  vdda  gate  boost_top  boost_top     sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmground  boost_bottom  late  vssa  vssa       sg13_lv_nmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* gate connection while tracking
* The PMOS charges the 50 fF gate node in a few hundred picoseconds.
xmtop     gate  pull  boost_top  boost_top     sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmfollow  boost_bottom  gate  in  vssa         sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* gate of the top PMOS
* Minimum devices, because they drive only the 2 um gate.
xmkick    pull  on    boost_bottom  vssa       sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmkeep    pull  gate  boost_bottom  vssa       sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmrelease pull  on    vdda  vdda               sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* gate discharge
* The cascode holds the pull-down drain below VDDA while the gate is boosted.
* 4 um each, because the gate fall sets the sampling edge.
xmcascode gate  vdda  discharge  vssa          sg13_lv_nmos w=4u    l=0.13u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmoff     discharge  off  vssa  vssa           sg13_lv_nmos w=4u    l=0.13u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* wire loads
* gate route and the n-well of both PMOS on the boosted node
cgate     gate        vssa  2f
cwell     boost_top   vssa  4f
* stub from the switch drain to the top-plate bus
cstub     out         vssa  1f

.ends gruvic_sampler_switch

*==============================================================================
* Sampler
*==============================================================================

.subckt gruvic_sampler inp inn topp topn track vdda vssa

* track buffer
* Sequence at the track edge: late and off fall, then on rises.
* Sequence at the hold edge: on falls, off rises, then late rises.
xmp_track1  track1  track   vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_track1  track1  track   vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_track2  track2  track1  vdda  vdda  sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_track2  track2  track1  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_track4  track4  off     vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_track4  track4  off     vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* off drives both 4 um pull-downs and sets the sampling edge.
xmp_off     off     track2  vdda  vdda  sg13_lv_pmos w=4u    l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_off     off     track2  vssa  vssa  sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* on, NOR of track1 and off
xmp_on1     on_mid  track1  vdda  vdda  sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_on2     on      off     on_mid vdda sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_on1     on      track1  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_on2     on      off     vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* late, NOR of track2 and track4
* The bottom plates are grounded only after the gates have fallen, and released
* before the gates rise, so the follower never pulls the input while the
* switch still conducts.
xmp_late1   late_mid track2 vdda  vdda  sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_late2   late    track4  late_mid vdda sg13_lv_pmos w=2u  l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_late1   late    track2  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_late2   late    track4  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switches
xswitchp  inp  topp  on  off  late  vdda  vssa  gruvic_sampler_switch
xswitchn  inn  topn  on  off  late  vdda  vssa  gruvic_sampler_switch

* wire loads
* off and late run to both switches, about 60 um each
coff      off   vssa  6f
con       on    vssa  6f
clate     late  vssa  6f

.ends gruvic_sampler
