*------------------------------------------------------------------------------
* gruvic_chopper.spice  Input chopper with bootstrapped transmission gates
*------------------------------------------------------------------------------

*==============================================================================
* One transmission gate with a bootstrapped NMOS
*==============================================================================

.subckt gruvic_chopper_switch in out on off late vdda vssa

* main NMOS
* 44 um in eight fingers, as drawn, gives about 29 ohm at slow_hot. One
* 44 um finger would model 16% stronger than the drawn device.
xmain   out   gate   in     vssa  sg13_lv_nmos w=44u   l=0.13u  ng=8  as=10.01p ad=8.36p ps=58.64u pd=47.04u

* PMOS
* Kept small. It only trims the NMOS body effect near the top of the swing.
xmpmos  out   off    in     vdda  sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* boost capacitor, 28 x 28 um
* About 1.18 pF against the 110 fF gate node, so the gate gets 0.9 of VDDA.
xcboost boost_top  boost_bottom  cap_cmim w=28u l=28u

* refresh while off
xmcharge  vdda  gate  boost_top  boost_top     sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmground  boost_bottom  late  vssa  vssa       sg13_lv_nmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* gate connection while on
xmtop     gate  pull  boost_top  boost_top     sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmfollow  boost_bottom  gate  in  vssa         sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* gate of the top PMOS
xmkick    pull  on    boost_bottom  vssa       sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmkeep    pull  gate  boost_bottom  vssa       sg13_lv_nmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmrelease pull  on    vdda  vdda               sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* gate discharge
* The cascode holds the pull-down drain below VDDA while the gate is boosted.
* The chopper opens 10 ns after the sampling instant, so 2 um is enough.
xmcascode gate  vdda  discharge  vssa          sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmoff     discharge  off  vssa  vssa           sg13_lv_nmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends gruvic_chopper_switch

*==============================================================================
* Enable sequencer of one pair
*==============================================================================

* Sequence at the turn-on edge: late and off fall, then on rises.
* Sequence at the turn-off edge: on falls, off rises, then late rises.
.subckt gruvic_chopper_phase enable on off late vdda vssa

* delay chain
xmp_stage1  stage1  enable  vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_stage1  stage1  enable  vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_stage2  stage2  stage1  vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_stage2  stage2  stage1  vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_stage4  stage4  off     vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_stage4  stage4  off     vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* off drives two 2 um pull-downs and two PMOS gates
xmp_off     off     stage2  vdda  vdda  sg13_lv_pmos w=2u    l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_off     off     stage2  vssa  vssa  sg13_lv_nmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* on, NOR of stage1 and off
xmp_on1     on_mid  stage1  vdda  vdda  sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_on2     on      off     on_mid vdda sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_on1     on      stage1  vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_on2     on      off     vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* late, NOR of stage2 and stage4
xmp_late1   late_mid stage2 vdda  vdda  sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_late2   late    stage4  late_mid vdda sg13_lv_pmos w=1u  l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_late1   late    stage2  vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_late2   late    stage4  vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

.ends gruvic_chopper_phase

*==============================================================================
* Chopper
*==============================================================================

.subckt gruvic_chopper inp inn outp outn chop chopen vdda vssa

* input buffers
xmp_chop1    chop1    chop     vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_chop1    chop1    chop     vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_chop2    chop2    chop1    vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_chop2    chop2    chop1    vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_chopen1  chopen1  chopen   vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_chopen1  chopen1  chopen   vssa  vssa  sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* straight enable, NOR of chopen1 and chop2
xmp_straight1  straight_mid  chopen1  vdda  vdda          sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_straight2  straight      chop2    straight_mid  vdda  sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_straight1  straight      chopen1  vssa  vssa          sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_straight2  straight      chop2    vssa  vssa          sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* crossed enable, NOR of chopen1 and chop1
xmp_crossed1   crossed_mid   chopen1  vdda  vdda          sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_crossed2   crossed       chop1    crossed_mid   vdda  sg13_lv_pmos w=1u    l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_crossed1   crossed       chopen1  vssa  vssa          sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_crossed2   crossed       chop1    vssa  vssa          sg13_lv_nmos w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* sequencers
xphase_straight  straight  on_straight  off_straight  late_straight  vdda  vssa  gruvic_chopper_phase
xphase_crossed   crossed   on_crossed   off_crossed   late_crossed   vdda  vssa  gruvic_chopper_phase

* straight pair
xswitch_pp  inp  outp  on_straight  off_straight  late_straight  vdda  vssa  gruvic_chopper_switch
xswitch_nn  inn  outn  on_straight  off_straight  late_straight  vdda  vssa  gruvic_chopper_switch

* crossed pair
xswitch_pn  inp  outn  on_crossed   off_crossed   late_crossed   vdda  vssa  gruvic_chopper_switch
xswitch_np  inn  outp  on_crossed   off_crossed   late_crossed   vdda  vssa  gruvic_chopper_switch

.ends gruvic_chopper
