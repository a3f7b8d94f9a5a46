* ----------------------------------------------------------------------------
* havris_capdac.spice   Sampling capacitors, flip and reference switches
* ----------------------------------------------------------------------------

.subckt havris_capdac vinp vinn sump sumn vop von vrefp vrefn ph_s ph_se ph_seb
+ ph_h gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss

* ============================================================================
* Unit capacitors, top plate on the summing node
* ============================================================================
* C_S and C_1 units alternate in name order (s a, 1 a, s b, 1 b) as they will
* in the common-centroid array.
xcsp_a sump bsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1p_a sump b1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp_b sump bsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1p_b sump b1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchp   sump bhp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xcsn_a sumn bsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1n_a sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn_b sumn bsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1n_b sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchn   sumn bhn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ============================================================================
* Sampling switches
* ============================================================================
* w = 10 keeps tracking distortion far below budget into 200 fF
xssp  vinp bsp ph_s vdd vss havris_bsw10
xs1p  vinp b1p ph_s vdd vss havris_bsw10
xssn  vinn bsn ph_s vdd vss havris_bsw10
xs1n  vinn b1n ph_s vdd vss havris_bsw10

* ============================================================================
* Flip switches
* ============================================================================
* w = 4 gives about 300 ohm at ss_cold, inside the hold loop
xfp   vop  b1p ph_h vdd vss havris_bsw4
xfn   von  b1n ph_h vdd vss havris_bsw4

* ============================================================================
* Reference switches
* ============================================================================
* Widths give Ron x C of 0.2 to 0.3 ns at ss_cold (PMOS 6 and NMOS 2 on C_S,
* PMOS 3 and NMOS 1 on C_H).
xmspp bsp gsp_p vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmspn bsp gsp_n vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmsnp bsn gsn_p vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsnn bsn gsn_n vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmhpp bhp ghp_p vrefp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xmhpn bhp ghp_n vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmhnp bhn ghn_p vrefp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xmhnn bhn ghn_n vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ============================================================================
* Top-plate reset
* ============================================================================
* Opens on ph_se, ahead of the sampling switches, for bottom-plate sampling.
* w = 8 keeps Ron x 5 Cu near 0.4 ns at ss_cold.
xmtp  sump ph_seb vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtn  sumn ph_seb vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends havris_capdac
