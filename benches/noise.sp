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

* ngspice has no periodic noise analysis, so each cell is simulated static in both of its slots.
* The sampling copy gives the noise frozen on its capacitors at the end of the sampling slot, read
* across them and referred to the output. The hold copy gives the output noise of the closed loop
* that the next stage samples. The two are added as independent, an upper bound, because the part
* that the offset storage cancels (flicker and the low-frequency OTA noise) is counted in both.

* supply, common mode and the bias at mid code with the half unit on
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 1
vhigh high 0 {vdd}
xref praw vdd 0 bias
xdac praw imaster 0 0 0 0 high high vdd 0 trim_dac
xlines imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* phase levels
vs s 0 {vdd}
vsn sn 0 0
vh hold 0 0
vhn holdn 0 {vdd}

* half-delay classes, inputs at vcm, outputs on their hold loads
* Loads are the next cells' sampling capacitors: 39 Cu of 7u on H1 to H3, 18 on H4, 16.5 on R, 1 pF on S0, S1.
xh vcm vcm hp hn vcm s sn s sn hold holdn 0 vbn vbp vcn vcp vdd 0 half_delay
xhs vcm vcm hsp hsn vcm s sn s sn hold holdn 0 vbn vbp vcn vcp vdd 0 half_delay_small nt=4
xloadhp hp 0 cap_cmim w=43.8u l=43.8u
xloadhn hn 0 cap_cmim w=43.8u l=43.8u
xloadhsp hsp 0 cap_cmim w=29.8u l=29.8u
xloadhsn hsn 0 cap_cmim w=29.8u l=29.8u

* summers, inputs at vcm
xr vcm vcm vcm vcm vcm vcm rp rn vcm s sn s sn hold holdn 0 vbn vbp vcn vcp vdd 0 summer_rec
xs0 vcm vcm vcm vcm vcm vcm s0p s0n vcm s sn s sn hold holdn 0 vbn vbp vcn vcp vdd 0 summer_s0
xs1 vcm vcm vcm vcm vcm vcm s1p s1n vcm s sn s sn hold holdn 0 vbn vbp vcn vcp vdd 0 summer_s1
xloadrp rp 0 cap_cmim w=28.4u l=28.4u
xloadrn rn 0 cap_cmim w=28.4u l=28.4u
xloads0p s0p 0 cap_cmim w=26u l=26u
xloads0n s0n 0 cap_cmim w=26u l=26u
xloads1p s1p 0 cap_cmim w=26u l=26u
xloads1n s1n 0 cap_cmim w=26u l=26u

* the same cells in their hold slot, inputs at vcm, outputs on the same loads
xhh vcm vcm hhp hhn vcm hold holdn hold holdn s sn 0 vbn vbp vcn vcp vdd 0 half_delay
xhsh vcm vcm hshp hshn vcm hold holdn hold holdn s sn 0 vbn vbp vcn vcp vdd 0 half_delay_small nt=4
xloadhhp hhp 0 cap_cmim w=43.8u l=43.8u
xloadhhn hhn 0 cap_cmim w=43.8u l=43.8u
xloadhshp hshp 0 cap_cmim w=29.8u l=29.8u
xloadhshn hshn 0 cap_cmim w=29.8u l=29.8u
xrh vcm vcm vcm vcm vcm vcm rhp rhn vcm hold holdn hold holdn s sn 0 vbn vbp vcn vcp vdd 0 summer_rec
xs0h vcm vcm vcm vcm vcm vcm s0hp s0hn vcm hold holdn hold holdn s sn 0 vbn vbp vcn vcp vdd 0 summer_s0
xs1h vcm vcm vcm vcm vcm vcm s1hp s1hn vcm hold holdn hold holdn s sn 0 vbn vbp vcn vcp vdd 0 summer_s1
xloadrhp rhp 0 cap_cmim w=28.4u l=28.4u
xloadrhn rhn 0 cap_cmim w=28.4u l=28.4u
xloads0hp s0hp 0 cap_cmim w=26u l=26u
xloads0hn s0hn 0 cap_cmim w=26u l=26u
xloads1hp s1hp 0 cap_cmim w=26u l=26u
xloads1hn s1hn 0 cap_cmim w=26u l=26u

