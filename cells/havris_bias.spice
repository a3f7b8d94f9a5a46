* ----------------------------------------------------------------------------
* havris_bias.spice   OTA bias, fast start and power-down
* ----------------------------------------------------------------------------

.subckt havris_bias ibias vbn vbp vbcn vbcp rst_n pd rst_stage_n rst_stage vdd vss

* ============================================================================
* Input diode
* ============================================================================
* 10 uA at 1.25 uA/um, long for matching. It stays on in power-down, so the
* ibias pin keeps its voltage while the current still flows.
xb1   ibias  ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58

* ============================================================================
* PMOS source bias
* ============================================================================
* 2.5 uA branches keep the cell near 30 uW with ibias. The drain switch opens
* the branch in power-down.
xb2   vbp_s  ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xs2   vbp    on       vbp_s  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* Source and cascode replicas at the OTA densities. The cascode holds the
* source at the Vds of the folding sources, so they mirror without a DIBL
* error. W of xb3 was trimmed to put cm_drive within 5 mV of vbp.
xb3   pbx    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=7.6   l=1    ad=2.204  as=2.204  pd=15.78  ps=15.78
xb3c  vbp    vbcp     pbx    vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58

* ============================================================================
* NMOS tail and sink bias
* ============================================================================
* The tail and sinks mirror this diode rather than the ibias pin, so the pin
* carries only its own diode. The pair above copies the vbp replica.
xb4   pnx    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=7.6   l=1    ad=2.204  as=2.204  pd=15.78  ps=15.78
xb4c  vbn    vbcp     pnx    vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58
* 1.25 uA/um, the density of the tail and sinks
xb5   vbn    vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ============================================================================
* PMOS cascode bias
* ============================================================================
* The gate-tied pair acts as one long device. The lower device replicates the
* cascode, and the 1.5/2 um upper one sets about 0.135 V of Vds on the folding
* sources at ss_cold.
xb6   vbcp_s ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xs6   vbcp   on       vbcp_s vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xb7   vbcp   vbcp     pcx    vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58
xb8   pcx    vbcp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58

* ============================================================================
* NMOS cascode bias
* ============================================================================
* xb10 replicates the output cascode, the 0.5/2 um xb11 sets about 0.18 V
* on the sinks.
xb9   pcnx   vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=7.6   l=1    ad=2.204  as=2.204  pd=15.78  ps=15.78
xb9c  vbcn   vbcp     pcnx   vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58
xb10  vbcn   vbcn     ncx    vss  sky130_fd_pr__nfet_01v8     w=3.3   l=1    ad=0.957  as=0.957  pd=7.18   ps=7.18
xb11  ncx    vbcn     vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58

* ============================================================================
* Fast start
* ============================================================================
* While the stage is held in reset, and not powered down, every branch gets
* seven more copies of itself, so the bias lines charge about 2 pF of OTA
* gates eight times faster. The copies keep the branch densities, so each
* line sits at its own level when they drop out at the release. Each copy
* is switched where its drop does not move the mirrored current: at the
* drain of a sink or of a PMOS diode, between a PMOS source and its cascode,
* or under an NMOS diode stack.
xb2f  vbp_f  ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   m=7
xs2f  vbp    boost    vbp_f  vss  sky130_fd_pr__nfet_01v8     w=14    l=0.15 ad=4.06   as=4.06   pd=28.58  ps=28.58
xb3f  pbx_f  vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=7.6   l=1    ad=2.204  as=2.204  pd=15.78  ps=15.78  m=7
xs3f  pbx_g  boost_b  pbx_f  vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xb3fc vbp    vbcp     pbx_g  vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58  m=7

xb4f  pnx_f  vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=7.6   l=1    ad=2.204  as=2.204  pd=15.78  ps=15.78  m=7
xs4f  pnx_g  boost_b  pnx_f  vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xb4fc vbn    vbcp     pnx_g  vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58  m=7
xb5f  vbn    vbn      vbn_f  vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   m=7
xs5f  vbn_f  boost    vss    vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58

