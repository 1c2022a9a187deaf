* Drawn half-delay settling and overshoot on its real load

* loads and bias, per side
.param load_units=52
.param bias_scale=0.94
.param step=0.21
* The measures in the control section take the step as 0.21 V.
* load: the largest H output load, 39 Cu of 7u units with the summers at 8.6u, plus a third

* timing
.param slot=15.625u
.param edge=5n
.param gap=5n
.param early=10n

.include circuits/tgate.sp
.include circuits/ota.sp
.include circuits/sc_cmfb.sp
.include circuits/bias_lines.sp
.include circuits/half_delay.sp

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* bias: 1 Iu is what calibration delivers at this corner's MIM (C_cal*vref/T), then 6% low
.param iu={48n*cap_carea/1.5e-15}
imaster imaster 0 {bias_scale*iu}
xbias imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* clock phases: A is the sampling slot, B the hold slot
* The run starts inside slot A, so that the operating point has the cell in unity gain and cmfb
* joined to vbn through the open refresh switch's leakage.
vsa sa 0 pulse({vdd} 0 {slot-gap-edge} {edge} {edge} {slot+2*gap} {2*slot})
vsan san 0 pulse(0 {vdd} {slot-gap-edge} {edge} {edge} {slot+2*gap} {2*slot})
vsae sae 0 pulse({vdd} 0 {slot-gap-edge-early} {edge} {edge} {slot+2*gap+early} {2*slot})
vsaen saen 0 pulse(0 {vdd} {slot-gap-edge-early} {edge} {edge} {slot+2*gap+early} {2*slot})
vsb sb 0 pulse(0 {vdd} {slot+gap} {edge} {edge} {slot-2*gap-2*edge} {2*slot})
vsbn sbn 0 pulse({vdd} 0 {slot+gap} {edge} {edge} {slot-2*gap-2*edge} {2*slot})

* input: ten frames at vcm, the last of which gives the offset, then steps of +step, -step, +step
* It changes in slot B, as the stage before does, and reaches the cell through 10 kOhm.
.param f=2*slot
vinp srcp 0 pwl(0 {vdd/2} {9*f+1.5*slot} {vdd/2} {9*f+1.5*slot+50n} {vdd/2+step}
+ {10*f+1.5*slot} {vdd/2+step} {10*f+1.5*slot+50n} {vdd/2-step}
+ {11*f+1.5*slot} {vdd/2-step} {11*f+1.5*slot+50n} {vdd/2+step})
vinn srcn 0 pwl(0 {vdd/2} {9*f+1.5*slot} {vdd/2} {9*f+1.5*slot+50n} {vdd/2-step}
+ {10*f+1.5*slot} {vdd/2-step} {10*f+1.5*slot+50n} {vdd/2+step}
+ {11*f+1.5*slot} {vdd/2+step} {11*f+1.5*slot+50n} {vdd/2-step})
rsrcp srcp inp 10k
rsrcn srcn inn 10k

* cell under test
xdut inp inn outp outn vcm sa san sae saen sb sbn 0 vbn vbp vcn vcp vdd 0 half_delay

* next cells' sampling capacitors: joined to the output in slot B, reset to vcm in slot A
xloadswp outp loadp sb sbn vdd 0 tgate wn=1u wp=2u l=0.3u
xloadswn outn loadn sb sbn vdd 0 tgate wn=1u wp=2u l=0.3u
xloadrstp loadp vcm sa san vdd 0 tgate wn=1u wp=2u l=0.3u
xloadrstn loadn vcm sa san vdd 0 tgate wn=1u wp=2u l=0.3u
xloadp vcm loadp cap_cmim w={7u*sqrt(load_units)} l={7u*sqrt(load_units)}
xloadn vcm loadn cap_cmim w={7u*sqrt(load_units)} l={7u*sqrt(load_units)}

* start the outputs at vcm, so that the sense capacitors start at their settled charge
.ic v(outp)={vdd/2} v(outn)={vdd/2}

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vcm)

