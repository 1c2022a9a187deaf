comparator decision threshold around vref
.include circuits/strongarm.sp
.option num_threads=1 method=gear reltol=1e-5 vntol=1e-8

* supply and reference
vsup vdd 0 {vdd}
vvref vref_src 0 0.5
rvref vref_src vref 10k

* strobe slot and comparator clock as the search drives them
* The strobe lasts one 15.625 us period, and cmp_clk is strobe and not clk, high in its second half.
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 7.8105u 15.625u)
vstrobe strobe_src 0 pulse(0 {vdd} 1.002u 2n 2n 15.621u 40u)
rstrobe strobe_src strobe_in 1k
rclk clk_src clk 1k
xbs strobe strobe_in vdd 0 sg13g2_buf_1
xis stroben strobe vdd 0 sg13g2_inv_1
xcc cmp_clk stroben clk vdd 0 sg13g2_nor2_1

* c_cal set to vref plus the trial offset, then left floating
* A thick-oxide switch sets it, because a resistor would let the ramp-node leakage move it at fast.
vset set 0 pwl(0 2.5 0.8u 2.5 0.81u 0)
vtrial trial 0 0.5
xset trial set ramp 0 sg13_hv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcal ramp 0 cap_cmim w=31.6u l=31.6u

xcmp ramp vref strobe cmp_clk decision vdd 0 strongarm

.control
save decision ramp vref

* bisect the trial offset, 8 mV either side of vref, to 0.03 mV
set low = -0.008
set high = 0.008
repeat 9
  let trial_v = 0.5 + ($low + $high)/2
  alter vtrial dc = $&trial_v
  tran 2n 16.5u
  meas tran decided find v(decision) at=16.3u
  meas tran ramp_before find v(ramp) at=0.95u
  meas tran vref_before find v(vref) at=0.95u
  let middle = ($low + $high)/2
  let step = ramp_before - vref_before - middle
  set last_step = "$&step"
  if decided > 0.6
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end

* refuse a threshold at either end of the span
let low_v = $low
let high_v = $high
if low_v < -0.00799
  echo Error: the threshold lies below the search span
end
if high_v > 0.00799
  echo Error: the threshold lies above the search span
end

* threshold of the ramp node against vref before the strobe, the set switch's step included
let thr_mv = (($low + $high)/2 + $last_step)*1000
let thr_pct = thr_mv/500*100
print thr_mv thr_pct
.endc
.end
