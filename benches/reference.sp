Gruvic reference bench: VREF network under both channels' DACs

*------------------------------------------------------------------------------
* reference.sp  VREF network, droop and its errors on channel A
*------------------------------------------------------------------------------

.param edge  = 100p
.param vcm   = 0.7
.param vin   = 3.125m
.param r_s   = 0.5
.param l_s   = 1n
.param c_dec = 1n
.param r_dec = 0.05

*==============================================================================
* One channel's DAC with its sampler and comparator loads
*==============================================================================

* Source of 25 ohm a side, controls through 200 ohm. The comparator is held in
* reset, as in the DAC bench.
.subckt reference_channel inp_drive inn_drive track_drive clk_drive
+ phigh6_drive phigh5_drive phigh4_drive phigh3_drive phigh2_drive phigh1_drive phigh0_drive
+ nhigh6_drive nhigh5_drive nhigh4_drive nhigh3_drive nhigh2_drive nhigh1_drive nhigh0_drive
+ dither3_drive dither2_drive dither1_drive dither0_drive topp topn vdda vref vssa

rsource_p  inp_drive  inp  25
rsource_n  inn_drive  inn  25

rtrack    track_drive    track    200
rclk      clk_drive      clk      200
rphigh6   phigh6_drive   phigh6   200
rphigh5   phigh5_drive   phigh5   200
rphigh4   phigh4_drive   phigh4   200
rphigh3   phigh3_drive   phigh3   200
rphigh2   phigh2_drive   phigh2   200
rphigh1   phigh1_drive   phigh1   200
rphigh0   phigh0_drive   phigh0   200
rnhigh6   nhigh6_drive   nhigh6   200
rnhigh5   nhigh5_drive   nhigh5   200
rnhigh4   nhigh4_drive   nhigh4   200
rnhigh3   nhigh3_drive   nhigh3   200
rnhigh2   nhigh2_drive   nhigh2   200
rnhigh1   nhigh1_drive   nhigh1   200
rnhigh0   nhigh0_drive   nhigh0   200
rdither3  dither3_drive  dither3  200
rdither2  dither2_drive  dither2  200
rdither1  dither1_drive  dither1  200
rdither0  dither0_drive  dither0  200

xsampler     inp  inn  topp  topn  track  vdda  vssa  gruvic_sampler
xcomparator  topp topn clk  compp compn  vdda  vssa  gruvic_comparator
xdac  topp topn phigh6 phigh5 phigh4 phigh3 phigh2 phigh1 phigh0
+     nhigh6 nhigh5 nhigh4 nhigh3 nhigh2 nhigh1 nhigh0 dither3 dither2 dither1 dither0
+     vdda vref vssa  gruvic_cdac

.ends reference_channel

*==============================================================================
* Supplies and VREF network
*==============================================================================

vdda_supply  vdda  0  {vdd}

* source, board, package and bond wire
vref_supply  vref_source  0            {vref}
rsource      vref_source  vref_series  {r_s}
lsource      vref_series  vref         {l_s}

* decoupling at the VREF pin
* 0.05 ohm is the low end for a ceramic capacitor of a few nF. It damps the
* resonance with L_s the least, so it is the worst case for ringing.
cdecouple    vref         vref_esr     {c_dec}
rdecouple    vref_esr     0            {r_dec}

* The copy of channel A takes VREF straight from an ideal source, so its top
* plates show what channel A would hold and settle to without the network.
vref_ideal   vref_ideal   0            {vref}

*==============================================================================
* Input, held at +0.5 LSB
*==============================================================================

vinp  inp_drive  0  {vcm + vin/2}
vinn  inn_drive  0  {vcm - vin/2}
vclk  clk_drive  0  0
vlow  low        0  0

*==============================================================================
* Controls, 100 ps edges
*==============================================================================

