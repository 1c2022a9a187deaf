* Interpolator signal path

.subckt filter_core inp inn outp outn vcm sa san sae saen sb sbn sbe sben ma man mb mbn rst
+ vbn vbp vcn vcp vdd vss

* recursion, samples x, H1 and H3 in slot A
xr inp inn h1p h1n h3p h3n rp rn vcm sa san sae saen sb sbn rst vbn vbp vcn vcp vdd vss summer_rec

* delay line, alternating slots
xh1 rp rn h1p h1n vcm sb sbn sbe sben sa san rst vbn vbp vcn vcp vdd vss half_delay
xh2 h1p h1n h2p h2n vcm sa san sae saen sb sbn rst vbn vbp vcn vcp vdd vss half_delay
xh3 h2p h2n h3p h3n vcm sb sbn sbe sben sa san rst vbn vbp vcn vcp vdd vss half_delay
xh4 h3p h3n h4p h4n vcm sa san sae saen sb sbn rst vbn vbp vcn vcp vdd vss half_delay_small nt=4
xh5 h4p h4n h5p h5n vcm sb sbn sbe sben sa san rst vbn vbp vcn vcp vdd vss half_delay_small nt=4

* output phases: S0 samples R, H2, H4 in slot B; S1 samples H1, H3, H5 in slot A
xs0 rp rn h2p h2n h4p h4n s0p s0n vcm sb sbn sbe sben sa san rst vbn vbp vcn vcp vdd vss summer_s0
xs1 h1p h1n h3p h3n h5p h5n s1p s1n vcm sa san sae saen sb sbn rst vbn vbp vcn vcp vdd vss summer_s1

* output multiplexer
xmux s0p s0n s1p s1n outp outn ma man mb mbn vdd vss out_mux
.ends filter_core
