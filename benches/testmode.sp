Havris testmode bench: forced codes at each threshold, read at the test pins
* ----------------------------------------------------------------------------
* testmode.sp   Forced-code residue steps through the serial test port
* ----------------------------------------------------------------------------

.include ../top/havris_mdac.spice

.param tclk = {1/fclk}
.param vth  = {(vrefp - vrefn)/2}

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

* == Input held at -VR/2, 0 and +VR/2, each changed inside a frozen hold =====
vinp  inp_s 0 pwl(0 {vicm-vth/2} 1180n {vicm-vth/2} 1180.5n {vicm} 2330n {vicm} 2330.5n {vicm+vth/2})
vinn  inn_s 0 pwl(0 {vicm+vth/2} 1180n {vicm+vth/2} 1180.5n {vicm} 2330n {vicm} 2330.5n {vicm-vth/2})
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Serial port, rewritten by the control block =============================
vtck  tck_s 0 pwl(0 0 1n 0)
vtdi  tdi_s 0 pwl(0 0 1n 0)
vtcs  tcs_s 0 pwl(0 {vdd} 1n {vdd})
rtck  tck_s tck 50
rtdi  tdi_s tdi 50
rtcs  tcs_s tcs 50

xdut vinp vinn vrefp vrefn ibias clk rst_n vop von dout2 dout1 dout0 ph_hold
+ tck tdi tcs tdo tp_p tp_n vdd 0 havris_mdac

* == Start from a settled common mode =======================================
* The SC CMFB node has no DC path, so the operating point leaves it anywhere
* and the loop then needs about 15 conversions. It starts instead at its
* settled value for the corner, told by vdd (benches/blocks/settled.sp).
.ic v(xdut.xcore.cmfb)={vdd < 1.45 ? 0.247 : vdd < 1.55 ? 0.450 : 0.675} v(vop)={vicm} v(von)={vicm}

* == Loads, a tester's DC measure on the test pins ===========================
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

.control
let vdd = @vdd[dc]
let vr = @vrp[dc] - @vrn[dc]

* Words {force_en fdo fk1 fk2 freeze tp_en}, first bit shifted first. Each
* shift starts at begin, tdi changes 5 ns into a bit, tck rises 30 ns into it
* and falls 25 ns later, and tcs rises 320 ns after begin.
compose begin values 40n 450n 860n 1190n 1600n 2010n 2340n 2750n
* codes 000 001 | 001 001 101 | 101 101 111; the third and sixth unfreeze
compose pattern values 1 0 0 0 1 1  1 0 0 1 1 1  1 0 0 1 0 1  1 0 0 1 1 1  1 1 0 1 1 1  1 1 0 1 0 1  1 1 0 1 1 1  1 1 1 1 1 1
let count = length(begin)
let tdiw = vector(count*24 + 2)*0
let tckw = vector(count*24 + 2)*0
let tcsw = vector(count*8 + 2)*0
let tcsw[1] = vdd
let last = 0
let word = 0
while word < count
  let start = begin[word]
  let bit = 0
  while bit < 6
    let t = start + bit*50n
    let slot = 2 + word*24 + bit*4
    let value = pattern[word*6 + bit]*vdd
    let tdiw[slot] = t + 5n
    let tdiw[slot+1] = last
    let tdiw[slot+2] = t + 5.5n
    let tdiw[slot+3] = value
    let last = value
    let tckw[slot] = t + 30n
    let tckw[slot+1] = 0
    let tckw[slot+2] = t + 30.5n
    let tckw[slot+3] = vdd
    let bit = bit + 1
  end
  let slot = 2 + word*8
  let tcsw[slot] = start
  let tcsw[slot+1] = vdd
  let tcsw[slot+2] = start + 0.5n
  let tcsw[slot+3] = 0
  let tcsw[slot+4] = start + 320n
  let tcsw[slot+5] = 0
  let tcsw[slot+6] = start + 320.5n
  let tcsw[slot+7] = vdd
  let word = word + 1
end

* tck pulses: a rise and a fall for every bit
let pulses = vector(count*48 + 2)*0
let edge = 0
while edge < count*6
  let t = tckw[2 + edge*4]
  let pulses[2 + edge*8] = t
  let pulses[3 + edge*8] = 0
  let pulses[4 + edge*8] = t + 0.5n
  let pulses[5 + edge*8] = vdd
  let pulses[6 + edge*8] = t + 25n
  let pulses[7 + edge*8] = vdd
  let pulses[8 + edge*8] = t + 25.5n
  let pulses[9 + edge*8] = 0
  let edge = edge + 1
end
alter @vtdi[pwl] = tdiw
alter @vtck[pwl] = pulses
alter @vtcs[pwl] = tcsw

save v(tp_p) v(tp_n) v(ph_hold)
tran 0.5n 3480n

* Read each code over 20 ns before the next update
let tp = v(tp_p) - v(tp_n)
meas tran low1  avg tp from=740n  to=760n
meas tran high1 avg tp from=1150n to=1170n
meas tran low2  avg tp from=1890n to=1910n
meas tran high2 avg tp from=2300n to=2320n
meas tran low3  avg tp from=3040n to=3060n
meas tran high3 avg tp from=3450n to=3470n

* The lower code gives the higher residue, by VR
let errors = vector(3)
let errors[0] = 100*((low1 - high1) - vr)/vr
let errors[1] = 100*((low2 - high2) - vr)/vr
let errors[2] = 100*((low3 - high3) - vr)/vr
let step_error_pct = vecmax(abs(errors))
let error_low = errors[0]
let error_mid = errors[1]
let error_high = errors[2]
echo "step_error_low_pct = $&error_low"
echo "step_error_mid_pct = $&error_mid"
echo "step_error_high_pct = $&error_high"
echo "step_error_pct = $&step_error_pct"
.endc

.end
