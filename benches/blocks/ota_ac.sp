* ----------------------------------------------------------------------------
* ota_ac.sp   Open-loop AC and power of havris_ota with havris_bias
* ----------------------------------------------------------------------------

* Input common mode of the hold phase, after the -0.11 V top-plate step.
.param vinc = {vrefp - 0.11}
* Each output carries cload plus about 0.25 pF of feedback network.
.param cout = {cload + 0.25p}
.param vocm = {(vrefp + vrefn)/2}
.option gmin=1e-18

* ============================================================================
* Supplies and bias
* ============================================================================
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   vdd   ibias {ibias}

* ============================================================================
* Hold state
* ============================================================================
vph   ph_h  0 {vdd}
vphb  ph_hb 0 0
vpx   ph_x  0 0
vpxb  ph_xb 0 {vdd}

* ============================================================================
* Device under test
* ============================================================================
xbias ibias vbn vbp vbcn vbcp vdd vss rst_stage_n rst_stage vdd vss havris_bias
xdut  inp inn outp outn ph_h ph_hb ph_x ph_xb vrefp vrefn vbn vbp vbcn vbcp
+     cms cmd vdd vdd vss havris_ota
clp   outp 0 {cout}
cln   outn 0 {cout}

* ============================================================================
* Differential DC loop
* ============================================================================
* The output difference, filtered with a time constant of 1e12 s, steers the
* inputs, so the loop fixes the DC point and is open at every AC frequency.
vswg  swg   0 0
bdif  dif   0 v = v(outp) - v(outn) - 2*v(swg)
rdif  dif   dfl 1e12
cdif  dfl   0 1
vicm  incm  0 {vinc}
eip   ip1   incm dfl 0 -0.5
ein   in1   incm dfl 0  0.5
vap   inp   ip1 dc 0 ac 0.5
van   inn   in1 dc 0 ac 0.5 180

* ============================================================================
* Common-mode DC loop and Tian probe
* ============================================================================
* The CMFB node floats in hold, so an ideal loop pins it through 1 Gohm and
* holds the output common mode at vocm. Its pole sits near 1 kHz, far below
* the CM crossover.
bocm  ocm   0 v = 0.5*(v(outp) + v(outn))
bcm   cmy   0 v = v(vbp) + 100*(v(ocm) - {vocm})
rcm   cmy   cmd 1e9
vti   cmd   cms dc 0 ac 0
iti   0     cmd dc 0 ac 0

.control
save outp outn cmd cms vdd ocm vti#branch vdd#branch
op
* the ibias source hangs on vdd, so i(vdd) includes it
let power_mw = -1e3*v(vdd)*i(vdd)
echo "power_mw = $&power_mw"
let ocm_v = v(ocm)
echo "out_cm_v = $&ocm_v"

* gain at the swing ends, each output 0.3 V off the common mode
alter vswg dc = -0.3
ac lin 1 100 100
let a0_lo = db(v(outp) - v(outn))
echo "a0_lo_db = $&a0_lo"
set a0_lo_val = "$&a0_lo"
alter vswg dc = 0.3
ac lin 1 100 100
let a0_hi = db(v(outp) - v(outn))
echo "a0_hi_db = $&a0_hi"
let a0_swing = ($a0_lo_val + a0_hi - abs($a0_lo_val - a0_hi))/2
echo "a0_swing_db = $&a0_swing"
alter vswg dc = 0

* differential open loop
ac dec 20 10 10g
let adif = v(outp) - v(outn)
let mag = db(adif)
let phs = 180/pi*cph(adif)
set wr_singlescale
set wr_vecnames
wrdata ota_ac.dat mag phs
meas ac a0_db find mag at=100
meas ac fu when mag=0
let gbw_mhz = fu/1e6
echo "gbw_mhz = $&gbw_mhz"
meas ac phu find phs at=fu
let pm_deg = 180 + phu
echo "pm_deg = $&pm_deg"

* common-mode loop, Tian probe at the CMFB node
alter vap ac = 0
alter van ac = 0
alter vti ac = 1
ac dec 20 10 10g
let vx1 = v(cmd)
let ix1 = vti#branch
alter vti ac = 0
alter iti ac = 1
ac dec 20 10 10g
let vx2 = v(cmd)
let ix2 = vti#branch
let tcm = -1/(1 - 1/(2*(ac4.ix1*vx2 - ac4.vx1*ix2) + ac4.vx1 + ix2))
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_fu when tcm_db=0 fall=last
meas ac cm_phu find tcm_ph at=cm_fu
let cm_pm_deg = 180 + cm_phu
echo "cm_pm_deg = $&cm_pm_deg"
.endc

.end
