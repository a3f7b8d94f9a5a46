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

* ============================================================================
* Replicas for Vdsat, from node voltages
* ============================================================================
* The drawn OTA is simulated as extracted, where its devices are renumbered
* and split into fingers, so a device's Vdsat can't be read by its schematic
* name. Each device below has a replica, one finger of it as drawn by
* layout/draw_core.py, whose four terminals copy the OTA's nodes through
* unity-gain E sources: the copies draw nothing from the OTA, and the
* replica's Vdsat is the model's at the device's own terminal voltages,
* which every finger of the device shares. Vds comes from the nodes
* themselves. The internal nets tail, foldp, foldn, srcp and srcn keep their
* schematic names in the extracted netlist.
*
* The replica currents, times the finger counts, must balance at the OTA's
* nodes. replica_kcl_max_pct is the worst imbalance, about 1e-6 % on the
* drawn OTA, and the bench fails above 0.5 %: a finger width or count here
* that no longer matches the drawing gives several %. So does --schematic,
* where each device is one piece whose Vdsat lies within 1.3 mV of a
* finger's. Replicas draw mismatch of their own, so this bench takes no
* samples.
e_tail  c_tail  0 xdut.tail  0 1
e_foldp c_foldp 0 xdut.foldp 0 1
e_foldn c_foldn 0 xdut.foldn 0 1
e_srcp  c_srcp  0 xdut.srcp  0 1
e_srcn  c_srcn  0 xdut.srcn  0 1
e_outp  c_outp  0 outp       0 1
e_outn  c_outn  0 outn       0 1
e_inp   c_inp   0 inp        0 1
e_inn   c_inn   0 inn        0 1
e_vbn   c_vbn   0 vbn        0 1
e_vbp   c_vbp   0 vbp        0 1
e_vbcn  c_vbcn  0 vbcn       0 1
e_vbcp  c_vbcp  0 vbcp       0 1
e_cmd   c_cmd   0 cmd        0 1
e_vdd   c_vdd   0 vdd        0 1
e_vss   c_vss   0 vss        0 1

* a 0 V source at each replica's drain gives its current, positive in the
* direction the device conducts
vi_m0   c_tail  r_m0    0
vi_m1   c_foldn r_m1    0
vi_m2   c_foldp r_m2    0
vi_m3   r_m3    c_foldp 0
vi_m4   r_m4    c_foldn 0
vi_m3c  r_m3c   c_foldp 0
vi_m4c  r_m4c   c_foldn 0
vi_m5   r_m5    c_outp  0
vi_m6   r_m6    c_outn  0
vi_m7   c_outp  r_m7    0
vi_m8   c_outn  r_m8    0
vi_m9   c_srcp  r_m9    0
vi_m10  c_srcn  r_m10   0

* device (schematic W), drawn fingers x finger W
* m0 (68)        4 x 17      m1, m2 (48)    4 x 12      m3, m4 (230)  10 x 23
* m3c, m4c (120) 6 x 20      m5, m6 (120)   6 x 20      m7, m8 (60)    4 x 15
* m9, m10 (35)   2 x 17.5
xr_m0   r_m0  c_vbn  c_vss   c_vss sky130_fd_pr__nfet_01v8     w=17   l=1    ad=4.93  as=4.93  pd=34.58 ps=34.58
xr_m1   r_m1  c_inp  c_tail  c_vss sky130_fd_pr__nfet_01v8_lvt w=12   l=0.75 ad=3.48  as=3.48  pd=24.58 ps=24.58
xr_m2   r_m2  c_inn  c_tail  c_vss sky130_fd_pr__nfet_01v8_lvt w=12   l=0.75 ad=3.48  as=3.48  pd=24.58 ps=24.58
xr_m3   r_m3  c_vbp  c_vdd   c_vdd sky130_fd_pr__pfet_01v8     w=23   l=1    ad=6.67  as=6.67  pd=46.58 ps=46.58
xr_m4   r_m4  c_vbp  c_vdd   c_vdd sky130_fd_pr__pfet_01v8     w=23   l=1    ad=6.67  as=6.67  pd=46.58 ps=46.58
xr_m3c  r_m3c c_cmd  c_vdd   c_vdd sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xr_m4c  r_m4c c_cmd  c_vdd   c_vdd sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xr_m5   r_m5  c_vbcp c_foldp c_vdd sky130_fd_pr__pfet_01v8     w=20   l=0.75 ad=5.8   as=5.8   pd=40.58 ps=40.58
xr_m6   r_m6  c_vbcp c_foldn c_vdd sky130_fd_pr__pfet_01v8     w=20   l=0.75 ad=5.8   as=5.8   pd=40.58 ps=40.58
xr_m7   r_m7  c_vbcn c_srcp  c_vss sky130_fd_pr__nfet_01v8     w=15   l=1    ad=4.35  as=4.35  pd=30.58 ps=30.58
xr_m8   r_m8  c_vbcn c_srcn  c_vss sky130_fd_pr__nfet_01v8     w=15   l=1    ad=4.35  as=4.35  pd=30.58 ps=30.58
xr_m9   r_m9  c_vbn  c_vss   c_vss sky130_fd_pr__nfet_01v8     w=17.5 l=1    ad=5.075 as=5.075 pd=35.58 ps=35.58
xr_m10  r_m10 c_vbn  c_vss   c_vss sky130_fd_pr__nfet_01v8     w=17.5 l=1    ad=5.075 as=5.075 pd=35.58 ps=35.58

