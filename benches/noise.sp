atrimscfilter output noise estimate from .noise
.include circuits/tgate.sp
.include circuits/ota.sp
.include circuits/sc_cmfb.sp
.include circuits/half_delay.sp
.include circuits/half_delay_small.sp
.include circuits/summer_rec.sp
.include circuits/summer_s0.sp
.include circuits/summer_s1.sp
.include circuits/bias.sp
.include circuits/trim_dac.sp
.include circuits/bias_lines.sp

* ngspice has no periodic noise analysis, so each cell sits static in its sampling slot.
* The noise frozen on its capacitors is read across them, and the output noise of the same
* loop stands in for the hold slot (scaled by 1/beta for the summers in the post script).

* supply, common mode and the bias at mid code with the half unit on
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 1
vhigh high 0 {vdd}
xref praw vdd 0 bias
xdac praw imaster 0 0 0 0 high high vdd 0 trim_dac
xlines imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* sampling-slot phase levels
vs s 0 {vdd}
vsn sn 0 0
vh hold 0 0
vhn holdn 0 {vdd}

* half-delay classes, inputs at vcm, outputs on their hold loads
xh vcm vcm hp hn vcm s sn s sn hold holdn vbn vbp vcn vcp vdd 0 half_delay nt=5
xhs vcm vcm hsp hsn vcm s sn s sn hold holdn vbn vbp vcn vcp vdd 0 half_delay_small nt=3
xloadhp hp 0 cap_cmim w=38u l=38u
xloadhn hn 0 cap_cmim w=38u l=38u
xloadhsp hsp 0 cap_cmim w=26u l=26u
xloadhsn hsn 0 cap_cmim w=26u l=26u

* summers, inputs at vcm
xr vcm vcm vcm vcm vcm vcm rp rn vcm s sn s sn hold holdn vbn vbp vcn vcp vdd 0 summer_rec
xs0 vcm vcm vcm vcm vcm vcm s0p s0n vcm s sn s sn hold holdn vbn vbp vcn vcp vdd 0 summer_s0
xs1 vcm vcm vcm vcm vcm vcm s1p s1n vcm s sn s sn hold holdn vbn vbp vcn vcp vdd 0 summer_s1
xloadrp rp 0 cap_cmim w=27u l=27u
xloadrn rn 0 cap_cmim w=27u l=27u
xloads0p s0p 0 cap_cmim w=26u l=26u
xloads0n s0n 0 cap_cmim w=26u l=26u
xloads1p s1p 0 cap_cmim w=26u l=26u
xloads1n s1n 0 cap_cmim w=26u l=26u

* charge frozen at the end of the sampling slot, referred to the cell output
* Summer weights are the coefficient ratios Ci/Cf of the design; tests/test_noise.py checks them.
bh nh 0 v = (v(xh.platep)-v(xh.vgn)) - (v(xh.platen)-v(xh.vgp))
bhs nhs 0 v = (v(xhs.platep)-v(xhs.vgn)) - (v(xhs.platen)-v(xhs.vgp))
br nr 0 v = (v(xr.cfp)-v(xr.vgn) + 1.0*(v(xr.b_p)-v(xr.vgn)) + 0.35*(v(xr.c1_p)-v(xr.vgn)) + 0.1*(v(xr.c2_p)-v(xr.vgn)))
+ - (v(xr.cfn)-v(xr.vgp) + 1.0*(v(xr.b_n)-v(xr.vgp)) + 0.35*(v(xr.c1_n)-v(xr.vgp)) + 0.1*(v(xr.c2_n)-v(xr.vgp)))
bs0 ns0 0 v = (v(xs0.cfp)-v(xs0.vgn) + 0.15*(v(xs0.e00_p)-v(xs0.vgn)) + 0.9*(v(xs0.e01_p)-v(xs0.vgn)) + 0.4*(v(xs0.e02_p)-v(xs0.vgn)))
+ - (v(xs0.cfn)-v(xs0.vgp) + 0.15*(v(xs0.e00_n)-v(xs0.vgp)) + 0.9*(v(xs0.e01_n)-v(xs0.vgp)) + 0.4*(v(xs0.e02_n)-v(xs0.vgp)))
bs1 ns1 0 v = (v(xs1.cfp)-v(xs1.vgn) + 0.55*(v(xs1.e10_p)-v(xs1.vgn)) + 0.8*(v(xs1.e11_p)-v(xs1.vgn)) + 0.1*(v(xs1.e12_p)-v(xs1.vgn)))
+ - (v(xs1.cfn)-v(xs1.vgp) + 0.55*(v(xs1.e10_n)-v(xs1.vgp)) + 0.8*(v(xs1.e11_n)-v(xs1.vgp)) + 0.1*(v(xs1.e12_n)-v(xs1.vgp)))

.control
op
echo "noise: operating point done"

* integrate each figure from 1 Hz to 1 GHz
noise v(nh) vcm dec 10 1 1g
let value = onoise_total
set h_sampled = "$&value"
noise v(hp,hn) vcm dec 10 1 1g
let value = onoise_total
set h_output = "$&value"
noise v(nhs) vcm dec 10 1 1g
let value = onoise_total
set hs_sampled = "$&value"
noise v(hsp,hsn) vcm dec 10 1 1g
let value = onoise_total
set hs_output = "$&value"
noise v(nr) vcm dec 10 1 1g
let value = onoise_total
set r_sampled = "$&value"
noise v(rp,rn) vcm dec 10 1 1g
let value = onoise_total
set r_output = "$&value"
noise v(ns0) vcm dec 10 1 1g
let value = onoise_total
set s0_sampled = "$&value"
noise v(s0p,s0n) vcm dec 10 1 1g
let value = onoise_total
set s0_output = "$&value"
noise v(ns1) vcm dec 10 1 1g
let value = onoise_total
set s1_sampled = "$&value"
noise v(s1p,s1n) vcm dec 10 1 1g
let value = onoise_total
set s1_output = "$&value"

* write the cells' figures for the post script
echo "h_sampled = $h_sampled" > noise_cells.txt
echo "h_output = $h_output" >> noise_cells.txt
echo "hs_sampled = $hs_sampled" >> noise_cells.txt
echo "hs_output = $hs_output" >> noise_cells.txt
echo "r_sampled = $r_sampled" >> noise_cells.txt
echo "r_output = $r_output" >> noise_cells.txt
echo "s0_sampled = $s0_sampled" >> noise_cells.txt
echo "s0_output = $s0_output" >> noise_cells.txt
echo "s1_sampled = $s1_sampled" >> noise_cells.txt
echo "s1_output = $s1_output" >> noise_cells.txt
echo "h_sampled = $h_sampled"
echo "h_output = $h_output"
echo "hs_sampled = $hs_sampled"
echo "hs_output = $hs_output"
echo "r_sampled = $r_sampled"
echo "r_output = $r_output"
echo "s0_sampled = $s0_sampled"
echo "s0_output = $s0_output"
echo "s1_sampled = $s1_sampled"
echo "s1_output = $s1_output"
.endc
.end
