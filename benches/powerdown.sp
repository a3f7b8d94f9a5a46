Havris power-down bench: supply current asleep, then wake with and without freeze
* ----------------------------------------------------------------------------
* powerdown.sp   Power-down current and wake of the stage
* ----------------------------------------------------------------------------

.include ../top/havris_core.spice

.param tclk = {1/fclk}
.param vin  = {3*(vrefp - vrefn)/8}

* == Supplies and references =================================================
vdd   vdd   0 {vdd}
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   0 ibias {ibias}

* == Clock running throughout, rst_n high, pd falls 100 ns in ================
vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 {vdd}
rrst  rst_s rst_n 50
vpd   pd_s  0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd   pd_s  pd 50

* == DC input of +3/8 VR, code 101 (K = +0.5) ================================
vinp  inp_s 0 {vicm + vin/2}
vinn  inn_s 0 {vicm - vin/2}
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Test word as the controller holds it =====================================
* First run: the word after reset (all low). Second run: force_en with the
* code the comparators take, freeze and tp_en, all set before the stage
* slept, as a tester would leave them.
vfen  force_en 0 0
vfdo  fdo      0 0
vfk1  fk1      0 0
vfk2  fk2      0 0
vfrz  freeze   0 0
vtpe  tp_en    0 0

* Corner values read by the control block
vpar1 par_vdd 0 {vdd}

xdut vinp vinn vrefp vrefn ibias clk rst_n pd vop von dout2 dout1 dout0 ph_hold
+ clk_ctrl tp_p tp_n force_en fdo fk1 fk2 freeze tp_en vdd 0 havris_core

* == Loads, tester pins on the test gates ====================================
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
* Current asleep: the last 100 ns of power-down, from the transient. The
* references' currents are leakage of either sign, so each counts by size.
save v(pd) v(vop) v(von) v(ph_hold) v(ibias) i(vdd) i(vrp) i(vrn)
tran 0.5n 1020n
meas tran ibias_pin_v avg v(ibias) from=0 to=100n
meas tran ivdd  avg i(vdd) from=0 to=100n
meas tran irefp avg i(vrp) from=0 to=100n
meas tran irefn avg i(vrn) from=0 to=100n
let pd_current_ua = (abs(ivdd) + abs(irefp) + abs(irefn))*1e6
echo "pd_current_ua = $&pd_current_ua"
set wr_vecnames
set wr_singlescale
wrdata powerdown_wake.dat v(pd) v(vop) v(von) v(ph_hold)

* Wake with the word above. The operating point is already the sleeping
* stage, so pd falls 5 ns in, and the run ends 425 ns into the frozen hold,
* when a tester reads it.
let sleep = vector(6)
let sleep[0] = 0
let sleep[1] = @vpar1[dc]
let sleep[2] = 5n
let sleep[3] = @vpar1[dc]
let sleep[4] = 5.5n
let sleep[5] = 0
alter @vpd[pwl] = sleep
alter vfen dc = @vpar1[dc]
alter vfdo dc = @vpar1[dc]
alter vfk2 dc = @vpar1[dc]
alter vfrz dc = @vpar1[dc]
alter vtpe dc = @vpar1[dc]
save v(pd) v(vop) v(von) v(ph_hold)
tran 0.5n 1220n
wrdata powerdown_freeze.dat v(pd) v(vop) v(von) v(ph_hold)
.endc

.end