* Channel B samples at 30 ns, applies all four dither bits at 40 ns (its cycle 10),
* keeps the MSB at 50 ns, reverses weights 5 to 0 from 60 to 110 ns and resets
* at 120 ns. Channel A tracks from 40 to 130 ns, so B's reset ends 10 ns before
* A's sampling instant, and then converts the same code 100 ns after B. With
* the input at +0.5 LSB and 3/4 LSB of dither (the two 1 LSB steps cancel),
* the comparator would take that code too. Each dither capacitor draws its
* charge from VREF when raised, so all four are.
vtrack_b    track_b    0  pwl(0 0   5n 0   {5n+edge} {vdd}  30n {vdd}  {30n+edge} 0
+                             140n 0 {140n+edge} {vdd})
vdither3_b  dither3_b  0  pwl(0 0  40n 0  {40n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vdither2_b  dither2_b  0  pwl(0 0  40n 0  {40n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vdither1_b  dither1_b  0  pwl(0 0  40n 0  {40n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vdither0_b  dither0_b  0  pwl(0 0  40n 0  {40n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vphigh6_b   phigh6_b   0  pwl(0 0  50n 0  {50n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vnhigh5_b   nhigh5_b   0  pwl(0 0  60n 0  {60n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vnhigh4_b   nhigh4_b   0  pwl(0 0  70n 0  {70n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vnhigh3_b   nhigh3_b   0  pwl(0 0  80n 0  {80n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vnhigh2_b   nhigh2_b   0  pwl(0 0  90n 0  {90n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vnhigh1_b   nhigh1_b   0  pwl(0 0 100n 0 {100n+edge} {vdd} 120n {vdd} {120n+edge} 0)
vnhigh0_b   nhigh0_b   0  pwl(0 0 110n 0 {110n+edge} {vdd} 120n {vdd} {120n+edge} 0)

vtrack_a    track_a    0  pwl(0 0  40n 0  {40n+edge} {vdd} 130n {vdd} {130n+edge} 0)
vdither3_a  dither3_a  0  pwl(0 0 140n 0 {140n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vdither2_a  dither2_a  0  pwl(0 0 140n 0 {140n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vdither1_a  dither1_a  0  pwl(0 0 140n 0 {140n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vdither0_a  dither0_a  0  pwl(0 0 140n 0 {140n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vphigh6_a   phigh6_a   0  pwl(0 0 150n 0 {150n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vnhigh5_a   nhigh5_a   0  pwl(0 0 160n 0 {160n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vnhigh4_a   nhigh4_a   0  pwl(0 0 170n 0 {170n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vnhigh3_a   nhigh3_a   0  pwl(0 0 180n 0 {180n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vnhigh2_a   nhigh2_a   0  pwl(0 0 190n 0 {190n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vnhigh1_a   nhigh1_a   0  pwl(0 0 200n 0 {200n+edge} {vdd} 220n {vdd} {220n+edge} 0)
vnhigh0_a   nhigh0_a   0  pwl(0 0 210n 0 {210n+edge} {vdd} 220n {vdd} {220n+edge} 0)

*==============================================================================
* Channels
*==============================================================================

xchannel_b      inp_drive inn_drive track_b clk_drive
+               phigh6_b low low low low low low
+               low nhigh5_b nhigh4_b nhigh3_b nhigh2_b nhigh1_b nhigh0_b
+               dither3_b dither2_b dither1_b dither0_b topp_b topn_b vdda vref 0  reference_channel

xchannel_a      inp_drive inn_drive track_a clk_drive
+               phigh6_a low low low low low low
+               low nhigh5_a nhigh4_a nhigh3_a nhigh2_a nhigh1_a nhigh0_a
+               dither3_a dither2_a dither1_a dither0_a topp_a topn_a vdda vref 0  reference_channel

xchannel_ideal  inp_drive inn_drive track_a clk_drive
+               phigh6_a low low low low low low
+               low nhigh5_a nhigh4_a nhigh3_a nhigh2_a nhigh1_a nhigh0_a
+               dither3_a dither2_a dither1_a dither0_a topp_ideal topn_ideal vdda vref_ideal 0  reference_channel

*==============================================================================
* Analysis
*==============================================================================

.control
set num_threads=1
save v(topp_a) v(topn_a) v(topp_ideal) v(topn_ideal) v(vref) v(vref_ideal)
tran 10p 220n 0 200p

let lsb    = 6.25m
let failed = 0
let error  = (v(topp_a) - v(topn_a)) - (v(topp_ideal) - v(topn_ideal))
let sag    = v(vref_ideal) - v(vref)

* held value, just before A's dither edge
* Each value starts at a failing 1 kV, which a failed measurement leaves in place.
let held = 1e3
meas tran held find error at=139.8n > /dev/null
if abs(held) > 999
  let failed = 1
end
let held_error = abs(held) / lsb

* decision instants, 5 ns after the dither edge and after each weight
let step_error = 0
let k = 0
while k < 8
  let t_decide = 145n + 10n*k
  let value = 1e3
  meas tran value find error at=$&t_decide > /dev/null
  if abs(value) > 999
    let failed = 1
  end
  if abs(value) / lsb > step_error
    let step_error = abs(value) / lsb
  end
  let k = k + 1
end

* VREF droop below its source
let droop = 1e3
meas tran droop max sag > /dev/null
if abs(droop) > 999
  let failed = 1
end
let droop = droop * 1e3

if failed > 0
  echo "reference bench: a measurement failed"
  let held_error = 999
  let step_error = 999
  let droop      = 999
end
echo "held_error_lsb = $&held_error"
echo "step_error_lsb = $&step_error"
echo "vref_droop_mv = $&droop"
if failed > 0
  quit 1
end
.endc

.end
