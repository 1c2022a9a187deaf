atrimscfilter 2 kHz tone, whole circuit
.include circuits/filter_core.sp
.include circuits/atrimscfilter.sp

* supply and references
* vcm and vref come from the chip's reference block through 10 kOhm
* supply ramps up from zero, so the operating point at t = 0 is trivial
vdd vdd 0 pwl(0 0 5u {vdd})
vcmsrc vcm_src 0 pwl(0 0 5u {vdd/2})
rcm vcm_src vcm 10k
vrefsrc vref_src 0 pwl(0 0 5u 0.5)
rref vref_src vref 10k

* clock and reset through 1 kOhm; rising clock edges 0.5 ns after k*T, behind the marker below
* The clock has 20 ns edges: with 5 ns edges Newton stalled at the kit cells' clock inputs.
vclk clk_src 0 pulse(0 {vdd} 15.6255u 20n 20n 7.7925u 15.625u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 10u 0 10.005u {vdd})
rrst rst_src rst_n 1k

* time-step marker, loaded by a resistor and joined to nothing else
* Its breakpoints, just before every clock edge, make each edge start with steps of tens of ps. Edges
* without an earlier breakpoint started with 1 to 2 ns steps, in which the kit's divider latch flipped
* at fast with the clock still at 0.14 V, or ngspice stopped with a time step too small at vcm.
vmark mark 0 pulse(0 1 15.6252u 0.1n 0.1n 0.1n 7.8125u)
rmark mark 0 1k

* held 32 kS/s stream from the stage before
* The stage before changes its sample early in slot B and holds it for a frame.
* 0.6 Vpp differential full scale
vtone sum 0 sin(0 0.3 2k)
vtrack track 0 pulse(0 1 31.25u 5n 5n 200n 31.25u)
strack sum held track 0 track_switch
chold held 0 10p
.model track_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14
ep xinp vcm_src held 0 0.5
en xinn vcm_src held 0 -0.5
rinp xinp inp 10k
rinn xinn inn 10k

* device under test, each output loaded by 1 pF
xdut inp inn outp outn vcm vref clk rst_n frame cal_done code0 code1 code2 code3 code4 vdd 0 atrimscfilter
cloadp outp 0 1p
cloadn outn 0 1p

* trapezoidal steps at tight tolerances for the whole run
* Gear took a third more iterations for the same figures. At reltol 1e-3 the 2 kHz THD read -24 dB
* at tt and three of six runs stopped with a time step too small.
* A 1 TOhm shunt at every node lets the slow run past a slot edge where, with the extracted
* half-delay cell, it stopped with a time step too small; it adds at most 1.3 pA to a node.
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 xtrtol=7 rshunt=1e12
.control
* link the compiled search into the run folder, where ivlng looks for it
shell ln -sf "$ROOT/build/cal_sar/cal_sar.vvp" cal_sar.vvp

save v(vdd) v(xinp) v(xinn) v(outp) v(outn) v(cal_done) i(vdd)
tran 500n 0.85m
meas tran vsup find v(vdd) at=9u
let half = vsup/2
meas tran t_done when v(cal_done)=half rise=1
let cycles = (t_done - 10u)/15.625u
echo "cal_cycles = $&cycles"
meas tran iavg avg i(vdd) from=0.34375m to=0.84375m
let power_uw = -iavg*vsup*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(xinp) v(xinn) v(outp) v(outn)
.endc
.end
