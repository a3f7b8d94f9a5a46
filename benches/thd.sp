Havris thd bench: 64 coherent samples of a full-scale 2.03125 MHz sine
* ----------------------------------------------------------------------------
* thd.sp   Reconstructed-input THD over 64 coherent samples
* ----------------------------------------------------------------------------

.include ../top/havris_core.spice

.param tclk  = {1/fclk}
* 13 cycles in 64 conversions at fclk / 2
.param fin   = {13/64*fclk/2}
.param vpeak = {(vrefp-vrefn)/2}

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

* == Input, 2.4 Vpp differential through 50 Ohm a side =======================
vinp  inp_s 0 sin({vicm} {vpeak} {fin} 0 0 17)
vinn  inn_s 0 sin({vicm} {-vpeak} {fin} 0 0 17)
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Stage, test port idle ===================================================
xdut vinp vinn vrefp vrefn ibias clk rst_n 0 vop von dout2 dout1 dout0 ph_hold
+ clk_ctrl tp_p tp_n 0 0 0 0 0 0 vdd 0 havris_core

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
* 3 warm-up conversions, then the 64 that are measured
save v(vinp) v(vinn) v(xdut.ph_seb) v(vop) v(von) v(ph_hold) v(dout2) v(dout1) v(dout0)
tran 0.5n 6760n
set wr_vecnames
set wr_singlescale
wrdata thd.dat v(vinp) v(vinn) v(xdut.ph_seb) v(vop) v(von) v(ph_hold) v(dout2) v(dout1) v(dout0)
.endc

.end
