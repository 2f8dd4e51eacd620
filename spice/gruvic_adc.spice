*------------------------------------------------------------------------------
* gruvic_adc.spice  Both channels on the shared input
*------------------------------------------------------------------------------
.include gruvic_channel.spice

.subckt gruvic_adc inp inn
+ track_a cclk_a chop_a chopen_a
+ phigh6_a phigh5_a phigh4_a phigh3_a phigh2_a phigh1_a phigh0_a
+ nhigh6_a nhigh5_a nhigh4_a nhigh3_a nhigh2_a nhigh1_a nhigh0_a
+ dither3_a dither2_a dither1_a dither0_a dec_a
+ track_b cclk_b chop_b chopen_b
+ phigh6_b phigh5_b phigh4_b phigh3_b phigh2_b phigh1_b phigh0_b
+ nhigh6_b nhigh5_b nhigh4_b nhigh3_b nhigh2_b nhigh1_b nhigh0_b
+ dither3_b dither2_b dither1_b dither0_b dec_b
+ vdda vref vssa

xcha  inp inn chop_a chopen_a track_a cclk_a
+     phigh6_a phigh5_a phigh4_a phigh3_a phigh2_a phigh1_a phigh0_a
+     nhigh6_a nhigh5_a nhigh4_a nhigh3_a nhigh2_a nhigh1_a nhigh0_a
+     dither3_a dither2_a dither1_a dither0_a dec_a decn_a vdda vref vssa  gruvic_channel

xchb  inp inn chop_b chopen_b track_b cclk_b
+     phigh6_b phigh5_b phigh4_b phigh3_b phigh2_b phigh1_b phigh0_b
+     nhigh6_b nhigh5_b nhigh4_b nhigh3_b nhigh2_b nhigh1_b nhigh0_b
+     dither3_b dither2_b dither1_b dither0_b dec_b decn_b vdda vref vssa  gruvic_channel

* wire loads
* The shared input runs about 300 um between the pads and both channels.
cwinp  inp    vssa 30f
cwinn  inn    vssa 30f
* Decision lines to the logic, about 100 um each.
cwda   dec_a  vssa 10f
cwdb   dec_b  vssa 10f
cwna   decn_a vssa 10f
cwnb   decn_b vssa 10f

.ends gruvic_adc
