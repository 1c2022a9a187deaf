* Bias line settling with eight OTAs on the lines

.param step_pct=6
.include circuits/bias_lines.sp
.include circuits/ota.sp

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* master current: 1 Iu, then a trim step up at 20 us
.param iu={48n*cap_carea/1.5e-15}
imaster imaster 0 pwl(0 {iu} 20u {iu} 20.1u {iu*(1+step_pct/100)})
xbias imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* ramp copy on vbr, as in the calibration ramp
xramp ramp vbr vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vramp ramp 0 0.25

* replicas of an nt = 6 tail and folding source, read by their drain sources
xtail tailx vbn 0 0 sg13_lv_nmos w=12u l=20u ng=6 as=2.58p ad=2.58p ps=16.58u pd=16.58u
xtailc taild vcn tailx 0 sg13_lv_nmos w=12u l=20u ng=6 as=2.58p ad=2.58p ps=16.58u pd=16.58u
vtail taild 0 {vdd/2-0.18}
xsrc srcx vbp vdd vdd sg13_lv_pmos w=1.8u l=15u ng=6 as=0.387p ad=0.387p ps=4.68u pd=4.68u
xsrcc srcd vcp srcx vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.58p ad=2.58p ps=16.58u pd=16.58u
vsrc srcd 0 {vdd/2}

* the filter's OTAs: inputs and outputs held at vcm, cmfb following vbn through a bench buffer
.subckt load vdd vcm vbn vbp vcn vcp params: nt=4
xota vcm vcm vcm vcm cmfb vbn vbp vcn vcp vdd 0 ota nt={nt}
ecmfb cmfb 0 vbn 0 1
.ends load
xr vdd vcm vbn vbp vcn vcp load nt=7
xs0 vdd vcm vbn vbp vcn vcp load nt=7
xs1 vdd vcm vbn vbp vcn vcp load nt=7
xh1 vdd vcm vbn vbp vcn vcp load nt=7
xh2 vdd vcm vbn vbp vcn vcp load nt=7
xh3 vdd vcm vbn vbp vcn vcp load nt=7
xh4 vdd vcm vbn vbp vcn vcp load nt=4
xh5 vdd vcm vbn vbp vcn vcp load nt=4

.option method=gear reltol=1e-4
.save v(vbr) v(vbn) v(vbp) v(vcn) v(vcp) i(vramp) i(vtail) i(vsrc)

.control
tran 20n 140u 0 100n

* time for each line to come within 1% of its step (lines loaded by the OTAs), counted from the step
foreach line vbr vbn vbp vcn vcp
  meas tran before find v({$line}) at=19.9u
  meas tran after find v({$line}) at=139.9u
  let band = abs(after - before)/100
  let err = abs(v({$line}) - after) - band
  meas tran t_in when err=0 fall=last
  let settle_us = (t_in - 20.1u)*1e6
  echo "{$line}_settle_us = $&settle_us"
end

* tail and folding-source currents: time to come within 0.1% of the final current
foreach dev vtail vsrc
  meas tran ifinal find i({$dev}) at=139.9u
  let err = abs(i({$dev}) - ifinal) - abs(ifinal)/1000
  meas tran t_in when err=0 fall=last
  let settle_us = (t_in - 20.1u)*1e6
  echo "{$dev}_settle_us = $&settle_us"
end

* ramp copy current against the step one cycle later
meas tran iramp0 find i(vramp) at=19.9u
meas tran iramp1 find i(vramp) at=35.7u
meas tran iramp2 find i(vramp) at=139.9u
let ramp_cycle_err_pct = 100*(iramp2 - iramp1)/(iramp2 - iramp0)
print ramp_cycle_err_pct
.endc
.end
