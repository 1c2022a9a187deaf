* Bias chain at a frozen code, DC
* The code bits code0 to code4 (0 or 1) come as parameters; the half unit is on, as after calibration.

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* supply ramped from zero, so the run starts from a trivial operating point and the reference
* starts as it does on the chip
vdd vdd 0 pwl(0 0 5u {vdd})

* code and half unit, ramped with the supply
bcode0 bit0 0 v={code0}*v(vdd)
bcode1 bit1 0 v={code1}*v(vdd)
bcode2 bit2 0 v={code2}*v(vdd)
bcode3 bit3 0 v={code3}*v(vdd)
bcode4 bit4 0 v={code4}*v(vdd)
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k
rbit4 bit4 code4 1k

* reference, DAC and bias lines; the master current flows through a 0 V source into the DAC
xbias praw vdd 0 bias
xdac praw dac code0 code1 code2 code3 code4 vdd vdd 0 trim_dac
vmaster master dac 0
xlines master vbr vbn vbp vcn vcp vdd 0 bias_lines

* C_cal: the cal_ramp's capacitor on a 1 V/ms ramp, so its current is C_cal times 1000 V/s
vcal caltop 0 pwl(0 0 300u 0.3)
xcal caltop 0 cap_cmim w=31.6u l=31.6u

.control
save i(vmaster) i(vcal)
tran 100n 300u 0 100n

* master current over the last 50 us, its change from the 50 us before, and C_cal
meas tran i_master avg i(vmaster) from=250u to=300u
meas tran i_early avg i(vmaster) from=200u to=250u
meas tran i_cal avg i(vcal) from=100u to=300u
let settle_ppm = 1e6*abs(i_master/i_early - 1)
let c_cal = -i_cal/1000
print i_master settle_ppm c_cal
.endc
.end
