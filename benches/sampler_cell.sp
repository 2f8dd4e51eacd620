Gruvic sampler cell bench: held value into the DAC top plates

*------------------------------------------------------------------------------
* sampler_cell.sp  Held error of the sampler alone
*------------------------------------------------------------------------------
.include ../spice/gruvic_cdac.spice
.include ../spice/gruvic_comparator.spice

*==============================================================================
* Supplies and track
*==============================================================================

vvdda  vdda  0  pwl(0 0 5n {vdd})
vvref  vref  0  pwl(0 0 5n {vref})
vtrack  track_drive  0  pulse(0 {vdd} 10n 100p 100p 89.9n 200n)
rtrack  track_drive  track  200

*==============================================================================
* Three samplers at +FS, mid-scale and -FS
*==============================================================================

* Each input comes through 105 ohm a side, the source, R_in and chopper of
* the channel, with 60 fF of wire and chopper junctions.
vplus_p   plus_sp   0  pwl(0 0 5n 1.1)
vplus_n   plus_sn   0  pwl(0 0 5n 0.3)
vmid_p    mid_sp    0  pwl(0 0 5n 0.7)
vmid_n    mid_sn    0  pwl(0 0 5n 0.7)
vminus_p  minus_sp  0  pwl(0 0 5n 0.3)
vminus_n  minus_sn  0  pwl(0 0 5n 1.1)

rplus_p   plus_sp   plus_p   105
rplus_n   plus_sn   plus_n   105
rmid_p    mid_sp    mid_p    105
rmid_n    mid_sn    mid_n    105
rminus_p  minus_sp  minus_p  105
rminus_n  minus_sn  minus_n  105
cplus_p   plus_p    0  60f
cplus_n   plus_n    0  60f
cmid_p    mid_p     0  60f
cmid_n    mid_n     0  60f
cminus_p  minus_p   0  60f
cminus_n  minus_n   0  60f

xplus   plus_p  plus_n  plus_tp  plus_tn  track vdda 0  gruvic_sampler
xmid    mid_p   mid_n   mid_tp   mid_tn   track vdda 0  gruvic_sampler
xminus  minus_p minus_n minus_tp minus_tn track vdda 0  gruvic_sampler

* DAC with every control low and comparator in reset
xdac_plus   plus_tp  plus_tn  0 0 0 0 0 0 0  0 0 0 0 0 0 0  0 0 0 0  vdda vref 0  gruvic_cdac
xdac_mid    mid_tp   mid_tn   0 0 0 0 0 0 0  0 0 0 0 0 0 0  0 0 0 0  vdda vref 0  gruvic_cdac
xdac_minus  minus_tp minus_tn 0 0 0 0 0 0 0  0 0 0 0 0 0 0  0 0 0 0  vdda vref 0  gruvic_cdac
xcomp_plus   plus_tp  plus_tn  0 plus_op  plus_on  vdda 0  gruvic_comparator
xcomp_mid    mid_tp   mid_tn   0 mid_op   mid_on   vdda 0  gruvic_comparator
xcomp_minus  minus_tp minus_tn 0 minus_op minus_on vdda 0  gruvic_comparator

.control
set num_threads=1
save v(plus_tp) v(plus_tn) v(mid_tp) v(mid_tn) v(minus_tp) v(minus_tn)
tran 0.5n 310n uic

* held value of the second conversion, 8 ns after TRACK falls
let plus_p = 1e3
let plus_n = -1e3
let mid_p = 1e3
let mid_n = -1e3
let minus_p = 1e3
let minus_n = -1e3
meas tran plus_p  find v(plus_tp)  at=308n
meas tran plus_n  find v(plus_tn)  at=308n
meas tran mid_p   find v(mid_tp)   at=308n
meas tran mid_n   find v(mid_tn)   at=308n
meas tran minus_p find v(minus_tp) at=308n
meas tran minus_n find v(minus_tn) at=308n
let error = vector(3)
let error[0] = plus_p - plus_n - 0.8
let error[1] = mid_p - mid_n
let error[2] = minus_p - minus_n + 0.8
let held_error_mv = 1e3*vecmax(abs(error))
let held_gain_error_pct = 100*(error[0] - error[2])/1.6
print held_error_mv held_gain_error_pct
.endc

.end
