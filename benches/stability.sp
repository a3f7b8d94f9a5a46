Havris stability bench: hold and CM loop margins over the swing
* ----------------------------------------------------------------------------
* stability.sp   Hold-loop and CM-loop phase margins of the stage
* ----------------------------------------------------------------------------

.csparam tconv = {2/fclk}
.option gmin=1e-18

* ============================================================================
* Supplies, references and bias
* ============================================================================
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   vdd   ibias {ibias}

* levels written by the control block, 50 ohm source
vinp  inp_s 0 dc {vicm} pwl(0 {vicm} 1n {vicm})
vinn  inn_s 0 dc {vicm} pwl(0 {vicm} 1n {vicm})
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* ============================================================================
* Phases
* ============================================================================
* The control block writes each waveform. The operating points and the AC
* analyses take each source's dc value, which it sets to the state of the
* case (hold or refresh).
vphs  ph_s   0 dc 0      pwl(0 0 1n 0)
vpse  ph_se  0 dc 0      pwl(0 0 1n 0)
vpseb ph_seb 0 dc {vdd}  pwl(0 {vdd} 1n {vdd})
vphh  ph_h   0 dc {vdd}  pwl(0 0 1n 0)
vphhb ph_hb  0 dc 0      pwl(0 {vdd} 1n {vdd})
vphx  ph_x   0 dc 0      pwl(0 {vdd} 1n {vdd})
vphxb ph_xb  0 dc {vdd}  pwl(0 0 1n 0)
vtpen tp_en  0 dc 0      pwl(0 0 1n 0)

* Code 101 (K = +0.5): C_S to +VR, C_H to -VR, so VO = 2 vin - 0.6 V.
vgspn gsp_n 0 0
vgsnp gsn_p 0 {vdd}
vghnp ghn_p 0 0
vghnn ghn_n 0 0

* ============================================================================
* Stage and its loads
* ============================================================================
xbias ibias vbn vbp vbcn vbcp vdd vss rst_stage_n rst_stage vdd vss havris_bias
xota  sumn sump outp outn ph_h ph_hb ph_x ph_xb vrefp vrefn vbn vbp vbcn vbcp
+     cms cmd vdd vdd vss havris_ota
xcap  vinp vinn sump sumn vop von vrefp vrefn ph_s ph_se ph_seb ph_h
+     ph_hb gsp_n gsn_p ph_h ph_xb ph_h ghn_p ghn_n vdd vss havris_capdac
clp   vop   0 {cload}
cln   von   0 {cload}

* test gates and a tester on each pin
xtpp  vop   tp_p tp_en vdd vss havris_bsw w=2
xtpn  von   tp_n tp_en vdd vss havris_bsw w=2
ctpp  tp_p  0 10p
ctpn  tp_n  0 10p
rtpp  tp_p  0 100meg
rtpn  tp_n  0 100meg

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
* Each pin is a resistor to a source that the control block sets from the
* transient at the instant of the case. In the transient the pins are
* 1 Tohm, which leaves the boosted gates their charge through a frozen hold,
* but the CMFB pin stays at 100 Mohm so that the first operating point
* places that node.
vpsp  psp   0 {vrefp}
rpsp  psp   sump          1e12
vpsn  psn   0 {vrefp}
rpsn  psn   sumn          1e12
vpcm  pcm   0 0
rpcm  pcm   cmd           1e8
vpfp  pfp   0 0
rpfp  pfp   xcap.xfp.g    1e12
vpfn  pfn   0 0
rpfn  pfn   xcap.xfn.g    1e12
vpsa  psa   0 0
rpsa  psa   xcap.xssp.g   1e12
vpsb  psb   0 0
rpsb  psb   xcap.xs1p.g   1e12
vpsc  psc   0 0
rpsc  psc   xcap.xssn.g   1e12
vpsd  psd   0 0
rpsd  psd   xcap.xs1n.g   1e12
vpxs  pxs   0 0
rpxs  pxs   xota.xshort.g 1e12
vpxp  pxp   0 0
rpxp  pxp   xota.xsxp.g   1e12
vpxn  pxn   0 0
rpxn  pxn   xota.xsxn.g   1e12
vptp  ptp   0 0
rptp  ptp   xtpp.g        1e12
vptn  ptn   0 0
rptn  ptn   xtpn.g        1e12

