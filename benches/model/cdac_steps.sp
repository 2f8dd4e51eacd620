Gruvic model parameters: single DAC steps of channels A and B

*------------------------------------------------------------------------------
* cdac_steps.sp  Weights and dither steps of both channels' DACs
*------------------------------------------------------------------------------

.param edge = 100p
.param vcm  = 0.7

*==============================================================================
* Supplies
*==============================================================================

* The supplies ramp up from zero and the run starts with uic, which spares
* the operating point search of the arrays' floating top plates.
vdda_supply  vdda  0  pwl(0 0 2n {vdd})
vref_supply  vref  0  pwl(0 0 2n {vref})

*==============================================================================
* DACs with their top-plate loads
*==============================================================================

* Each DAC's sampler resets its top plates to the common mode, and its
* comparator is held in reset. Channel A's cells come first, in the DAC
* testbench's order.

* common-mode source, 25 ohm a side
vcm_source  cm  0  pwl(0 0 2n {vcm})

* TRACK stays low for 10 ns, while the boost capacitors charge.
vtrack  track_drive  0  pwl(0 0 10n 0 {10n+edge} {vdd} 30n {vdd} {30n+edge} 0)
vclk    clk_drive    0  0

* channel A
rsource_pa  cm  inp_a  25
rsource_na  cm  inn_a  25
rtrack_a    track_drive  track_a  200
rclk_a      clk_drive    clk_a    200
xsampler_a  inp_a  inn_a  topp_a  topn_a  track_a  vdda  0  gruvic_sampler
xcompare_a  topp_a  topn_a  clk_a  compp_a  compn_a  vdda  0  gruvic_comparator
xdac_a      topp_a topn_a phigh6 phigh5 phigh4 phigh3 phigh2 phigh1 phigh0
+           low low low low low low low dither3 dither2 dither1 dither0  vdda vref 0  gruvic_cdac

* channel B
rsource_pb  cm  inp_b  25
rsource_nb  cm  inn_b  25
rtrack_b    track_drive  track_b  200
rclk_b      clk_drive    clk_b    200
xsampler_b  inp_b  inn_b  topp_b  topn_b  track_b  vdda  0  gruvic_sampler
xcompare_b  topp_b  topn_b  clk_b  compp_b  compn_b  vdda  0  gruvic_comparator
xdac_b      topp_b topn_b phigh6 phigh5 phigh4 phigh3 phigh2 phigh1 phigh0
+           low low low low low low low dither3 dither2 dither1 dither0  vdda vref 0  gruvic_cdac

*==============================================================================
* DAC controls, 100 ps edges behind 200 ohm
*==============================================================================

* PHIGH0 to PHIGH6, DITHER1, DITHER0, DITHER3 and DITHER2 in turn, each high
* for 10 ns, from 35 ns on, 20 ns apart. Both DACs take the same controls.
vphigh0   phigh0_drive   0  pwl(0 0  35n 0 {35n+edge}  {vdd}  45n {vdd} {45n+edge}  0)
vphigh1   phigh1_drive   0  pwl(0 0  55n 0 {55n+edge}  {vdd}  65n {vdd} {65n+edge}  0)
vphigh2   phigh2_drive   0  pwl(0 0  75n 0 {75n+edge}  {vdd}  85n {vdd} {85n+edge}  0)
vphigh3   phigh3_drive   0  pwl(0 0  95n 0 {95n+edge}  {vdd} 105n {vdd} {105n+edge} 0)
vphigh4   phigh4_drive   0  pwl(0 0 115n 0 {115n+edge} {vdd} 125n {vdd} {125n+edge} 0)
vphigh5   phigh5_drive   0  pwl(0 0 135n 0 {135n+edge} {vdd} 145n {vdd} {145n+edge} 0)
vphigh6   phigh6_drive   0  pwl(0 0 155n 0 {155n+edge} {vdd} 165n {vdd} {165n+edge} 0)
vdither1  dither1_drive  0  pwl(0 0 175n 0 {175n+edge} {vdd} 185n {vdd} {185n+edge} 0)
vdither0  dither0_drive  0  pwl(0 0 195n 0 {195n+edge} {vdd} 205n {vdd} {205n+edge} 0)
vdither3  dither3_drive  0  pwl(0 0 215n 0 {215n+edge} {vdd} 225n {vdd} {225n+edge} 0)
vdither2  dither2_drive  0  pwl(0 0 235n 0 {235n+edge} {vdd} 245n {vdd} {245n+edge} 0)
vlow      low_drive      0  0

rphigh0   phigh0_drive   phigh0   200
rphigh1   phigh1_drive   phigh1   200
rphigh2   phigh2_drive   phigh2   200
rphigh3   phigh3_drive   phigh3   200
rphigh4   phigh4_drive   phigh4   200
rphigh5   phigh5_drive   phigh5   200
rphigh6   phigh6_drive   phigh6   200
rdither1  dither1_drive  dither1  200
rdither0  dither0_drive  dither0  200
rdither3  dither3_drive  dither3  200
rdither2  dither2_drive  dither2  200
rlow      low_drive      low      200

.control
set num_threads=1
save v(topp_a) v(topn_a) v(topp_b) v(topn_b)
tran 1n 255n uic

*==============================================================================
* Steps
*==============================================================================

* Each step is the top plates' difference just before the control rises
* against the one just before it falls, in LSB. The weights move the top
* plates down and the dither steps move them up. Each value starts at a
* failing -1 kV, which a failed measurement leaves in place.
let lsb    = 6.25m
let failed = 0
foreach side a b
  let vdiff = v(topp_{$side}) - v(topn_{$side})
  let k = 0
  foreach name weight0 weight1 weight2 weight3 weight4 weight5 weight6 dither1 dither0 dither3 dither2
    let start  = 35n + 20n*k
    let t_base = start - 0.2n
    let t_high = start + 9.8n
    let v_base = -1e3
    let v_high = -1e3
    meas tran v_base find vdiff at=$&t_base > /dev/null
    meas tran v_high find vdiff at=$&t_high > /dev/null
    if v_base < -999 | v_high < -999
      let failed = 1
    end
    let step = (v_base - v_high) / lsb
    if k > 6
      let step = -step
    end
    echo "{$name}_{$side}_lsb = $&step"
    let k = k + 1
  end
end

if failed > 0
  echo "cdac steps: a measurement failed"
  quit 1
end
.endc

.end
