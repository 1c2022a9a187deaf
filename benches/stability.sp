* OTA loop stability in reset and hold

* loads, in unit capacitors per side (7u, and the summers' own 8.6u unit)
.param hd_ci=12
.param hd_load=52
.param small_ci=6
.param small_load=25
.param sum_cf=20
.param sum_unit=8.6u
.param sum_cin=40
.param sum_out=1p
.param hd_nt=7
.param small_nt=4
.param sum_nt=6

.include circuits/tgate.sp
.include circuits/ota.sp
.include circuits/sc_cmfb.sp
.include circuits/bias_lines.sp

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
.param iu={48n*cap_carea/1.5e-15}

* Loops are broken with Middlebrook's double injection: a series voltage source and a shunt current
* source at the same point, so the break keeps both the DC operating point and the loading on
* either side. The differential break sits between each virtual ground and its OTA gate, the
* common-mode break between the CMFB's sensing node and the sinks' gates. Switches are held in the
* phase by DC levels. In hold, each virtual ground is floating at DC, so a 1 TH inductor from the
* output closes the loop at DC only; a bench VCVS behind another one does the same for cmfb.

* half-delay cell in one phase: the same cells and sizes as circuits/half_delay.sp, with the gates
* and the cmfb node brought out
.subckt hd_loop vgp_a vgn_a gp_b gn_b cmfb_a cmfb_b outp outn vbn vcm vdd vss params: nt=4 ci=12 load=40 reset=1
.param s={reset*vdd} sn={(1-reset)*vdd} h={(1-reset)*vdd} hn={reset*vdd}
imaster imaster vss {iu}
xbias imaster vbr vbn vbp vcn vcp vdd vss bias_lines
vs s vss {s}
vsn sn vss {sn}
vh h vss {h}
vhn hn vss {hn}
xota gp_b gn_b outp outn cmfb_b vbn vbp vcn vcp vdd vss ota nt={nt}
xcmfb outp outn cmfb_a vcm vbn s sn h hn vss vdd vss sc_cmfb
xcip vgn_a platep cap_cmim w={7u*sqrt(ci)} l={7u*sqrt(ci)}
xcin vgp_a platen cap_cmim w={7u*sqrt(ci)} l={7u*sqrt(ci)}
xsamplep vcm platep s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xsamplen vcm platen s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xflipp platep outp h hn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xflipn platen outn h hn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xresetoutp outp midp s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xresetinp midp vgn_a s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xtiep midp vcm sn s vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xresetoutn outn midn s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xresetinn midn vgp_a s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xtien midn vcm sn s vdd vss tgate wn=0.3u wp=0.6u l=0.3u
cwirevgp vgp_a vss 10f
cwirevgn vgn_a vss 10f
cwireoutp outp vss 20f
cwireoutn outn vss 20f
cwireplatep platep vss {ci*3f}
cwireplaten platen vss {ci*3f}
* next cells' sampling capacitors, joined in hold
xloadswp outp loadp h hn vdd vss tgate wn=1u wp=2u l=0.3u
xloadswn outn loadn h hn vdd vss tgate wn=1u wp=2u l=0.3u
xloadp vcm loadp cap_cmim w={7u*sqrt(load)} l={7u*sqrt(load)}
xloadn vcm loadn cap_cmim w={7u*sqrt(load)} l={7u*sqrt(load)}
.ends hd_loop

* summer (R, S0, S1) in one phase: Cf from the virtual ground to the output, the input arrays
* to driven nodes, the output multiplexer and 1 pF in hold
.subckt sum_loop vgp_a vgn_a gp_b gn_b cmfb_a cmfb_b outp outn vbn vcm vdd vss params: nt=6 cf=20 cin=40 cout=1p reset=1 unit=8.6u
.param s={reset*vdd} sn={(1-reset)*vdd} h={(1-reset)*vdd} hn={reset*vdd}
imaster imaster vss {iu}
xbias imaster vbr vbn vbp vcn vcp vdd vss bias_lines
vs s vss {s}
vsn sn vss {sn}
vh h vss {h}
vhn hn vss {hn}
xota gp_b gn_b outp outn cmfb_b vbn vbp vcn vcp vdd vss ota nt={nt}
xcmfb outp outn cmfb_a vcm vbn s sn h hn vss vdd vss sc_cmfb
xcfp vgn_a outp cap_cmim w={unit*sqrt(cf)} l={unit*sqrt(cf)}
xcfn vgp_a outn cap_cmim w={unit*sqrt(cf)} l={unit*sqrt(cf)}
xcinp vgn_a inp cap_cmim w={unit*sqrt(cin)} l={unit*sqrt(cin)}
xcinn vgp_a inn cap_cmim w={unit*sqrt(cin)} l={unit*sqrt(cin)}
xinp vcm inp vdd vss vdd vss tgate wn=1u wp=2u l=0.3u
xinn vcm inn vdd vss vdd vss tgate wn=1u wp=2u l=0.3u
xresetoutp outp midp s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xresetinp midp vgn_a s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xtiep midp vcm sn s vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xresetoutn outn midn s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xresetinn midn vgp_a s sn vdd vss tgate wn=0.3u wp=0.6u l=0.3u
xtien midn vcm sn s vdd vss tgate wn=0.3u wp=0.6u l=0.3u
cwirevgp vgp_a vss 20f
cwirevgn vgn_a vss 20f
cwireoutp outp vss 40f
cwireoutn outn vss 40f
cwireinp inp vss {cin*3f}
cwireinn inn vss {cin*3f}
xmuxp outp muxp h hn vdd vss tgate wn=1u wp=2u l=0.3u
xmuxn outn muxn h hn vdd vss tgate wn=1u wp=2u l=0.3u
xoutp muxp vss cap_cmim w={sqrt(cout/1.5e-3)} l={sqrt(cout/1.5e-3)}
xoutn muxn vss cap_cmim w={sqrt(cout/1.5e-3)} l={sqrt(cout/1.5e-3)}
.ends sum_loop

* loops: H1 to H3, H4 and H5, and the summers, each in reset and in hold
xhdr vgp_a1 vgn_a1 gp_b1 gn_b1 cmfb_a1 cmfb_b1 outp1 outn1 vbn1 vcm vdd 0 hd_loop nt={hd_nt} ci={hd_ci} load={hd_load} reset=1
xhdh vgp_a2 vgn_a2 gp_b2 gn_b2 cmfb_a2 cmfb_b2 outp2 outn2 vbn2 vcm vdd 0 hd_loop nt={hd_nt} ci={hd_ci} load={hd_load} reset=0
xsmr vgp_a3 vgn_a3 gp_b3 gn_b3 cmfb_a3 cmfb_b3 outp3 outn3 vbn3 vcm vdd 0 hd_loop nt={small_nt} ci={small_ci} load={small_load} reset=1
xsmh vgp_a4 vgn_a4 gp_b4 gn_b4 cmfb_a4 cmfb_b4 outp4 outn4 vbn4 vcm vdd 0 hd_loop nt={small_nt} ci={small_ci} load={small_load} reset=0
xsur vgp_a5 vgn_a5 gp_b5 gn_b5 cmfb_a5 cmfb_b5 outp5 outn5 vbn5 vcm vdd 0 sum_loop nt={sum_nt} cf={sum_cf} cin={sum_cin} cout={sum_out} reset=1 unit={sum_unit}
xsuh vgp_a6 vgn_a6 gp_b6 gn_b6 cmfb_a6 cmfb_b6 outp6 outn6 vbn6 vcm vdd 0 sum_loop nt={sum_nt} cf={sum_cf} cin={sum_cin} cout={sum_out} reset=0 unit={sum_unit}

* break sources and DC helpers for each loop
.subckt breaks vgp_a vgn_a gp_b gn_b cmfb_a cmfb_b outp outn vbn vcm vss params: hold=0
vdmp gp_b vgp_a dc 0 ac 0
vdmn gn_b vgn_a dc 0 ac 0
idmp vss gp_b dc 0 ac 0
idmn vss gn_b dc 0 ac 0
vcmb cmfb_b cmfb_a dc 0 ac 0
icmb vss cmfb_b dc 0 ac 0
ecm cmdrive vss vol='max(0, min(v(vcm), v(vbn) + 20*((v(outp) + v(outn))/2 - v(vcm))))'
lcm cmdrive cmfb_a 1t
.if (hold == 1)
ldcp outn vgp_a 1t
ldcn outp vgn_a 1t
.endif
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.ends breaks
xb1 vgp_a1 vgn_a1 gp_b1 gn_b1 cmfb_a1 cmfb_b1 outp1 outn1 vbn1 vcm 0 breaks hold=0
xb2 vgp_a2 vgn_a2 gp_b2 gn_b2 cmfb_a2 cmfb_b2 outp2 outn2 vbn2 vcm 0 breaks hold=1
xb3 vgp_a3 vgn_a3 gp_b3 gn_b3 cmfb_a3 cmfb_b3 outp3 outn3 vbn3 vcm 0 breaks hold=0
xb4 vgp_a4 vgn_a4 gp_b4 gn_b4 cmfb_a4 cmfb_b4 outp4 outn4 vbn4 vcm 0 breaks hold=1
xb5 vgp_a5 vgn_a5 gp_b5 gn_b5 cmfb_a5 cmfb_b5 outp5 outn5 vbn5 vcm 0 breaks hold=0
xb6 vgp_a6 vgn_a6 gp_b6 gn_b6 cmfb_a6 cmfb_b6 outp6 outn6 vbn6 vcm 0 breaks hold=1

.control
set loops = ( hd_reset hd_hold small_reset small_hold sum_reset sum_hold )

* differential mode: voltage injection, then current injection
echo "running differential voltage injection"
foreach k 1 2 3 4 5 6
  alter @v.xb{$k}.vdmp[acmag]=0.5
  alter @v.xb{$k}.vdmn[acmag]=-0.5
end
ac dec 20 10 1g
set pdmv = $curplot
foreach k 1 2 3 4 5 6
  let dmtv{$k} = -(v(vgp_a{$k}) - v(vgn_a{$k}))/(v(gp_b{$k}) - v(gn_b{$k}))
  alter @v.xb{$k}.vdmp[acmag]=0
  alter @v.xb{$k}.vdmn[acmag]=0
  alter @i.xb{$k}.idmp[acmag]=0.5
  alter @i.xb{$k}.idmn[acmag]=-0.5
end
echo "running differential current injection"
ac dec 20 10 1g
set pdmi = $curplot
foreach k 1 2 3 4 5 6
  let ia = i(v.xb{$k}.vdmp) - i(v.xb{$k}.vdmn)
  let dmti{$k} = ia/(1 - ia)
  alter @i.xb{$k}.idmp[acmag]=0
  alter @i.xb{$k}.idmn[acmag]=0
  alter @v.xb{$k}.vcmb[acmag]=1
end

print mag({$pdmv}.dmtv1[40]) mag(dmti1[40]) mag({$pdmv}.dmtv2[40]) mag(dmti2[40])

* common mode through the CMFB
echo "running common-mode voltage injection"
ac dec 20 10 1g
set pcmv = $curplot
foreach k 1 2 3 4 5 6
  let cmtv{$k} = -v(cmfb_a{$k})/v(cmfb_b{$k})
  alter @v.xb{$k}.vcmb[acmag]=0
  alter @i.xb{$k}.icmb[acmag]=1
end
echo "running common-mode current injection"
ac dec 20 10 1g
set pcmi = $curplot
foreach k 1 2 3 4 5 6
  let ia = i(v.xb{$k}.vcmb)
  let cmti{$k} = ia/(1 - ia)
end

* margins
let pm_deg = 1000
let cm_pm_deg = 1000
let k = 0
foreach name $loops
  let k = k + 1
  let kk = k
  foreach m 1 2
    if $m = 1
      let tv = {$pdmv}.dmtv$&kk
      let ti = {$pdmi}.dmti$&kk
      set mode = dm
    else
      let tv = {$pcmv}.cmtv$&kk
      let ti = cmti$&kk
      set mode = cm
    end
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = db(tl)
    let tph = 180/pi*cph(tl)
    meas ac ugf when tmag=0 fall=1
    meas ac ph find tph when tmag=0 fall=1
    meas ac lf_db find tmag at=10
    let margin = 180 + ph
    let ugf_khz = ugf/1e3
    echo "{$name}_{$mode}_pm_deg = $&margin"
    echo "{$name}_{$mode}_ugf_khz = $&ugf_khz"
    echo "{$name}_{$mode}_lf_gain_db = $&lf_db"
    if $m = 1
      if margin < pm_deg
        let pm_deg = margin
      end
    else
      if margin < cm_pm_deg
        let cm_pm_deg = margin
      end
    end
  end
end
print pm_deg cm_pm_deg
.endc
.end
