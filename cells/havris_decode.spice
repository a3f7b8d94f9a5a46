* ----------------------------------------------------------------------------
* havris_decode.spice   Decision decode and reference switch drivers
* ----------------------------------------------------------------------------

* ============================================================================
* Gates
* ============================================================================
.subckt havris_decode_inv a y vdd vss wn=0.5 wp=1
* PMOS twice the NMOS for near-equal edges
xmp   y  a  vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn   y  a  vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends havris_decode_inv

.subckt havris_decode_nand2 a b y vdd vss
* 1 um series NMOS, loads are a few fF
xmpa  y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb  y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna  y  a  n   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb  n  b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends havris_decode_nand2

* y = !(a | b & c)
.subckt havris_decode_aoi21 a b c y vdd vss
* series PMOS doubled, it drives a C_H reference PMOS gate
xmpa  p  a  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb  y  b  p   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc  y  c  p   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna  y  a  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb  y  b  n   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc  n  c  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends havris_decode_aoi21

* y = s ? b : a
.subckt havris_decode_mux2 a b s y vdd vss
xinv  s  sb vdd vss havris_decode_inv
xna   a  sb na vdd vss havris_decode_nand2
xnb   b  s  nb vdd vss havris_decode_nand2
xno   na nb y  vdd vss havris_decode_nand2
.ends havris_decode_mux2

* ============================================================================
* Decode
* ============================================================================
.subckt havris_decode do k1 k2 force_en fdo fk1 fk2 ph_h ph_x dout2 dout1 dout0
+ gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss

* forced code replaces the comparators' while force_en is high
xmdo  do fdo force_en s1  vdd vss havris_decode_mux2
xmk1  k1 fk1 force_en k1m vdd vss havris_decode_mux2
xmk2  k2 fk2 force_en k2m vdd vss havris_decode_mux2

* s2 = s1 ? K1 : K2
xms2  k2m k1m s1 s2 vdd vss havris_decode_mux2
xis1  s1 s1b vdd vss havris_decode_inv
xis2  s2 s2b vdd vss havris_decode_inv

* ============================================================================
* C_S reference drivers
* ============================================================================
xnsp  ph_h s1  gsp_p vdd vss havris_decode_nand2
xnsn  ph_h s1b gsn_p vdd vss havris_decode_nand2
xisp  gsn_p gsp_n vdd vss havris_decode_inv
xisn  gsp_p gsn_n vdd vss havris_decode_inv

* ============================================================================
* C_H reference drivers
* ============================================================================
* The PMOS gates take one stage from ph_x and the NMOS gates two from ph_h,
* so the PMOS is off before the NMOS turns on at the start of hold.
xahp  ph_x ph_h s2  ghp_p vdd vss havris_decode_aoi21
xahn  ph_x ph_h s2b ghn_p vdd vss havris_decode_aoi21
xnhp  ph_h s2b nhp vdd vss havris_decode_nand2
xnhn  ph_h s2  nhn vdd vss havris_decode_nand2
xihp  nhp ghp_n vdd vss havris_decode_inv
xihn  nhn ghn_n vdd vss havris_decode_inv

* ============================================================================
* Code outputs
* ============================================================================
* two stages, the second sized for a 50 fF pin
xbk1a k1m b2 vdd vss havris_decode_inv
xbk1b b2  dout2 vdd vss havris_decode_inv wn=1 wp=2
xbdoa s1  b1 vdd vss havris_decode_inv
xbdob b1  dout1 vdd vss havris_decode_inv wn=1 wp=2
xbk2a k2m b0 vdd vss havris_decode_inv
xbk2b b0  dout0 vdd vss havris_decode_inv wn=1 wp=2

* ============================================================================
* wire load estimates
* ============================================================================
cw_gsp_p gsp_p vss 2f
cw_gsp_n gsp_n vss 2f
cw_gsn_p gsn_p vss 2f
cw_gsn_n gsn_n vss 2f
cw_ghp_p ghp_p vss 2f
cw_ghp_n ghp_n vss 2f
cw_ghn_p ghn_p vss 2f
cw_ghn_n ghn_n vss 2f
cw_s1    s1    vss 1f
cw_s2    s2    vss 1f

.ends havris_decode
