* calibration ramp on c_cal
.subckt cal_ramp vbr vref window windowb ramp_reset cal_done ramp cbot vsrc vdd vss

* ramp copy
* Put the lower halves in a well of their own on the midpoint. At 125 C a drain edge leaks from its
* well about 100 pA per um of width per volt, and on the midpoint that current is part of what the
* upper halves pass, so it no longer reaches c_cal unmirrored.
xca1 mid vbr vsrc vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; vbr unit finger, upper half of string 1
xca2 drain vbr mid mid sg13_lv_pmos w=2u l=11.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; lower half, 1.2u longer because its own well takes away its body effect, so the string still carries what one 2u/20u device does
xcb1 mid vbr vsrc vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; string 2 upper half
xcb2 drain vbr mid mid sg13_lv_pmos w=2u l=11.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two strings give W/L 0.2 with 85 um2 of gate

* cascode
* Hold the copy's drain near the master's drain voltage, because the copy otherwise runs at 0.76 to 1.1 V
* of Vsd against the master's 0.26 V. A still drain also keeps the strings' drain capacitance from
* taking charge off the ramp, and cuts their drain-edge leakage, which grows with reverse bias.
xcas steer vcas drain drain sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; W/L 2 keeps it in weak inversion at 1 Iu, so 0.12 V across it at the ramp's top still holds the copy's drain at slow; well on its source, so its drain edge leaks copy current

* cascode bias
* Run the replicas at a quarter Iu in quarter-width devices, the master's and the cascode's own
* current density.
xbsrc bias vbr feed vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; a quarter of a vbr unit, 0.25 Iu: the level only has to hold, and a full Iu here cost 0.15 uW
xbdiode bias bias vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; W/L of a vbn unit
xbsink sinkd bias vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches xbdiode
xrep rep rep vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; a quarter vbr unit at 0.25 Iu, the master's density, so rep sits at the master's drain
xlev vcas vcas rep rep sg13_lv_pmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; xcas at a quarter width for the quarter current, well on its source as there

* off after calibration
* Stop the copy by pulling the cascode gate to vdd rather than by a switch in the copy's source,
* whose drop would move the copy against the master. The copy's drain then rises to its source and
* the strings sit at zero Vds with their gates still on vbr, so vbr keeps its load. Cut the replica
* branch at both ends and park bias at vss. Use thick oxide where a switch stands off the supply,
* because at fast and 125 C a 2u/20u-class NMOS at zero Vgs still passes 8 nA and a short thin
* switch 16 nA, which left 29 nA of the 75 nA running.
xdonep doneb cal_done vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; thick oxide, it stands off vdd for as long as the chip runs
xdonen doneb cal_done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, it only stands off during calibration
xbhead feed cal_done vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; header of the replica source; its drop only lowers a level that has to hold
xbcut vcas doneb sinkd vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; drops 1 mV at slow to 0.12 V at fast, and xbsink keeps its 0.2 V of Vds at slow
xcasoff vcas doneb vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, so its leakage into vcas during calibration stays far below the replicas' 12 nA
xbiasoff bias cal_done vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long for the same reason, against the 12 nA of xbdiode

* steering
* Tie the steering wells to vref, because at vdd their drain junctions leak 90 pA/um into the ramp at fast.
xsr ramp windowb steer vref sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; small, since its channel charge and drain edge land on c_cal, and the cascode gives it any Vsg it needs
xsd dump window steer vref sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; long, so that steer waits near the ramp's final level and the charge it takes while following the ramp is returned at the next window's start
xdump dump dump vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one vbn unit, parks the dump below the cascode's limit at slow

* reset
xrst ramp ramp_reset vss vss sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum thick-oxide device, leaks under 20 pA at fast

* c_cal
xcal ramp cbot cap_cmim w=31.6u l=31.6u  ; 1.5 pF
.ends cal_ramp
