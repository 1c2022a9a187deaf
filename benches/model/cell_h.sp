* Half-delay cell H1 to H3 on its real load

* calibrated unit current: C_cal of the cal_ramp (31.6u square, area and edge terms) times vref over T
.param period=15.625u
.param c_cal={cap_carea*31.6*31.6 + 40e-18*4*31.6}
.param iu={c_cal*0.5/period}

* stimulus per side
.param big=0.21
.param small=0.05

* timing
.param slot=15.625u
.param edge=5n
.param gap=5n
.param early=10n
.param f={2*slot}

* supply, references and bias at exactly 1 Iu
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
imaster imaster 0 {iu}
xbias imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* clock phases: A is the sampling slot, B the transfer slot
* The run starts inside slot A, so that the operating point has the cell in unity gain.
vsa sa 0 pulse({vdd} 0 {slot-gap-edge} {edge} {edge} {slot+2*gap} {2*slot})
vsan san 0 pulse(0 {vdd} {slot-gap-edge} {edge} {edge} {slot+2*gap} {2*slot})
vsae sae 0 pulse({vdd} 0 {slot-gap-edge-early} {edge} {edge} {slot+2*gap+early} {2*slot})
vsaen saen 0 pulse(0 {vdd} {slot-gap-edge-early} {edge} {edge} {slot+2*gap+early} {2*slot})
vsb sb 0 pulse(0 {vdd} {slot+gap} {edge} {edge} {slot-2*gap-2*edge} {2*slot})
vsbn sbn 0 pulse({vdd} 0 {slot+gap} {edge} {edge} {slot-2*gap-2*edge} {2*slot})

* gm of the class at this bias: two copies with their outputs held at vcm and 0.5 mV of
* differential input of either sign
vgmpp gmpp vcm 0.25m
vgmpn gmpn vcm -0.25m
vgmop1 gmop1 vcm 0
vgmon1 gmon1 vcm 0
vgmop2 gmop2 vcm 0
vgmon2 gmon2 vcm 0
xgmplus gmpp gmpn gmop1 gmon1 vbn vbn vbp vcn vcp vdd 0 ota nt=7
xgmminus gmpn gmpp gmop2 gmon2 vbn vbn vbp vcn vcp vdd 0 ota nt=7

* input: ten frames at vcm, the last of which gives the offset, then a large and a small step
* It changes in slot B, as the stage before does, and reaches the cell through 10 kOhm.
vinp srcinp 0 pwl(0 {vdd/2} {9*f+1.5*slot} {vdd/2} {9*f+1.5*slot+50n} {vdd/2+big}
+ {10*f+1.5*slot} {vdd/2+big} {10*f+1.5*slot+50n} {vdd/2+small})
vinn srcinn 0 pwl(0 {vdd/2} {9*f+1.5*slot} {vdd/2} {9*f+1.5*slot+50n} {vdd/2-big}
+ {10*f+1.5*slot} {vdd/2-big} {10*f+1.5*slot+50n} {vdd/2-small})
rinp srcinp inp 10k
rinn srcinn inn 10k

* cell under test
xdut inp inn outp outn vcm sa san sae saen sb sbn 0 vbn vbp vcn vcp vdd 0 half_delay

* next cells' sampling branches, as H1 drives them (the largest load of the class)
xnhswp outp nh_p sb sbn vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ H2 or H3, Ci of 12 units: its sampling switch
xnhrstp nh_p vcm sa san vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ returns the plate to vcm in the other slot
xnhpu1 vcm nh_p cap_cmim w=7u l=7u                            $ 12 units of 7u
xnhpu2 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu3 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu4 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu5 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu6 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu7 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu8 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu9 vcm nh_p cap_cmim w=7u l=7u                            $ repeated unit
xnhpu10 vcm nh_p cap_cmim w=7u l=7u                           $ repeated unit
xnhpu11 vcm nh_p cap_cmim w=7u l=7u                           $ repeated unit
xnhpu12 vcm nh_p cap_cmim w=7u l=7u                           $ repeated unit
xnrswp outp nr_p sb sbn vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ R, branch c1 of 7 units: its sampling switch
xnrrstp nr_p vcm sa san vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ returns the plate to vcm in the other slot
xnrpu1 vcm nr_p cap_cmim w=8.6u l=8.6u                        $ 7 units of 8.6u
xnrpu2 vcm nr_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrpu3 vcm nr_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrpu4 vcm nr_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrpu5 vcm nr_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrpu6 vcm nr_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrpu7 vcm nr_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsswp outp ns_p sb sbn vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ S1, branch e10 of 11 units: its sampling switch
xnsrstp ns_p vcm sa san vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ returns the plate to vcm in the other slot
xnspu1 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ 11 units of 8.6u
xnspu2 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu3 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu4 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu5 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu6 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu7 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu8 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu9 vcm ns_p cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnspu10 vcm ns_p cap_cmim w=8.6u l=8.6u                       $ repeated unit
xnspu11 vcm ns_p cap_cmim w=8.6u l=8.6u                       $ repeated unit

