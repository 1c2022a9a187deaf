* Reference, trim DAC and bias lines at DC

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* supply ramped from zero, so the run starts from a trivial operating point and the reference
* starts as it does on the chip
vdd vdd 0 pwl(0 0 5u {vdd})

* four chains: codes 0, 16 and 31 with the half unit off, and code 16 with it on
* The master current flows from each chain's bias lines through a 0 V source into its DAC.
xbias0 praw0 vdd 0 bias
xdac0 praw0 dac0 0 0 0 0 0 0 vdd 0 trim_dac
vmaster0 master0 dac0 0
xlines0 master0 vbr0 vbn0 vbp0 vcn0 vcp0 vdd 0 bias_lines

xbias16 praw16 vdd 0 bias
xdac16 praw16 dac16 0 0 0 0 vdd 0 vdd 0 trim_dac
vmaster16 master16 dac16 0
xlines16 master16 vbr16 vbn16 vbp16 vcn16 vcp16 vdd 0 bias_lines

xbias31 praw31 vdd 0 bias
xdac31 praw31 dac31 vdd vdd vdd vdd vdd 0 vdd 0 trim_dac
vmaster31 master31 dac31 0
xlines31 master31 vbr31 vbn31 vbp31 vcn31 vcp31 vdd 0 bias_lines

xbiash praws vdd 0 bias
xdach praws dach 0 0 0 0 vdd vdd vdd 0 trim_dac
vmasterh masterh dach 0
xlinesh masterh vbrh vbnh vbph vcnh vcph vdd 0 bias_lines

* C_cal: the cal_ramp's capacitor on a 1 V/ms ramp, so its current is C_cal times 1000 V/s
vcal caltop 0 pwl(0 0 400u 0.4)
xcal caltop 0 cap_cmim w=31.6u l=31.6u
* the same C_cal from the kit's area and edge terms, as the other model decks set it, in pF
vformula formula 0 {(cap_carea*31.6*31.6 + 40e-18*4*31.6)*1e12}

.control
save i(vmaster0) i(vmaster16) i(vmaster31) i(vmasterh) i(vcal) v(formula)
* Largest step 1 us: the lines are still long before the figures' windows, which average over
* 50 us or more, and the supply ramp and the start-up take shorter steps of their own.
tran 1u 400u 0 1u

* master currents over the last 50 us, and their change from the 50 us before
meas tran i_code0 avg i(vmaster0) from=350u to=400u
meas tran i_code16 avg i(vmaster16) from=350u to=400u
meas tran i_code31 avg i(vmaster31) from=350u to=400u
meas tran i_code16_half avg i(vmasterh) from=350u to=400u
meas tran early0 avg i(vmaster0) from=300u to=350u
meas tran early16 avg i(vmaster16) from=300u to=350u
meas tran early31 avg i(vmaster31) from=300u to=350u
meas tran earlyh avg i(vmasterh) from=300u to=350u
let settle_ppm = 1e6*max(max(abs(i_code0/early0 - 1), abs(i_code16/early16 - 1)), max(abs(i_code31/early31 - 1), abs(i_code16_half/earlyh - 1)))

* C_cal and the target unit current, with vref 0.5 V and T 15.625 us
meas tran i_cal avg i(vcal) from=100u to=400u
meas tran c_formula_pf find v(formula) at=400u
let c_cal = -i_cal/1000
let iu_target = c_cal*0.5/15.625u
let c_cal_formula_err_pct = 100*(c_formula_pf*1e-12/c_cal - 1)

* unit current, fitted to unit*(11 + code) over the three codes; the step and the base from the end
* codes, and the linearity of code 16 against them
let lsb_current = (i_code31 - i_code0)/31
let unit_current = (11*i_code0 + 27*i_code16 + 42*i_code31)/(11*11 + 27*27 + 42*42)
let fit_err0 = i_code0/unit_current - 11
let fit_err16 = i_code16/unit_current - 27
let fit_err31 = i_code31/unit_current - 42
let dac_fit_err_lsb = max(abs(fit_err0), max(abs(fit_err16), abs(fit_err31)))
let dac_inl16_lsb = (i_code16 - i_code0 - 16*lsb_current)/lsb_current
let base_units_end = i_code0/lsb_current
let half_unit_lsb = (i_code16_half - i_code16)/lsb_current
let ratio_16 = i_code16/iu_target
let untrimmed_err_pct = 100*(ratio_16 - 1)
print i_code0 i_code16 i_code31 i_code16_half settle_ppm
print c_cal iu_target c_cal_formula_err_pct
print unit_current lsb_current fit_err0 fit_err16 fit_err31 dac_fit_err_lsb dac_inl16_lsb base_units_end half_unit_lsb
print ratio_16 untrimmed_err_pct
.endc
.end
