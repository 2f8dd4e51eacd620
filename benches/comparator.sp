gruvic comparator: offset, decision time and energy in one transient
*------------------------------------------------------------------------------
* comparator.sp  Offset search, decision time and energy of the comparator
*------------------------------------------------------------------------------
.include ../spice/gruvic_comparator.spice
.include dac_reset_load.spice

*------------------------------------------------------------------------------
* comparator
*------------------------------------------------------------------------------
* The comparator comes first, so that its mismatch draws stay the same
* whatever else the testbench holds.
xdut   topp topn clk outp outn vdda vssa gruvic_comparator

.param vdd=1.2
.param vcm=0.7
.param vddd=1.2
.param vref=0.8

*------------------------------------------------------------------------------
* schedule
*------------------------------------------------------------------------------
* Fourteen 10 ns cycles after power-up: ten search steps, then a preset at
* -30 mV, the trial 3 mV above the offset, a preset at +30 mV and the
* trial 3 mV below it. In each cycle the source takes its new level at the
* start, TRACK is high from 2 ns before it to 2.5 ns into it, and CLK is
* high from 5 to 10 ns. TRACK leads the cycle because the sampler's gate
* rises 2.3 ns and falls 1.3 ns after TRACK at slow_cold; it is then fully
* on for 3.5 ns of each cycle and off well before CLK rises.
.param t0=20n
.param period=10n
.param edge=0.1n
* search range +/-40 mV in 1024 steps
.param span=80m
.param lsb={span/1024}
.param overdrive=3m
.param preset=30m

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* Every supply ramps up from zero in 0.5 ns and the run starts with uic,
* because the rsil resistors keep the operating point from converging at
* slow_cold.
vdda   vdda 0 pwl(0 0 0.5n {vdd})
vssa   vssa 0 0
vddd   vddd 0 pwl(0 0 0.5n {vddd})
vramp  ramp 0 pwl(0 0 0.5n 1)

*------------------------------------------------------------------------------
* search register
*------------------------------------------------------------------------------
* Bit k of the offset code is tried in cycle 9-k. A switch of its own
* samples the StrongARM's answer onto a capacitor at the end of that cycle's
* evaluation window and keeps the bit set when the input was still below the
* offset. Analog sample-and-hold stands in for flip-flops, because any XSPICE
* device forces trtol to 1 and made the run 7 times slower in steps.
banswer answer 0 v=0.5 + 0.5*tanh((v(xdut.san) - v(xdut.sap))/0.02)
.model capture_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
.param window_end=10.05n
.param capture={window_end - 0.11n}
vcap9  cap9 0 pulse(0 1 {t0+0*period+capture} 10p 10p 0.1n 1)
vcap8  cap8 0 pulse(0 1 {t0+1*period+capture} 10p 10p 0.1n 1)
vcap7  cap7 0 pulse(0 1 {t0+2*period+capture} 10p 10p 0.1n 1)
vcap6  cap6 0 pulse(0 1 {t0+3*period+capture} 10p 10p 0.1n 1)
vcap5  cap5 0 pulse(0 1 {t0+4*period+capture} 10p 10p 0.1n 1)
vcap4  cap4 0 pulse(0 1 {t0+5*period+capture} 10p 10p 0.1n 1)
vcap3  cap3 0 pulse(0 1 {t0+6*period+capture} 10p 10p 0.1n 1)
vcap2  cap2 0 pulse(0 1 {t0+7*period+capture} 10p 10p 0.1n 1)
vcap1  cap1 0 pulse(0 1 {t0+8*period+capture} 10p 10p 0.1n 1)
vcap0  cap0 0 pulse(0 1 {t0+9*period+capture} 10p 10p 0.1n 1)
sbit9  answer bit9 cap9 0 capture_switch
sbit8  answer bit8 cap8 0 capture_switch
sbit7  answer bit7 cap7 0 capture_switch
sbit6  answer bit6 cap6 0 capture_switch
sbit5  answer bit5 cap5 0 capture_switch
sbit4  answer bit4 cap4 0 capture_switch
sbit3  answer bit3 cap3 0 capture_switch
sbit2  answer bit2 cap2 0 capture_switch
sbit1  answer bit1 cap1 0 capture_switch
sbit0  answer bit0 cap0 0 capture_switch
cbit9  bit9 0 1p
cbit8  bit8 0 1p
cbit7  bit7 0 1p
cbit6  bit6 0 1p
cbit5  bit5 0 1p
cbit4  bit4 0 1p
cbit3  bit3 0 1p
cbit2  bit2 0 1p
cbit1  bit1 0 1p
cbit0  bit0 0 1p