.control
* drain and source of each device, as copies of the OTA's nodes, and its model
set dev = ( m1      m2      m0      m7     m8     m9     m10    m3      m4      m3c     m4c     m5      m6     )
set dn  = ( c_foldn c_foldp c_tail  c_outp c_outn c_srcp c_srcn c_foldp c_foldn c_foldp c_foldn c_outp  c_outn )
set sn  = ( c_tail  c_tail  c_vss   c_srcp c_srcn c_vss  c_vss  c_vdd   c_vdd   c_vdd   c_vdd   c_foldp c_foldn )
set fet = ( nfet_01v8_lvt nfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 )

let hr_min = 10
let kcl_max = 0
let step = 0
foreach point lo mid hi
  let vsw = 0.375*(step - 1)
  alter vswg dc = $&vsw
  let step = step + 1
  op
  let outp_v = v(outp)
  echo "outp_{$point} = $&outp_v"
  let n = 1
  while n <= 13
    set k = "$&n"
    set d = $dev[$k]
    set f = $fet[$k]
    let vds = v($dn[$k]) - v($sn[$k])
    let vdsat = @m.xr_{$d}.msky130_fd_pr__{$f}[vdsat]
    let hr = abs(vds) - abs(vdsat)
    echo "hr_{$d}_{$point} = $&hr"
    let hr_min = (hr_min + hr - abs(hr_min - hr))/2
    let n = n + 1
  end

  * device currents, replica current times fingers; each node's currents in
  * against those out, relative
  let i_m0  = 4*i(vi_m0)
  let i_m1  = 4*i(vi_m1)
  let i_m2  = 4*i(vi_m2)
  let i_m3  = 10*i(vi_m3)
  let i_m4  = 10*i(vi_m4)
  let i_m3c = 6*i(vi_m3c)
  let i_m4c = 6*i(vi_m4c)
  let i_m5  = 6*i(vi_m5)
  let i_m6  = 6*i(vi_m6)
  let i_m7  = 4*i(vi_m7)
  let i_m8  = 4*i(vi_m8)
  let i_m9  = 2*i(vi_m9)
  let i_m10 = 2*i(vi_m10)
  let kcl = vector(7)
  let kcl[0] = abs(i_m1 + i_m2 - i_m0)/i_m0
  let kcl[1] = abs(i_m3 + i_m3c - i_m2 - i_m5)/(i_m3 + i_m3c)
  let kcl[2] = abs(i_m4 + i_m4c - i_m1 - i_m6)/(i_m4 + i_m4c)
  let kcl[3] = abs(i_m5 - i_m7)/i_m7
  let kcl[4] = abs(i_m6 - i_m8)/i_m8
  let kcl[5] = abs(i_m7 - i_m9)/i_m9
  let kcl[6] = abs(i_m8 - i_m10)/i_m10
  let kcl_point = 100*vecmax(kcl)
  let kcl_max = (kcl_max + kcl_point + abs(kcl_max - kcl_point))/2
end
echo "hr_min_v = $&hr_min"
echo "replica_kcl_max_pct = $&kcl_max"
if kcl_max > 0.5
  echo "error: the replicas do not match the simulated OTA, so their Vdsat is not its own"
  quit 1
end
.endc

.end
