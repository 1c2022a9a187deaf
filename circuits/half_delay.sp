* Offset-insensitive half delay

.subckt half_delay inp inn outp outn vcm s sn se sen h hn rst vbn vbp vcn vcp vdd vss

* amplifier and common-mode feedback
xota vgp vgn outp outn cmfb vbn vbp vcn vcp vdd vss ota nt=7           $ slews within 35% of the slot on 52 Cu with the bias 6% low; fixed, since the drawn cell has no parameters
xcmfb outp outn cmfb vcm vbn s sn h hn rst vdd vss sc_cmfb

* sampling capacitor, side p
xcip1 vgn platep cap_cmim w=7u l=7u         $ Ci = 12 Cu; bottom plate on the driven side, top on the virtual ground
xcip2 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip3 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip4 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip5 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip6 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip7 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip8 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip9 vgn platep cap_cmim w=7u l=7u         $ repeated unit
xcip10 vgn platep cap_cmim w=7u l=7u        $ repeated unit
xcip11 vgn platep cap_cmim w=7u l=7u        $ repeated unit
xcip12 vgn platep cap_cmim w=7u l=7u        $ repeated unit

* switches, side p
xsamplep inp platep s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u           $ Ron near 50 kOhm at slow, under 0.3% of a slot on Ci; L 0.3u has the lower threshold
xflipp platep outp h hn vdd vss tgate wn=0.3u wp=0.6u l=0.3u            $ as the sampling switch; it sits inside the hold loop
xresetoutp outp midp se sen vdd vss tgate wn=0.3u wp=0.6u l=0.3u        $ outer half of the T-switch
xresetinp midp vgn se sen vdd vss tgate wn=0.3u wp=0.6u l=0.3u          $ inner half; sees almost no Vds when open, so it leaks little into the virtual ground
xtiep midp vcm sen se vdd vss tgate wn=0.3u wp=0.6u l=0.3u              $ holds the middle node at vcm while the T-switch is open

* sampling capacitor, side n
xcin1 vgp platen cap_cmim w=7u l=7u         $ Ci = 12 Cu; bottom plate on the driven side, top on the virtual ground
xcin2 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin3 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin4 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin5 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin6 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin7 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin8 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin9 vgp platen cap_cmim w=7u l=7u         $ repeated unit
xcin10 vgp platen cap_cmim w=7u l=7u        $ repeated unit
xcin11 vgp platen cap_cmim w=7u l=7u        $ repeated unit
xcin12 vgp platen cap_cmim w=7u l=7u        $ repeated unit

* switches, side n
xsamplen inn platen s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u           $ Ron near 50 kOhm at slow, under 0.3% of a slot on Ci; L 0.3u has the lower threshold
xflipn platen outn h hn vdd vss tgate wn=0.3u wp=0.6u l=0.3u            $ as the sampling switch; it sits inside the hold loop
xresetoutn outn midn se sen vdd vss tgate wn=0.3u wp=0.6u l=0.3u        $ outer half of the T-switch
xresetinn midn vgp se sen vdd vss tgate wn=0.3u wp=0.6u l=0.3u          $ inner half; sees almost no Vds when open, so it leaks little into the virtual ground
xtien midn vcm sen se vdd vss tgate wn=0.3u wp=0.6u l=0.3u              $ holds the middle node at vcm while the T-switch is open

.ends half_delay
