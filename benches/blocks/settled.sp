Havris settled-state bench: CMFB node and summing nodes after 3 us
* ----------------------------------------------------------------------------
* settled.sp   Settled internal nodes of the running stage
* ----------------------------------------------------------------------------

.include ../../top/havris_core.spice

.param tclk = {1/fclk}

vdd   vdd   0 {vdd}
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   0 ibias {ibias}

vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
rrst  rst_s rst_n 50
vinp  inp_s 0 {vicm+0.15}
vinn  inn_s 0 {vicm-0.15}
rinp  inp_s vinp 50
rinn  inn_s vinn 50

xdut vinp vinn vrefp vrefn ibias clk rst_n 0 vop von dout2 dout1 dout0 ph_hold
+ clk_ctrl tp_p tp_n 0 0 0 0 0 0 vdd 0 havris_core

cop   vop     0 {cload}
con   von     0 {cload}
chold ph_hold 0 0.2p

.control
* 30 conversions from the operating point; read in the last hold and after it
save v(xdut.cmfb) v(xdut.vbp) v(vop) v(von) v(xdut.sump)
tran 0.5n 3005n
meas tran cmfb_hold find v(xdut.cmfb) at=2950n
meas tran cmfb_short find v(xdut.cmfb) at=3000n
meas tran vbp find v(xdut.vbp) at=3000n
meas tran sump_short find v(xdut.sump) at=3000n
meas tran out_cm find v(vop) at=3000n
.endc

.end
