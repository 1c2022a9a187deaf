comparator threshold with and without its attachment
.include circuits/strongarm.sp
.option num_threads=1 method=gear reltol=1e-5 vntol=1e-8

* supply and clocks
vsup vdd 0 {vdd}
vvref vref_src 0 0.5
vstrobe strobe 0 pulse(0 {vdd} 1u 5n 5n 10u 40u)
vclk cmp_clk 0 pulse(0 {vdd} 5u 5n 5n 5u 40u)

* attached: c_cal set to vref plus an offset, then left floating
* A thick-oxide switch sets each c_cal, because a resistor would let the ramp-node leakage move it at fast.
vset set 0 pwl(0 2.5 0.8u 2.5 0.81u 0)
rva0 vref_src vra0 10k
va0 sa0 0 {0.5+(-3e-3)}
xset0 sa0 set ra0 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca0 ra0 0 cap_cmim w=31.6u l=31.6u
xa0 ra0 vra0 strobe cmp_clk da0 vdd 0 strongarm
rva1 vref_src vra1 10k
va1 sa1 0 {0.5+(-2e-3)}
xset1 sa1 set ra1 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca1 ra1 0 cap_cmim w=31.6u l=31.6u
xa1 ra1 vra1 strobe cmp_clk da1 vdd 0 strongarm
rva2 vref_src vra2 10k
va2 sa2 0 {0.5+(-1.5e-3)}
xset2 sa2 set ra2 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca2 ra2 0 cap_cmim w=31.6u l=31.6u
xa2 ra2 vra2 strobe cmp_clk da2 vdd 0 strongarm
rva3 vref_src vra3 10k
va3 sa3 0 {0.5+(-1e-3)}
xset3 sa3 set ra3 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca3 ra3 0 cap_cmim w=31.6u l=31.6u
xa3 ra3 vra3 strobe cmp_clk da3 vdd 0 strongarm
rva4 vref_src vra4 10k
va4 sa4 0 {0.5+(-0.5e-3)}
xset4 sa4 set ra4 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca4 ra4 0 cap_cmim w=31.6u l=31.6u
xa4 ra4 vra4 strobe cmp_clk da4 vdd 0 strongarm
rva5 vref_src vra5 10k
va5 sa5 0 {0.5+(0e-3)}
xset5 sa5 set ra5 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca5 ra5 0 cap_cmim w=31.6u l=31.6u
xa5 ra5 vra5 strobe cmp_clk da5 vdd 0 strongarm
rva6 vref_src vra6 10k
va6 sa6 0 {0.5+(0.5e-3)}
xset6 sa6 set ra6 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca6 ra6 0 cap_cmim w=31.6u l=31.6u
xa6 ra6 vra6 strobe cmp_clk da6 vdd 0 strongarm
rva7 vref_src vra7 10k
va7 sa7 0 {0.5+(1e-3)}
xset7 sa7 set ra7 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca7 ra7 0 cap_cmim w=31.6u l=31.6u
xa7 ra7 vra7 strobe cmp_clk da7 vdd 0 strongarm
rva8 vref_src vra8 10k
va8 sa8 0 {0.5+(1.5e-3)}
xset8 sa8 set ra8 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca8 ra8 0 cap_cmim w=31.6u l=31.6u
xa8 ra8 vra8 strobe cmp_clk da8 vdd 0 strongarm
rva9 vref_src vra9 10k
va9 sa9 0 {0.5+(2e-3)}
xset9 sa9 set ra9 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca9 ra9 0 cap_cmim w=31.6u l=31.6u
xa9 ra9 vra9 strobe cmp_clk da9 vdd 0 strongarm
rva10 vref_src vra10 10k
va10 sa10 0 {0.5+(3e-3)}
xset10 sa10 set ra10 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca10 ra10 0 cap_cmim w=31.6u l=31.6u
xa10 ra10 vra10 strobe cmp_clk da10 vdd 0 strongarm

