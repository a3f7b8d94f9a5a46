Havris testmode bench: forced codes at each threshold, read at the test pins
* ----------------------------------------------------------------------------
* testmode.sp   Forced-code residue steps through the serial test port
* ----------------------------------------------------------------------------

.include cosim/havris_mdac_cosim.spice

.param tclk = {1/fclk}
.param vth  = {(vrefp - vrefn)/2}
.csparam clock_period = {1/fclk}
.csparam supply       = {vdd}
.csparam input_cm     = {vicm}
.csparam threshold    = {(vrefp - vrefn)/2}

* == Simulator ===============================================================
* Any XSPICE device makes ngspice cut trtol to 1, which doubles the time
* points of this deck. The controller's outputs are static through every
* read and the forced code overrides the comparators, so the deck keeps the
* project's trtol. A run at tt with trtol = 1 and a quarter of the largest
* step moved every step by at most 0.005 %.
.option xtrtol=7

* == Supplies and references =================================================
vdd   vdd   0 {vdd}
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   0 ibias {ibias}

* == Clock and reset, 50 Ohm sources with 0.5 ns edges ======================
* clk rises at 5 ns and every period after
vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
rrst  rst_s rst_n 50

* == Input, stepped from -VR/2 to 0 and +VR/2 inside frozen holds ============
vinp  inp_s 0 pwl(0 {vicm-vth/2} 1n {vicm-vth/2})
vinn  inn_s 0 pwl(0 {vicm+vth/2} 1n {vicm+vth/2})
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Serial port, written by the control block ===============================
vtck  tck_s 0 pwl(0 0 1n 0)
vtdi  tdi_s 0 pwl(0 0 1n 0)
vtcs  tcs_s 0 pwl(0 {vdd} 1n {vdd})
rtck  tck_s tck 50
rtdi  tdi_s tdi 50
rtcs  tcs_s tcs 50

xdut vinp vinn vrefp vrefn ibias clk rst_n 0 vop von dout2 dout1 dout0 ph_hold
+ tck tdi tcs tdo tp_p tp_n vdd 0 havris_mdac_cosim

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
* == Tester's sequence =======================================================
* The sequence of the README (section 4). The first word closes the test
* gates and asks for the first code frozen, and the controller holds the
* freeze off for settle_cycles clk cycles after the gates close. Every later
* word is raised 10 ns before a rising clk edge. The hold before it stays
* frozen through the third rising edge after that one, and the new code's
* frozen hold starts at the fourth.
let tclk   = clock_period
let vdd    = supply
let first_edge    = 5n
let bit_time      = 50n
let settle_cycles = 12
let read_delay    = 425n
let read_window   = 20n

* Words {force_en fdo fk1 fk2 freeze tp_en}, first bit shifted first.
* Codes 000 001 | 101 001 | 101 111 differ from word to word, so every
* word takes a freshly sampled hold.
compose pattern values 1 0 0 0 1 1  1 0 0 1 1 1  1 1 0 1 1 1  1 0 0 1 1 1  1 1 0 1 1 1  1 1 1 1 1 1
let count  = 6
let update = vector(count)
let hold   = vector(count)
let read   = vector(count)

* First word, its shift starting 5 ns before reset ends. After reset the
* divider starts a hold on the rising edges first_edge + 2 k tclk, and the
* freeze takes the first of them from the freeze edge on.
let update[0] = 345n
let edge = first_edge + ceil((update[0] - first_edge)/tclk - 1e-6)*tclk
let freeze_edge = edge + (settle_cycles + 3)*tclk
let hold[0] = first_edge + ceil((freeze_edge - first_edge)/(2*tclk) - 1e-6)*2*tclk
let read[0] = hold[0] + read_delay

* Each later word on the first edge that keeps the previous read 5 ns
* inside its frozen hold
let word = 1
while word < count
  let earliest = read[word-1] + read_window + 5n - 3*tclk
  let edge = first_edge + ceil((earliest - first_edge)/tclk - 1e-6)*tclk
  let update[word] = edge - 10n
  let hold[word] = edge + 4*tclk
  let read[word] = hold[word] + read_delay
  let word = word + 1
