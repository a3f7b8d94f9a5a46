Havris startup bench: supply ramp with the clock running, then reset
* ----------------------------------------------------------------------------
* startup.sp   Start-up of the macro from a supply ramp
* ----------------------------------------------------------------------------

.include ../top/havris_mdac.spice

.param tclk = {1/fclk}
.param vfs  = {vrefp - vrefn}

* == Supply and references ramped over 1 us, bias present throughout ========
* References held up while vdd is still low forward-bias every PMOS switch
* to vrefp into its n-well, so they come up with the supply.
vdd   vdd   0 pwl(0 0 1u {vdd})
vrp   vrefp 0 pwl(0 0 1u {vrefp})
vrn   vrefn 0 pwl(0 0 1u {vrefn})
iib   0 ibias {ibias}

* == Clock from the start, reset released 100 ns after 90 % supply ==========
vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 1000n 0 1000.5n {vdd})
rrst  rst_s rst_n 50

* == Full-scale input of alternating sign through 50 Ohm a side ==============
* The sign changes every conversion, 20 ns into a hold, so every conversion
* after reset takes the other code and its residue the other swing end.
vinp  inp_s 0 pulse({vicm - vfs/2} {vicm + vfs/2} 75n 0.5n 0.5n {2*tclk - 0.5n} {4*tclk})
vinn  inn_s 0 pulse({vicm + vfs/2} {vicm - vfs/2} 75n 0.5n 0.5n {2*tclk - 0.5n} {4*tclk})
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Test port idle ==========================================================
vtck  tck_s 0 0
vtdi  tdi_s 0 0
vtcs  tcs_s 0 0
rtck  tck_s tck 50
rtdi  tdi_s tdi 50
rtcs  tcs_s tcs 50

xdut vinp vinn vrefp vrefn ibias clk rst_n 0 vop von dout2 dout1 dout0 ph_hold
+ tck tdi tcs tdo tp_p tp_n vdd 0 havris_mdac

* == Loads ===================================================================
cop   vop     0 {cload}
con   von     0 {cload}
chold ph_hold 0 0.2p
cd2   dout2   0 50f
cd1   dout1   0 50f
cd0   dout0   0 50f
ctdo  tdo     0 50f
ctpp  tp_p    0 10p
ctpn  tp_n    0 10p
rtpp  tp_p    0 100meg
rtpn  tp_n    0 100meg

* Corner values read by the control block
vpar1 par_vdd 0 {vdd}

.control
* 16 conversions after reset. The residue needs 10, but vbcn recovers from
* the first holds' common-mode swing for about 1.5 us at ss_cold, and the
* settled level of the bias lines is read over the last conversion.
save v(vdd) v(rst_n) v(vinp) v(vinn) v(vop) v(von) v(ph_hold)
save v(xdut.xcore.vbp) v(xdut.xcore.vbn) v(xdut.xcore.vbcp) v(xdut.xcore.vbcn)
let tend = 2600n
tran 0.5n $&tend

* Bias at the release of rst_n against its level over the last conversion
let half = @vpar1[dc]/2
meas tran release when v(rst_n)=$&half rise=1
let tfrom = tend - 100n
meas tran vbp_release find v(xdut.xcore.vbp) at=$&release
meas tran vbn_release find v(xdut.xcore.vbn) at=$&release
meas tran vbcp_release find v(xdut.xcore.vbcp) at=$&release
meas tran vbcn_release find v(xdut.xcore.vbcn) at=$&release
meas tran vbp_settled avg v(xdut.xcore.vbp) from=$&tfrom to=$&tend
meas tran vbn_settled avg v(xdut.xcore.vbn) from=$&tfrom to=$&tend
meas tran vbcp_settled avg v(xdut.xcore.vbcp) from=$&tfrom to=$&tend
meas tran vbcn_settled avg v(xdut.xcore.vbcn) from=$&tfrom to=$&tend
let vbp_mv = abs(vbp_release - vbp_settled)*1e3
let vbn_mv = abs(vbn_release - vbn_settled)*1e3
let vbcp_mv = abs(vbcp_release - vbcp_settled)*1e3
let vbcn_mv = abs(vbcn_release - vbcn_settled)*1e3
let bias_ready_mv = vbp_mv
if vbn_mv > bias_ready_mv
  let bias_ready_mv = vbn_mv
end
if vbcp_mv > bias_ready_mv
  let bias_ready_mv = vbcp_mv
end
if vbcn_mv > bias_ready_mv
  let bias_ready_mv = vbcn_mv
end
echo "vbp_mv = $&vbp_mv"
echo "vbn_mv = $&vbn_mv"
echo "vbcp_mv = $&vbcp_mv"
echo "vbcn_mv = $&vbcn_mv"
echo "bias_ready_mv = $&bias_ready_mv"

set wr_vecnames
set wr_singlescale
wrdata startup.dat v(vdd) v(rst_n) v(vinp) v(vinn) v(vop) v(von) v(ph_hold)
.endc

.end