* DC feedback around the summing and CMFB nodes, open in the transient
rfp   vop   sump 1e15
rfn   von   sumn 1e15
rcp   vop   cms  1e15
rcn   von   cms  1e15

.control
let vdd = @vdd[dc]
let vicm = @vinp[dc]
let vocm = (@vrp[dc] + @vrn[dc])/2

* ============================================================================
* Schedule
* ============================================================================
* Differential input, conversions and test gates of each segment. The last
* hold of the first segment is frozen for hold_extra, as a tester does.
* The test gates are closed from the first conversion, so the refresh has
* settled with the pin load before the freeze. Closed later, the pins start
* at ground, and the common mode of the frozen hold then depends on how
* many conversions came before it. Levels are written one at a time, since
* compose reads "0 -0.075" as a difference.
let level = vector(6)
let level[0] = 0.6
let level[1] = 0.3
let level[2] = 0.6
let level[3] = 0.675
let level[4] = 0
let level[5] = -0.075
compose count values 4 3 2 2 2 2
compose test_gates values 1 0 0 0 0 0
let hold_extra = 1u
let nseg = length(level)
let nconv = mean(count)*nseg

* ============================================================================
* Waveforms
* ============================================================================
* The run starts in the sample phase, the state of its operating point.
let wps  = vector(2 + 8*nconv)*0
let wpse = vector(2 + 8*nconv)*0
let wph  = vector(2 + 8*nconv)*0
let wpx  = vector(2 + 8*nconv)*0
let wps[1] = vdd
let wpse[1] = vdd
let wpx[1] = vdd
let winp = vector(4*nseg)*0
let winn = vector(4*nseg)*0
let wtp  = vector(4*nseg)*0
let seg_end = vector(nseg)
let refresh_time = 0
let now = 0
let conv = 0
let seg = 0
while seg < nseg
  let slot = 4*seg
  let previous = level[0]
  let previous_gates = test_gates[0]
  if seg > 0
    let previous = level[seg - 1]
    let previous_gates = test_gates[seg - 1]
  end
  let winp[slot] = now
  let winp[slot+1] = vicm + previous/2
  let winp[slot+2] = now + 0.5n
  let winp[slot+3] = vicm + level[seg]/2
  let winn[slot] = now
  let winn[slot+1] = vicm - previous/2
  let winn[slot+2] = now + 0.5n
  let winn[slot+3] = vicm - level[seg]/2
  let wtp[slot] = now + 30n
  let wtp[slot+1] = vdd*previous_gates
  let wtp[slot+2] = now + 30.5n
  let wtp[slot+3] = vdd*test_gates[seg]
  let done = 0
  while done < count[seg]
    let extra = 0
    if done = count[seg] - 1
      let extra = hold_extra*test_gates[seg]
    end
    let slot = 2 + 8*conv
    let wps[slot]   = now + 1n
    let wps[slot+1] = wps[slot-1]
    let wps[slot+2] = now + 1.5n
    let wps[slot+3] = vdd
    let wps[slot+4] = now + 25n
    let wps[slot+5] = vdd
    let wps[slot+6] = now + 25.5n
    let wpse[slot]   = now + 1n
    let wpse[slot+1] = wpse[slot-1]
    let wpse[slot+2] = now + 1.5n
    let wpse[slot+3] = vdd
    let wpse[slot+4] = now + 24n
    let wpse[slot+5] = vdd
    let wpse[slot+6] = now + 24.5n
    let wph[slot]   = now + 51n
    let wph[slot+2] = now + 51.5n
    let wph[slot+3] = vdd
    let wph[slot+4] = now + 100n + extra
    let wph[slot+5] = vdd
    let wph[slot+6] = now + 100.5n + extra
    let wpx[slot]   = now + 50n
    let wpx[slot+1] = vdd
    let wpx[slot+2] = now + 50.5n
    let wpx[slot+4] = now + 101n + extra
    let wpx[slot+6] = now + 101.5n + extra
    let wpx[slot+7] = vdd
    if seg = 1
      let refresh_time = now + 22n
    end
    let now = now + tconv + extra
    let conv = conv + 1
    let done = done + 1
  end
  let seg_end[seg] = now - 1n
  let seg = seg + 1