*------------------------------------------------------------------------------
* trial level
*------------------------------------------------------------------------------
* The level is the register's code plus the weight under trial during the
* search, the code's centre plus or minus the overdrive in the trials, and
* an absolute level in the presets, where the code is gated off.
vtry   try 0 pwl(
+ 0                     {512*lsb}
+ {t0+1*period}         {512*lsb}   {t0+1*period+edge}   {256*lsb}
+ {t0+2*period}         {256*lsb}   {t0+2*period+edge}   {128*lsb}
+ {t0+3*period}         {128*lsb}   {t0+3*period+edge}   {64*lsb}
+ {t0+4*period}         {64*lsb}    {t0+4*period+edge}   {32*lsb}
+ {t0+5*period}         {32*lsb}    {t0+5*period+edge}   {16*lsb}
+ {t0+6*period}         {16*lsb}    {t0+6*period+edge}   {8*lsb}
+ {t0+7*period}         {8*lsb}     {t0+7*period+edge}   {4*lsb}
+ {t0+8*period}         {4*lsb}     {t0+8*period+edge}   {2*lsb}
+ {t0+9*period}         {2*lsb}     {t0+9*period+edge}   {lsb}
+ {t0+10*period}        {lsb}       {t0+10*period+edge}  {-preset}
+ {t0+11*period}        {-preset}   {t0+11*period+edge}  {lsb/2+overdrive}
+ {t0+12*period}        {lsb/2+overdrive}  {t0+12*period+edge}  {preset}
+ {t0+13*period}        {preset}    {t0+13*period+edge}  {lsb/2-overdrive}
+ )
vgate  gate 0 pwl(
+ 0 1  {t0+10*period} 1  {t0+10*period+edge} 0  {t0+11*period} 0  {t0+11*period+edge} 1
+ {t0+12*period} 1  {t0+12*period+edge} 0  {t0+13*period} 0  {t0+13*period+edge} 1
+ )
* +1 in the cycle of the trial above the offset, -1 in the one below
vmark  marker 0 pwl(
+ 0 0  {t0+11*period} 0  {t0+11*period+edge} 1  {t0+12*period} 1  {t0+12*period+edge} 0
+ {t0+13*period} 0  {t0+13*period+edge} -1
+ )
bcode  code 0 v=-span/2 + lsb*(512*v(bit9) + 256*v(bit8) + 128*v(bit7) + 64*v(bit6) + 32*v(bit5)
+      + 16*v(bit4) + 8*v(bit3) + 4*v(bit2) + 2*v(bit1) + v(bit0))
bdiff  difference 0 v=v(gate)*v(code) + v(try)

*------------------------------------------------------------------------------
* differential input
*------------------------------------------------------------------------------
bsrcp  srcp vssa v=v(ramp)*(vcm + v(difference)/2)
bsrcn  srcn vssa v=v(ramp)*(vcm - v(difference)/2)
rsrcp  srcp rinp 25
rsrcn  srcn rinn 25

* channel input resistors, about 50 ohm
xrinp  rinp inp_r vssa rsil w=2u l=13u
xrinn  rinn inn_r vssa rsil w=2u l=13u

