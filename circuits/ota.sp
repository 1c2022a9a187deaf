* Folded-cascode OTA

.subckt ota inp inn outp outn cmfb vbn vbp vcn vcp vdd vss params: nt=4
.param fa={2u*(0.34u+(nt-1)*0.19u)} fp={2*(2u*(nt+1)/2+0.34u+(nt-1)*0.19u)}
.param pa={0.3u*(0.34u+(nt-1)*0.19u)} pp={2*(0.3u*(nt+1)/2+0.34u+(nt-1)*0.19u)}
.param ns={max(1,floor(nt/2))}
.param sa={nt*1u/ns*(0.34u+(ns-1)*0.19u)} sp={2*(nt*1u/ns*(ns+1)/2+0.34u+(ns-1)*0.19u)}
.param ta={nt*8u/ns*(0.34u+(ns-1)*0.19u)} tp={2*(nt*8u/ns*(ns+1)/2+0.34u+(ns-1)*0.19u)}

* cascoded tail
xtail tailx vbn vss vss sg13_lv_nmos w={2u*nt} l=20u ng={nt} as={fa} ad={fa} ps={fp} pd={fp}          $ nt Iu: nt fingers of the 2u/20u vbn unit, since narrower fingers carry less per um
xtailc tail vcn tailx vss sg13_lv_nmos w={2u*nt} l=20u ng={nt} as={fa} ad={fa} ps={fp} pd={fp}         $ nt of vcn's 2u/20u units, so tailx sits at vbn like the diode; unscreened the tail would gain 9% at tt

* input pair
xinp foldn inp tail vss sg13_lv_nmos w={2u*nt} l=1u ng={nt} as={fa} ad={fa} ps={fp} pd={fp}           $ W/L 2*nt keeps the pair in weak inversion (gm/I near 31 /V); L 1u for low 1/f noise and gate leakage
xinn foldp inn tail vss sg13_lv_nmos w={2u*nt} l=1u ng={nt} as={fa} ad={fa} ps={fp} pd={fp}           $ matches xinp

* folding sources
* Use long, narrow fingers in strong inversion here: gm/I near 8.6 /V at tt, against 19 /V for a
* 2u/10u finger, halves the noise of the sources, the OTA's largest share. Keep the fingers small,
* because their gate current at 125 C flows into the vbp line and pulls every source low at fast.
xsrcp foldp vbp vdd vdd sg13_lv_pmos w={0.3u*nt} l=15u ng={nt} as={pa} ad={pa} ps={pp} pd={pp}         $ nt Iu: nt fingers of the 0.3u/15u vbp unit; L 15u leaves 47 mV over Vdsat at slow, which the slew needs
xsrcn foldn vbp vdd vdd sg13_lv_pmos w={0.3u*nt} l=15u ng={nt} as={pa} ad={pa} ps={pp} pd={pp}         $ matches xsrcp

* PMOS cascodes
xcasp outp vcp foldp vdd sg13_lv_pmos w={2u*nt} l=1u ng={nt} as={fa} ad={fa} ps={fp} pd={fp}          $ 0.25 Iu per W/L in 2u fingers, the density of the vcp replica
xcasn outn vcp foldn vdd sg13_lv_pmos w={2u*nt} l=1u ng={nt} as={fa} ad={fa} ps={fp} pd={fp}          $ matches xcasp

* self-cascode sinks set by the common-mode feedback
* Use a self-cascode here rather than a cascode on a line: vcn must sit high for the tails, and the
* top device at 80 times the bottom's W/L holds the bottom near 0.15 V with no line of its own.
xsinkp sinkp cmfb vss vss sg13_lv_nmos w={1u*nt} l=20u ng={ns} as={sa} ad={sa} ps={sp} pd={sp}        $ nt/2 Iu when cmfb = vbn (W/L 0.05*nt); 2u fingers for even nt
xsinkn sinkn cmfb vss vss sg13_lv_nmos w={1u*nt} l=20u ng={ns} as={sa} ad={sa} ps={sp} pd={sp}        $ matches xsinkp
xtopp outp cmfb sinkp vss sg13_lv_nmos w={8u*nt} l=2u ng={ns} as={ta} ad={ta} ps={tp} pd={tp}         $ W/L 80 times the sink's: its drain is output load, and 10u would slew 0.1% of the slot slower; L 2u, since a longer top gains under 1 dB
xtopn outn cmfb sinkn vss sg13_lv_nmos w={8u*nt} l=2u ng={ns} as={ta} ad={ta} ps={tp} pd={tp}         $ matches xtopp

.ends ota
