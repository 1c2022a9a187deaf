* OTA gain and transconductance of each class at 1 Iu

* calibrated unit current: C_cal of the cal_ramp (31.6u square, area and edge terms) times vref over T
.param period=15.625u
.param vref=0.5
.param c_cal={cap_carea*31.6*31.6 + 40e-18*4*31.6}
.param iu={c_cal*vref/period}

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
imaster imaster 0 {iu}
xbias imaster vbr vbn vbp vcn vcp vdd 0 bias_lines

* Each class has two copies with their outputs held at vcm by 0 V sources. The first takes a 1 V
* differential input and gives the short-circuit current, the second takes 1 V across its outputs and
* gives the output resistance. a0 is gm times the output resistance of one side.

* class nt = 7
vsup7 vdd vdd7 0
vgmip7 gmip7 vcm dc 0 ac 0.5
vgmin7 gmin7 vcm dc 0 ac 0.5 180
vgmop7 gmop7 vcm 0
vgmon7 gmon7 vcm 0
xgm7 gmip7 gmin7 gmop7 gmon7 vbn vbn vbp vcn vcp vdd7 0 ota nt=7
vrop7 roop7 vcm dc 0 ac 0.5
vron7 roon7 vcm dc 0 ac 0.5 180
xro7 vcm vcm roop7 roon7 vbn vbn vbp vcn vcp vdd 0 ota nt=7

* class nt = 6
vsup6 vdd vdd6 0
vgmip6 gmip6 vcm dc 0 ac 0.5
vgmin6 gmin6 vcm dc 0 ac 0.5 180
vgmop6 gmop6 vcm 0
vgmon6 gmon6 vcm 0
xgm6 gmip6 gmin6 gmop6 gmon6 vbn vbn vbp vcn vcp vdd6 0 ota nt=6
vrop6 roop6 vcm dc 0 ac 0.5
vron6 roon6 vcm dc 0 ac 0.5 180
xro6 vcm vcm roop6 roon6 vbn vbn vbp vcn vcp vdd 0 ota nt=6

* class nt = 4
vsup4 vdd vdd4 0
vgmip4 gmip4 vcm dc 0 ac 0.5
vgmin4 gmin4 vcm dc 0 ac 0.5 180
vgmop4 gmop4 vcm 0
vgmon4 gmon4 vcm 0
xgm4 gmip4 gmin4 gmop4 gmon4 vbn vbn vbp vcn vcp vdd4 0 ota nt=4
vrop4 roop4 vcm dc 0 ac 0.5
vron4 roon4 vcm dc 0 ac 0.5 180
xro4 vcm vcm roop4 roon4 vbn vbn vbp vcn vcp vdd 0 ota nt=4

.control
* check the supply current of each gm copy against its folding sources, 2 nt Iu
op
let sup7_ratio = i(vsup7)/(14*@imaster[dc])
let sup6_ratio = i(vsup6)/(12*@imaster[dc])
let sup4_ratio = i(vsup4)/(8*@imaster[dc])
let iu_na = @imaster[dc]*1e9
print iu_na sup7_ratio sup6_ratio sup4_ratio

* take gm and the output resistance at 1 Hz
ac lin 1 1 1
let gm_7 = mag(i(vgmop7) - i(vgmon7))
let gm_6 = mag(i(vgmop6) - i(vgmon6))
let gm_4 = mag(i(vgmop4) - i(vgmon4))
let rout_7 = 0.5/mag(i(vrop7))
let rout_6 = 0.5/mag(i(vrop6))
let rout_4 = 0.5/mag(i(vrop4))
let a0_7 = gm_7*rout_7
let a0_6 = gm_6*rout_6
let a0_4 = gm_4*rout_4
print gm_7 gm_6 gm_4 rout_7 rout_6 rout_4 a0_7 a0_6 a0_4
.endc
.end
