Gruvic model parameters: offsets of both channels' comparators

*------------------------------------------------------------------------------
* comparator_offset.sp  Comparator offsets of channels A and B
*------------------------------------------------------------------------------

.include ../dac_reset_load.spice

*==============================================================================
* Comparators
*==============================================================================

* A comparator's mismatch draw depends on every instance of the cell in the
* netlist and on their order, so both come first, A before B.
xcomp_a  topp_a  topn_a  clk_a  outp_a  outn_a  vdda  vssa  gruvic_comparator
xcomp_b  topp_b  topn_b  clk_b  outp_b  outn_b  vdda  vssa  gruvic_comparator

.param vcm  = 0.7
.param edge = 0.1n

*==============================================================================
* Schedule
*==============================================================================

* Nine 10 ns search cycles after power-up, timed as in the comparator
* testbench. In each cycle the source takes its new level at the start, TRACK
* is high from 2 ns before it to 2.5 ns into it, and CLK is high from 5 to
* 10 ns. The range is half the testbench's, at the same resolution, which
* still spans more than six sigma of the offset.
.param t0     = 20n
.param period = 10n
* search range +/-20 mV in 512 steps
.param span   = 40m
.param lsb    = {span/512}

*==============================================================================
* Supplies
*==============================================================================

* The supplies ramp up from zero and the run starts with uic, because the
* rsil resistors keep the operating point from converging at slow_cold.
vdda   vdda  0  pwl(0 0 0.5n {vdd})
vssa   vssa  0  0
vddd   vddd  0  pwl(0 0 0.5n {vddd})
vref   vref  0  pwl(0 0 0.5n {vref})
vramp  ramp  0  pwl(0 0 0.5n 1)

*==============================================================================
* Search weights
*==============================================================================

* Bit k of each offset code is tried in cycle 8-k.
vtry   try  0  pwl(
+ 0                {256*lsb}
+ {t0+1*period}    {256*lsb}  {t0+1*period+edge}  {128*lsb}
+ {t0+2*period}    {128*lsb}  {t0+2*period+edge}  {64*lsb}
+ {t0+3*period}    {64*lsb}   {t0+3*period+edge}  {32*lsb}
+ {t0+4*period}    {32*lsb}   {t0+4*period+edge}  {16*lsb}
+ {t0+5*period}    {16*lsb}   {t0+5*period+edge}  {8*lsb}
+ {t0+6*period}    {8*lsb}    {t0+6*period+edge}  {4*lsb}
+ {t0+7*period}    {4*lsb}    {t0+7*period+edge}  {2*lsb}
+ {t0+8*period}    {2*lsb}    {t0+8*period+edge}  {1*lsb}
+ )

* capture pulses at the end of each evaluation window
.param capture = 9.94n
.model capture_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
vcap8  cap8  0  pulse(0 1 {t0+0*period+capture} 10p 10p 0.1n 1)
vcap7  cap7  0  pulse(0 1 {t0+1*period+capture} 10p 10p 0.1n 1)
vcap6  cap6  0  pulse(0 1 {t0+2*period+capture} 10p 10p 0.1n 1)
vcap5  cap5  0  pulse(0 1 {t0+3*period+capture} 10p 10p 0.1n 1)
vcap4  cap4  0  pulse(0 1 {t0+4*period+capture} 10p 10p 0.1n 1)
vcap3  cap3  0  pulse(0 1 {t0+5*period+capture} 10p 10p 0.1n 1)
vcap2  cap2  0  pulse(0 1 {t0+6*period+capture} 10p 10p 0.1n 1)
vcap1  cap1  0  pulse(0 1 {t0+7*period+capture} 10p 10p 0.1n 1)
vcap0  cap0  0  pulse(0 1 {t0+8*period+capture} 10p 10p 0.1n 1)

*==============================================================================
* Channel A: search register, source, sampler and DAC load
*==============================================================================

