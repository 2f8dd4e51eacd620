*------------------------------------------------------------------------------
* gruvic_rig.spice  Supplies, clock, control logic and both channels
*------------------------------------------------------------------------------
* The including deck drives the source nodes srcp and srcn and the mode node.

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* The supplies ramp up from zero, so the run starts from a known state with
* every latch and boost capacitor empty (the decks use uic).
vvdda  vdda_src  0  pwl(0 0 10n {vdd})
rvdda  vdda_src  vdda  0.5
cvdda  vdda      0     1n
vvref  vref_src  0  pwl(0 0 10n {vref})
rvref  vref_src  vref  0.5
cvref  vref      0     1n

*------------------------------------------------------------------------------
* Analog input, 25 ohm a side
*------------------------------------------------------------------------------
rsrcp  srcp  inp  25
rsrcn  srcn  inn  25

*------------------------------------------------------------------------------
* Clock and reset
*------------------------------------------------------------------------------
vclk   clk_src  0  pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk   clk_src  clk  50
vrst   rst_src  0  pwl(0 0 20n 0 20.1n {vddd})
rrst   rst_src  rst_n  50
rmode  mode_src mode  50

*------------------------------------------------------------------------------
* Control logic
*------------------------------------------------------------------------------
abrin  [dec_b dec_a mode rst_n clk] [d_dec_b d_dec_a d_mode d_rst_n d_clk] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* The logic's vectors pins_a, pins_b and pins_code, each listed most
* significant bit first.
alogic [d_dec_b d_dec_a d_mode d_rst_n d_clk]
+      [a21 a20 a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+       b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+       c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+      null logic
.model logic d_cosim simulation="$ROOT/build/cosim/gruvic_cosim.so"

abra   [a21 a20 a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0]
+      [track_a cclk_a chop_a chopen_a phigh6_a phigh5_a phigh4_a phigh3_a phigh2_a phigh1_a phigh0_a nhigh6_a nhigh5_a nhigh4_a nhigh3_a nhigh2_a nhigh1_a nhigh0_a dither3_a dither2_a dither1_a dither0_a] bridge_out
abrb   [b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
+      [track_b cclk_b chop_b chopen_b phigh6_b phigh5_b phigh4_b phigh3_b phigh2_b phigh1_b phigh0_b nhigh6_b nhigh5_b nhigh4_b nhigh3_b nhigh2_b nhigh1_b nhigh0_b dither3_b dither2_b dither1_b dither0_b] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

*------------------------------------------------------------------------------
* Converter
*------------------------------------------------------------------------------
xadc   inp inn
+      track_a cclk_a chop_a chopen_a
+      phigh6_a phigh5_a phigh4_a phigh3_a phigh2_a phigh1_a phigh0_a
+      nhigh6_a nhigh5_a nhigh4_a nhigh3_a nhigh2_a nhigh1_a nhigh0_a
+      dither3_a dither2_a dither1_a dither0_a dec_a
+      track_b cclk_b chop_b chopen_b
+      phigh6_b phigh5_b phigh4_b phigh3_b phigh2_b phigh1_b phigh0_b
+      nhigh6_b nhigh5_b nhigh4_b nhigh3_b nhigh2_b nhigh1_b nhigh0_b
+      dither3_b dither2_b dither1_b dither0_b dec_b
+      vdda vref 0  gruvic_adc
