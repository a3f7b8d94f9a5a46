Havris mc bench: threshold windows and residue range of one mismatch sample
* ----------------------------------------------------------------------------
* mc.sp   Threshold windows and residue range of one sample
* ----------------------------------------------------------------------------

.include ../top/havris_core.spice

.param tclk = {1/fclk}

* == Supplies and references =================================================
vdd   vdd   0 {vdd}
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   0 ibias {ibias}

* Corner values read by the control block
vpar1 par_vicm 0 {vicm}
vpar2 par_fclk 0 {fclk}

* == Clock and reset, 50 Ohm sources with 0.5 ns edges ======================
vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
rrst  rst_s rst_n 50

* == Input, rewritten by the control block ===================================
vinp  inp_s 0 pwl(0 {vicm} 1n {vicm})
vinn  inn_s 0 pwl(0 {vicm} 1n {vicm})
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
* Conversion n samples from 55 ns + n tconv; its input is applied 20 ns into
* the hold before. The comparators need no warm-up, so the six window points
* come first and the residue points after them, once the CMFB has settled.
let vicm = @vpar1[dc]
let tconv = 2/@vpar2[dc]
let vr = @vrp[dc] - @vrn[dc]

* Window 30 mV either side of 0, +VR/2 and -VR/2; then +-FS and 40 mV
* either side of each threshold, from the 7th conversion after reset, where
* the residue is valid (the startup bench gives the 3rd at every corner)
let levels = vector(14)
let levels[0] = 0.03
let levels[1] = -0.03
let levels[2] = vr/2 + 0.03
let levels[3] = vr/2 - 0.03
let levels[4] = -vr/2 + 0.03
let levels[5] = -vr/2 - 0.03
let levels[6] = vr
let levels[7] = -vr
let levels[8] = 0.04
let levels[9] = -0.04
let levels[10] = vr/2 + 0.04
let levels[11] = vr/2 - 0.04
let levels[12] = -vr/2 + 0.04
let levels[13] = -vr/2 - 0.04

let count = length(levels)
let wavep = vector(4*count)
let waven = vector(4*count)
let n = 0
let before = 0
while n < count
  let tchange = 25n + n*tconv
  let wavep[4*n] = tchange
  let wavep[4*n+1] = vicm + before/2
  let wavep[4*n+2] = tchange + 0.5n
  let wavep[4*n+3] = vicm + levels[n]/2
  let waven[4*n] = tchange
  let waven[4*n+1] = vicm - before/2
  let waven[4*n+2] = tchange + 0.5n
  let waven[4*n+3] = vicm - levels[n]/2
  let before = levels[n]
  let n = n + 1
end
alter @vinp[pwl] = wavep
alter @vinn[pwl] = waven

let tstop = 55n + count*tconv + 5n
save v(vinp) v(vinn) v(vop) v(von) v(ph_hold) v(dout2) v(dout1) v(dout0)
tran 0.5n $&tstop

set wr_vecnames
set wr_singlescale
wrdata mc.dat v(vinp) v(vinn) v(vop) v(von) v(ph_hold) v(dout2) v(dout1) v(dout0)
.endc

.end
