* temperature-compensated current reference
.subckt bias praw vdd vss

* pmos mirror
xp1 praw praw vdd vdd sg13_lv_pmos w=13u l=20u ng=26 as=2.62p ad=2.47p ps=24.48u pd=22.88u  ; 26 fingers equal to the dac unit, which centres the found code over the crossings of process, passives, supply and temperature
xp2 ng praw vdd vdd sg13_lv_pmos w=13u l=20u ng=26 as=2.62p ad=2.47p ps=24.48u pd=22.88u  ; equal to xp1 for a 1:1 loop

* threshold loop
* Use rppd for most of the string rather than rhigh, because the rhigh corners (-25 % to +25 %) spread the
* untrimmed current past what the dac spans. A short rhigh tail, 7 % of the string, flattens the current at a
* frozen code from -40 to 125 C now that the dac's output mirror no longer gains with temperature.
xm2 praw ng ns vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; follower that closes the loop, not critical
xm1 ng ns vss vss sg13_lv_nmos w=0.3u l=50u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, so its vgs is flat in temperature and rises at ss as rppd does at wcs
xr1 ns mid vss rppd w=0.5u l=7000u  ; rppd, its +170 ppm/K meets the slight rise of the xm1 vgs
xr2 mid tail vss rppd w=0.5u l=5970u  ; second half of the string
xr3 tail vss vss rhigh w=0.5u l=195u  ; 0.53 Mohm of rhigh, whose -2300 ppm/K trims the string's rise

* start-up
* Release the kick by the core current, not by ng: the supply ramp couples ng up to 0.5 V through the
* gate of xp2, which held a kick cleared by ng off while the core crept up for some 40 us.
xs1 st1 vss vdd vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; fixed pull-up of a few nA, so an undershoot of ng cannot set the kick again
xs2 st ng st1 vdd sg13_lv_pmos w=0.15u l=100u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; gated by ng, so the state with the kick on, praw pulled low and ng at vdd lets st go
xs3 st ns vss vss sg13_lv_nmos w=0.3u l=50u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; copy of xm1: it sinks the core current only once ns nears its final level, so st clears above about 80 % of it
xcst st vdd cap_cmim w=26u l=26u  ; 1 pF to vdd: the ramp lifts st at power-up, while a dip of the core current from a code step must charge it for tens of us before the kick can fire
xs4 praw st vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; thick oxide, an lv kick leaks 10 % of the core current at fast
.ends bias