* A switch samples the StrongARM's answer onto a capacitor at the end of the
* cycle and keeps the bit set while the input is below the offset. Analog
* sample-and-hold stands in for flip-flops, because an XSPICE device forces
* trtol to 1 and slows the run.
banswer_a  answer_a  0  v=0.5 + 0.5*tanh((v(xcomp_a.san) - v(xcomp_a.sap))/0.02)
sbit8_a  answer_a  bit8_a  cap8  0  capture_switch
sbit7_a  answer_a  bit7_a  cap7  0  capture_switch
sbit6_a  answer_a  bit6_a  cap6  0  capture_switch
sbit5_a  answer_a  bit5_a  cap5  0  capture_switch
sbit4_a  answer_a  bit4_a  cap4  0  capture_switch
sbit3_a  answer_a  bit3_a  cap3  0  capture_switch
sbit2_a  answer_a  bit2_a  cap2  0  capture_switch
sbit1_a  answer_a  bit1_a  cap1  0  capture_switch
sbit0_a  answer_a  bit0_a  cap0  0  capture_switch
cbit8_a  bit8_a  0  1p
cbit7_a  bit7_a  0  1p
cbit6_a  bit6_a  0  1p
cbit5_a  bit5_a  0  1p
cbit4_a  bit4_a  0  1p
cbit3_a  bit3_a  0  1p
cbit2_a  bit2_a  0  1p
cbit1_a  bit1_a  0  1p
cbit0_a  bit0_a  0  1p
bdiff_a  diff_a  0  v=v(try) - span/2 + lsb*(256*v(bit8_a) + 128*v(bit7_a) + 64*v(bit6_a)
+        + 32*v(bit5_a) + 16*v(bit4_a) + 8*v(bit3_a) + 4*v(bit2_a) + 2*v(bit1_a) + v(bit0_a))

bsrcp_a  srcp_a  vssa  v=v(ramp)*(vcm + v(diff_a)/2)
bsrcn_a  srcn_a  vssa  v=v(ramp)*(vcm - v(diff_a)/2)
rsrcp_a  srcp_a  rinp_a  25
rsrcn_a  srcn_a  rinn_a  25
xrinp_a  rinp_a  inp_a  vssa  rsil  w=2u  l=13u
xrinn_a  rinn_a  inn_a  vssa  rsil  w=2u  l=13u

xsamp_a  inp_a  inn_a  topp_a  topn_a  track  vdda  vssa  gruvic_sampler
xdac_a   topp_a  topn_a  vdda  vref  vssa  dac_reset_load

*==============================================================================
* Channel B: search register, source, sampler and DAC load
*==============================================================================

banswer_b  answer_b  0  v=0.5 + 0.5*tanh((v(xcomp_b.san) - v(xcomp_b.sap))/0.02)
sbit8_b  answer_b  bit8_b  cap8  0  capture_switch
sbit7_b  answer_b  bit7_b  cap7  0  capture_switch
sbit6_b  answer_b  bit6_b  cap6  0  capture_switch
sbit5_b  answer_b  bit5_b  cap5  0  capture_switch
sbit4_b  answer_b  bit4_b  cap4  0  capture_switch
sbit3_b  answer_b  bit3_b  cap3  0  capture_switch
sbit2_b  answer_b  bit2_b  cap2  0  capture_switch
sbit1_b  answer_b  bit1_b  cap1  0  capture_switch
sbit0_b  answer_b  bit0_b  cap0  0  capture_switch
cbit8_b  bit8_b  0  1p
cbit7_b  bit7_b  0  1p
cbit6_b  bit6_b  0  1p
cbit5_b  bit5_b  0  1p
cbit4_b  bit4_b  0  1p
cbit3_b  bit3_b  0  1p
cbit2_b  bit2_b  0  1p
cbit1_b  bit1_b  0  1p
cbit0_b  bit0_b  0  1p
bdiff_b  diff_b  0  v=v(try) - span/2 + lsb*(256*v(bit8_b) + 128*v(bit7_b) + 64*v(bit6_b)
+        + 32*v(bit5_b) + 16*v(bit4_b) + 8*v(bit3_b) + 4*v(bit2_b) + 2*v(bit1_b) + v(bit0_b))

bsrcp_b  srcp_b  vssa  v=v(ramp)*(vcm + v(diff_b)/2)
bsrcn_b  srcn_b  vssa  v=v(ramp)*(vcm - v(diff_b)/2)
rsrcp_b  srcp_b  rinp_b  25
rsrcn_b  srcn_b  rinn_b  25
xrinp_b  rinp_b  inp_b  vssa  rsil  w=2u  l=13u
xrinn_b  rinn_b  inn_b  vssa  rsil  w=2u  l=13u

