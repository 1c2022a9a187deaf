* atrimscfilter top level

.subckt atrimscfilter inp inn outp outn vcm vref clk rst_n frame cal_done code0 code1 code2 code3 code4
+ vdd vss

* vcm decoupling
* The switched capacitors draw charge from vcm at every phase edge through the reference's 10 kOhm,
* so vcm gets its own MIM. Without it the slow-corner transient also stalled at a slot edge.
xdecap vcm vss cap_cmim w=36u l=36u                 $ 1.9 pF, several times the charge-sharing load of one phase

* clock phases
xclk clk rst_n sa san sae saen sb sbn sbe sben ma man mb mbn frame vdd vss clockgen

* capacitor-referenced bias
xref praw vdd vss bias
xdac praw imaster code0 code1 code2 code3 code4 half_on vdd vss trim_dac
xlines imaster vbr vbn vbp vcn vcp vdd vss bias_lines
xramp vbr vref window windowb ramp_reset cal_done ramp vss vdd vdd vss cal_ramp
xcmp ramp vref strobe cmp_clk decision vdd vss strongarm
xsar clk rst_n decision code0 code1 code2 code3 code4 window windowb ramp_reset strobe cmp_clk
+ half_on cal_done vdd vss cal_sar

* signal path
* reset for the common-mode feedback, active high
xrstinv rst rst_n vdd vss sg13g2_inv_1
xcore inp inn outp outn vcm sa san sae saen sb sbn sbe sben ma man mb mbn rst vbn vbp vcn vcp vdd vss
+ filter_core
.ends atrimscfilter