.control
* Cap the step at 100 ns, which reads the nearly still output at the slot ends within a microvolt.
tran 2n 406.25u 0 100n

* offset at the end of the hold slot with the input at vcm
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran offset_v find vod at=10*31.25u-20n
meas tran cm_err_v find vocm at=10*31.25u-20n
meas tran droop_v find vod at=10*31.25u-8u
let droop_uv = abs(offset_v - droop_v)*1e6
let offset_mv = offset_v*1e3
let cm_err_mv = cm_err_v*1e3

* settling error at the end of each hold slot after a step
meas tran v1 find vod at=11*31.25u-20n
meas tran v2 find vod at=12*31.25u-20n
meas tran v3 find vod at=13*31.25u-20n
let e1 = abs(v1 - offset_v - 2*0.21)/(2*0.21)
let e2 = abs(v2 - offset_v + 2*0.21)/(2*0.21)
let e3 = abs(v3 - offset_v - 2*0.21)/(2*0.21)
let settle_err_pct = 100*max(e1, max(e2, e3))

* slewing: the output slope falls to half its peak in the first step's hold slot
* Skip the first 0.3 us, where the load's charge sharing makes a fast edge.
let dvod = deriv(vod)
meas tran sr_peak max dvod from=10*31.25u+15.625u+0.3u to=11*31.25u-0.2u
let half_sr = dvod - sr_peak/2
meas tran t_slew when half_sr=0 fall=1 from=10*31.25u+15.625u+0.3u
let slew_pct = 100*(t_slew - 10*31.25u - 15.625u)/15.625u
let sr_v_per_us = sr_peak/2*1e-6

* change over the last microsecond of each hold slot, a bound on what is still settling
meas tran w1 find vod at=11*31.25u-1.02u
meas tran w2 find vod at=12*31.25u-1.02u
meas tran w3 find vod at=13*31.25u-1.02u
let tail_pct = 100*max(abs(v1 - w1), max(abs(v2 - w2), abs(v3 - w3)))/(2*0.21)

* overshoot in each step's hold slot: differential beyond the settled value, common mode either way
meas tran peak1 max vod from=10*31.25u+15.625u to=11*31.25u-20n
meas tran peak2 min vod from=11*31.25u+15.625u to=12*31.25u-20n
meas tran peak3 max vod from=12*31.25u+15.625u to=13*31.25u-20n
let dm_overshoot_pct = 100*max(peak1 - v1, max(v2 - peak2, peak3 - v3))/(2*0.21)
meas tran cm1 find vocm at=11*31.25u-20n
meas tran cm2 find vocm at=12*31.25u-20n
meas tran cm3 find vocm at=13*31.25u-20n
meas tran cmhigh1 max vocm from=10*31.25u+15.625u to=11*31.25u-20n
meas tran cmhigh2 max vocm from=11*31.25u+15.625u to=12*31.25u-20n
meas tran cmhigh3 max vocm from=12*31.25u+15.625u to=13*31.25u-20n
meas tran cmlow1 min vocm from=10*31.25u+15.625u to=11*31.25u-20n
meas tran cmlow2 min vocm from=11*31.25u+15.625u to=12*31.25u-20n
meas tran cmlow3 min vocm from=12*31.25u+15.625u to=13*31.25u-20n
let cm1_mv = max(cmhigh1 - cm1, cm1 - cmlow1)*1e3
let cm2_mv = max(cmhigh2 - cm2, cm2 - cmlow2)*1e3
let cm3_mv = max(cmhigh3 - cm3, cm3 - cmlow3)*1e3
let cm_overshoot_mv = max(cm1_mv, max(cm2_mv, cm3_mv))

print offset_mv cm_err_mv droop_uv settle_err_pct tail_pct slew_pct sr_v_per_us dm_overshoot_pct cm_overshoot_mv
.endc
.end
