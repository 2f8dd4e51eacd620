*------------------------------------------------------------------------------
* gruvic_chopper.spice  Input chopper with bootstrapped transmission gates
*------------------------------------------------------------------------------
.subckt gruvic_chopper inp inn outp outn chop chopen vdda vssa

*==============================================================================
* Input buffers and pair enables
*==============================================================================

xmp_chop1           chop1              chop             vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_chop1           chop1              chop             vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_chop2           chop2              chop1            vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_chop2           chop2              chop1            vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_chopen1         chopen1            chopen           vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_chopen1         chopen1            chopen           vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* straight enable, NOR of chopen1 and chop2
xmp_straight1       straight_mid       chopen1          vdda               vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmp_straight2       straight           chop2            straight_mid       vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmn_straight1       straight           chopen1          vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_straight2       straight           chop2            vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* crossed enable, NOR of chopen1 and chop1
xmp_crossed1        crossed_mid        chopen1          vdda               vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmp_crossed2        crossed            chop1            crossed_mid        vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmn_crossed1        crossed            chopen1          vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_crossed2        crossed            chop1            vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

*==============================================================================
* Sequencer of the straight pair
*==============================================================================

* Sequence at the turn-on edge: late and off fall, then on rises.
* Sequence at the turn-off edge: on falls, off rises, then late rises.
xmp_stage1_straight stage1_straight    straight         vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_stage1_straight stage1_straight    straight         vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_stage2_straight stage2_straight    stage1_straight  vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_stage2_straight stage2_straight    stage1_straight  vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_stage4_straight stage4_straight    off_straight     vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_stage4_straight stage4_straight    off_straight     vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* off drives two pull-downs, two keepers and two PMOS gates
xmp_off_straight    off_straight       stage2_straight  vdda               vdda          sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmn_off_straight    off_straight       stage2_straight  vssa               vssa          sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* on, NOR of stage1 and off
xmp_on1_straight    on_mid_straight    stage1_straight  vdda               vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmp_on2_straight    on_straight        off_straight     on_mid_straight    vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmn_on1_straight    on_straight        stage1_straight  vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_on2_straight    on_straight        off_straight     vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* late, NOR of stage2 and stage4
xmp_late1_straight  late_mid_straight  stage2_straight  vdda               vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmp_late2_straight  late_straight      stage4_straight  late_mid_straight  vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmn_late1_straight  late_straight      stage2_straight  vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_late2_straight  late_straight      stage4_straight  vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

*==============================================================================
* Sequencer of the crossed pair
*==============================================================================

xmp_stage1_crossed  stage1_crossed     crossed          vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_stage1_crossed  stage1_crossed     crossed          vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_stage2_crossed  stage2_crossed     stage1_crossed   vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_stage2_crossed  stage2_crossed     stage1_crossed   vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_stage4_crossed  stage4_crossed     off_crossed      vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmn_stage4_crossed  stage4_crossed     off_crossed      vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

xmp_off_crossed     off_crossed        stage2_crossed   vdda               vdda          sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmn_off_crossed     off_crossed        stage2_crossed   vssa               vssa          sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

xmp_on1_crossed     on_mid_crossed     stage1_crossed   vdda               vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmp_on2_crossed     on_crossed         off_crossed      on_mid_crossed     vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmn_on1_crossed     on_crossed         stage1_crossed   vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_on2_crossed     on_crossed         off_crossed      vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

xmp_late1_crossed   late_mid_crossed   stage2_crossed   vdda               vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmp_late2_crossed   late_crossed       stage4_crossed   late_mid_crossed   vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmn_late1_crossed   late_crossed       stage2_crossed   vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn_late2_crossed   late_crossed       stage4_crossed   vssa               vssa          sg13_lv_nmos  w=0.25u l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

*==============================================================================
* Straight gate PP, INP to OUTP
*==============================================================================

* main NMOS
* 44 um in eight fingers, as drawn, gives about 29 ohm at slow_hot. One
* 44 um finger would model 16% stronger than the drawn device.
xmain_pp            outp               gate_pp          inp                vssa          sg13_lv_nmos  w=44u   l=0.13u  ng=8  as=10.01p ad=8.36p ps=58.64u pd=47.04u

* PMOS
* Kept small. It only trims the NMOS body effect near the top of the swing.
xmpmos_pp           outp               off_straight     inp                vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* boost capacitor, 28 x 28 um
* About 1.18 pF against the 110 fF gate node, so the gate gets 0.9 of VDDA.
xcboost_pp          boost_top_pp       boost_bottom_pp  cap_cmim w=28u l=28u