end
let tstop = now - 1n
let wpseb = wpse
let wphb = wph
let wpxb = wpx
let slot = 1
while slot < length(wpse)
  let wpseb[slot] = vdd - wpse[slot]
  let wphb[slot] = vdd - wph[slot]
  let wpxb[slot] = vdd - wpx[slot]
  let slot = slot + 2
end

alter @vphs[pwl] = wps
alter @vpse[pwl] = wpse
alter @vpseb[pwl] = wpseb
alter @vphh[pwl] = wph
alter @vphhb[pwl] = wphb
alter @vphx[pwl] = wpx
alter @vphxb[pwl] = wpxb
alter @vinp[pwl] = winp
alter @vinn[pwl] = winn
alter @vtpen[pwl] = wtp

* ============================================================================
* Cases
* ============================================================================
* instant, phase state (1 hold, 0 refresh) and test gates of each case
set case_names = ( pins mid refresh top edge_top bottom edge_bottom )
let ncase = 7
let case_time = vector(ncase)
let case_time[0] = seg_end[0]
let case_time[1] = seg_end[1]
let case_time[2] = refresh_time
let case_time[3] = seg_end[2]
let case_time[4] = seg_end[3]
let case_time[5] = seg_end[4]
let case_time[6] = seg_end[5]
compose case_hold values 1 1 0 1 1 1 1
compose case_gates values 1 0 0 0 0 0 0

let hold_pm = vector(ncase)*0
let hold_fu = vector(ncase)*0
let cm_pm = vector(ncase)*0
let cm_fu = vector(ncase)*0
let mismatch = vector(ncase)*0
let residue = vector(ncase)*0

* ============================================================================
* Pins
* ============================================================================
set pin_nodes = ( sump sumn cmd xcap.xfp.g xcap.xfn.g xcap.xssp.g xcap.xs1p.g xcap.xssn.g xcap.xs1n.g xota.xshort.g xota.xsxp.g xota.xsxn.g xtpp.g xtpn.g )
set pin_sources = ( vpsp vpsn vpcm vpfp vpfn vpsa vpsb vpsc vpsd vpxs vpxp vpxn vptp vptn )
set pin_resistors = ( rpsp rpsn rpcm rpfp rpfn rpsa rpsb rpsc rpsd rpxs rpxp rpxn rptp rptn )
let npin = 14

save vop von sump sumn cmd vbp xcap.xfp.g xcap.xfn.g xcap.xssp.g xcap.xs1p.g xcap.xssn.g xcap.xs1n.g xota.xshort.g xota.xsxp.g xota.xsxn.g xtpp.g xtpn.g vtp#branch vtn#branch vtc#branch

* The boosted gates of the first operating point are pinned at vdd + vicm,
* where a switch that has just closed on the common mode leaves them.
let pin = 0
while pin < npin
  let pin1 = pin + 1
  set source = $pin_sources[$&pin1]
  set resistor = $pin_resistors[$&pin1]
  alter $resistor = 1e8
  if pin > 2
    alter $source dc = vdd + vicm
  end
  let pin = pin + 1
end
alter vpsp dc = @vrp[dc]
alter vpsn dc = @vrp[dc]
op
alter vpcm dc = v(vbp)
destroy $curplot
setplot const

