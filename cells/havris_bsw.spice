* ----------------------------------------------------------------------------
* havris_bsw.spice   Gate-bootstrapped NMOS switch
* ----------------------------------------------------------------------------

.subckt havris_bsw in out en vdd vss w=4

* ============================================================================
* Derived sizes
* ============================================================================
* The boost capacitor (4 + 0.9 w um by 10 um) follows the gate load, which
* keeps the boosted Vgs between 0.85 and 0.9 vdd for every w in use. The
* helpers scale with w: NMOS max(0.5, 0.25 w), PMOS max(1, 0.4 w). They are
* written out in each line, since a .param inside a subcircuit leaks out
* when a netlist repeats the subcircuit.

* ============================================================================
* Enable complement
* ============================================================================
xmip  enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmin  enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Slow-falling complement for the cb pull-down, so cb stays grounded until
* the gate has risen. Released with enb, cb floated and dipped 0.4 V below
* ground at turn-on and overstressed the helper oxides.
xmsp  ens en  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmsn  ens en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ============================================================================
* Boost capacitor
* ============================================================================
* Bottom plate on cb, the driven node, because its parasitic is not modelled.
xcb   ct cb sky130_fd_pr__cap_mim_m3_1 w={(4.0+0.9*w)} l=10

* Precharge to vdd while off. The PMOS sits at Vgs = 0 with ct above vdd
* while on, and L = 1 cuts its leakage at ff_hot by one to two decades, so a
* frozen hold keeps its drive for a millisecond.
xmcp  ct  g   vdd ct  sky130_fd_pr__pfet_01v8 w={max(1.0,0.4*w)} l=1    ad={0.29*max(1.0,0.4*w)} as={0.29*max(1.0,0.4*w)} pd={2*(max(1.0,0.4*w)+0.29)} ps={2*(max(1.0,0.4*w)+0.29)}
xmcn  cb  ens vss vss sky130_fd_pr__nfet_01v8 w={max(0.5,0.25*w)} l=0.15 ad={0.29*max(0.5,0.25*w)} as={0.29*max(0.5,0.25*w)} pd={2*(max(0.5,0.25*w)+0.29)} ps={2*(max(0.5,0.25*w)+0.29)}

* ============================================================================
* Gate drive
* ============================================================================
* ct onto the gate while on, x is the gate of that PMOS
xmg   g   x   ct  ct  sky130_fd_pr__pfet_01v8 w={max(1.0,0.4*w)} l=0.15 ad={0.29*max(1.0,0.4*w)} as={0.29*max(1.0,0.4*w)} pd={2*(max(1.0,0.4*w)+0.29)} ps={2*(max(1.0,0.4*w)+0.29)}

* x is held at vdd while off. Pulling it to ct instead latched the cell off
* at ss_cold once ct had sagged below |Vtp|.
xmxp  x   en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* x follows cb while on. The en device starts the turn-on, the g device keeps
* x at cb once cb rises above vdd - Vt, so the PMOS oxide never sees in + vdd.
xmxk  x   en  cb  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxf  x   g   cb  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input onto the capacitor bottom, a quarter of the main width
xmci  cb  g   in  vss sky130_fd_pr__nfet_01v8 w={max(0.5,0.25*w)} l=0.15 ad={0.29*max(0.5,0.25*w)} as={0.29*max(0.5,0.25*w)} pd={2*(max(0.5,0.25*w)+0.29)} ps={2*(max(0.5,0.25*w)+0.29)}

* Gate discharge through a cascode held at vdd, which keeps the pull-down
* oxide within 1.8 V while the gate sits at in + vdd. The lower device is
* long for the same leakage reason as the precharge PMOS.
xmdc  g   vdd m   vss sky130_fd_pr__nfet_01v8 w={max(0.5,0.25*w)} l=0.15 ad={0.29*max(0.5,0.25*w)} as={0.29*max(0.5,0.25*w)} pd={2*(max(0.5,0.25*w)+0.29)} ps={2*(max(0.5,0.25*w)+0.29)}
xmdn  m   enb vss vss sky130_fd_pr__nfet_01v8 w={max(0.5,0.25*w)} l=0.5  ad={0.29*max(0.5,0.25*w)} as={0.29*max(0.5,0.25*w)} pd={2*(max(0.5,0.25*w)+0.29)} ps={2*(max(0.5,0.25*w)+0.29)}

* ============================================================================
* Main switch
* ============================================================================
* minimum L, width set per use by w
xmsw  in  g   out vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}

* ============================================================================
* wire load estimates
* ============================================================================
cw_g   g   vss 1f
cw_ct  ct  vss 1f
cw_cb  cb  vss 1f
cw_ens ens vss 0.5f

.ends havris_bsw
