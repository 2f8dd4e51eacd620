Gruvic model parameters: sampling error of channel A on a 4.9 MHz sine

*------------------------------------------------------------------------------
* sampling.sp  Held values of a -1 dBFS sine, both chop signs
*------------------------------------------------------------------------------
.include ../dac_reset_load.spice

*==============================================================================
* Schedule
*==============================================================================

* Conversion k tracks from start + k*period for track_time. The straight
* conversions come first, and CHOP turns to crossed chop_lead before
* conversion straight_count starts, with the chopper off. The first
* conversion follows power-up, 100 ns after it, so that every boost capacitor
* has charged as fully as in the converter's hold phase.
*
* With chopen_each = 1 the chopper conducts from the start of each tracking
* phase to 10 ns after its end, as in the converter. With chopen_each = 0 it
* conducts through each sign's conversions, which spares two chopper edges a
* conversion; the boosted gates then hold their charge for the whole block.
.param start          = 110n
.param track_time     = 20n
.param hold_time      = 20n
.param chop_lead      = 5n
.param straight_count = 13
.param count          = 25
.param chopen_each    = 0
.param period         = {track_time + hold_time}
.param edge           = 100p
.param stop           = {start + count*period}
.param crossed_start  = {start + straight_count*period}
.param straight_end   = {crossed_start - period + track_time + 10n}

*==============================================================================
* Supplies
*==============================================================================

* Every source ramps up from zero and the run uses uic, as in the sampler
* testbench.
vvdda  vdda  0  pwl(0 0 5n {vdd})
vvref  vref  0  pwl(0 0 5n {vref})
vvssa  vssa  0  0

*==============================================================================
* Differential source, 25 ohm a side
*==============================================================================

* 4.8993 MHz at 0.8 V * 10^(-1/20) peak differential about 0.7 V
.param frequency = 4.8993meg
.param amplitude = {0.8*pwr(10, -1/20)}
.param phase     = 0
vsrcp  srcp  0  sin(0.7 {amplitude/2} {frequency} 0 0 {phase})
vsrcn  srcn  0  sin(0.7 {-amplitude/2} {frequency} 0 0 {phase})
rsrcp  srcp  inp  25
rsrcn  srcn  inn  25

* shared input run to both channels
cwinp  inp  vssa  30f
cwinn  inn  vssa  30f

*==============================================================================
* Controls, 100 ps edges behind 200 ohm
*==============================================================================

vtrack   track_drive   0  pulse(0 {vdd} {start} {edge} {edge} {track_time - edge} {period})
.if (chopen_each == 1)
vchopen  chopen_drive  0  pulse(0 {vdd} {start} {edge} {edge} {track_time + 10n - edge} {period})
.else
vchopen  chopen_drive  0  pwl(0 0 {start} 0 {start + edge} {vdd} {straight_end} {vdd} {straight_end + edge} 0
+                             {crossed_start} 0 {crossed_start + edge} {vdd})
.endif
vchop    chop_drive    0  pwl(0 0 {crossed_start - chop_lead} 0 {crossed_start - chop_lead + edge} {vdd})
vlow     low_drive     0  0
rtrack   track_drive   track   200
rchopen  chopen_drive  chopen  200
rchop    chop_drive    chop    200
rlow     low_drive     low     200

*==============================================================================
* Channel A's input network, DAC in reset and comparator clock low
*==============================================================================

* The channel's cells and wires up to the top plates, as in gruvic_channel,
* with the DAC replaced by the load it presents in its reset state, which it
* holds through this run (dac_reset_load.spice).
xrinp  inp  inr_p  vssa  rsil  w=2u  l=13u
xrinn  inn  inr_n  vssa  rsil  w=2u  l=13u
xchop  inr_p inr_n chop_p chop_n chop chopen vdda vssa  gruvic_chopper
xsamp  chop_p chop_n topp topn track vdda vssa          gruvic_sampler
xdac   topp topn vdda vref vssa                         dac_reset_load
xcomp  topp topn low outp outn vdda vssa                gruvic_comparator
cwrinp inr_p   vssa 15f
cwrinn inr_n   vssa 15f
cwchp  chop_p  vssa 4f
cwchn  chop_n  vssa 4f
cwck   low     vssa 10f
cwtr   track   vssa 10f
cwcs   chop    vssa 10f
cwce   chopen  vssa 10f

* decision lines to the logic
cwoutp  outp  vssa  10f
cwoutn  outn  vssa  10f

.tran 1n {stop} uic

.control
set num_threads=1
save v(track_drive) v(chop_drive) v(srcp) v(srcn) v(topp) v(topn)
run
let source = v(srcp) - v(srcn)
let held = v(topp) - v(topn)
wrdata sampling.txt v(track_drive) v(chop_drive) source held
.endc

.end
