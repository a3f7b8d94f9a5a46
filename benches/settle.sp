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

* == Input: +FS from the fourth conversion, -FS from inside the first freeze ==
.param vfs = {vrefp - vrefn}
vinp  inp_s 0 pwl(0 {vicm+0.15} 325n {vicm+0.15} 325.5n {vicm+vfs/2} 692.5n {vicm+vfs/2} 693n {vicm-vfs/2})
vinn  inn_s 0 pwl(0 {vicm-0.15} 325n {vicm-0.15} 325.5n {vicm-vfs/2} 692.5n {vicm-vfs/2} 693n {vicm+vfs/2})
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Freeze for 0.5 us, twice, changing mid-phase ============================
vfrz  frz_s 0 pwl(0 0 442.5n 0 443n {vdd} 942.5n {vdd} 943n 0
+ 1192.5n 0 1193n {vdd} 1692.5n {vdd} 1693n 0)
rfrz  frz_s freeze 50

* == Stage, test port idle ===================================================
xdut vinp vinn vrefp vrefn ibias clk rst_n 0 vop von dout2 dout1 dout0 ph_hold
+ clk_ctrl tp_p tp_n 0 0 0 0 freeze 0 vdd 0 havris_core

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
tran 0.5n 1860n
set wr_vecnames
set wr_singlescale
wrdata settle.dat v(vop) v(von) v(ph_hold)
.endc

.end
