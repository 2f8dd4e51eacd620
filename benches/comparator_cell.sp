gruvic comparator cell: decision time at 3 mV with the DAC and logic loads
*------------------------------------------------------------------------------
* comparator_cell.sp  Decision time of the drawn comparator alone
*------------------------------------------------------------------------------
.include ../spice/gruvic_comparator.spice

.param vdd=1.2
.param vddd=1.2
.param vcm=0.7
.param overdrive=3m
.param preset=0.1

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vdda   vdda 0 pwl(0 0 0.5n {vdd})
vssa   vssa 0 0
vddd   vddd 0 pwl(0 0 0.5n {vddd})

*------------------------------------------------------------------------------
* input
*------------------------------------------------------------------------------
* Four 10 ns cycles: preset at -100 mV, trial at +3 mV, preset at +100 mV,
* trial at -3 mV. The level steps at the start of a cycle and CLK is high
* in its second half.
vdiff  difference 0 pwl(
+ 0    {-preset}   15n   {-preset}     15.1n {overdrive}
+ 25n  {overdrive} 25.1n {preset}      35n   {preset}     35.1n {-overdrive}
+ )
vmark  marker 0 pwl(0 0 15n 0 15.1n 1 25n 1 25.1n 0 35n 0 35.1n -1)
bsrcp  srcp vssa v=v(vdda)/{vdd}*(vcm + v(difference)/2)
bsrcn  srcn vssa v=v(vdda)/{vdd}*(vcm - v(difference)/2)

* 25 ohm source and 50 ohm R_in into the DAC's top plate, about 1.6 pF a side
rsrcp  srcp inp 75
rsrcn  srcn inn 75
xctopp inp vssa cap_cmim w=32.7u l=32.7u
xctopn inn vssa cap_cmim w=32.7u l=32.7u

*------------------------------------------------------------------------------
* clock
*------------------------------------------------------------------------------
vclk   clks vssa pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n 4)
rclk   clks clk 1k

*------------------------------------------------------------------------------
* comparator and its load
*------------------------------------------------------------------------------
xdut   inp inn clk outp outn vdda vssa gruvic_comparator

* register inputs of the control logic, with the route to them
xmlpp  lbp  outp vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnp  lbp  outp vssa vssa sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlpn  lbn  outn vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnn  lbn  outn vssa vssa sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
cwoutp outp vssa 10f
cwoutn outn vssa 10f

.control
set num_threads=1
save v(clk) v(outp) v(xdut.sap) v(xdut.san) v(marker)
tran 50p 45.5n uic
* gruvic.decision times both trials from this file
wrdata trials.txt v(clk) v(xdut.sap) v(xdut.san) v(outp) v(marker)
.endc

.end
