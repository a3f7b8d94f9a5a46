Havris mc bench: thresholds by successive approximation, residue range checks
* ----------------------------------------------------------------------------
* mc.sp   Comparator thresholds and residue range of one sample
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
vpar2 par_cload 0 {cload}

* == Clock and reset, 50 Ohm sources with 0.5 ns edges ======================
vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
rrst  rst_s rst_n 50

* == Input, stepped by the control block between conversions ================
* Each step passes a 0.25 ns RC before the 50 Ohm source resistance.
vinp  inp_s 0 dc {vicm}
vinn  inn_s 0 dc {vicm}
rfp   inp_s inp_f 25
rfn   inn_s inn_f 25
cfp   inp_f 0 10p
cfn   inn_f 0 10p
rinp  inp_f vinp 50
rinn  inn_f vinn 50

* == Stage, test port idle ===================================================
xdut vinp vinn vrefp vrefn ibias clk rst_n vop von dout2 dout1 dout0 ph_hold
+ tp_p tp_n 0 0 0 0 0 0 vdd 0 havris_core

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
let vicm = @vpar1[dc]
let vr = @vrp[dc] - @vrn[dc]

* Conversion n samples from 55 ns + n*100 ns and decides in its compare
* phase. At 130 ns + n*100 ns, 25 ns into its hold, its decision is read and
* the input of conversion n+1 is applied.
* Conversions: +FS, -FS, then for each threshold (0, +VR/2, -VR/2) +40 mV,
* -40 mV and five halving steps of 16, 8, 4, 2 and 1 mV.
alter vinp dc = vicm + vr/2
alter vinn dc = vicm - vr/2
stop when time = 130n
tran 0.5n 2360n

* State lives in the transient's plot, so it is made after the run starts
let supply = @vdd[dc]
let vicm = @vpar1[dc]
let vr = @vrp[dc] - @vrn[dc]
let count = 23
let plan = vector(count)*0
let checked = vector(count)*0
let ideal = vector(3)*0
let ideal[1] = vr/2
let ideal[2] = -vr/2
let estimate = ideal
let step = unitvec(3)*16m
let plan[0] = vr
let plan[1] = -vr
let checked[0] = 1
let checked[1] = 1

let n = 0
while n < count - 1
  if n gt 0
    let stoptime = 130n + n*100n
    stop when time = $&stoptime
    resume
  end

  * Decision of conversion n
  if n gt 1
    let level = floor((n - 2)/7)
    let probe = n - 2 - 7*level
    let last = length(v(dout1)) - 1
    if level = 0
      let bit = v(dout1)
    end
    if level = 1
      let bit = v(dout2)
    end
    if level = 2
      let bit = v(dout0)
    end
    let level_now = bit[last]
    let decision = level_now gt supply/2
    if probe gt 1
      let estimate[level] = estimate[level] - step[level]*(2*decision - 1)
      let step[level] = step[level]/2
    end
  end

  * Input of conversion n+1
  let next = n + 1
  if next gt 1
    let level = floor((next - 2)/7)
    let probe = next - 2 - 7*level
    if probe = 0
      let plan[next] = ideal[level] + 40m
      let checked[next] = 1
    end
    if probe = 1
      let plan[next] = ideal[level] - 40m
      let checked[next] = 1
    end
    if probe gt 1
      let plan[next] = estimate[level]
    end
  end
  alter vinp dc = vicm + plan[next]/2
  alter vinn dc = vicm - plan[next]/2
  let n = n + 1
end
resume

* Last decision, for the -VR/2 threshold
let last = length(v(dout0)) - 1
let bit = v(dout0)
let level_now = bit[last]
let decision = level_now gt supply/2
let estimate[2] = estimate[2] - step[2]*(2*decision - 1)

* Residue at the end of each checked hold
let vo = v(vop) - v(von)
let worst = 0
let n = 0
while n < count
  if checked[n]
    let when = 152n + n*100n
    meas tran residue find vo at=$&when
    if abs(residue) gt worst
      let worst = abs(residue)
    end
  end
  let n = n + 1
end

let offsets = (estimate - ideal)*1e3
let th_worst_mv = vecmax(abs(offsets))
let pass = (th_worst_mv le 30)*(worst le 5/8*vr)
let th0_mv = offsets[0]
let thp_mv = offsets[1]
let thn_mv = offsets[2]
echo "th0_mv = $&th0_mv"
echo "thp_mv = $&thp_mv"
echo "thn_mv = $&thn_mv"
echo "th_worst_mv = $&th_worst_mv"
echo "residue_peak_v = $&worst"
echo "pass = $&pass"
.endc

.end
