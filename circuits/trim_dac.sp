* 5-bit trim dac
.subckt trim_dac praw imaster code0 code1 code2 code3 code4 half_on vdd vss

* code inverters
xi0p c0n code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u  ; minimum inverter
xi0n c0n code0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05e-12 ad=0.05e-12 ps=0.98u pd=0.98u  ; minimum inverter
xi1p c1n code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u  ; minimum inverter
xi1n c1n code1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05e-12 ad=0.05e-12 ps=0.98u pd=0.98u  ; minimum inverter
xi2p c2n code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u  ; minimum inverter
xi2n c2n code2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05e-12 ad=0.05e-12 ps=0.98u pd=0.98u  ; minimum inverter
xi3p c3n code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u  ; minimum inverter
xi3n c3n code3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05e-12 ad=0.05e-12 ps=0.98u pd=0.98u  ; minimum inverter
xi4p c4n code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u  ; minimum inverter
xi4n c4n code4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05e-12 ad=0.05e-12 ps=0.98u pd=0.98u  ; minimum inverter
xihp hn half_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u  ; minimum inverter
xihn hn half_on vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05e-12 ad=0.05e-12 ps=0.98u pd=0.98u  ; minimum inverter

* gate switches
xg0 g0 c0n praw vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, its leakage into praw stays near 0.1 nA at fast
xo0 g0 code0 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; parks the unit gate at vdd, sized like the pass switch
xg1 g1 c1n praw vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, its leakage into praw stays near 0.1 nA at fast
xo1 g1 code1 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; parks the unit gate at vdd, sized like the pass switch
xg2 g2 c2n praw vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, its leakage into praw stays near 0.1 nA at fast
xo2 g2 code2 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; parks the unit gate at vdd, sized like the pass switch
xg3 g3 c3n praw vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, its leakage into praw stays near 0.1 nA at fast
xo3 g3 code3 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; parks the unit gate at vdd, sized like the pass switch
xg4 g4 c4n praw vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, its leakage into praw stays near 0.1 nA at fast
xo4 g4 code4 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; parks the unit gate at vdd, sized like the pass switch
xgh gh hn praw vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, its leakage into praw stays near 0.1 nA at fast
xoh gh half_on vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; parks the unit gate at vdd, sized like the pass switch

* unit array
xu0 top g0 vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 1 unit, 10 um2 keeps the msb dnl near 0.35 lsb at 3 sigma
xu1 top g1 vdd vdd sg13_lv_pmos w=1u l=20u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u  ; 2 units as fingers
xu2 top g2 vdd vdd sg13_lv_pmos w=2u l=20u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u  ; 4 units as fingers
xu3 top g3 vdd vdd sg13_lv_pmos w=4u l=20u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u  ; 8 units as fingers
xu4 top g4 vdd vdd sg13_lv_pmos w=8u l=20u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u  ; 16 units as fingers
xub top praw vdd vdd sg13_lv_pmos w=5.5u l=20u ng=11 as=1.195p ad=1.045p ps=11.28u pd=9.68u  ; 11 base units, so codes 0 to 31 span 42/11 and cover the crossings' spread of the target in units with room for mismatch
xuh1 hm gh vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half unit as two units in series
xuh2 top gh hm vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; second of the half-unit stack

* output mirror
* Stack a diode-connected cascode on the diode and a matched cascode on the copy, so the copy's drain
* sits at the diode's own Vgs. With the copy's drain at imaster the mirror gained 8 to 22 % through
* drain-induced threshold shift in weak inversion, most of it at fast and hot.
xc1 top top sum vss sg13_lv_nmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; diode cascode, the mirror's own unit, so its vgs tracks xc2's; the units see vdd less about 0.4 v, still saturated
xn1 sum sum vss vss sg13_lv_nmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 80 um2 and long, so vgs stays above 4 UT at fast
xn2 drop sum vss vss sg13_lv_nmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:1 copy into imaster
xc2 imaster top drop vss sg13_lv_nmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; equal to xc1 at equal current, so drop follows sum; long, so its own threshold shift from imaster stays near a mV
.ends trim_dac