* direct: the ramp input driven like vref, through 10 kohm onto a matching mim
rvd0 vref_src vrd0 10k
vd0 sd0 0 {0.5+(-3e-3)}
rd0 sd0 rd0 10k
xcd0 rd0 0 cap_cmim w=31.6u l=31.6u
xd0 rd0 vrd0 strobe cmp_clk dd0 vdd 0 strongarm
rvd1 vref_src vrd1 10k
vd1 sd1 0 {0.5+(-2e-3)}
rd1 sd1 rd1 10k
xcd1 rd1 0 cap_cmim w=31.6u l=31.6u
xd1 rd1 vrd1 strobe cmp_clk dd1 vdd 0 strongarm
rvd2 vref_src vrd2 10k
vd2 sd2 0 {0.5+(-1.5e-3)}
rd2 sd2 rd2 10k
xcd2 rd2 0 cap_cmim w=31.6u l=31.6u
xd2 rd2 vrd2 strobe cmp_clk dd2 vdd 0 strongarm
rvd3 vref_src vrd3 10k
vd3 sd3 0 {0.5+(-1e-3)}
rd3 sd3 rd3 10k
xcd3 rd3 0 cap_cmim w=31.6u l=31.6u
xd3 rd3 vrd3 strobe cmp_clk dd3 vdd 0 strongarm
rvd4 vref_src vrd4 10k
vd4 sd4 0 {0.5+(-0.5e-3)}
rd4 sd4 rd4 10k
xcd4 rd4 0 cap_cmim w=31.6u l=31.6u
xd4 rd4 vrd4 strobe cmp_clk dd4 vdd 0 strongarm
rvd5 vref_src vrd5 10k
vd5 sd5 0 {0.5+(0e-3)}
rd5 sd5 rd5 10k
xcd5 rd5 0 cap_cmim w=31.6u l=31.6u
xd5 rd5 vrd5 strobe cmp_clk dd5 vdd 0 strongarm
rvd6 vref_src vrd6 10k
vd6 sd6 0 {0.5+(0.5e-3)}
rd6 sd6 rd6 10k
xcd6 rd6 0 cap_cmim w=31.6u l=31.6u
xd6 rd6 vrd6 strobe cmp_clk dd6 vdd 0 strongarm
rvd7 vref_src vrd7 10k
vd7 sd7 0 {0.5+(1e-3)}
rd7 sd7 rd7 10k
xcd7 rd7 0 cap_cmim w=31.6u l=31.6u
xd7 rd7 vrd7 strobe cmp_clk dd7 vdd 0 strongarm
rvd8 vref_src vrd8 10k
vd8 sd8 0 {0.5+(1.5e-3)}
rd8 sd8 rd8 10k
xcd8 rd8 0 cap_cmim w=31.6u l=31.6u
xd8 rd8 vrd8 strobe cmp_clk dd8 vdd 0 strongarm
rvd9 vref_src vrd9 10k
vd9 sd9 0 {0.5+(2e-3)}
rd9 sd9 rd9 10k
xcd9 rd9 0 cap_cmim w=31.6u l=31.6u
xd9 rd9 vrd9 strobe cmp_clk dd9 vdd 0 strongarm
rvd10 vref_src vrd10 10k
vd10 sd10 0 {0.5+(3e-3)}
rd10 sd10 rd10 10k
xcd10 rd10 0 cap_cmim w=31.6u l=31.6u
xd10 rd10 vrd10 strobe cmp_clk dd10 vdd 0 strongarm

.control
tran 5n 9u

* read each decision
meas tran a0 find v(da0) at=8u
meas tran d0 find v(dd0) at=8u
meas tran a1 find v(da1) at=8u
meas tran d1 find v(dd1) at=8u
meas tran a2 find v(da2) at=8u
meas tran d2 find v(dd2) at=8u
meas tran a3 find v(da3) at=8u
meas tran d3 find v(dd3) at=8u
meas tran a4 find v(da4) at=8u
meas tran d4 find v(dd4) at=8u
meas tran a5 find v(da5) at=8u
meas tran d5 find v(dd5) at=8u
meas tran a6 find v(da6) at=8u
meas tran d6 find v(dd6) at=8u
meas tran a7 find v(da7) at=8u
meas tran d7 find v(dd7) at=8u
meas tran a8 find v(da8) at=8u
meas tran d8 find v(dd8) at=8u
meas tran a9 find v(da9) at=8u
meas tran d9 find v(dd9) at=8u
meas tran a10 find v(da10) at=8u
meas tran d10 find v(dd10) at=8u
let vd = v(vdd)[0]
let high_attached = (a0 gt vd/2) + (a1 gt vd/2) + (a2 gt vd/2) + (a3 gt vd/2) + (a4 gt vd/2) + (a5 gt vd/2) + (a6 gt vd/2) + (a7 gt vd/2) + (a8 gt vd/2) + (a9 gt vd/2) + (a10 gt vd/2)
let high_direct = (d0 gt vd/2) + (d1 gt vd/2) + (d2 gt vd/2) + (d3 gt vd/2) + (d4 gt vd/2) + (d5 gt vd/2) + (d6 gt vd/2) + (d7 gt vd/2) + (d8 gt vd/2) + (d9 gt vd/2) + (d10 gt vd/2)

* place each threshold between the last low and the first high offset
* The grid is stored 10 mV up, because compose reads a leading minus as a subtraction.
compose grid values 6.5 7 8 8.5 9 9.5 10 10.5 11 11.5 12 13 13.5
let low_attached = 12 - high_attached
let low_direct = 12 - high_direct
let thr_attached_mv = (grid[low_attached] + grid[low_attached - 1])/2 - 10
let thr_direct_mv = (grid[low_direct] + grid[low_direct - 1])/2 - 10
let attach_shift_pct = (thr_attached_mv - thr_direct_mv)/500*100
print high_attached high_direct thr_attached_mv thr_direct_mv attach_shift_pct
.endc
.end
