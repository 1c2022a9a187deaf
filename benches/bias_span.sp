Trim DAC span at one corner, DC
.include circuits/bias.sp
.include circuits/trim_dac.sp
.include circuits/bias_lines.sp
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.param code=16
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}

* supply ramped from zero, so the reference starts as it does on the chip
vdd vdd 0 pwl(0 0 5u {vdd})

* code bits through 1 kOhm, ramped with the supply
bcode0 level0 0 v={bit0}*v(vdd)
bcode1 level1 0 v={bit1}*v(vdd)
bcode2 level2 0 v={bit2}*v(vdd)
bcode3 level3 0 v={bit3}*v(vdd)
bcode4 level4 0 v={bit4}*v(vdd)
rcode0 level0 code0 1k
rcode1 level1 code1 1k
rcode2 level2 code2 1k
rcode3 level3 code3 1k
rcode4 level4 code4 1k

* reference, DAC and bias lines, with the half unit off as during the search
xbias praw vdd 0 bias
xdac praw dac code0 code1 code2 code3 code4 0 vdd 0 trim_dac
vmaster master dac 0
xlines master vbr vbn vbp vcn vcp vdd 0 bias_lines

* C_cal on a 1 V/ms ramp, so its current is C_cal times 1000 V/s
vcal caltop 0 pwl(0 0 200u 0.2)
xcal caltop 0 cap_cmim w=31.6u l=31.6u

.control
save i(vmaster) i(vcal)

* Create the search's vectors before the first run, in the constant plot that every run sees
let settle_worst_ppm = 0
let iu_target = 0
let ratio16_pct = 0
let iu_target_na = 0
let c_cal_pf = 0
let trial = 16
let found = 0
let bit = 8
let code = 0
let code_margin_lsb = 0

* Run code 16 first: it is the search's first trial and gives the untrimmed ratio.
alterparam code = $&trial
reset
tran 200n 200u 0 200n
meas tran i_cal avg i(vcal) from=50u to=200u
let iu_target = -i_cal*0.5/(1000*15.625u)
meas tran i_trial avg i(vmaster) from=170u to=200u
meas tran i_early avg i(vmaster) from=140u to=170u
let settle_worst_ppm = max(settle_worst_ppm, 1e6*abs(i_trial/i_early - 1))
let ratio16_pct = 100*(i_trial/iu_target - 1)
let c_cal_pf = -i_cal*1e9
let iu_target_na = iu_target*1e9
print ratio16_pct iu_target_na c_cal_pf
if i_trial le iu_target
  let found = trial
end

* Test each lower bit as the search does, keeping it while the current stays at or below the target
dowhile bit ge 1
  let trial = found + bit
  alterparam code = $&trial
  reset
  tran 200n 200u 0 200n
  meas tran i_trial avg i(vmaster) from=170u to=200u
  meas tran i_early avg i(vmaster) from=140u to=170u
  let settle_worst_ppm = max(settle_worst_ppm, 1e6*abs(i_trial/i_early - 1))
  if i_trial le iu_target
    let found = trial
  end
  let bit = bit/2
end

* Print the found code and its margin to the nearer end
let code = found
let code_margin_lsb = min(found, 31 - found)
print code code_margin_lsb settle_worst_ppm
.endc
.end
