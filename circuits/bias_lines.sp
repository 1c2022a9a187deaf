* Bias lines for the signal path
*
* Lines (Iu = 48 nA, the calibrated master current). Mirror devices are built from fingers of one
* unit size, because the kit's narrow-width effect makes a 2u finger carry about a third less per um
* than an 8u one:
*   imaster  the trim DAC sinks the master current (1 Iu) out of this node
*   vbr      PMOS gate line, source at vdd: 1 Iu per 2u/10u finger (W/L = 0.2 per Iu). It carries
*            only the master, the ramp copy and the copy that makes vbn, so it settles within a cycle
*   vbn      NMOS gate line, source at vss: 1 Iu per 2u/20u finger (W/L = 0.1 per Iu) with the drain
*            at vbn (Vds = Vgs), as in the diode. OTA tails and the CMFB reference
*   vbp      PMOS gate line, source at vdd: 1 Iu per 0.3u/15u finger in strong inversion, with the
*            drain held at the folding node's level by a cascode on vcp. OTA folding sources
*   vcn      NMOS cascode gate for the tails: an NMOS of 2u/20u fingers carrying 1 Iu per finger
*            with its gate here holds its source at vbn, so a vbn unit below it sees the diode's
*            own Vds. A 20u unit gains about 0.4% per 10 mV of Vds, so no wide-swing level fits
*            from the slow to the fast corner
*   vcp      PMOS cascode gate: a PMOS of 2u/1u fingers carrying 0.25 Iu per W/L with its gate
*            here holds its source about 0.26 V below vdd (0.23 V at slow), about 50 mV above
*            the Vdsat of a vbp unit

.subckt bias_lines imaster vbr vbn vbp vcn vcp vdd vss

* master diode
xmaster imaster vbr vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ one vbr unit, 1 Iu
xtie imaster vbr vss rppd w=0.5u l=20u                                                                  $ carries no DC current; about 10 kOhm, so with the line's gate load it filters the DAC's code-change glitches over some 10 ns

* vbn line, 4 Iu
xcopyn topn vbr vdd vdd sg13_lv_pmos w=16u l=10u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u           $ upper half of eight strings like the ramp copy's, so 340 um2 keeps the match to it near 0.6% at slow
xcopynl vbn vbr topn topn sg13_lv_pmos w=16u l=11.2u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u          $ lower half, in its own well on topn and 1.2u longer, as in the ramp copy; with the well at vdd its drain edges put about 0.8% of the line into vbn at fast
xdioden vbn vbn vss vss sg13_lv_nmos w=8u l=20u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u            $ four vbn units, 160 um2

* vcn line, 1 Iu through a unit diode and a cascode replica
xsourcecn vcn vbr vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ one vbr unit; fed from vbp, vcn and vbp held each other off at power-up
xstackcn vcn vcn stackcn vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ the tail cascodes' 2u/20u unit: long, so DIBL does not shift it, and its Vgs is above 3 UT at fast
xunitcn stackcn stackcn vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ one vbn unit as a diode, so stackcn sits at vbn

* vbp line, 4 Iu
* Run this line at 4 Iu. At 125 C the gate current of every folding source flows into vbp, and over
* the whole filter it would take about 2% of a 1 Iu line at fast. The 0.3u units also match worse
* than 2u ones (1.6% against 1.1% per finger at slow), and the line's error is shared by every OTA.
* Make the cascode 26u long, so it needs more Vgs than the vcn replica. At 0.76 V of Vds it otherwise
* lifts sinkp 10 mV above vbn at fast, where the units sit near 3 UT of Vds, and the line runs 2.5% high.
xsinkp sinkp vbn vss vss sg13_lv_nmos w=8u l=20u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u           $ four vbn units
xcasp vbp vcn sinkp vss sg13_lv_nmos w=8u l=26u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u            $ screens the units from vbp's 0.5 to 0.9 V, which would add 7% at slow and 29% at fast
xdiodep drainp vbp vdd vdd sg13_lv_pmos w=1.2u l=15u ng=4 as=0.273p ad=0.273p ps=3.32u pd=3.32u        $ four vbp units
xcascdp vbp vcp drainp vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u        $ the OTA cascodes' density at 4 Iu, so the units see the sources' own Vsd; unscreened the sources carry up to 1% less

* vcp line, 1 Iu into a self-cascode composite
xsinkcp sinkcp vbn vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ one vbn unit
xcascp vcp vcn sinkcp vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u                        $ screens the unit from vcp
xtopcp vcp vcp midcp vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u               $ the OTA cascodes' current density
xbottomcp midcp vcp vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u                 $ a vbp unit made 5u longer, so midcp tracks the sources' Vdsat with about 50 mV to spare; longer squeezes the cascodes at the top of the output range at slow

.ends bias_lines
