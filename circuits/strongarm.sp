* strongarm comparator
.subckt strongarm ramp vref strobe cmp_clk decision vdd vss

* input hold and attach
* Tie the switch wells to vref, because at vdd their drain junctions leak 90 pA/um into the ramp at fast.
xis stroben strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter
xin stroben strobe vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum inverter
xhold inp strobe vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds inp at vref until the strobe slot
xattach inp stroben ramp vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; wide to tie inp to c_cal against kickback
xholdn inn strobe vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror of xhold
xattachn inn stroben vsample vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of xattach
xsample vsample strobe vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens for the strobe, so both inputs float on equal mims
xcref vsample vss cap_cmim w=31.6u l=31.6u  ; drawn like c_cal so kickback is common mode

* input pair and tail
xtail tail cmp_clk vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak on purpose, a slow discharge lets c_cal absorb the kickback
xm1 x1 inp tail vss sg13_lv_nmos w=8u l=2u ng=4 as=1.82p ad=1.52p ps=13.6u pd=11u  ; 16 um2 for a 3 sigma offset near 3 mV
xm2 x2 inn tail vss sg13_lv_nmos w=8u l=2u ng=4 as=1.82p ad=1.52p ps=13.6u pd=11u  ; matches xm1

* latch
xn1 outn outp x1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair
xn2 outp outn x2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair
xp1 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair
xp2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair

* precharge
xr1 outn cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets the outputs high
xr2 outp cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets the outputs high
xr3 x1 cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears the memory of the last decision
xr4 x2 cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears the memory of the last decision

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
