ramp node leakage in the hold state
.include circuits/bias.sp
.include circuits/trim_dac.sp
.include circuits/bias_lines.sp
.include circuits/cal_ramp.sp
.include circuits/strongarm.sp
.option num_threads=1

* supply and references
vsup vdd 0 {vdd}
vvref vref_src 0 0.5
rvref vref_src vref 10k

* reference at mid code
xbias praw vdd 0 bias
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}
vhalf half_on 0 0
xdac praw imaster code0 code1 code2 code3 code4 half_on vdd 0 trim_dac
xlines imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* ramp held after a window
vwin window 0 0
vwinb windowb 0 {vdd}
vrst ramp_reset 0 0
vdone cal_done 0 0
vstrobe strobe 0 0
vcmp cmp_clk 0 0
vcopy vdd copy_src 0
vramp cbot 0 0
xramp vbr vref window windowb ramp_reset cal_done ramp cbot copy_src vdd 0 cal_ramp
xcmp ramp vref strobe cmp_clk decision vdd 0 strongarm

* hold the ramp at vref and read what flows into it
vforce ramp 0 0.5

.control
op
let leak_pa = i(vforce)*1e12
print leak_pa
.endc
.end
