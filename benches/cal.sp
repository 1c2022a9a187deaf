calibration of the bias against c_cal
.include circuits/bias.sp
.include circuits/trim_dac.sp
.include circuits/bias_lines.sp
.include circuits/cal_ramp.sp
.include circuits/strongarm.sp
.include circuits/cal_sar.sp
.include circuits/ota.sp
* Restore trtol, which d_cosim lowers to 1, and keep abstol and chgtol well under their defaults.
* With the defaults a seed could stop with a time step too small while the comparator resolved a
* ramp a few mV from vref. chgtol 1e-16 gave the same figures with a third more time points.
* A 1 TOhm shunt at every node lets seed 4 at slow past the supply ramp, where it stopped with a
* time step too small at 3 us; it adds 0.5 pA at most to the ramp node.
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-15 xtrtol=7 rshunt=1e12
.param period=15.625u

* supply and stimulus
* Ramp the supply and the references from zero, as in the whole-circuit benches. The operating point
* is then the trivial one at zero volts, and the reference starts through its own start-up circuit.
* On a static supply Newton's method found no operating point, and the fallback left the search's
* latches in whatever state it reached.
vsup vdd 0 pwl(0 0 5u {vdd})
vclk clk_src 0 pulse(0 {vdd} {period-2.5n} 5n 5n {period/2-5n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 10u 0 10.005u {vdd})
rrst rst_src rst_n 1k
vvref vref_src 0 pwl(0 0 5u 0.5)
rvref vref_src vref 10k
vvcm vcm_src 0 pwl(0 0 5u {vdd/2})
rvcm vcm_src vcm 10k

* reference and trim
* The master current reaches the lines through a 0 V source, since the ramp copy is off after cal_done.
xbias praw vdd 0 bias
xdac praw dac code0 code1 code2 code3 code4 half_on vdd 0 trim_dac
vmaster imaster dac 0
xlines imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* ramp, comparator and search
vcopy vdd copy_src 0
vrampsup vdd ramp_vdd 0
vramp cbot 0 0
xramp vbr vref window windowb ramp_reset cal_done ramp cbot copy_src ramp_vdd 0 cal_ramp
xcmp ramp vref strobe cmp_clk decision vdd 0 strongarm
xsar clk rst_n decision code0 code1 code2 code3 code4 window windowb ramp_reset strobe cmp_clk
+ half_on cal_done vdd 0 cal_sar

* one ota of each class the filter uses
* H1 to H3 and R have a tail of 7 Iu, S0 and S1 of 6 Iu, H4 and H5 of 4 Iu.
vota7 vdd vdd7 0
xota7 vcm vcm vcm vcm vbn vbn vbp vcn vcp vdd7 0 ota nt=7
vota6 vdd vdd6 0
xota6 vcm vcm vcm vcm vbn vbn vbp vcn vcp vdd6 0 ota nt=6
vota4 vdd vdd4 0
xota4 vcm vcm vcm vcm vbn vbn vbp vcn vcp vdd4 0 ota nt=4

.control
* link the compiled search into the run folder, where ivlng looks for it
shell ln -sf "$ROOT/build/cal_sar/cal_sar.vvp" cal_sar.vvp

save rst_n cal_done ramp vramp#branch vcopy#branch vrampsup#branch vmaster#branch
+ vota7#branch vota6#branch vota4#branch
+ code0 code1 code2 code3 code4 window strobe cmp_clk decision vbr praw vdd
* Run 100 us past cal_done, so that the last 50 us, where the currents are read, start after the
* lines have settled from the code step and the ramp branch turning off (about 30 us at tt).
* Steps of up to 500 ns move no figure by more than 0.004 percentage points against 100 ns.
tran 500n 380u

* cycles from reset release to cal_done
meas tran t_done when v(cal_done)=0.6 rise=1
let cycles = (t_done - 10u)/15.625u
print cycles

* supply of the ramp branch before and after cal_done
meas tran copy_on avg i(vcopy) from={t_done-5u} to=t_done
meas tran rampsup_on avg i(vrampsup) from={t_done-5u} to=t_done
meas tran copy_off avg i(vcopy) from=330u to=380u
meas tran rampsup_off avg i(vrampsup) from=330u to=380u
meas tran vsup_end find v(vdd) at=380u
let ramp_on_na = (copy_on + rampsup_on)*1e9
let ramp_off_na = (copy_off + rampsup_off)*1e9
let ramp_saved_nw = (ramp_on_na - ramp_off_na)*vsup_end

* largest class against the master current across cal_done, which also steps the code and the half unit
meas tran master_on avg i(vmaster) from={t_done-5u} to=t_done
meas tran master_off avg i(vmaster) from=330u to=380u
meas tran ota_on avg i(vota7) from={t_done-5u} to=t_done
meas tran ota_off avg i(vota7) from=330u to=380u
let line_shift_pct = ((ota_off/master_off)/(ota_on/master_on) - 1)*100
print ramp_on_na ramp_off_na ramp_saved_nw line_shift_pct

* copy current drift inside each window and charge that reaches c_cal
let drift_worst_pct = 0
let charge_worst_pct = 0
meas tran w1_on when v(window)=0.6 rise=1
meas tran w1_off when v(window)=0.6 fall=1
meas tran i1_first avg i(vcopy) from={w1_on+0.5u} to={w1_on+1.5u}
meas tran i1_last avg i(vcopy) from={w1_off-1u} to={w1_off}
meas tran qcopy1 integ i(vcopy) from=w1_on to=w1_off
meas tran qcap1 integ i(vramp) from=w1_on to=w1_off
let drift1_pct = (i1_last - i1_first)/i1_last*100
let charge1_pct = (qcap1 - qcopy1)/qcopy1*100
let drift_worst_pct = max(drift_worst_pct, abs(drift1_pct))
let charge_worst_pct = max(charge_worst_pct, abs(charge1_pct))
meas tran w2_on when v(window)=0.6 rise=2
meas tran w2_off when v(window)=0.6 fall=2
meas tran i2_first avg i(vcopy) from={w2_on+0.5u} to={w2_on+1.5u}
meas tran i2_last avg i(vcopy) from={w2_off-1u} to={w2_off}
meas tran qcopy2 integ i(vcopy) from=w2_on to=w2_off
meas tran qcap2 integ i(vramp) from=w2_on to=w2_off
let drift2_pct = (i2_last - i2_first)/i2_last*100
let charge2_pct = (qcap2 - qcopy2)/qcopy2*100
let drift_worst_pct = max(drift_worst_pct, abs(drift2_pct))
let charge_worst_pct = max(charge_worst_pct, abs(charge2_pct))
meas tran w3_on when v(window)=0.6 rise=3
meas tran w3_off when v(window)=0.6 fall=3
meas tran i3_first avg i(vcopy) from={w3_on+0.5u} to={w3_on+1.5u}
meas tran i3_last avg i(vcopy) from={w3_off-1u} to={w3_off}
meas tran qcopy3 integ i(vcopy) from=w3_on to=w3_off
meas tran qcap3 integ i(vramp) from=w3_on to=w3_off
let drift3_pct = (i3_last - i3_first)/i3_last*100
let charge3_pct = (qcap3 - qcopy3)/qcopy3*100
let drift_worst_pct = max(drift_worst_pct, abs(drift3_pct))
let charge_worst_pct = max(charge_worst_pct, abs(charge3_pct))
meas tran w4_on when v(window)=0.6 rise=4
meas tran w4_off when v(window)=0.6 fall=4
meas tran i4_first avg i(vcopy) from={w4_on+0.5u} to={w4_on+1.5u}
meas tran i4_last avg i(vcopy) from={w4_off-1u} to={w4_off}
meas tran qcopy4 integ i(vcopy) from=w4_on to=w4_off
meas tran qcap4 integ i(vramp) from=w4_on to=w4_off
let drift4_pct = (i4_last - i4_first)/i4_last*100
let charge4_pct = (qcap4 - qcopy4)/qcopy4*100
let drift_worst_pct = max(drift_worst_pct, abs(drift4_pct))
let charge_worst_pct = max(charge_worst_pct, abs(charge4_pct))
meas tran w5_on when v(window)=0.6 rise=5
meas tran w5_off when v(window)=0.6 fall=5
meas tran i5_first avg i(vcopy) from={w5_on+0.5u} to={w5_on+1.5u}
meas tran i5_last avg i(vcopy) from={w5_off-1u} to={w5_off}
meas tran qcopy5 integ i(vcopy) from=w5_on to=w5_off
meas tran qcap5 integ i(vramp) from=w5_on to=w5_off
let drift5_pct = (i5_last - i5_first)/i5_last*100
let charge5_pct = (qcap5 - qcopy5)/qcopy5*100
let drift_worst_pct = max(drift_worst_pct, abs(drift5_pct))
let charge_worst_pct = max(charge_worst_pct, abs(charge5_pct))
print drift1_pct drift2_pct drift3_pct drift4_pct drift5_pct drift_worst_pct
print charge1_pct charge2_pct charge3_pct charge4_pct charge5_pct charge_worst_pct

* write the record
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cal.dat v(rst_n) v(cal_done) v(ramp) i(vramp) i(vcopy) i(vrampsup) i(vmaster) i(vota7) i(vota6)
+ i(vota4) v(vbr) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
