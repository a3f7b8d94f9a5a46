Havris settle bench: full-scale steps of both signs against frozen holds
* ----------------------------------------------------------------------------
* settle.sp   Hold settling of full-scale residues
* ----------------------------------------------------------------------------

.include ../top/havris_core.spice

.param tclk = {1/fclk}

* == Supplies and references =================================================
vdd   vdd   0 {vdd}
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   0 ibias {ibias}

* == Clock and reset, 50 Ohm sources with 0.5 ns edges ======================
vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
rrst  rst_s rst_n 50

* == Input: +FS from the fourth conversion, -FS from inside the first freeze =
.param vfs = {vrefp - vrefn}
vinp  inp_s 0 pwl(0 {vicm+0.15} 325n {vicm+0.15} 325.5n {vicm+vfs/2} 942.5n {vicm+vfs/2} 943n {vicm-vfs/2})
vinn  inn_s 0 pwl(0 {vicm-0.15} 325n {vicm-0.15} 325.5n {vicm-vfs/2} 942.5n {vicm-vfs/2} 943n {vicm+vfs/2})
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Freeze for 1 us, twice, changing mid-phase ==============================
vfrz  frz_s 0 pwl(0 0 442.5n 0 443n {vdd} 1442.5n {vdd} 1443n 0
+ 1692.5n 0 1693n {vdd} 2692.5n {vdd} 2693n 0)
rfrz  frz_s freeze 50

* == Stage, test port idle ===================================================
xdut vinp vinn vrefp vrefn ibias clk rst_n vop von dout2 dout1 dout0 ph_hold
+ tp_p tp_n 0 0 0 0 freeze 0 vdd 0 havris_core

* == Start from a settled common mode =======================================
* The SC CMFB node has no DC path, so the operating point leaves it anywhere
* and the loop then needs about 15 conversions. It starts instead at its
* settled value for the corner, told by vdd (benches/blocks/settled.sp).
.ic v(xdut.cmfb)={vdd < 1.45 ? 0.247 : vdd < 1.55 ? 0.450 : 0.675} v(vop)={vicm} v(von)={vicm}

* == Loads ===================================================================
cop   vop     0 {cload}
con   von     0 {cload}
chold ph_hold 0 0.2p
cd2   dout2   0 50f
cd1   dout1   0 50f
cd0   dout0   0 50f
ctpp  tp_p    0 10p
ctpn  tp_n    0 10p
rtpp  tp_p    0 100meg
rtpn  tp_n    0 100meg

.control
save v(vop) v(von) v(ph_hold)
tran 0.5n 2860n
set wr_vecnames
set wr_singlescale
wrdata settle.dat v(vop) v(von) v(ph_hold)
.endc

.end
