start-up of the bias reference in the whole circuit
.include circuits/filter_core.sp
.include circuits/atrimscfilter.sp
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 xtrtol=7

* supplies ramped in 5 us, as in the whole-circuit benches, and in 1 ms
vfast vdd_fast 0 pwl(0 0 5u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})

* references follow their supply, each through 10 kOhm
bcm_fast vcm_fast_src 0 v=v(vdd_fast)/2
rcm_fast vcm_fast_src vcm_fast 10k
bref_fast vref_fast_src 0 v=min(v(vdd_fast), 0.5)
rref_fast vref_fast_src vref_fast 10k
bcm_slow vcm_slow_src 0 v=v(vdd_slow)/2
rcm_slow vcm_slow_src vcm_slow 10k
bref_slow vref_slow_src 0 v=min(v(vdd_slow), 0.5)
rref_slow vref_slow_src vref_slow 10k

* clock held low and reset held, so the search holds its reset code
* Under reset the clock moves only the multiplexer phases, which reach no bias line, and a running
* clock made this run cost over ten minutes.
rclk_fast clk_fast 0 1k
rclk_slow clk_slow 0 1k
rrst_fast rst_fast 0 1k
rrst_slow rst_slow 0 1k

* the whole circuit at rest, inputs at vcm, outputs on 1 pF
rinp_fast vcm_fast inp_fast 10k
rinn_fast vcm_fast inn_fast 10k
xfast inp_fast inn_fast outp_fast outn_fast vcm_fast vref_fast clk_fast rst_fast frame_fast done_fast
+ c0_fast c1_fast c2_fast c3_fast c4_fast vdd_fast 0 atrimscfilter
cop_fast outp_fast 0 1p
con_fast outn_fast 0 1p
* The second copy leaves the search out, because ngspice runs one Icarus instance at a time. Under
* reset the search holds every code and control line low, so those pins go to vss here.
rinp_slow vcm_slow inp_slow 10k
rinn_slow vcm_slow inn_slow 10k
xdecap_slow vcm_slow 0 cap_cmim w=36u l=36u
xclk_slow clk_slow rst_slow sa san sae saen sb sbn sbe sben ma man mb mbn frame_slow vdd_slow 0 clockgen
xref_slow praw vdd_slow 0 bias
xdac_slow praw imaster 0 0 0 0 0 0 vdd_slow 0 trim_dac
xlines_slow imaster vbr vbn vbp vcn vcp vdd_slow 0 bias_lines
xramp_slow vbr vref_slow 0 vdd_slow vdd_slow 0 ramp 0 vdd_slow vdd_slow 0 cal_ramp
xcmp_slow ramp vref_slow 0 0 decision vdd_slow 0 strongarm
xrstinv_slow rsth_slow rst_slow vdd_slow 0 sg13g2_inv_1
xcore_slow inp_slow inn_slow outp_slow outn_slow vcm_slow sa san sae saen sb sbn sbe sben ma man mb mbn rsth_slow
+ vbn vbp vcn vcp vdd_slow 0 filter_core
cop_slow outp_slow 0 1p
con_slow outn_slow 0 1p

.control
* link the compiled search into the run folder, where ivlng looks for it
shell ln -sf "$ROOT/build/cal_sar/cal_sar.vvp" cal_sar.vvp

* The core current is v(ns) over the reference's resistor string, so ns settles as the current does.
save xfast.xref.ns xref_slow.ns vfast#branch vslow#branch

* Keep the tight tolerances for the whole run: the kit latch's bifurcation near 0.3 V of the slow
* supply needs them, and ngspice keeps a running transient's tolerances through stop and resume.
tran 2u 1.15m

* last time outside 2 % of the final value, for the core current (v(ns) over the resistor string)
* and for the supply current of every OTA and line, from the end of each ramp
let ifast = v(xfast.xref.ns)
let islow = v(xref_slow.ns)
let sfast = -i(vfast)
let sslow = -i(vslow)
let n = length(time)
let final_fast = ifast[n-1]
let final_slow = islow[n-1]
let supply_fast = sfast[n-1]
let supply_slow = sslow[n-1]
let settle_fast_us = 0
let settle_slow_us = 0
let lines_fast_us = 0
let lines_slow_us = 0
let k = 0
while k < n
  if abs(ifast[k] - final_fast) > 0.02*abs(final_fast)
    let settle_fast_us = (time[k] - 5u)*1e6
  end
  if abs(islow[k] - final_slow) > 0.02*abs(final_slow)
    let settle_slow_us = (time[k] - 1m)*1e6
  end
  if abs(sfast[k] - supply_fast) > 0.02*supply_fast
    let lines_fast_us = (time[k] - 5u)*1e6
  end
  if abs(sslow[k] - supply_slow) > 0.02*supply_slow
    let lines_slow_us = (time[k] - 1m)*1e6
  end
  let k = k + 1
end

* A value already settled when its ramp ends counts as zero.
let settle_fast_us = max(settle_fast_us, 0)
let settle_slow_us = max(settle_slow_us, 0)
let lines_fast_us = max(lines_fast_us, 0)
let lines_slow_us = max(lines_slow_us, 0)
let settle_us = max(settle_fast_us, settle_slow_us)
let lines_us = max(lines_fast_us, lines_slow_us)
let ns_fast_mv = final_fast*1e3
let ns_slow_mv = final_slow*1e3
let supply_ua = min(supply_fast, supply_slow)*1e6
print ns_fast_mv ns_slow_mv settle_fast_us settle_slow_us settle_us
print lines_fast_us lines_slow_us lines_us supply_ua
.endc
.end
