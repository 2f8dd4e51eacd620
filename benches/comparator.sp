gruvic comparator: offset, decision time and energy
*------------------------------------------------------------------------------
* comparator.sp  Offset search, decision time and energy of the comparator
*------------------------------------------------------------------------------
.include ../spice/gruvic_comparator.spice

.param vdd=1.2
.param vcm=0.7
.param vpreset=-0.1
.param vtrial=0
.param vddd=1.2
.param vref=0.8

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* Every supply ramps up from zero in 0.5 ns and each trial starts with uic,
* because the rsil resistors keep the operating point from converging at
* slow_cold and its transient fallback cost a minute a trial.
vdda   vdda 0 pwl(0 0 0.5n {vdd})
vssa   vssa 0 0
vddd   vddd 0 pwl(0 0 0.5n {vddd})

*------------------------------------------------------------------------------
* differential input
*------------------------------------------------------------------------------
* The preset level holds until 44 ns, then the sampler tracks the trial
* level for 4 ns and holds it on the DAC 1 ns before the clock rises.
vinp   srcp vssa pwl(0 0 0.5n {vcm+vpreset/2} 44n {vcm+vpreset/2} 44.1n {vcm+vtrial/2})
vinn   srcn vssa pwl(0 0 0.5n {vcm-vpreset/2} 44n {vcm-vpreset/2} 44.1n {vcm-vtrial/2})
rsrcp  srcp rinp 25
rsrcn  srcn rinn 25

* channel input resistors, about 50 ohm
xrinp  rinp inp_r vssa rsil w=2u l=13u
xrinn  rinn inn_r vssa rsil w=2u l=13u

* sampler and DAC as in the channel, the DAC in its reset state
* TRACK stays low for 40 ns after power-up, because the sampler's boost
* capacitors charge from empty with a time constant near 6 ns. It falls 1 ns
* before the trial comparison.
* They have a supply of their own, to keep their current out of energy_pj.
xsamp  inp_r inn_r topp topn track vddf vssa gruvic_sampler
xdac   topp topn ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl vddf vref vssa gruvic_cdac
vddf   vddf vssa pwl(0 0 0.5n {vdd})
vctl   ctl vssa 0
vref   vref vssa pwl(0 0 0.5n {vref})
vtrack tracks vssa pwl(0 0 40n 0 40.1n {vdd} 48n {vdd} 48.1n 0)
rtrack tracks track 200

*------------------------------------------------------------------------------
* clock
*------------------------------------------------------------------------------
* One preset comparison from 41.5 to 44 ns, then the trial from 49 to 54 ns
* and a full reset phase after it for the energy window.
vclk   clks vssa pwl(0 0 41.5n 0 41.6n {vdd} 44n {vdd} 44.1n 0 49n 0 49.1n {vdd} 54n {vdd} 54.1n 0)
rclk   clks clk 1k

*------------------------------------------------------------------------------
* comparator and its load
*------------------------------------------------------------------------------
xdut   topp topn clk outp outn vdda vssa gruvic_comparator

* register inputs of the control logic
* They sit on the logic supply, to keep their current out of energy_pj.
xmlpp  lbp  outp vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnp  lbp  outp vssa vssa sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlpn  lbn  outn vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnn  lbn  outn vssa vssa sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.control
set num_threads=1
save v(clk) v(outp) v(xdut.sap) v(xdut.san) i(vdda)

*------------------------------------------------------------------------------
* offset search
*------------------------------------------------------------------------------
* Each trial reads the StrongARM outputs at the end of the 5 ns window, after
* the latch was preset against the answer that the sign of the trial expects.
set lo = -40e-3
set hi = 40e-3
set failed = 0
repeat 10
  let mid = ($lo + $hi)/2
  set trial = "$&mid"
  if mid >= 0
    alterparam vpreset = -0.1
  else
    alterparam vpreset = 0.1
  end
  alterparam vtrial = $trial
  reset
  tran 100p 54.1n uic
  meas tran vsup find v(vdda) at=1n
  let half = 0.5*vsup
  meas tran tclk when v(clk)=$&half rise=2
  let tend = tclk + 5e-9
  let vsplit = v(xdut.sap) - v(xdut.san)
  meas tran split find vsplit at=$&tend
  if abs(split) < half
    set failed = 1
  end
  if split > 0
    set hi = $trial
  else
    set lo = $trial
  end
end

let offset = ($lo + $hi)/2
set offset = "$&offset"
* An offset outside the search range fails the run like an unresolved trial.
if ($lo < -39.9e-3) | ($hi > 39.9e-3)
  set failed = 1
end

*------------------------------------------------------------------------------
* decision trials at 3 mV beyond the offset
*------------------------------------------------------------------------------
* Each trial's waveforms go to a file of their own, from which gruvic.decision
* times the decision and checks the answer.
set energy = 0
foreach side 1 -1
  let trial = $offset + $side*3e-3
  let preset = -$side*0.1
  alterparam vtrial = $&trial
  alterparam vpreset = $&preset
  reset
  tran 50p 59.1n uic
  meas tran vsup find v(vdda) at=1n
  if $side > 0
    wrdata trial_pos.txt v(clk) v(xdut.sap) v(xdut.san) v(outp)
  else
    wrdata trial_neg.txt v(clk) v(xdut.sap) v(xdut.san) v(outp)
  end
  * Energy is the mean of the two trial cycles, each of which flips the latch.
  meas tran qsup integ i(vdda) from=48.9n to=58.9n
  let energy = $energy - 0.5*qsup*vsup
  set energy = "$&energy"
end

*------------------------------------------------------------------------------
* figures
*------------------------------------------------------------------------------
* A failed search prints a word, which the row reads as no number.
if $failed > 0
  echo "offset_mv = unresolved"
else
  let offset_mv = $offset*1e3
  echo "offset_mv = $&offset_mv"
end
let energy_pj = $energy*1e12
echo "energy_pj = $&energy_pj"
.endc

.end
