rounding of the trim across one dac step
.include circuits/bias.sp
.include circuits/trim_dac.sp
.include circuits/bias_lines.sp
.include circuits/cal_ramp.sp
.include circuits/strongarm.sp
.include circuits/cal_sar.sp
.option num_threads=1 method=gear reltol=1e-4
.param vref_scale=1

* supply and stimulus
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 15.6225u 5n 5n 7.8075u 15.625u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 10u 0 10.005u {vdd})
rrst rst_src rst_n 1k
vvref vref_src 0 {0.5*vref_scale}
rvref vref_src vref 10k

* reference, trim, ramp, comparator and search
xbias praw vdd 0 bias
xdac praw dac code0 code1 code2 code3 code4 half_on vdd 0 trim_dac
vmaster imaster dac 0
xlines imaster vbr vbn vbp vcn vcp vdd 0 bias_lines
vcopy vdd copy_src 0
vramp cbot 0 0
xramp vbr vref window windowb ramp_reset cal_done ramp cbot copy_src vdd 0 cal_ramp
xcmp ramp vref strobe cmp_clk decision vdd 0 strongarm
xsar clk rst_n decision code0 code1 code2 code3 code4 window windowb ramp_reset strobe cmp_clk
+ half_on cal_done vdd 0 cal_sar

.control
* link the compiled search into the run folder, where ivlng looks for it
shell ln -sf "$ROOT/build/cal_sar/cal_sar.vvp" cal_sar.vvp
save cal_done window ramp vramp#branch vcopy#branch vmaster#branch code0 code1 code2 code3 code4 vref
tran 20n 625u

* final copy current against c_cal*vref/T with c_cal from the first window
meas tran t_done when v(cal_done)=0.6 rise=1
meas tran w_on when v(window)=0.6 rise=1
meas tran w_off when v(window)=0.6 fall=1
meas tran q_cap integ i(vramp) from=w_on to=w_off
meas tran v_on find v(ramp) at=w_on
meas tran v_off find v(ramp) at=w_off
meas tran v_ref find v(vref) at=600u
meas tran i_final avg i(vmaster) from=605u to=625u
meas tran b0 find v(code0) at=620u
meas tran b1 find v(code1) at=620u
meas tran b2 find v(code2) at=620u
meas tran b3 find v(code3) at=620u
meas tran b4 find v(code4) at=620u
let vd = v(cal_done)[length(time)-1]
let code = (b0 gt vd/2) + 2*(b1 gt vd/2) + 4*(b2 gt vd/2) + 8*(b3 gt vd/2) + 16*(b4 gt vd/2)
let c_cal = q_cap/(v_off - v_on)
let target = c_cal*v_ref/15.625u
let round_err_pct = (i_final/target - 1)*100
let round_err_steps = round_err_pct/100*(11.5 + code)
print code round_err_pct round_err_steps
.endc
.end
