* Output summer settling on its real load

* bias and swing
.param bias_scale=0.94
.param big=0.1448
* big per side on all three branches gives 29/20 of it, 0.21 V per side, at the output. The
* measures in the control section take the output step as 0.42 V.

.include circuits/tgate.sp
.include circuits/ota.sp
.include circuits/sc_cmfb.sp
.include circuits/bias_lines.sp
.include circuits/summer_s0.sp
.include circuits/summer_s1.sp
.include circuits/out_mux.sp

* bias: 1 Iu is what calibration delivers at this corner's MIM (C_cal*vref/T), then 6% low
.param iu={48n*cap_carea/1.5e-15}

* timing
.param slot=15.625u
.param edge=5n
.param gap=5n
.param early=10n
.param f={2*slot}

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
imaster imaster 0 {bias_scale*iu}
xbias imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* clock phases
* S0 samples in slot A and transfers in slot B, and S1 the reverse, as S1 and S0 do in the filter.
* The multiplexer joins each summer to the output in the second half of its transfer slot. The run
* starts inside slot A, so that the operating point has S0 in unity gain.
vsa sa 0 pulse({vdd} 0 {slot-gap-edge} {edge} {edge} {slot+2*gap} {2*slot})
vsan san 0 pulse(0 {vdd} {slot-gap-edge} {edge} {edge} {slot+2*gap} {2*slot})
vsae sae 0 pulse({vdd} 0 {slot-gap-edge-early} {edge} {edge} {slot+2*gap+early} {2*slot})
vsaen saen 0 pulse(0 {vdd} {slot-gap-edge-early} {edge} {edge} {slot+2*gap+early} {2*slot})
vsb sb 0 pulse(0 {vdd} {slot+gap} {edge} {edge} {slot-2*gap-2*edge} {2*slot})
vsbn sbn 0 pulse({vdd} 0 {slot+gap} {edge} {edge} {slot-2*gap-2*edge} {2*slot})
vsbe sbe 0 pulse(0 {vdd} {slot+gap} {edge} {edge} {slot-2*gap-2*edge-early} {2*slot})
vsben sben 0 pulse({vdd} 0 {slot+gap} {edge} {edge} {slot-2*gap-2*edge-early} {2*slot})
vm0 m0 0 pulse(0 {vdd} {1.5*slot} {edge} {edge} {0.5*slot-gap-3*edge} {2*slot})
vm0n m0n 0 pulse({vdd} 0 {1.5*slot} {edge} {edge} {0.5*slot-gap-3*edge} {2*slot})
vm1 m1 0 pulse(0 {vdd} {0.5*slot} {edge} {edge} {0.5*slot-gap-3*edge} {2*slot})
vm1n m1n 0 pulse({vdd} 0 {0.5*slot} {edge} {edge} {0.5*slot-gap-3*edge} {2*slot})

* inputs: four frames at vcm, then three frames in which S0 and S1 give opposite outputs
* S0's input changes in slot B and S1's in slot A, as the stages before them do, each through
* 10 kOhm. The output then swings by 0.84 V at each handover but one, where it stays.
vs0p srcs0p 0 pwl(0 {vdd/2} {3*f+1.5*slot} {vdd/2} {3*f+1.5*slot+50n} {vdd/2+big}
+ {5*f+1.5*slot} {vdd/2+big} {5*f+1.5*slot+50n} {vdd/2-big})
vs0n srcs0n 0 pwl(0 {vdd/2} {3*f+1.5*slot} {vdd/2} {3*f+1.5*slot+50n} {vdd/2-big}
+ {5*f+1.5*slot} {vdd/2-big} {5*f+1.5*slot+50n} {vdd/2+big})
vs1p srcs1p 0 pwl(0 {vdd/2} {4*f+0.5*slot} {vdd/2} {4*f+0.5*slot+50n} {vdd/2-big}
+ {6*f+0.5*slot} {vdd/2-big} {6*f+0.5*slot+50n} {vdd/2+big})
vs1n srcs1n 0 pwl(0 {vdd/2} {4*f+0.5*slot} {vdd/2} {4*f+0.5*slot+50n} {vdd/2+big}
+ {6*f+0.5*slot} {vdd/2+big} {6*f+0.5*slot+50n} {vdd/2-big})
rs0p0 srcs0p s0p0 10k
rs0p1 srcs0p s0p1 10k
rs0p2 srcs0p s0p2 10k
rs0n0 srcs0n s0n0 10k
rs0n1 srcs0n s0n1 10k
rs0n2 srcs0n s0n2 10k
rs1p0 srcs1p s1p0 10k
rs1p1 srcs1p s1p1 10k
rs1p2 srcs1p s1p2 10k
rs1n0 srcs1n s1n0 10k
rs1n1 srcs1n s1n1 10k
rs1n2 srcs1n s1n2 10k

