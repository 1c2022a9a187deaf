* Output summer S0 on its real load
* S0 drives the output through the multiplexer onto 1 pF, and S1 holds the other side of it.

* calibrated unit current: C_cal of the cal_ramp (31.6u square, area and edge terms) times vref over T
.param period=15.625u
.param c_cal={cap_carea*31.6*31.6 + 40e-18*4*31.6}
.param iu={c_cal*0.5/period}
.param bias_scale=1

* input per side: the three branches add to 29/20 of it at the output
.param big=0.1448
.param small=0.0345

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

* inputs: four frames at vcm, the last of which gives the offset, then a large and a small step
* S0's input changes in slot B and S1's stays at vcm, each through 10 kOhm.
vs0p srcs0p 0 pwl(0 {vdd/2} {3*f+1.5*slot} {vdd/2} {3*f+1.5*slot+50n} {vdd/2+big}
+ {4*f+1.5*slot} {vdd/2+big} {4*f+1.5*slot+50n} {vdd/2+small})
vs0n srcs0n 0 pwl(0 {vdd/2} {3*f+1.5*slot} {vdd/2} {3*f+1.5*slot+50n} {vdd/2-big}
+ {4*f+1.5*slot} {vdd/2-big} {4*f+1.5*slot+50n} {vdd/2-small})
vs1p srcs1p 0 {vdd/2}
vs1n srcs1n 0 {vdd/2}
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

* gm of the class's own amplifier: S1, with its input at vcm, takes 5 nA into one output and out
* of the other in its sampling slot of frame 2. In unity gain the differential output then moves by
* 2 i/gm; the amplifier's finite gain adds 1/a0 to that, under 0.05%. S1 samples again in every
* frame, so the disturbance has gone by the frames that S0 is measured in.
igm o1p o1n pulse(0 5n {5*slot+0.2u} 5n 5n {slot-0.5u} 1)

* start the outputs at vcm, so that the sense capacitors start at their settled charge
.ic v(o0p)={vdd/2} v(o0n)={vdd/2} v(o1p)={vdd/2} v(o1n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* chgtol 1e-15, a thousandth of the charge of 1 mV on 1 pF, lets quiet stretches take longer steps.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-15
.save v(o0p) v(o0n) v(o1p) v(o1n) v(s0p0) v(s0n0) v(outp) v(outn)

.control
* Largest step 100 ns, under a seventh of the shortest settling time constant read here (about
* 0.75 us at slow); the edges and the slewing take shorter steps of their own.
tran 2n 187.5u 0 100n

* gm from S1's output with and without the current, at the end of two sampling slots
let vodgm = v(o1p) - v(o1n)
meas tran vgm_off find vodgm at=62.1u
meas tran vgm_on find vodgm at=93.35u
let gm_cell_s = 2*5n/abs(vgm_on - vgm_off)

* offset at the end of the transfer slot with the input at vcm, and its change over a frame
let vod = v(o0p) - v(o0n)
let vid = v(s0p0) - v(s0n0)
meas tran offset_v find vod at=124.98u
meas tran offset_early_v find vod at=93.73u
let offset_mv_s = offset_v*1e3
let offset_drift_uv_s = abs(offset_v - offset_early_v)*1e6

* ideal transfer from the counts: the input sampled at the end of slot A times (e00 + e01 + e02)/cf
meas tran vin_big find vid at=140.595u
meas tran vin_small find vid at=171.845u
let ideal_big = (3 + 18 + 8)/20*vin_big
let ideal_small = (3 + 18 + 8)/20*vin_small

* static gain at the end of the transfer slot, with the output joined to the 1 pF since mid-slot
meas tran vout_big find vod at=156.23u
meas tran vout_small find vod at=187.48u
let gain_s = (vout_small - offset_v)/ideal_small
let gain_big_s = (vout_big - offset_v)/ideal_big

* slew: mean slope of the large step between 20% and 70% of the value it reaches before the
* multiplexer joins
meas tran vmid_big find vod at=148.3u
let share_big = (vod - offset_v)/(vmid_big - offset_v)
meas tran t20 when share_big=0.2 rise=1 from=140.625u
meas tran t70 when share_big=0.7 rise=1 from=140.625u
let slew_s = 0.5*abs(vmid_big - offset_v)/(t70 - t20)

* linear settling of the small step from 75% to 97.5% of the value it reaches before the
* multiplexer joins at mid-slot, and from 50% to 90%
meas tran vmid find vod at=179.55u
let share_small = (vod - offset_v)/(vmid - offset_v)
meas tran t50 when share_small=0.5 rise=1 from=171.875u
meas tran t75 when share_small=0.75 rise=1 from=171.875u
meas tran t90 when share_small=0.9 rise=1 from=171.875u
meas tran t975 when share_small=0.975 rise=1 from=171.875u
let tau_s = (t975 - t75)/ln(10)
let tau_early_s = (t90 - t50)/ln(5)

* settling after the multiplexer joins the 1 pF: the error 5 us and 2 us before the slot ends
meas tran vmux1 find vod at=182.48u
meas tran vmux2 find vod at=185.48u
let tau_mux_s = 3u/ln(abs((vmux1 - vout_small)/(vmux2 - vout_small)))
let mux_step_pct_s = 100*(vout_small - vmid)/ideal_small

* effective load, with beta from the counts
let beta_s = 20/(20 + 3 + 18 + 8)
let cload_s = gm_cell_s*beta_s*tau_s
let cload_mux_s = gm_cell_s*beta_s*tau_mux_s
print gm_cell_s offset_mv_s offset_drift_uv_s gain_s gain_big_s
print slew_s tau_s tau_early_s tau_mux_s mux_step_pct_s beta_s cload_s cload_mux_s
.endc
.end