* sampler as in the channel
* The sampler and the DAC load have a supply of their own, to keep their
* current out of energy_pj. TRACK stays low for the first 18 ns, while the
* boost capacitors charge.
xsamp  inp_r inn_r topp topn track vddf vssa gruvic_sampler
vddf   vddf vssa pwl(0 0 0.5n {vdd})
vref   vref vssa pwl(0 0 0.5n {vref})
vtrack tracks vssa pulse(0 {vdd} {t0-2n} {edge} {edge} 4.4n {period})
rtrack tracks track 200

*------------------------------------------------------------------------------
* DAC load
*------------------------------------------------------------------------------
* The DAC holds its reset state throughout, so its cell is replaced by the
* load it presents there (dac_reset_load.spice).
xdac   topp topn vddf vref vssa dac_reset_load

*------------------------------------------------------------------------------
* clock
*------------------------------------------------------------------------------
vclk   clks vssa pulse(0 {vdd} {t0+5n} {edge} {edge} 4.9n {period} 14)
rclk   clks clk 1k

*------------------------------------------------------------------------------
* comparator load
*------------------------------------------------------------------------------

* register inputs of the control logic, with the route to them
* They sit on the logic supply, to keep their current out of energy_pj.
xmlpp  lbp  outp vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnp  lbp  outp vssa vssa sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlpn  lbn  outn vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnn  lbn  outn vssa vssa sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
cwoutp outp vssa 10f
cwoutn outn vssa 10f

.control
set num_threads=1
save v(vdda) v(clk) v(outp) v(xdut.sap) v(xdut.san) v(marker) i(vdda)
+    v(bit9) v(bit8) v(bit7) v(bit6) v(bit5) v(bit4) v(bit3) v(bit2) v(bit1) v(bit0)
tran 100p 165.5n uic

meas tran vsup find v(vdda) at=1n
let half = 0.5*vsup
let failed = 0

*------------------------------------------------------------------------------
* offset search
*------------------------------------------------------------------------------
* Every search step must leave the StrongARM outputs half a supply apart at
* the end of its window, or the search has no meaning.
* A failed measure keeps the value set before it, which fails the step.
let vsplit = v(xdut.sap) - v(xdut.san)
let step = 1
while step <= 10
  let tclk = 0
  let split = 0
  meas tran tclk when v(clk)=$&half rise=$&step
  let tend = tclk + 5e-9
  meas tran split find vsplit at=$&tend
  if abs(split) < half
    let failed = 1
  end
  let step = step + 1
end

* code from the register after the search, bits within 0.1 of a rail
let code = 0
let weight = 512
foreach name bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
  let level = 0.5
  meas tran level find v($name) at=160n
  if (level > 0.1) & (level < 0.9)
    let failed = 1
  end
  if level > 0.5
    let code = code + weight
  end
  let weight = weight/2
end
let lsb = 80e-3/1024
let offset = -40e-3 + (code + 0.5)*lsb
* An offset at either end of the search range fails like an unresolved step.
if (code < 0.5) | (code > 1022.5)
  let failed = 1
end

*------------------------------------------------------------------------------
* decision trials and energy
*------------------------------------------------------------------------------
* gruvic.decision times both trials from these waveforms and checks their
* answers. Energy is the mean over the two trial cycles, each of which flips
* the latch, from just before CLK rises to the same point 10 ns later.
wrdata trials.txt v(clk) v(xdut.sap) v(xdut.san) v(outp) v(marker)
meas tran qpos integ i(vdda) from=134.9n to=144.9n
meas tran qneg integ i(vdda) from=154.9n to=164.9n
let energy_pj = -0.5*(qpos + qneg)*vsup*1e12

*------------------------------------------------------------------------------
* figures
*------------------------------------------------------------------------------
* A failed search prints a word, which the row reads as no number.
if failed > 0
  echo "offset_mv = unresolved"
else
  let offset_mv = offset*1e3
  echo "offset_mv = $&offset_mv"
end
echo "energy_pj = $&energy_pj"
.endc

.end