* noiseless DC paths for the operating point
* The common-mode feedback node and the hold loops' virtual grounds are joined only through
* capacitors, so the operating point would leave the outputs near 0.8 V. A behavioural servo holds
* each output common mode at vcm through 100 MOhm, and 1 GOhm from each hold output to its virtual
* ground stands in for the charge stored in the sampling slot. Gate leakage would shift either node
* by volts through 1 TOhm, and 1 GOhm on Cf is open above 1 kHz, where the hold noise is counted.
bcmh cmseth 0 v = v(vbn) + 10*((v(hp)+v(hn))/2 - v(vcm))
rcmh cmseth xh.cmfb 1e8 noisy=0
bcmhs cmseths 0 v = v(vbn) + 10*((v(hsp)+v(hsn))/2 - v(vcm))
rcmhs cmseths xhs.cmfb 1e8 noisy=0
bcmr cmsetr 0 v = v(vbn) + 10*((v(rp)+v(rn))/2 - v(vcm))
rcmr cmsetr xr.cmfb 1e8 noisy=0
bcms0 cmsets0 0 v = v(vbn) + 10*((v(s0p)+v(s0n))/2 - v(vcm))
rcms0 cmsets0 xs0.cmfb 1e8 noisy=0
bcms1 cmsets1 0 v = v(vbn) + 10*((v(s1p)+v(s1n))/2 - v(vcm))
rcms1 cmsets1 xs1.cmfb 1e8 noisy=0
bcmhh cmsethh 0 v = v(vbn) + 10*((v(hhp)+v(hhn))/2 - v(vcm))
rcmhh cmsethh xhh.cmfb 1e8 noisy=0
bcmhsh cmsethsh 0 v = v(vbn) + 10*((v(hshp)+v(hshn))/2 - v(vcm))
rcmhsh cmsethsh xhsh.cmfb 1e8 noisy=0
bcmrh cmsetrh 0 v = v(vbn) + 10*((v(rhp)+v(rhn))/2 - v(vcm))
rcmrh cmsetrh xrh.cmfb 1e8 noisy=0
bcms0h cmsets0h 0 v = v(vbn) + 10*((v(s0hp)+v(s0hn))/2 - v(vcm))
rcms0h cmsets0h xs0h.cmfb 1e8 noisy=0
bcms1h cmsets1h 0 v = v(vbn) + 10*((v(s1hp)+v(s1hn))/2 - v(vcm))
rcms1h cmsets1h xs1h.cmfb 1e8 noisy=0
rdcphh hhp xhh.vgn 1e9 noisy=0
rdcnhh hhn xhh.vgp 1e9 noisy=0
rdcphsh hshp xhsh.vgn 1e9 noisy=0
rdcnhsh hshn xhsh.vgp 1e9 noisy=0
rdcprh rhp xrh.vgn 1e9 noisy=0
rdcnrh rhn xrh.vgp 1e9 noisy=0
rdcps0h s0hp xs0h.vgn 1e9 noisy=0
rdcns0h s0hn xs0h.vgp 1e9 noisy=0
rdcps1h s1hp xs1h.vgn 1e9 noisy=0
rdcns1h s1hn xs1h.vgp 1e9 noisy=0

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

* integrate the sampled figures from 1 Hz and the hold figures from 1 kHz, to 1 GHz
* Below 1 kHz the offset stored one slot earlier cancels the hold noise (4 sin^2(pi f T) passes under
* 1% of its power), and a hold virtual ground floats for one slot only, so the random walk of its
* leakage that .noise shows at low frequency never builds up.
noise v(nh) vcm dec 10 1 1g
let value = onoise_total
set h_sampled = "$&value"
noise v(hhp,hhn) vcm dec 10 1k 1g
let value = onoise_total
set h_hold = "$&value"
noise v(nhs) vcm dec 10 1 1g
let value = onoise_total
set hs_sampled = "$&value"
noise v(hshp,hshn) vcm dec 10 1k 1g
let value = onoise_total
set hs_hold = "$&value"
noise v(nr) vcm dec 10 1 1g
let value = onoise_total
set r_sampled = "$&value"
noise v(rhp,rhn) vcm dec 10 1k 1g
let value = onoise_total
set r_hold = "$&value"
noise v(ns0) vcm dec 10 1 1g
let value = onoise_total
set s0_sampled = "$&value"
noise v(s0hp,s0hn) vcm dec 10 1k 1g
let value = onoise_total
set s0_hold = "$&value"
noise v(ns1) vcm dec 10 1 1g
let value = onoise_total
set s1_sampled = "$&value"
noise v(s1hp,s1hn) vcm dec 10 1k 1g
let value = onoise_total
set s1_hold = "$&value"

* write the cells' figures for the post script
echo "h_sampled = $h_sampled" > noise_cells.txt
echo "h_hold = $h_hold" >> noise_cells.txt
echo "hs_sampled = $hs_sampled" >> noise_cells.txt
echo "hs_hold = $hs_hold" >> noise_cells.txt
echo "r_sampled = $r_sampled" >> noise_cells.txt
echo "r_hold = $r_hold" >> noise_cells.txt
echo "s0_sampled = $s0_sampled" >> noise_cells.txt
echo "s0_hold = $s0_hold" >> noise_cells.txt
echo "s1_sampled = $s1_sampled" >> noise_cells.txt
echo "s1_hold = $s1_hold" >> noise_cells.txt
echo "h_sampled = $h_sampled"
echo "h_hold = $h_hold"
echo "hs_sampled = $hs_sampled"
echo "hs_hold = $hs_hold"
echo "r_sampled = $r_sampled"
echo "r_hold = $r_hold"
echo "s0_sampled = $s0_sampled"
echo "s0_hold = $s0_hold"
echo "s1_sampled = $s1_sampled"
echo "s1_hold = $s1_hold"
.endc
.end
