Gruvic sampler bench: tracking through R_in, chopper and sampler into the DAC

*------------------------------------------------------------------------------
* sampler.sp  Tracking settling, time constant and boost energy
*------------------------------------------------------------------------------

*==============================================================================
* Supplies
*==============================================================================

* own supply for the chopper and sampler, so the boost energy is theirs alone
vboost   vdd_boost  0  {vdd}
vload    vdd_load   0  {vdd}
vref     vref       0  {vref}

*==============================================================================
* Differential source, 25 ohm a side
*==============================================================================

* Fifteen conversions, each starting from the previous held sample:
*   1        full scale held, chop reversed
*   2, 3     full-scale steps without and with reversal
*   4, 6     +FS to mid-scale without and with reversal
*   8, 10    -FS to mid-scale without and with reversal
*   11 to 14 full-swing ramps at 50 mV/ns a side, straight then crossed
* Every step starts with tracking and has a 1 ns edge.

vsrcp  srcp  0  pwl(
+ 0n 1.10            410n 1.10          411n 0.30          610n 0.30
+ 611n 1.10          810n 1.10          811n 0.70          1010n 0.70
+ 1011n 1.10         1210n 1.10         1211n 0.70         1410n 0.70
+ 1411n 0.30         1610n 0.30         1611n 0.70         1810n 0.70
+ 1811n 0.30         2010n 0.30         2011n 0.70         2210n 0.70
+ 2211n 0.30         2230n 0.30         2246n 1.10         2430n 1.10
+ 2446n 0.30         2630n 0.30         2646n 1.10         2830n 1.10
+ 2846n 0.30
+ )
vsrcn  srcn  0  pwl(
+ 0n 0.30            410n 0.30          411n 1.10          610n 1.10
+ 611n 0.30          810n 0.30          811n 0.70          1010n 0.70
+ 1011n 0.30         1210n 0.30         1211n 0.70         1410n 0.70
+ 1411n 1.10         1610n 1.10         1611n 0.70         1810n 0.70
+ 1811n 1.10         2010n 1.10         2011n 0.70         2210n 0.70
+ 2211n 1.10         2230n 1.10         2246n 0.30         2430n 0.30
+ 2446n 1.10         2630n 1.10         2646n 0.30         2830n 0.30
+ 2846n 1.10
+ )
rsrcp  srcp  sourcep  25
rsrcn  srcn  sourcen  25

* R_in as in the channel
* 4 x 27.3 um of rsil is 50 ohm with its contacts.
xrinp  sourcep  inp  0  rsil w=4u l=27.3u
xrinn  sourcen  inn  0  rsil w=4u l=27.3u

*==============================================================================
* Controls, 100 ps edges behind 200 ohm
*==============================================================================

* TRACK high for 90 ns and CHOPEN for 100 ns of each 200 ns conversion.
* CHOP changes in cycle 19, 10 ns before the next conversion starts.
vtrack   track_drive   0  pulse(0 {vdd} 10n 100p 100p 89.9n 200n)
vchopen  chopen_drive  0  pulse(0 {vdd} 10n 100p 100p 99.9n 200n)
vchop    chop_drive    0  pwl(
+ 0n 0               200n 0             200.1n {vdd}       600n {vdd}
+ 600.1n 0           1200n 0            1200.1n {vdd}      2000n {vdd}
+ 2000.1n 0          2600n 0            2600.1n {vdd}
+ )
rtrack   track_drive   track   200
rchopen  chopen_drive  chopen  200
rchop    chop_drive    chop    200

*==============================================================================
* Device under test
*==============================================================================

xchopper  inp  inn  outp  outn  chop  chopen  vdd_boost  0  gruvic_chopper
xsampler  outp  outn  topp  topn  track  vdd_boost  0  gruvic_sampler

*==============================================================================
* Next stage: DAC with every control low, comparator in reset
*==============================================================================

xcdac  topp  topn  0 0 0 0 0 0 0  0 0 0 0 0 0 0  0 0  vdd_load  vref  0  gruvic_cdac
xcomparator  topp  topn  0  compp  compn  vdd_load  0  gruvic_comparator

.control
set num_threads=1
save v(topp) v(topn) v(srcp) v(srcn) v(vdd_boost) i(vboost)
tran 1n 3010n

* settling error at the end of each tracking phase
* The target is the chop sign times the open-circuit differential source.
compose target values 0.8 (-0.8) 0.8 0.8 0 0.8 0 0.8 0 0.8 0 0.8 (-0.8) (-0.8) 0.8
let worst = 0
let k = 1
while k < 15
  let tk = 10n + k*200n + 89.9n
  let vp = 1e3
  let vn = -1e3
  meas tran vp find v(topp) at=$&tk
  meas tran vn find v(topn) at=$&tk
  let error = abs(vp - vn - target[$&k])
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let settle_error_mv = worst*1e3
print settle_error_mv