* refresh while off
xmcharge_pp         vdda               gate_pp          boost_top_pp       boost_top_pp  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmground_pp         boost_bottom_pp    late_straight    vssa               vssa          sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* gate connection while on
xmtop_pp            gate_pp            pull_pp          boost_top_pp       boost_top_pp  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmfollow_pp         boost_bottom_pp    gate_pp          inp                vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* gate of the top PMOS
xmkick_pp           pull_pp            on_straight      boost_bottom_pp    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmkeep_pp           pull_pp            gate_pp          boost_bottom_pp    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmrelease_pp        pull_pp            on_straight      vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* gate discharge
* Two cascodes in series above the pull-down. The upper one has its gate on
* the boost capacitor's top plate, which follows the switch gate until the
* gate has fallen, so the pair splits the boosted gate voltage. A single
* cascode at VDDA saw 1.69 V drain to source at slow_cold, because the
* cascode source falls by a threshold as soon as the pull-down turns on.
* The keeper holds the lower cascode's source at VDDA while the gate is
* boosted, and precharges the gate through both cascodes at the turn-on edge.
* Four 1.5 um fingers each, as drawn, with the drain strips inside.
xmupper_pp          gate_pp            boost_top_pp     mid_pp             vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmcascode_pp        mid_pp             vdda             discharge_pp       vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmoff_pp            discharge_pp       off_straight     vssa               vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmkeeper_pp         discharge_pp       off_straight     vdda               vdda          sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

*==============================================================================
* Straight gate NN, INN to OUTN, as PP
*==============================================================================

xmain_nn            outn               gate_nn          inn                vssa          sg13_lv_nmos  w=44u   l=0.13u  ng=8  as=10.01p ad=8.36p ps=58.64u pd=47.04u
xmpmos_nn           outn               off_straight     inn                vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xcboost_nn          boost_top_nn       boost_bottom_nn  cap_cmim w=28u l=28u
xmcharge_nn         vdda               gate_nn          boost_top_nn       boost_top_nn  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmground_nn         boost_bottom_nn    late_straight    vssa               vssa          sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmtop_nn            gate_nn            pull_nn          boost_top_nn       boost_top_nn  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmfollow_nn         boost_bottom_nn    gate_nn          inn                vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmkick_nn           pull_nn            on_straight      boost_bottom_nn    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmkeep_nn           pull_nn            gate_nn          boost_bottom_nn    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmrelease_nn        pull_nn            on_straight      vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmupper_nn          gate_nn            boost_top_nn     mid_nn             vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmcascode_nn        mid_nn             vdda             discharge_nn       vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmoff_nn            discharge_nn       off_straight     vssa               vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmkeeper_nn         discharge_nn       off_straight     vdda               vdda          sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

*==============================================================================
* Crossed gate PN, INP to OUTN, as PP
*==============================================================================

xmain_pn            outn               gate_pn          inp                vssa          sg13_lv_nmos  w=44u   l=0.13u  ng=8  as=10.01p ad=8.36p ps=58.64u pd=47.04u
xmpmos_pn           outn               off_crossed      inp                vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xcboost_pn          boost_top_pn       boost_bottom_pn  cap_cmim w=28u l=28u
xmcharge_pn         vdda               gate_pn          boost_top_pn       boost_top_pn  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmground_pn         boost_bottom_pn    late_crossed     vssa               vssa          sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmtop_pn            gate_pn            pull_pn          boost_top_pn       boost_top_pn  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmfollow_pn         boost_bottom_pn    gate_pn          inp                vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmkick_pn           pull_pn            on_crossed       boost_bottom_pn    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmkeep_pn           pull_pn            gate_pn          boost_bottom_pn    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmrelease_pn        pull_pn            on_crossed       vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmupper_pn          gate_pn            boost_top_pn     mid_pn             vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmcascode_pn        mid_pn             vdda             discharge_pn       vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmoff_pn            discharge_pn       off_crossed      vssa               vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmkeeper_pn         discharge_pn       off_crossed      vdda               vdda          sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

*==============================================================================
* Crossed gate NP, INN to OUTP, as PP
*==============================================================================

xmain_np            outp               gate_np          inn                vssa          sg13_lv_nmos  w=44u   l=0.13u  ng=8  as=10.01p ad=8.36p ps=58.64u pd=47.04u
xmpmos_np           outp               off_crossed      inn                vdda          sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xcboost_np          boost_top_np       boost_bottom_np  cap_cmim w=28u l=28u
xmcharge_np         vdda               gate_np          boost_top_np       boost_top_np  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmground_np         boost_bottom_np    late_crossed     vssa               vssa          sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmtop_np            gate_np            pull_np          boost_top_np       boost_top_np  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmfollow_np         boost_bottom_np    gate_np          inn                vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmkick_np           pull_np            on_crossed       boost_bottom_np    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmkeep_np           pull_np            gate_np          boost_bottom_np    vssa          sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmrelease_np        pull_np            on_crossed       vdda               vdda          sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmupper_np          gate_np            boost_top_np     mid_np             vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmcascode_np        mid_np             vdda             discharge_np       vssa          sg13_lv_nmos  w=6u    l=0.13u  ng=4  as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
xmoff_np            discharge_np       off_crossed      vssa               vssa          sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmkeeper_np         discharge_np       off_crossed      vdda               vdda          sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

.ends gruvic_chopper