xb6f  vbcp_f ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   m=7
xs6f  vbcp   boost    vbcp_f vss  sky130_fd_pr__nfet_01v8     w=14    l=0.15 ad=4.06   as=4.06   pd=28.58  ps=28.58
xs7f  vbcp   boost    vbcp_d vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xb7f  vbcp_d vbcp     pcx_f  vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58  m=7
xb8f  pcx_f  vbcp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   m=7

xb9f  pcnx_f vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=7.6   l=1    ad=2.204  as=2.204  pd=15.78  ps=15.78  m=7
xs9f  pcnx_g boost_b  pcnx_f vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xb9fc vbcn   vbcp     pcnx_g vdd  sky130_fd_pr__pfet_01v8     w=7.5   l=0.75 ad=2.175  as=2.175  pd=15.58  ps=15.58  m=7
xb10f vbcn   vbcn     ncx_f  vss  sky130_fd_pr__nfet_01v8     w=3.3   l=1    ad=0.957  as=0.957  pd=7.18   ps=7.18   m=7
xb11f ncx_f  vbcn     ncx_g  vss  sky130_fd_pr__nfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   m=7
xs11f ncx_g  boost    vss    vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58

* ============================================================================
* Power-down
* ============================================================================
* Every branch opens and each line is parked on the rail that turns its OTA
* devices off.
xpu1  vbp    on       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpu2  vbcp   on       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpd1  vbn    off      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpd2  vbcn   off      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ============================================================================
* Wake delay
* ============================================================================
* After power-down the stage stays in reset, with the copies on, until a
* 20 x 20 um MIM (about 0.8 pF) precharged in power-down has been discharged
* by a 2.5 uA mirror of ibias to the inverter threshold: 0.29 to 0.47 us
* over the corners, while the lines take up to 0.28 us to arrive from the
* rails. A 1 um mirror spread twice as far, its current moving with the
* corner.
xwp   wake   on       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xwe   wake   on       wake_s vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xwm   wake_s ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xcw   wake   vss                  sky130_fd_pr__cap_mim_m3_1  w=20    l=20
* long first stage limits the crowbar current on the slow edge
xwip  ready1 wake     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=1    ad=0.435  as=0.435  pd=3.58   ps=3.58
xwin  ready1 wake     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42
xwip2 ready_b ready1  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xwin2 ready_b ready1  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xwip3 ready  ready_b  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xwin3 ready  ready_b  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ============================================================================
* Control
* ============================================================================
* on = !pd, off = pd
xip1  on     pd       vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xin1  on     pd       vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xip2  off    on       vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xin2  off    on       vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* rst_stage_n = rst_n & ready
xna1  rst_stage rst_n   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xna2  rst_stage ready   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xna3  rst_stage rst_n   na_s   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xna4  na_s   ready    vss    vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
* rst_stage clears the comparators' decisions; rst_stage_n drives the OTA's
* preset switches and the clock generator's reset
xis1  rst_stage_n rst_stage vdd vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xis2  rst_stage_n rst_stage vss vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* boost = !rst_stage_n & !pd, as a NOR of the two
xno1  boost_s rst_stage_n vdd vdd sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.487  as=0.487  pd=3.94   ps=3.94
xno2  boost  off      boost_s vdd sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.487  as=0.487  pd=3.94   ps=3.94
xno3  boost  rst_stage_n vss vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xno4  boost  off      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xib1  boost_b boost   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xib2  boost_b boost   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ============================================================================
* wire load estimates
* ============================================================================
cw_ibias ibias vss 5f
cw_vbn   vbn   vss 5f
cw_vbp   vbp   vss 5f
cw_vbcp  vbcp  vss 5f
cw_vbcn  vbcn  vss 5f

.ends havris_bias