* tracking delay on a 50 mV/ns ramp
* The lag behind a ramp is the sum of the path's time constants, so each
* delay is the tracking time constant at that level. Every trial starts at a
* failing 1 s, which a failed measurement leaves in place.
let d_pp_r07 = 1
let d_pp_r105 = 1
let d_pp_f07 = 1
let d_pp_f035 = 1
let d_nn_r07 = 1
let d_nn_r105 = 1
let d_nn_f07 = 1
let d_nn_f035 = 1
let d_pn_r07 = 1
let d_pn_r105 = 1
let d_pn_f07 = 1
let d_pn_f035 = 1
let d_np_r07 = 1
let d_np_r105 = 1
let d_np_f07 = 1
let d_np_f035 = 1

* straight sign, source ramps up then down
meas tran d_pp_r07  trig v(srcp) val=0.7  rise=1 td=2225n targ v(topp) val=0.7  rise=1 td=2225n
meas tran d_pp_r105 trig v(srcp) val=1.05 rise=1 td=2225n targ v(topp) val=1.05 rise=1 td=2225n
meas tran d_nn_f07  trig v(srcn) val=0.7  fall=1 td=2225n targ v(topn) val=0.7  fall=1 td=2225n
meas tran d_nn_f035 trig v(srcn) val=0.35 fall=1 td=2225n targ v(topn) val=0.35 fall=1 td=2225n
meas tran d_pp_f07  trig v(srcp) val=0.7  fall=1 td=2425n targ v(topp) val=0.7  fall=1 td=2425n
meas tran d_pp_f035 trig v(srcp) val=0.35 fall=1 td=2425n targ v(topp) val=0.35 fall=1 td=2425n
meas tran d_nn_r07  trig v(srcn) val=0.7  rise=1 td=2425n targ v(topn) val=0.7  rise=1 td=2425n
meas tran d_nn_r105 trig v(srcn) val=1.05 rise=1 td=2425n targ v(topn) val=1.05 rise=1 td=2425n

* crossed sign, source ramps up then down
meas tran d_pn_r07  trig v(srcp) val=0.7  rise=1 td=2625n targ v(topn) val=0.7  rise=1 td=2625n
meas tran d_pn_r105 trig v(srcp) val=1.05 rise=1 td=2625n targ v(topn) val=1.05 rise=1 td=2625n
meas tran d_np_f07  trig v(srcn) val=0.7  fall=1 td=2625n targ v(topp) val=0.7  fall=1 td=2625n
meas tran d_np_f035 trig v(srcn) val=0.35 fall=1 td=2625n targ v(topp) val=0.35 fall=1 td=2625n
meas tran d_pn_f07  trig v(srcp) val=0.7  fall=1 td=2825n targ v(topn) val=0.7  fall=1 td=2825n
meas tran d_pn_f035 trig v(srcp) val=0.35 fall=1 td=2825n targ v(topn) val=0.35 fall=1 td=2825n
meas tran d_np_r07  trig v(srcn) val=0.7  rise=1 td=2825n targ v(topp) val=0.7  rise=1 td=2825n
meas tran d_np_r105 trig v(srcn) val=1.05 rise=1 td=2825n targ v(topp) val=1.05 rise=1 td=2825n

* spread over the swing and largest value, worst path
let path_pp = vector(4)
let path_nn = vector(4)
let path_pn = vector(4)
let path_np = vector(4)
let path_pp[0] = d_pp_f035
let path_pp[1] = d_pp_r07
let path_pp[2] = d_pp_f07
let path_pp[3] = d_pp_r105
let path_nn[0] = d_nn_f035
let path_nn[1] = d_nn_r07
let path_nn[2] = d_nn_f07
let path_nn[3] = d_nn_r105
let path_pn[0] = d_pn_f035
let path_pn[1] = d_pn_r07
let path_pn[2] = d_pn_f07
let path_pn[3] = d_pn_r105
let path_np[0] = d_np_f035
let path_np[1] = d_np_r07
let path_np[2] = d_np_f07
let path_np[3] = d_np_r105
let spread = vector(4)
let spread[0] = vecmax(path_pp) - vecmin(path_pp)
let spread[1] = vecmax(path_nn) - vecmin(path_nn)
let spread[2] = vecmax(path_pn) - vecmin(path_pn)
let spread[3] = vecmax(path_np) - vecmin(path_np)
let largest = vector(4)
let largest[0] = vecmax(path_pp)
let largest[1] = vecmax(path_nn)
let largest[2] = vecmax(path_pn)
let largest[3] = vecmax(path_np)
let tau_spread_ns = 1e9*vecmax(spread)
let tau_max_ns = 1e9*vecmax(largest)
print tau_spread_ns
print tau_max_ns

* boost energy over the fourteen whole conversions after the first
let charge = -1
meas tran charge integ i(vboost) from=210n to=3010n
let boost_energy_pj = -1e12*charge*v(vdd_boost)[0]/(15 - 1)
print boost_energy_pj
.endc

.end