* ============================================================================
* Operating points and loops
* ============================================================================
* Job -1 runs before the transient and places the CMFB node so that the
* shorted outputs start at vocm. Each later job is one case.
*
* The open loops have a DC gain of thousands from the pins to the outputs,
* so microvolts of leakage or solver error put an output at a rail. Each
* case is therefore solved with the DC loops closed, its summing-node and
* CMFB pins split into 200 Mohm to a source and 200 Mohm to the outputs.
* The pins are then rewritten as 100 Mohm to a source plus 10 Gohm to the
* outputs with the same node currents. That keeps the solution, and the DC
* loop gain of 10 to 20 that remains holds the measured operating point
* within a millivolt of it. At the crossovers the 10 Gohm paths carry less
* than 1e-4 of the current of C_1 and 1e-3 of that of the sense capacitors.
let job = -1
while job < ncase
  setplot const
  let hold = 0
  let gates_on = 1
  let target_ocm = vocm
  let target_vo = 0
  let target_sump = @vrp[dc]
  let target_sumn = @vrp[dc]
  let target_cmd = @vpcm[dc]
  if job > -1
    let hold = case_hold[job]
    let gates_on = case_gates[job]
    let at = case_time[job]
    let pin = 0
    while pin < npin
      let pin1 = pin + 1
      set node = $pin_nodes[$&pin1]
      set source = $pin_sources[$&pin1]
      setplot $tranplot
      let pin_value = -1
      meas tran pin_value find v($node) at=$&at
      setplot const
      let value = {$tranplot}.pin_value
      alter $source dc = value
      let pin = pin + 1
    end
    setplot $tranplot
    meas tran target_vop find v(vop) at=$&at
    meas tran target_von find v(von) at=$&at
    setplot const
    let target_ocm = ({$tranplot}.target_vop + {$tranplot}.target_von)/2
    let target_vo = {$tranplot}.target_vop - {$tranplot}.target_von
    let target_sump = @vpsp[dc]
    let target_sumn = @vpsn[dc]
    let target_cmd = @vpcm[dc]
  end

  * phase state
  alter vphs dc = vdd*(1 - hold)
  alter vpse dc = vdd*(1 - hold)
  alter vpseb dc = vdd*hold
  alter vphh dc = vdd*hold
  alter vphhb dc = vdd*(1 - hold)
  alter vphx dc = vdd*(1 - hold)
  alter vphxb dc = vdd*hold
  alter vtpen dc = vdd*gates_on

  * solve with the DC loops closed
  alter rpsp = 2e8
  alter rpsn = 2e8
  alter rpcm = 2e8
  alter rfp = 2e8
  alter rfn = 2e8
  alter rcp = 4e8
  alter rcn = 4e8
  alter vpsp dc = 2*target_sump - target_ocm - target_vo/2
  alter vpsn dc = 2*target_sumn - target_ocm + target_vo/2
  alter vpcm dc = 2*target_cmd - target_ocm
  let tries = 0
  while tries < 4
    op
    set point = $curplot
    setplot const
    let solved = vector(5)
    let solved[0] = {$point}.vop
    let solved[1] = {$point}.von
    let solved[2] = {$point}.sump
    let solved[3] = {$point}.sumn
    let solved[4] = {$point}.cmd
    destroy $point
    let errors = vector(4)
    let errors[0] = (solved[0] + solved[1])/2 - target_ocm
    let errors[1] = (solved[0] - solved[1] - target_vo)*hold
    let errors[2] = (solved[2] - target_sump)*hold
    let errors[3] = (solved[3] - target_sumn)*hold
    let tries = tries + 1
    if vecmax(abs(errors)) < 50u
      break
    end
    let common = (errors[2] + errors[3])/2
    alter vpcm dc = @vpcm[dc] + errors[0]
    alter vpsp dc = @vpsp[dc] + errors[1]/2 - common
    alter vpsn dc = @vpsn[dc] - errors[1]/2 - common
  end

  * Rewrite the pins for the measurement. Before the transient the outputs
  * get no DC path at all.
  let weak = 1e10
  if job < 0
    let weak = 1e15
  end
  let into_sump = (@vpsp[dc] - solved[2])/2e8 + (solved[0] - solved[2])/2e8
  let into_sumn = (@vpsn[dc] - solved[3])/2e8 + (solved[1] - solved[3])/2e8
  let into_cmd = (@vpcm[dc] - solved[4])/2e8 + (solved[0] + solved[1] - 2*solved[4])/4e8
  alter vpsp dc = solved[2] + 1e8*(into_sump - (solved[0] - solved[2])/weak)
  alter vpsn dc = solved[3] + 1e8*(into_sumn - (solved[1] - solved[3])/weak)
  alter vpcm dc = solved[4] + 1e8*(into_cmd - (solved[0] + solved[1] - 2*solved[4])/(2*weak))
  alter rpsp = 1e8
  alter rpsn = 1e8
  alter rpcm = 1e8
  alter rfp = $&weak
  alter rfn = $&weak
  alter rcp = 2*weak
  alter rcn = 2*weak

  if job < 0
    * settled transient
    let pin = 0
    while pin < npin
      let pin1 = pin + 1
      set resistor = $pin_resistors[$&pin1]
      alter $resistor = 1e12
      let pin = pin + 1
    end
    alter rpcm = 1e8

    * Steps are capped at 1 ns. A 0.25 ns cap moved no margin by more than
    * 0.01 deg at ss_cold.
    tran 0.2n $&tstop 0 1n
    set tranplot = $curplot
    setplot const
    let pin = 0
    while pin < npin
      let pin1 = pin + 1
      set resistor = $pin_resistors[$&pin1]
      alter $resistor = 1e8
      let pin = pin + 1
    end
  else
    * operating point check against the transient
    op
    set point = $curplot
    setplot const
    let errors = vector(4)
    let errors[0] = ({$point}.vop + {$point}.von)/2 - target_ocm
    let errors[1] = ({$point}.vop - {$point}.von - target_vo)*hold
    let errors[2] = ({$point}.sump - target_sump)*hold
    let errors[3] = ({$point}.sumn - target_sumn)*hold
    destroy $point
    let mismatch[job] = 1e3*vecmax(abs(errors))
    let residue[job] = target_vo

    * differential hold loop, Tian probe at both outputs
    if hold = 1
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
      meas ac loop_fu when tdm_db=0 fall=last
      meas ac loop_ph find tdm_ph at=loop_fu
      set second = $curplot
      setplot const
      let hold_pm[job] = 180 + {$second}.loop_ph
      let hold_fu[job] = {$second}.loop_fu/1e6
      destroy $first
      destroy $second
      alter itp ac = 0
      alter itn ac = 0
    end

    * common-mode loop, Tian probe at the CMFB node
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
    meas ac loop_fu when tcm_db=0 fall=last
    meas ac loop_ph find tcm_ph at=loop_fu
    set second = $curplot
    setplot const
    let cm_pm[job] = 180 + {$second}.loop_ph
    let cm_fu[job] = {$second}.loop_fu/1e6
    destroy $first
    destroy $second
    alter itc ac = 0
  end
  let job = job + 1
