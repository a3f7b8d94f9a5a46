* ----------------------------------------------------------------------------
* havris_bias.spice   Bias mirrors and cascode voltages for the OTA
* ----------------------------------------------------------------------------

.subckt havris_bias ibias vbn vbp vbcn vbcp vdd vss

* ============================================================================
* Input diode
* ============================================================================
* 10 uA at 1.25 uA/um, long for matching
xb1   ibias  ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58

* ============================================================================
* PMOS source bias
* ============================================================================
* 2.5 uA branches keep the cell near 30 uW with ibias
xb2   vbp    ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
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
xb6   vbcp   ibias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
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
* wire load estimates
* ============================================================================
cw_ibias ibias vss 5f
cw_vbn   vbn   vss 5f
cw_vbp   vbp   vss 5f
cw_vbcp  vbcp  vss 5f
cw_vbcn  vbcn  vss 5f

.ends havris_bias