xnhswn outn nh_n sb sbn vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ H2 or H3, Ci of 12 units: its sampling switch
xnhrstn nh_n vcm sa san vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ returns the plate to vcm in the other slot
xnhnu1 vcm nh_n cap_cmim w=7u l=7u                            $ 12 units of 7u
xnhnu2 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu3 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu4 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu5 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu6 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu7 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu8 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu9 vcm nh_n cap_cmim w=7u l=7u                            $ repeated unit
xnhnu10 vcm nh_n cap_cmim w=7u l=7u                           $ repeated unit
xnhnu11 vcm nh_n cap_cmim w=7u l=7u                           $ repeated unit
xnhnu12 vcm nh_n cap_cmim w=7u l=7u                           $ repeated unit
xnrswn outn nr_n sb sbn vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ R, branch c1 of 7 units: its sampling switch
xnrrstn nr_n vcm sa san vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ returns the plate to vcm in the other slot
xnrnu1 vcm nr_n cap_cmim w=8.6u l=8.6u                        $ 7 units of 8.6u
xnrnu2 vcm nr_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrnu3 vcm nr_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrnu4 vcm nr_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrnu5 vcm nr_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrnu6 vcm nr_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnrnu7 vcm nr_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsswn outn ns_n sb sbn vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ S1, branch e10 of 11 units: its sampling switch
xnsrstn ns_n vcm sa san vdd 0 tgate wn=0.3u wp=0.6u l=0.3u    $ returns the plate to vcm in the other slot
xnsnu1 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ 11 units of 8.6u
xnsnu2 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu3 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu4 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu5 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu6 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu7 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu8 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu9 vcm ns_n cap_cmim w=8.6u l=8.6u                        $ repeated unit
xnsnu10 vcm ns_n cap_cmim w=8.6u l=8.6u                       $ repeated unit
xnsnu11 vcm ns_n cap_cmim w=8.6u l=8.6u                       $ repeated unit

* start the outputs at vcm, so that the sense capacitors start at their settled charge
.ic v(outp)={vdd/2} v(outn)={vdd/2}

* chgtol 1e-15, a thousandth of the charge of 1 mV on 1 pF, lets quiet stretches take longer steps.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-15
.save v(outp) v(outn) v(inp) v(inn) i(vgmop1) i(vgmon1) i(vgmop2) i(vgmon2)

.control
* Largest step 100 ns, a sixth of the shortest settling time constant read here (about 0.6 us at
* slow); the edges and the slewing take shorter steps of their own.
tran 2n 375u 0 100n

* gm at the end of the run
let gmdiff1 = i(vgmop1) - i(vgmon1)
let gmdiff2 = i(vgmop2) - i(vgmon2)
meas tran gm1 find gmdiff1 at=312.48u
meas tran gm2 find gmdiff2 at=312.48u
let gm_cell_h = abs(gm1 - gm2)/0.5m/2

* offset at the end of the transfer slot with the input at vcm, and its change over a frame
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran offset_v find vod at=312.48u
meas tran offset_early_v find vod at=281.23u
let offset_mv_h = offset_v*1e3
let offset_drift_uv_h = abs(offset_v - offset_early_v)*1e6

* ideal transfer from the counts: the input sampled at the end of slot A times Ci/Ci
meas tran vin_big find vid at=328.095u
meas tran vin_small find vid at=359.345u
let ideal_big = 1*vin_big
let ideal_small = 1*vin_small

* static gain at the end of the transfer slot
meas tran vout_big find vod at=343.73u
meas tran vout_small find vod at=374.98u
let gain_h = (vout_small - offset_v)/ideal_small
let gain_big_h = (vout_big - offset_v)/ideal_big

* slew: mean slope of the large step between 20% and 70% of its final value
let share_big = (vod - offset_v)/(vout_big - offset_v)
meas tran t20 when share_big=0.2 rise=1 from=328.125u
meas tran t70 when share_big=0.7 rise=1 from=328.125u
let slew_h = 0.5*abs(vout_big - offset_v)/(t70 - t20)

* linear settling of the small step from 90% to 99% of its final value, and from 50% to 90%
let share_small = (vod - offset_v)/(vout_small - offset_v)
meas tran t50 when share_small=0.5 rise=1 from=359.375u
meas tran t90 when share_small=0.9 rise=1 from=359.375u
meas tran t99 when share_small=0.99 rise=1 from=359.375u
let tau_h = (t99 - t90)/ln(10)
let tau_early_h = (t90 - t50)/ln(5)

* effective load, with beta from the counts
let beta_h = 1
let cload_h = gm_cell_h*beta_h*tau_h
print gm_cell_h offset_mv_h offset_drift_uv_h gain_h gain_big_h
print slew_h tau_h tau_early_h beta_h cload_h
.endc
.end
