* Switched-capacitor common-mode feedback

.subckt sc_cmfb outp outn cmfb vcm vbn r rn h hn rst vdd vss

* sense capacitors
xsensep cmfb outp cap_cmim w=6u l=6u                                                         $ 55 fF: with the refresh pair, 110 fF per output of the 0.15 pF allowed
xsensen cmfb outn cap_cmim w=6u l=6u                                                         $ matches xsensep

* refresh capacitors
xrefp toprp botrp cap_cmim w=6u l=6u                                                         $ equal to the sense capacitor; with the sinks' gate load on cmfb about 40% of the error goes per cycle
xrefn toprn botrn cap_cmim w=6u l=6u                                                         $ matches xrefp

* refresh in phase r
xvcmp botrp rn vcm vdd sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ L 0.3u: lower threshold than 0.13u, so it conducts near vcm at slow
xvcmpn botrp r vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ minimum NMOS beside it: its opposite channel charge cancels part of the PMOS's on the floating plate
xvcmn botrn rn vcm vdd sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ matches xvcmp
xvcmnn botrn r vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ matches xvcmpn
xvbnp toprp r vbn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ minimum NMOS: vbn is low, so it conducts at every corner
xvbnn toprn r vbn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ matches xvbnp

* join the sense capacitors in phase h
* Join through a complementary pair, because the PMOS alone reaches 31 MOhm at 0.44 V at slow and
* the common-mode refresh stops on the low side of a large swing.
xoutp botrp hn outp vdd sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.28u pd=1.28u         $ as xvcmp; carries the upper half of the output range
xoutpn botrp h outp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum NMOS for the least channel charge and output load; with xoutp under 0.4 MOhm from 0.3 to 0.8 V at slow, 22 ns on 55 fF
xoutn botrn hn outn vdd sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.28u pd=1.28u         $ matches xoutp
xoutnn botrn h outn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ matches xoutpn
xcmfbp toprp h cmfb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as xvbnp
xcmfbn toprn h cmfb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ matches xcmfbp

* outputs at vcm under reset
* Under reset the slot divider stops with one phase on and the OTA outputs would rail, so the
* folding sources ran in triode and the supply current crept for a millisecond. Held at vcm, the
* outputs keep every source saturated. cmfb is left free on purpose: tied to vbn, it kept the bias
* line's start-up overshoot when reset was released early, and the outputs then railed for 0.2 ms.
xrstop outp rst vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum NMOS: static, so megohms will do even at slow, and the least load on the output
xrston outn rst vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ matches xrstop
.ends sc_cmfb