end

* ============================================================================
* Figures
* ============================================================================
* Each row takes the worst case.
setplot const
let hold_pm_deg = 1000
let cm_pm_deg = 1000
let job = 0
while job < ncase
  let job1 = job + 1
  set name = $case_names[$&job1]
  let value = mismatch[job]
  echo "op_mismatch_{$name}_mv = $&value"
  if case_hold[job] = 1
    let value = residue[job]
    echo "residue_{$name}_v = $&value"
    let value = hold_fu[job]
    echo "hold_fu_{$name}_mhz = $&value"
    let value = hold_pm[job]
    echo "hold_pm_{$name}_deg = $&value"
    if value < hold_pm_deg
      let hold_pm_deg = value
    end
  end
  let value = cm_fu[job]
  echo "cm_fu_{$name}_mhz = $&value"
  let value = cm_pm[job]
  echo "cm_pm_{$name}_deg = $&value"
  if value < cm_pm_deg
    let cm_pm_deg = value
  end
  let job = job + 1
end

* An operating point this far from the settled transient measures another
* amplifier, so the run is voided rather than judged.
let op_mismatch_mv = vecmax(mismatch)
echo "op_mismatch_mv = $&op_mismatch_mv"
if op_mismatch_mv > 10
  echo "op_check_fail = 1"
  echo "Error: an operating point lies more than 10 mV from the settled transient"
else
  echo "op_check_fail = 0"
end
echo "hold_pm_deg = $&hold_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc

.end
