* ----------------------------------------------------------------------------
* stability.sp   Hold-loop and CM-loop phase margins of the stage
* ----------------------------------------------------------------------------

.param vin = 0.45
.param tconv = {2/fclk}
.param ncycle = 20
.param vocm = {(vrefp + vrefn)/2}
.csparam tstop = {ncycle*tconv - 1n}
.option gmin=1e-18

* ============================================================================
* Supplies, references and bias
* ============================================================================
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   vdd   ibias {ibias}
vinp  vinp  0 {vicm + vin/2}
vinn  vinn  0 {vicm - vin/2}

* ============================================================================
* Phases
* ============================================================================
* The transient runs the phases from its own pulses. The operating point and
* the AC analyses take each source's dc value, which is the hold state.
vphs  ph_s  0 dc 0      pulse(0 {vdd} 1n 0.5n 0.5n 23.5n {tconv})
vpse  ph_se 0 dc 0      pulse(0 {vdd} 1n 0.5n 0.5n 22.5n {tconv})
vpseb ph_seb 0 dc {vdd} pulse({vdd} 0 1n 0.5n 0.5n 22.5n {tconv})
vphh  ph_h  0 dc {vdd}  pulse(0 {vdd} 51n 0.5n 0.5n 48.5n {tconv})
vphhb ph_hb 0 dc 0      pulse({vdd} 0 51n 0.5n 0.5n 48.5n {tconv})
vphx  ph_x  0 dc 0      pulse({vdd} 0 50n 0.5n 0.5n 50.5n {tconv})
vphxb ph_xb 0 dc {vdd}  pulse(0 {vdd} 50n 0.5n 0.5n 50.5n {tconv})

* Code 101 (K = +0.5): C_S to +VR, C_H to -VR, so VO = 2 vin - 0.6 V.
vgspn gsp_n 0 0
vgsnp gsn_p 0 {vdd}
vghnp ghn_p 0 0
vghnn ghn_n 0 0

* ============================================================================
* Stage in hold
* ============================================================================
xbias ibias vbn vbp vbcn vbcp vdd vss havris_bias
xota  sumn sump outp outn ph_h ph_hb ph_x ph_xb vrefp vrefn vbn vbp vbcn vbcp
+     cms cmd vdd vss havris_ota
xcap  vinp vinn sump sumn vop von vrefp vrefn ph_s ph_se ph_seb ph_h
+     ph_hb gsp_n gsn_p ph_h ph_xb ph_h ghn_p ghn_n vdd vss havris_capdac
clp   vop   0 {cload}
cln   von   0 {cload}

* ============================================================================
* Tian probes
* ============================================================================
vtp   vop   outp dc 0 ac 0
itp   0     vop  dc 0 ac 0
vtn   von   outn dc 0 ac 0
itn   0     von  dc 0 ac 0
vtc   cmd   cms  dc 0 ac 0
itc   0     cmd  dc 0 ac 0

* ============================================================================
* DC pins of floating nodes
* ============================================================================
* Each pin is a resistor to a source that takes the node's voltage at the end
* of a settled hold. The CMFB pin follows vbp until then, so the first
* transient starts near its own steady state. The pins are 100 Mohm, not
* 1 Tohm, because at ff_hot the off reset and CMFB switches tie these nodes
* to their own levels through a few Gohm. The pin poles stay below 30 kHz.
vpsp  psp   0 {vrefp}
rpsp  psp   sump 1e8
vpsn  psn   0 {vrefp}
rpsn  psn   sumn 1e8
vpcm  pcmo  0 0
ecm   pcm   pcmo vbp 0 1
rpcm  pcm   cmd 1e8
vpgp  pgp   0 0
rpgp  pgp   xcap.xfp.g 1e8
vpgn  pgn   0 0
rpgn  pgn   xcap.xfn.g 1e8

.control
save outp outn vop von sump sumn cmd vbp xcap.xfp.g xcap.xfn.g vtp#branch vtn#branch vtc#branch
tran 0.2n $&tstop
let last = length(time) - 1
let tran_out_cm = (vop[last] + von[last])/2
let tran_vo = vop[last] - von[last]
let tran_sump = sump[last]
let tran_sumn = sumn[last]
echo "tran_out_cm = $&tran_out_cm"
echo "tran_vo = $&tran_vo"
echo "tran_sump = $&tran_sump"
echo "tran_sumn = $&tran_sumn"

* pins at the end-of-hold values, given as vectors to keep every digit
alter vpsp dc = sump[last]
alter vpsn dc = sumn[last]
alter vpcm dc = cmd[last] - vbp[last]
alter vpgp dc = xcap.xfp.g[last]
alter vpgn dc = xcap.xfn.g[last]

