Havris residue bench: full-scale stair, threshold and memory points
* ----------------------------------------------------------------------------
* residue.sp   Residue transfer over a full-scale stair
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

* == Input, rewritten by the control block ===================================
vinp  inp_s 0 pwl(0 {vicm} 1n {vicm})
vinn  inn_s 0 pwl(0 {vicm} 1n {vicm})
rinp  inp_s vinp 50
rinn  inn_s vinn 50
vtag  tag 0 pwl(0 0 1n 0)

* Corner values read by the control block
vpar1 par_vicm 0 {vicm}
vpar2 par_fclk 0 {fclk}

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
* the hold before, so the value at the start of each hold is the one sampled.
let vicm = @vpar1[dc]
let tconv = 2/@vpar2[dc]
let vr = @vrp[dc] - @vrn[dc]
let warm = 3
let levels = vector(31)
let tags = vector(31)
let i = 0
while i < warm
  let levels[i] = 0.3
  let tags[i] = 0
  let i = i + 1
end

* Stair of 16 levels across 2.4 Vpp
let j = 0
while j < 16
  let levels[i] = -vr + j*2*vr/15
  let tags[i] = 1
  let i = i + 1
  let j = j + 1
end

* +-10 mV about each threshold, then VO near 0
let points = vector(8)
let points[0] = -vr/2 - 0.01
let points[1] = -vr/2 + 0.01
let points[2] = -0.01
let points[3] = 0.01
let points[4] = vr/2 - 0.01
let points[5] = vr/2 + 0.01
let points[6] = -vr/4
let points[7] = vr/4
let j = 0
while j < 8
  let levels[i] = points[j]
  let tags[i] = 2 + (j gt 5)
  let i = i + 1
  let j = j + 1
end

* Memory pair: the same input after +FS and after -FS
let levels[i] = vr
let tags[i] = 4
let levels[i+1] = vr/4
let tags[i+1] = 5
let levels[i+2] = -vr
let tags[i+2] = 4
let levels[i+3] = vr/4
let tags[i+3] = 6
let i = i + 4

* Piecewise-linear sources from the plan
let count = i
let wavep = vector(4*count)
let waven = vector(4*count)
let wavet = vector(4*count)
let n = 0
let before = 0
let tagbefore = 0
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
  let wavet[4*n] = tchange
  let wavet[4*n+1] = tagbefore
  let wavet[4*n+2] = tchange + 0.5n
  let wavet[4*n+3] = tags[n]
  let before = levels[n]
  let tagbefore = tags[n]
  let n = n + 1
end
alter @vinp[pwl] = wavep
alter @vinn[pwl] = waven
alter @vtag[pwl] = wavet

let tstop = 55n + count*tconv + 5n
save v(vinp) v(vinn) v(vop) v(von) v(ph_hold) v(dout2) v(dout1) v(dout0) v(tag)
tran 0.5n $&tstop

set wr_vecnames
set wr_singlescale
wrdata residue.dat v(vinp) v(vinn) v(vop) v(von) v(ph_hold) v(dout2) v(dout1) v(dout0) v(tag)
.endc

.end