end
let stop = read[count-1] + read_window + 5n

* == Serial waveforms ========================================================
* tdi changes 5 ns into a bit, tck rises 30 ns into it and falls 25 ns later,
* and tcs falls 320 ns before its update.
let tdiw = vector(count*24 + 2)*0
let tckw = vector(count*48 + 2)*0
let tcsw = vector(count*8 + 2)*0
let tcsw[1] = vdd
let last = 0
let word = 0
while word < count
  let start = update[word] - 320n
  let bit = 0
  while bit < 6
    let t = start + bit*bit_time
    let value = pattern[word*6 + bit]*vdd
    let slot = 2 + word*24 + bit*4
    let tdiw[slot] = t + 5n
    let tdiw[slot+1] = last
    let tdiw[slot+2] = t + 5.5n
    let tdiw[slot+3] = value
    let last = value
    let slot = 2 + word*48 + bit*8
    let tckw[slot] = t + 30n
    let tckw[slot+2] = t + 30.5n
    let tckw[slot+3] = vdd
    let tckw[slot+4] = t + 55n
    let tckw[slot+5] = vdd
    let tckw[slot+6] = t + 55.5n
    let bit = bit + 1
  end
  let slot = 2 + word*8
  let tcsw[slot] = start
  let tcsw[slot+1] = vdd
  let tcsw[slot+2] = start + 0.5n
  let tcsw[slot+4] = update[word]
  let tcsw[slot+6] = update[word] + 0.5n
  let tcsw[slot+7] = vdd
  let word = word + 1
end

* Input steps 2 ns after the second and the fourth reads
let low  = input_cm - threshold/2
let high = input_cm + threshold/2
let step1 = read[1] + read_window + 2n
let step1_end = step1 + 0.5n
let step2 = read[3] + read_window + 2n
let step2_end = step2 + 0.5n
compose inpw values 0 $&low  $&step1 $&low  $&step1_end $&input_cm $&step2 $&input_cm $&step2_end $&high
compose innw values 0 $&high $&step1 $&high $&step1_end $&input_cm $&step2 $&input_cm $&step2_end $&low

alter @vtdi[pwl] = tdiw
alter @vtck[pwl] = tckw
alter @vtcs[pwl] = tcsw
alter @vinp[pwl] = inpw
alter @vinn[pwl] = innw

* == Run =====================================================================
save v(tp_p) v(tp_n) v(ph_hold)
tran 0.5n $&stop 0 2.5n

* == Reads ===================================================================
let tp = v(tp_p) - v(tp_n)
let half = vdd/2
let values = vector(count)
let after  = vector(count)
let left   = vector(count - 1)
let word = 0
while word < count
  let from = read[word]
  let to = read[word] + read_window
  let since = hold[word] - 30n
  meas tran pin_level avg tp from=$&from to=$&to
  meas tran hold_start when v(ph_hold)=$&half rise=1 td=$&since
  let values[word] = pin_level
  let after[word] = (from - hold_start)*1e9
  if word < count - 1
    meas tran hold_end when v(ph_hold)=$&half fall=1 td=$&hold_start
    let left[word] = (hold_end - to)*1e9
  end
  let word = word + 1
end

* The lower code gives the higher residue, by VR
let vr = 2*threshold
let errors = vector(3)
let errors[0] = 100*((values[0] - values[1]) - vr)/vr
let errors[1] = 100*((values[3] - values[2]) - vr)/vr
let errors[2] = 100*((values[4] - values[5]) - vr)/vr
let step_error_pct = vecmax(abs(errors))
let error_low = errors[0]
let error_mid = errors[1]
let error_high = errors[2]
let read_after_hold_ns = vecmin(after)
let hold_after_read_ns = vecmin(left)
echo "step_error_low_pct = $&error_low"
echo "step_error_mid_pct = $&error_mid"
echo "step_error_high_pct = $&error_high"
echo "step_error_pct = $&step_error_pct"
echo "read_after_hold_ns = $&read_after_hold_ns"
echo "hold_after_read_ns = $&hold_after_read_ns"
.endc

.end
