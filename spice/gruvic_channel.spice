*------------------------------------------------------------------------------
* gruvic_channel.spice  One converter channel from input to comparator
*------------------------------------------------------------------------------
.subckt gruvic_channel inp inn chop chopen track cclk
+ phigh6 phigh5 phigh4 phigh3 phigh2 phigh1 phigh0
+ nhigh6 nhigh5 nhigh4 nhigh3 nhigh2 nhigh1 nhigh0
+ dither3 dither2 dither1 dither0 outp outn vdda vref vssa

* input resistors
* 2 x 13 um rsil is about 50 ohm with its contacts. It keeps the other
* channel's kickback off this channel's tracking and adds about 0.08 ns to
* the tracking time constant.
xrinp  inp  inr_p  vssa  rsil  w=2u  l=13u
xrinn  inn  inr_n  vssa  rsil  w=2u  l=13u

* chopper and sampler
xchop  inr_p inr_n chop_p chop_n chop chopen vdda vssa  gruvic_chopper
xsamp  chop_p chop_n topp topn track vdda vssa          gruvic_sampler

* capacitive DAC
xdac   topp topn
+      phigh6 phigh5 phigh4 phigh3 phigh2 phigh1 phigh0
+      nhigh6 nhigh5 nhigh4 nhigh3 nhigh2 nhigh1 nhigh0
+      dither3 dither2 dither1 dither0 vdda vref vssa       gruvic_cdac

* comparator
xcomp  topp topn cclk outp outn vdda vssa               gruvic_comparator

* wire loads
* Input run from the shared pads, about 150 um of Metal2 a side.
cwinp  inr_p   vssa 15f
cwinn  inr_n   vssa 15f
* Chopper to sampler, about 30 um a side.
cwchp  chop_p  vssa 4f
cwchn  chop_n  vssa 4f
* Control lines from the logic edge, about 100 um each.
cwck   cclk    vssa 10f
cwtr   track   vssa 10f
cwcs   chop    vssa 10f
cwce   chopen  vssa 10f

.ends gruvic_channel
