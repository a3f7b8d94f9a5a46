* ----------------------------------------------------------------------------
* havris_comp.spice   Switched-capacitor dynamic-latch comparator
* ----------------------------------------------------------------------------

.subckt havris_comp inp inn selp seln ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb
+ out outb vrefp vrefn clr vdd vss

* ph_s, ph_se, ph_cb and ph_lb are not used inside the cell.

* ============================================================================
* Input and reference capacitors
* ============================================================================
* Cin is two units and Cref one, so a full reference step on one side moves
* the threshold by VR/2. Every unit is its own instance to keep its own
* mismatch draw.
xc_inp1      tpp       inp                      sky130_fd_pr__cap_mim_m3_1 w=7     l=7     $ unit, ratio and offset set by matching
xc_inp2      tpp       inp                      sky130_fd_pr__cap_mim_m3_1 w=7     l=7     $ unit, ratio and offset set by matching
xc_refp      tpp       rfp                      sky130_fd_pr__cap_mim_m3_1 w=7     l=7     $ unit, ratio and offset set by matching
xc_inn1      tpn       inn                      sky130_fd_pr__cap_mim_m3_1 w=7     l=7     $ unit, ratio and offset set by matching
xc_inn2      tpn       inn                      sky130_fd_pr__cap_mim_m3_1 w=7     l=7     $ unit, ratio and offset set by matching
xc_refn      tpn       rfn                      sky130_fd_pr__cap_mim_m3_1 w=7     l=7     $ unit, ratio and offset set by matching

* ============================================================================
* Top-plate reset
* ============================================================================
* Opens with ph_se, ahead of the bank switches, for bottom-plate sampling.
xmp_rstp     tpp       ph_seb    vrefp     vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ settles 330 fF to 0.1 mV within ph_se at ss_cold
xmp_rstn     tpn       ph_seb    vrefp     vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ settles 330 fF to 0.1 mV within ph_se at ss_cold

* ============================================================================
* Bank node to vrefn
* ============================================================================
* The bank nodes are shared by three comparators, so three of these pull
* each one down in parallel and hold it against kickback.
xmn_inp      inp       ph_c      vrefn     vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ holds the bank against the reference step and kickback
xmn_inn      inn       ph_c      vrefn     vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ holds the bank against the reference step and kickback

* ============================================================================
* Reference steps
* ============================================================================

* P side, +VR/2 threshold
xmn_gpa      gp        ph_c      gp_s1     vss  sky130_fd_pr__nfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmn_gpb      gp_s1     selp      vss       vss  sky130_fd_pr__nfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmp_gpa      gp        ph_c      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmp_gpb      gp        selp      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmp_rfp      rfp       gp        vrefp     vdd  sky130_fd_pr__pfet_01v8    w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ Vgs only 1.35 V, sized to settle before the strobe
xmn_rfp      rfp       gp        vrefn     vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ returns Cref to vrefn within ph_h

* N side, -VR/2 threshold
xmn_gna      gn        ph_c      gn_s1     vss  sky130_fd_pr__nfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmn_gnb      gn_s1     seln      vss       vss  sky130_fd_pr__nfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmp_gna      gn        ph_c      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmp_gnb      gn        seln      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives the reference inverter
xmp_rfn      rfn       gn        vrefp     vdd  sky130_fd_pr__pfet_01v8    w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ Vgs only 1.35 V, sized to settle before the strobe
xmn_rfn      rfn       gn        vrefn     vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ returns Cref to vrefn within ph_h

* ============================================================================
* Dynamic latch
* ============================================================================
xmn_tail     tail      ph_l      vss       vss  sky130_fd_pr__nfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ fast strobe, decision in 1.3 ns at ss_cold
xmn_inp_pair dp        tpp       tail      vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W L of 10 um2, latch offset sigma under 3 mV
xmn_inn_pair dn        tpn       tail      vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W L of 10 um2, latch offset sigma under 3 mV
xmn_xp       op        on        dp        vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt so that the stack regenerates at 1.4 V
xmn_xn       on        op        dn        vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt so that the stack regenerates at 1.4 V
xmp_xp       op        on        vdd       vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ short, Vtn + |Vtp| fits the supply
xmp_xn       on        op        vdd       vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ short, Vtn + |Vtp| fits the supply

* precharge
xmp_pop      op        ph_l      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ resets the outputs well within ph_h
xmp_pon      on        ph_l      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ resets the outputs well within ph_h
xmp_pdp      dp        ph_l      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clears the pair drains, no memory
xmp_pdn      dn        ph_l      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clears the pair drains, no memory

* ============================================================================
* Output latch
* ============================================================================
* Inverters isolate the latch nodes from the SR latch, whose input load
* would otherwise follow the stored state and add hysteresis.
xmn_bp       opb       op        vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, equal loads on op and on
xmp_bp       opb       op        vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum, equal loads on op and on
xmn_bn       onb       on        vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, equal loads on op and on
xmp_bn       onb       on        vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum, equal loads on op and on
* onb rises when vinp - vinn is above the threshold. Both low during the
* precharge leave the decision stored until the next strobe.
xmn_srqa     out       opb       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmn_srqb     out       outb      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_srqa     out       opb       srq_s1    vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
xmp_srqb     srq_s1    outb      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
xmn_srqba    outb      onb       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmn_srqbb    outb      out       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_srqba    outb      onb       srqb_s1   vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
xmp_srqbb    srqb_s1   out       vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
* The decision is cleared while the stage is in reset or power-down, so the
* latch and every code line downstream sit at a defined level there.
xmn_srqc     out       clr       vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* wire load estimates
cw_tpp      tpp       vss 2f
cw_tpn      tpn       vss 2f
cw_inp      inp       vss 2f
cw_inn      inn       vss 2f
cw_op       op        vss 1f
cw_on       on        vss 1f
cw_opb      opb       vss 1f
cw_onb      onb       vss 1f
cw_out      out       vss 2f
cw_outb     outb      vss 2f

.ends havris_comp
