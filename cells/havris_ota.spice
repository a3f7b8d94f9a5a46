* ----------------------------------------------------------------------------
* havris_ota.spice   Folded-cascode OTA with switched-capacitor CMFB
* ----------------------------------------------------------------------------

.subckt havris_ota inp inn outp outn ph_h ph_hb ph_x ph_xb vrefp vrefn
+ vbn vbp vbcn vbcp cm_sense cm_drive rst_n vdd vss

* ============================================================================
* Input pair and tail
* ============================================================================
* 80 uA, at the density of the vbn diode
xm0   tail   vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=68    l=1    ad=19.72  as=19.72  pd=136.58 ps=136.58
* 40 uA each in weak inversion for gm/Id above 20, L for ro at the folding node
xm1   foldn  inp      tail   vss  sky130_fd_pr__nfet_01v8_lvt w=48    l=0.75 ad=13.92  as=13.92  pd=96.58  ps=96.58
xm2   foldp  inn      tail   vss  sky130_fd_pr__nfet_01v8_lvt w=48    l=0.75 ad=13.92  as=13.92  pd=96.58  ps=96.58

* ============================================================================
* PMOS folding sources
* ============================================================================
* L for ro at the folding node, W for Vdsat near 80 mV at ss_cold
xm3   foldp  vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=230   l=1    ad=66.7   as=66.7   pd=460.58 ps=460.58
xm4   foldn  vbp      vdd    vdd  sky130_fd_pr__pfet_01v8     w=230   l=1    ad=66.7   as=66.7   pd=460.58 ps=460.58
* CMFB share, a third of the sources to cover the mirror spread over corners
xm3c  foldp  cm_drive vdd    vdd  sky130_fd_pr__pfet_01v8     w=120   l=1    ad=34.8   as=34.8   pd=240.58 ps=240.58
xm4c  foldn  cm_drive vdd    vdd  sky130_fd_pr__pfet_01v8     w=120   l=1    ad=34.8   as=34.8   pd=240.58 ps=240.58

* ============================================================================
* Output cascodes and sinks
* ============================================================================
* at the density of the vbcp replica, L for gain at the top of the swing
xm5   outp   vbcp     foldp  vdd  sky130_fd_pr__pfet_01v8     w=120   l=0.75 ad=34.8   as=34.8   pd=240.58 ps=240.58
xm6   outn   vbcp     foldn  vdd  sky130_fd_pr__pfet_01v8     w=120   l=0.75 ad=34.8   as=34.8   pd=240.58 ps=240.58
* at the density of the vbcn replica
xm7   outp   vbcn     srcp   vss  sky130_fd_pr__nfet_01v8     w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58
xm8   outn   vbcn     srcn   vss  sky130_fd_pr__nfet_01v8     w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58
* above half the tail, so the cascodes never cut off in slew
xm9   srcp   vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=35    l=1    ad=10.15  as=10.15  pd=70.58  ps=70.58
xm10  srcn   vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=35    l=1    ad=10.15  as=10.15  pd=70.58  ps=70.58

* ============================================================================
* Output short
* ============================================================================
* equalizes 0.6 V across 0.5 pF well within ph_x
xshort outp outn ph_xs vdd vss havris_bsw4

* ============================================================================
* Switched-capacitor CMFB
* ============================================================================
* sense capacitors, small to keep the hold load low, bottom plates on the outputs
xcsp  cm_sense outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn  cm_sense outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Refresh capacitors, charged to vrefp and vrefn in hold. They load the outputs
* only while shorted, so they are large enough to correct most of a CM error
* in one refresh.
xcrp  refc refp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrn  refc refn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output side, bootstrapped onto the outputs and minimum devices to the references
xsxp  outp  refp  ph_x vdd vss havris_bsw2
xsxn  outn  refn  ph_x vdd vss havris_bsw2
xmhp  refp   ph_hb    vrefp  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmhn  refn   ph_h     vrefn  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* Control side, minimum size. vbp stays near 0.25 V at ss_cold, where the
* lvt device alone passes it.
xmxn  refc   ph_x     cm_sense vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmxp  refc   ph_xb    cm_sense vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmbn  refc   ph_h     vbp    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmbp  refc   ph_hb    vbp    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ============================================================================
* Reset preset
* ============================================================================
* While rst_n is low the outputs are parked on vrefp and vrefn and the CMFB
* node on vbp. The refresh switches are on (ph_x) and the short is held off,
* so the sense and refresh capacitors all start at their settled charge and
* no bench needs an initial condition on the CMFB node.
xmrip rst    rst_n    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xmrin rst    rst_n    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmop  outp   rst_n    vrefp  vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmon  outn   rst      vrefn  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* vbp sits near 0.25 V at ss_cold, where the lvt device alone passes it
xmrn  cm_sense rst    vbp    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmrp  cm_sense rst_n  vbp    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* short enable, ph_x and rst_n
xmsa  shb    ph_x     sh_s1  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmsb  sh_s1  rst_n    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmsc  shb    ph_x     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmsd  shb    rst_n    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
xmse  ph_xs  shb      vss    vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
xmsf  ph_xs  shb      vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.487  as=0.487  pd=3.94   ps=3.94

.ends havris_ota
