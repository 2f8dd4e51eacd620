Gruvic model parameters: comparator noise estimate from .noise

*------------------------------------------------------------------------------
* comparator_noise.sp  Input pair noise and integration time of the comparator
*------------------------------------------------------------------------------

*==============================================================================
* Comparators
*==============================================================================

* The held comparator sits at the first instant of its integration phase:
* CLK high, and the pair drains and StrongARM outputs held at VDDA by the
* testbench, as the reset left them. Only the input pair and the tail then
* conduct. The holding sources are noiseless and carry the pair's drain
* currents, which the current-controlled sources turn into the output.
* The free comparator, with the same loads, gives the integration time.
xheld  inp  inn  clk_held  outp_held  outn_held  vdda  vssa  gruvic_comparator
xfree  topp topn clk_free  outp_free  outn_free  vdda  vssa  gruvic_comparator

.param vcm  = 0.7
.param edge = 0.1n

*==============================================================================
* Supplies
*==============================================================================

vdda   vdda  0  {vdd}
vssa   vssa  0  0

*==============================================================================
* Held comparator
*==============================================================================

* The differential source is the reference of the input noise.
vcm_held  inn  vssa  {vcm}
vdiff     inp  inn   dc 0 ac 1
vclk_held  clks_held  vssa  {vdd}
rclk_held  clks_held  clk_held  1k

vhold_fp   xheld.fp   vssa  {vdd}
vhold_fn   xheld.fn   vssa  {vdd}
vhold_sap  xheld.sap  vssa  {vdd}
vhold_san  xheld.san  vssa  {vdd}
hsense_p   sense_p  vssa  vhold_fp  1
hsense_n   sense_n  vssa  vhold_fn  1

cwoutp_held  outp_held  vssa  10f
cwoutn_held  outn_held  vssa  10f

*==============================================================================
* Free comparator
*==============================================================================

* Top plates at the common mode through the source resistance, with a MIM
* capacitor of about the DAC's 1.6 pF a side. CLK rises at 2 ns.
vcm_free  cm  vssa  {vcm}
rtopp     cm  topp  25
rtopn     cm  topn  25
xctopp    topp  vssa  cap_cmim  w=33u  l=33u
xctopn    topn  vssa  cap_cmim  w=33u  l=33u
vclk_free  clks_free  vssa  pulse(0 {vdd} 2n {edge} {edge} 4.9n 10n)
rclk_free  clks_free  clk_free  1k

cwoutp_free  outp_free  vssa  10f
cwoutn_free  outn_free  vssa  10f

.control
set num_threads=1

*==============================================================================
* Integration time
*==============================================================================

* From the tail gate at half supply to the StrongARM outputs' common mode
* 0.4 V below VDDA, where the latch PMOS pair turns on and regeneration takes
* over. Each value starts at a failing -1, which a failed measure leaves.
* The failure flag is a variable, because each analysis makes a new plot and
* vectors stay with the plot that made them.
save v(vdda) v(xfree.clkd) v(xfree.sap) v(xfree.san) i(vhold_fp) i(vhold_fn)
+    inoise_spectrum onoise_spectrum inoise_total onoise_total
tran 5p 4n
set failed = 0
let vsup = -1
let t_start = -1
let t_end = -1
meas tran vsup find v(vdda) at=1n
let half = vsup/2
let level = vsup - 0.4
let common = (v(xfree.sap) + v(xfree.san))/2
meas tran t_start when v(xfree.clkd)=$&half rise=1
meas tran t_end when common=$&level fall=1
if (vsup < 0) | (t_start < 0) | (t_end < 0)
  set failed = 1
end
let integration_ps = 1e12*(t_end - t_start)
echo "integration_ps = $&integration_ps"

*==============================================================================
* Noise of the held comparator
*==============================================================================

* The pair must carry its drain current, or the operating point is not the
* integration phase.
op
let drain_p = -i(vhold_fp)
let drain_n = -i(vhold_fn)
let drain_ua = 1e6*(drain_p + drain_n)/2
echo "drain_ua = $&drain_ua"
if (drain_p < 1e-6) | (drain_n < 1e-6)
  set failed = 1
end

noise v(sense_p, sense_n) vdiff dec 40 1 1e12
setplot noise1
wrdata noise.txt inoise_spectrum

if $failed > 0
  echo "comparator noise: a measurement failed"
  quit 1
end
.endc

.end
