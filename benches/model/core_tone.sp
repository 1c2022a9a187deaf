filter core at its calibrated bias, 2 kHz tone

* supply and references
* vcm comes from the chip's reference block through 10 kOhm
* Ramp the supply from zero, as the whole-circuit benches do.
vdd vdd 0 pwl(0 0 5u {vdd})
vcmsrc vcm_src 0 pwl(0 0 5u {vdd/2})
rcm vcm_src vcm 10k
xdecap vcm 0 cap_cmim w=36u l=36u

* bias: the master current that calibration delivers at this corner's MIM, C_cal*vref/T
.param iu={48n*cap_carea/1.5e-15}
imaster imaster 0 pwl(0 0 5u {iu})
xlines imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* clock and reset through 1 kOhm, timed as in the whole-circuit benches
vclk clk_src 0 pulse(0 {vdd} 15.6255u 20n 20n 7.7925u 15.625u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 10u 0 10.005u {vdd})
rrst rst_src rst_n 1k

* time-step marker, loaded by a resistor and joined to nothing else
vmark mark 0 pulse(0 1 15.6252u 0.1n 0.1n 0.1n 7.8125u)
rmark mark 0 1k

* held 32 kS/s stream, 0.6 Vpp differential
vtone sum 0 sin(0 0.3 2k)
vtrack track 0 pulse(0 1 31.25u 5n 5n 200n 31.25u)
strack sum held track 0 track_switch
chold held 0 10p
.model track_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14
ep xinp vcm_src held 0 0.5
en xinn vcm_src held 0 -0.5
rinp xinp inp 10k
rinn xinn inn 10k

* clock phases and common-mode feedback reset
xclk clk rst_n sa san sae saen sb sbn sbe sben ma man mb mbn frame vdd 0 clockgen
xrstinv rst rst_n vdd 0 sg13g2_inv_1

* filter core, each output loaded by 1 pF
xcore inp inn outp outn vcm sa san sae saen sb sbn sbe sben ma man mb mbn rst vbn vbp vcn vcp vdd 0
+ filter_core
cloadp outp 0 1p
cloadn outn 0 1p

* tolerances of the whole-circuit benches
.option klu
.option num_threads=1 method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 xtrtol=7 rshunt=1e12
.control
save v(xinp) v(xinn) v(outp) v(outn)
tran 500n 0.4m
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata core_tone.dat v(xinp) v(xinn) v(outp) v(outn)
let points = length(time)
echo "core_points = $&points"
.endc
.end