* A first pass through 1 kohm pins gives the solver a start point.
alter rpsp = 1e3
alter rpsn = 1e3
alter rpcm = 1e3
alter rpgp = 1e3
alter rpgn = 1e3
op
alter rpsp = 1e8
alter rpsn = 1e8
alter rpcm = 1e8
alter rpgp = 1e8
alter rpgn = 1e8
op

* Leakage moves each pinned node a little off its source, so each pin is
* trimmed by its own node's error until the nodes sit at their targets.
repeat 3
  alter vpsp dc = @vpsp[dc] - (v(sump) - tran1.tran_sump)
  alter vpsn dc = @vpsn[dc] - (v(sumn) - tran1.tran_sumn)
  op
end

* The output common mode follows the CMFB pin with a gain of thousands, so
* DC sweeps of that pin, coarse to fine, find the microvolt setting at which
* it matches the transient.
let sweep_a = tran1.cmd[tran1.last] - tran1.vbp[tran1.last] - 0.1
let sweep_b = sweep_a + 0.2
dc vpcm $&sweep_a $&sweep_b 2e-3
let ocm = (v(vop) + v(von))/2
meas dc cm1 when ocm=$&tran1.tran_out_cm
let sweep_a = cm1 - 4e-3
let sweep_b = cm1 + 4e-3
dc vpcm $&sweep_a $&sweep_b 5e-5
let ocm = (v(vop) + v(von))/2
meas dc cm2 when ocm=$&tran1.tran_out_cm
alter vpcm dc = cm2

let sweep_a = cm2 - 4e-5
let sweep_b = cm2 + 4e-5
dc vpcm $&sweep_a $&sweep_b 1e-6
let ocm = (v(vop) + v(von))/2
meas dc cm3 when ocm=$&tran1.tran_out_cm
alter vpcm dc = cm3
op

let op_out_cm = (v(vop) + v(von))/2
let op_vo = v(vop) - v(von)
let op_sump = v(sump)
let op_sumn = v(sumn)
echo "op_out_cm = $&op_out_cm"
echo "op_vo = $&op_vo"
echo "op_sump = $&op_sump"
echo "op_sumn = $&op_sumn"
let err_cm = abs(op_out_cm - tran1.tran_out_cm)
let err_sp = abs(op_sump - tran1.tran_sump)
let err_sn = abs(op_sumn - tran1.tran_sumn)
let err_max = err_cm
if err_sp > err_max
  let err_max = err_sp
end
if err_sn > err_max
  let err_max = err_sn
end
let op_mismatch_mv = 1e3*err_max
echo "op_mismatch_mv = $&op_mismatch_mv"
* An operating point this far from the settled hold measures another
* amplifier, so the run is voided rather than judged.
if op_mismatch_mv > 10
  echo "op_check_fail = 1"
  echo "Error: the operating point lies more than 10 mV from the settled hold"
else
  echo "op_check_fail = 0"
end

* differential hold loop, Tian probe at both outputs
alter vtp ac = 1
alter vtn ac = -1
ac dec 20 1k 10g
let vx1 = (v(vop) - v(von))/2
let ix1 = (vtp#branch - vtn#branch)/2
set first = $curplot
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 20 1k 10g
let vx2 = (v(vop) - v(von))/2
let ix2 = (vtp#branch - vtn#branch)/2
let tdm = -1/(1 - 1/(2*({$first}.ix1*vx2 - {$first}.vx1*ix2) + {$first}.vx1 + ix2))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac hold_fu when tdm_db=0 fall=last
meas ac hold_phu find tdm_ph at=hold_fu
let hold_pm_deg = 180 + hold_phu
let hold_fu_mhz = hold_fu/1e6
echo "hold_fu_mhz = $&hold_fu_mhz"
echo "hold_pm_deg = $&hold_pm_deg"

* common-mode loop, Tian probe at the CMFB node
alter itp ac = 0
alter itn ac = 0
alter vtc ac = 1
ac dec 20 1k 10g
let vx1 = v(cmd)
let ix1 = vtc#branch
set first = $curplot
alter vtc ac = 0
alter itc ac = 1
ac dec 20 1k 10g
let vx2 = v(cmd)
let ix2 = vtc#branch
let tcm = -1/(1 - 1/(2*({$first}.ix1*vx2 - {$first}.vx1*ix2) + {$first}.vx1 + ix2))
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_fu when tcm_db=0 fall=last
meas ac cm_phu find tcm_ph at=cm_fu
let cm_pm_deg = 180 + cm_phu
let cm_fu_mhz = cm_fu/1e6
echo "cm_fu_mhz = $&cm_fu_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc

.end
