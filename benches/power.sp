Havris power bench: average power over ten full-scale conversions
* ----------------------------------------------------------------------------
* power.sp   Supply, reference and bias power at 10 MS/s
* ----------------------------------------------------------------------------

.include ../top/havris_core.spice

.param tclk  = {1/fclk}
.param fin   = {13/64*fclk/2}
.param vpeak = {(vrefp-vrefn)/2}

* == Supplies and references =================================================
vdd   vdd   0 {vdd}
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   0 ibias {ibias}

* Corner values read by the control block
vpar1 par_ibias 0 {ibias}
vpar2 par_fclk  0 {fclk}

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
* Ten conversions after three warm-ups, whole conversion periods
save i(vdd) i(vrp) i(vrn)
tran 0.5n 1360n
let tconv = 2/@vpar2[dc]
let from = 55n + 3*tconv
let to = from + 10*tconv
meas tran ivdd avg i(vdd) from=$&from to=$&to
meas tran irefp avg i(vrp) from=$&from to=$&to
meas tran irefn avg i(vrn) from=$&from to=$&to
let vdd_mw = -@vdd[dc]*ivdd*1e3
let refp_mw = @vrp[dc]*abs(irefp)*1e3
let refn_mw = @vrn[dc]*abs(irefn)*1e3
let bias_mw = @vdd[dc]*@vpar1[dc]*1e3
let total_mw = vdd_mw + refp_mw + refn_mw + bias_mw
echo "vdd_mw = $&vdd_mw"
echo "refp_mw = $&refp_mw"
echo "refn_mw = $&refn_mw"
echo "bias_mw = $&bias_mw"
echo "total_mw = $&total_mw"
.endc

.end