* output summers, the multiplexer and the 1 pF load of each output
xs0 s0p0 s0n0 s0p1 s0n1 s0p2 s0n2 o0p o0n vcm sa san sae saen sb sbn 0 vbn vbp vcn vcp vdd 0 summer_s0
xs1 s1p0 s1n0 s1p1 s1n1 s1p2 s1n2 o1p o1n vcm sb sbn sbe sben sa san 0 vbn vbp vcn vcp vdd 0 summer_s1
xmux o0p o0n o1p o1n outp outn m0 m0n m1 m1n vdd 0 out_mux
cloadp outp 0 1p
cloadn outn 0 1p

* start the outputs at vcm, so that the sense capacitors start at their settled charge
.ic v(o0p)={vdd/2} v(o0n)={vdd/2} v(o1p)={vdd/2} v(o1n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* chgtol 1e-15, a thousandth of the charge of 1 mV on 1 pF, lets quiet stretches take longer steps.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-15
.save v(o0p) v(o0n) v(o1p) v(o1n) v(outp) v(outn)

.control
* Largest step 100 ns: the slewing and settling edges take shorter steps of their own, and the
* slow drift that the tail reads at the ends of the slots is smooth over 100 ns.
tran 2n 234.375u 0 100n

* transfer slots: S0 in slots 9, 11 and 13, S1 in slots 10, 12 and 14 (slot k ends at (k+1)*15.625 us)
let vod0 = v(o0p) - v(o0n)
let vod1 = v(o1p) - v(o1n)

* change over the last microsecond of each transfer slot, in percent of the 0.42 V step
meas tran e9 find vod0 at=156.23u
meas tran w9 find vod0 at=155.23u
meas tran e11 find vod0 at=187.48u
meas tran w11 find vod0 at=186.48u
meas tran e13 find vod0 at=218.73u
meas tran w13 find vod0 at=217.73u
meas tran e10 find vod1 at=171.855u
meas tran w10 find vod1 at=170.855u
meas tran e12 find vod1 at=203.105u
meas tran w12 find vod1 at=202.105u
meas tran e14 find vod1 at=234.355u
meas tran w14 find vod1 at=233.355u
let tail_s0_pct = 100*max(abs(e9 - w9), max(abs(e11 - w11), abs(e13 - w13)))/0.42
let tail_s1_pct = 100*max(abs(e10 - w10), max(abs(e12 - w12), abs(e14 - w14)))/0.42
let tail_pct = max(tail_s0_pct, tail_s1_pct)

* slewing: the slope falls to half its peak in the first half of the slot, up to 0.1 us before the
* multiplexer joins, whose gate edge kicks the output. The output first jumps up to 0.2 V the wrong
* way as the input plates return to vcm, so take the peak from where it crosses zero on its way.
let d9 = deriv(vod0)
meas tran z9 when vod0=0 rise=1 from=140.65u
meas tran p9 max d9 from={z9} to=148.3375u
let h9 = d9 - p9/2
meas tran t9 when h9=0 fall=1 from={z9}
let d10 = -deriv(vod1)
meas tran z10 when vod1=0 fall=1 from=156.275u
meas tran p10 max d10 from={z10} to=163.9625u
let h10 = d10 - p10/2
meas tran t10 when h10=0 fall=1 from={z10}
let d13 = -deriv(vod0)
meas tran z13 when vod0=0 fall=1 from=203.15u
meas tran p13 max d13 from={z13} to=210.8375u
let h13 = d13 - p13/2
meas tran t13 when h13=0 fall=1 from={z13}
let d14 = deriv(vod1)
meas tran z14 when vod1=0 rise=1 from=218.775u
meas tran p14 max d14 from={z14} to=226.4625u
let h14 = d14 - p14/2
meas tran t14 when h14=0 fall=1 from={z14}
let slew_s0_pct = 100*max(t9 - 140.625u, t13 - 203.125u)/15.625u
let slew_s1_pct = 100*max(t10 - 156.25u, t14 - 218.75u)/15.625u
let slew_pct = max(slew_s0_pct, slew_s1_pct)
let sr_v_per_us = max(max(p9, p10), max(p13, p14))*1e-6

* offset at the end of the last quiet transfer slot of each summer
meas tran offset0 find vod0 at=124.98u
meas tran offset1 find vod1 at=140.605u
let offset_mv = 1e3*max(abs(offset0), abs(offset1))

* S0 at the end of slot 11, after a 0.84 V handover, against slot 13 of the opposite sign, after none
let handover_err_pct = 100*abs((e11 - offset0) + (e13 - offset0))/0.42

print offset_mv tail_s0_pct tail_s1_pct tail_pct handover_err_pct slew_s0_pct slew_s1_pct slew_pct sr_v_per_us
.endc
.end
