* ----------------------------------------------------------------------------
* ota_op.sp   Headroom of havris_ota devices over the output swing
* ----------------------------------------------------------------------------

.param vinc = {vrefp - 0.11}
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
+     cmd cmd vdd vdd vss havris_ota
clp   outp 0 {cload}
cln   outn 0 {cload}

* ============================================================================
* Output forcing loops
* ============================================================================
* Ideal loops steer the inputs and the CMFB node until the outputs sit at
* vocm +- vswing, so every device carries its own operating current.
vswg  swg   0 0
bdif  dif   0 v = v(outp) - v(outn) - 2*v(swg)
vicm  incm  0 {vinc}
eip   inp   incm dif 0 -0.5
ein   inn   incm dif 0  0.5
bcm   cmy   0 v = v(vbp) + 100*(0.5*(v(outp) + v(outn)) - {vocm})
rcm   cmy   cmd 1e9

.control
let step = 0
foreach point lo mid hi
  let vsw = 0.375*(step - 1)
  alter vswg dc = $&vsw
  let step = step + 1
  op
  let outp_v = v(outp)
  echo "outp_{$point} = $&outp_v"
  foreach dev m1 m2
    let vds = @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat = @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let hr = vds - vdsat
    echo "hr_{$dev}_{$point} = $&hr"
  end
  foreach dev m0 m7 m8 m9 m10
    let vds = @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let hr = vds - vdsat
    echo "hr_{$dev}_{$point} = $&hr"
  end
  foreach dev m3 m4 m3c m4c m5 m6
    let vds = @m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    let hr = abs(vds) - abs(vdsat)
    echo "hr_{$dev}_{$point} = $&hr"
  end
end
.endc

.end