xsamp_b  inp_b  inn_b  topp_b  topn_b  track  vdda  vssa  gruvic_sampler
xdac_b   topp_b  topn_b  vdda  vref  vssa  dac_reset_load

*==============================================================================
* Controls and comparator loads
*==============================================================================

* TRACK stays low for the first 18 ns, while the boost capacitors charge.
vtrack  track_drive  vssa  pulse(0 {vdd} {t0-2n} {edge} {edge} 4.4n {period})
rtrack  track_drive  track  200
vclk    clk_drive    vssa  pulse(0 {vdd} {t0+5n} {edge} {edge} 4.9n {period} 9)
rclk_a  clk_drive    clk_a  1k
rclk_b  clk_drive    clk_b  1k

* register inputs of the control logic, with the route to them
xmlpp_a  lbp_a  outp_a  vddd  vddd  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnp_a  lbp_a  outp_a  vssa  vssa  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlpn_a  lbn_a  outn_a  vddd  vddd  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnn_a  lbn_a  outn_a  vssa  vssa  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlpp_b  lbp_b  outp_b  vddd  vddd  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnp_b  lbp_b  outp_b  vssa  vssa  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlpn_b  lbn_b  outn_b  vddd  vddd  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnn_b  lbn_b  outn_b  vssa  vssa  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.25p ad=0.25p ps=2.16u pd=2.16u
cwoutp_a  outp_a  vssa  10f
cwoutn_a  outn_a  vssa  10f
cwoutp_b  outp_b  vssa  10f
cwoutn_b  outn_b  vssa  10f

.control
set num_threads=1
save v(vdda) v(clk_a) v(xcomp_a.sap) v(xcomp_a.san) v(xcomp_b.sap) v(xcomp_b.san)
+    v(topp_a) v(topn_a) v(topp_b) v(topn_b) v(diff_a) v(diff_b)
+    v(bit8_a) v(bit7_a) v(bit6_a) v(bit5_a) v(bit4_a) v(bit3_a) v(bit2_a) v(bit1_a) v(bit0_a)
+    v(bit8_b) v(bit7_b) v(bit6_b) v(bit5_b) v(bit4_b) v(bit3_b) v(bit2_b) v(bit1_b) v(bit0_b)
tran 1n 111n uic

meas tran vsup find v(vdda) at=1n
let half   = 0.5*vsup
let lsb    = 40e-3/512
let failed = 0

*==============================================================================
* Offsets
*==============================================================================

* Every search step must leave the StrongARM outputs half a supply apart at
* the end of its window. A failed measure keeps the value set before it,
* which fails the step.
foreach side a b
  let vsplit = v(xcomp_{$side}.sap) - v(xcomp_{$side}.san)
  let vheld = v(topp_{$side}) - v(topn_{$side}) - v(diff_{$side})
  let step = 1
  while step <= 9
    let tclk = 0
    let split = 0
    meas tran tclk when v(clk_a)=$&half rise=$&step
    let tend = tclk + 5e-9
    meas tran split find vsplit at=$&tend
    if abs(split) < half
      let failed = 1
    end
    let step = step + 1
  end

  * The last step tries a level within 0.08 mV of the offset. The top plates'
  * difference from the source there refers the offset to the top plates.
  let held = 1
  meas tran held find vheld at=$&tclk
  if abs(held) > 0.01
    let failed = 1
  end

  * code from the register, bits within 0.1 of a rail
  let code = 0
  let weight = 256
  foreach bit 8 7 6 5 4 3 2 1 0
    let level = 0.5
    meas tran level find v(bit{$bit}_{$side}) at=110.5n
    if (level > 0.1) & (level < 0.9)
      let failed = 1
    end
    if level > 0.5
      let code = code + weight
    end
    let weight = weight/2
  end
  if (code < 0.5) | (code > 510.5)
    let failed = 1
  end
  let offset_source = 1e3*(-20e-3 + (code + 0.5)*lsb)
  let offset_top = offset_source + 1e3*held
  echo "offset_{$side}_source_mv = $&offset_source"
  echo "offset_{$side}_mv = $&offset_top"
end

if failed > 0
  echo "comparator offset: a search step failed"
  quit 1
end
.endc

.end
