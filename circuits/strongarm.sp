* strongarm comparator with an auto-zeroed preamplifier
.subckt strongarm ramp vref strobe cmp_clk decision vdd vss

* phase inverters
xis stroben strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter
xin stroben strobe vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum inverter
xic clkn cmp_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter for the zero and attach switches
xicn clkn cmp_clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum inverter

* input hold and attach
* Tie the switch wells to vref, because at vdd their drain junctions leak 90 pA/um into the ramp at fast.
xhold inp cmp_clk vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds inp at vref until the compare half
xattach inp clkn ramp vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; wide, settles inp on c_cal within a few ns
xholdn inn cmp_clk vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror of xhold
xattachn inn clkn vsample vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of xattach
xsample vsample cmp_clk vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens with the holds, so both inputs float on equal mims
xdummy inp cmp_clk inp vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; shorted half of xsample, whose other half returns its charge to vref, so that inp takes what vsample takes when the holds open
xcref vsample vss cap_cmim w=31.6u l=31.6u  ; drawn like c_cal so that switch charge is common mode

* preamplifier bias
* Feed the bias from a resistor of the load's kind, so that the load drop is a fixed share of vdd less vgs
* and the gain holds over the resistor corners.
xen pbias stroben vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; on only in the strobe slot, so the preamplifier is off after cal_done
xrb pbias vbt vss rhigh w=0.5u l=1200u  ; about 3.3 Mohm, 250 nA at tt
xad vbt vbt vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias diode, long for matching with the tail
xoff vbt stroben vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; pulls the bias to vss outside the strobe slot

* preamplifier
xat pt vbt vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; tail, first unit
xat2 pt vbt vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; tail, second unit, 2 times the bias current
xa1 o1 inp pt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; small gate, so c_cal loses 2% of its step to it; its offset is stored
xa2 o2 inn pt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches xa1
xrl1 vdd o1 vss rhigh w=0.5u l=650u  ; about 1.75 Mohm, half the bias resistor, for a drop near 0.5 V and a gain near 10
xrl2 vdd o2 vss rhigh w=0.5u l=650u  ; matches xrl1

* offset storage
* Open the zero switches before the attach switches close. Both follow the falling clkn, and the nmos
* switches stop conducting near 0.95 V of it while the pmos attach switches start only below 0.05 V.
xco1 o2 yp cap_cmim w=14.1u l=14.1u  ; 0.3 pF, ten times the latch pair's gate while its tail is off
xco2 o1 yn cap_cmim w=14.1u l=14.1u  ; matches xco1
xz1 yp clkn vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nmos for 0.7 V of drive at vref, since a pmos there settled 0.3 pF too slowly
xz2 yn clkn vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; matches xz1

* latch clock delay
* Fire the latch a fixed share of the preamplifier's time constant after the attach, since both come
* from the same resistor against a capacitor.
xdp edge cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; recharges the delay node while cmp_clk is low
xdn edge cmp_clk dsink vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; starts the delay with cmp_clk
xds dsink vbt vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; a quarter bias unit
xcd edge vss cap_cmim w=13u l=13u  ; 0.25 pF for about 2 us
xd1 edge1 edge vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, to limit the crowbar current of the slow edge
xd1n edge1 edge vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, to limit the crowbar current of the slow edge
xd2 edge2 edge1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter, squares the edge
xd2n edge2 edge1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum inverter
xd3 latch_clk edge2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; drives the tail and four precharge gates
xd3n latch_clk edge2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives the tail and four precharge gates

* input pair and tail
xtail tail latch_clk vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak on purpose, a slow discharge keeps the kickback small
xm1 x1 yp tail vss sg13_lv_nmos w=8u l=2u ng=4 as=1.82p ad=1.52p ps=13.6u pd=11u  ; 16 um2, its offset is divided by the preamplifier gain
xm2 x2 yn tail vss sg13_lv_nmos w=8u l=2u ng=4 as=1.82p ad=1.52p ps=13.6u pd=11u  ; matches xm1

* latch
xn1 outn outp x1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair
xn2 outp outn x2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair
xp1 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair
xp2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair

* precharge
xr1 outn latch_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets the outputs high
xr2 outp latch_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets the outputs high
xr3 x1 latch_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears the memory of the last decision
xr4 x2 latch_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears the memory of the last decision

* sr latch
xq1p decision outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand, set by outn
xq2p decision decisionb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand feedback
xq1n decision outn qm1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand stack
xq2n qm1 decisionb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand stack
xr1p decisionb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand, reset by outp
xr2p decisionb decision vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand feedback
xr1n decisionb outp qm2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand stack
xr2n qm2 decision vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand stack
.ends strongarm
