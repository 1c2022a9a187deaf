clock generator gaps
.include circuits/clockgen.sp

* supply and inputs
* a 1 us clock keeps the fine time step affordable; the gaps are gate delays and do not scale with the period
.param tper=0.4u
* Ramp the supply from zero, because a standing supply leaves ngspice to find the operating point
* of the divider and the delay loops, which fails at ss and -40 C for some tap sizes.
vdd vdd 0 pwl(0 0 20n {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n {tper/2-20n} {tper})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 0.1u 0 0.105u {vdd})
rrst rst_src rst_n 1k

xclk clk rst_n sa san sae saen sb sbn sbe sben ma man mb mbn frame vdd 0 clockgen

* switch gate loads, estimated
csa sa 0 0.4p
csan san 0 0.4p
csae sae 0 0.2p
csaen saen 0 0.2p
csb sb 0 0.4p
csbn sbn 0 0.4p
csbe sbe 0 0.2p
csben sben 0 0.2p
cma ma 0 0.1p
cman man 0 0.1p
cmb mb 0 0.1p
cmbn mbn 0 0.1p

.control
save v(vdd) v(clk) v(sa) v(sae) v(sb) v(sbe) v(ma) v(mb) v(frame) i(vdd)
tran 0.05n 1.25u 0 0.05n
meas tran vsup find v(vdd) at=0.1u
let h = vsup/2

* gaps at the end of slot A (t = 0.8 us) and of slot B (t = 1.2 us)
meas tran t_sae_fall when v(sae)=h fall=1 from=0.75u
meas tran t_sa_fall when v(sa)=h fall=1 from=0.75u
meas tran t_sbe_rise when v(sbe)=h rise=1 from=0.75u
meas tran t_ma_fall when v(ma)=h fall=1 from=0.75u
meas tran t_sbe_fall when v(sbe)=h fall=1 from=1.15u
meas tran t_sb_fall when v(sb)=h fall=1 from=1.15u
meas tran t_sae_rise when v(sae)=h rise=1 from=1.15u
meas tran t_mb_fall when v(mb)=h fall=1 from=1.15u
let early_a_ns = (t_sa_fall - t_sae_fall)*1e9
let early_b_ns = (t_sb_fall - t_sbe_fall)*1e9
let gap_ab_ns = (t_sbe_rise - t_sa_fall)*1e9
let gap_ba_ns = (t_sae_rise - t_sb_fall)*1e9
let gap_ns = min(gap_ab_ns, gap_ba_ns)
let early_ns = min(early_a_ns, early_b_ns)
let mux_lead_a_ns = (t_sae_fall - t_ma_fall)*1e9
let mux_lead_b_ns = (t_sbe_fall - t_mb_fall)*1e9
let mux_lead_ns = min(mux_lead_a_ns, mux_lead_b_ns)
print early_a_ns early_b_ns gap_ab_ns gap_ba_ns mux_lead_a_ns mux_lead_b_ns
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "mux_lead_ns = $&mux_lead_ns"
.endc
.end
