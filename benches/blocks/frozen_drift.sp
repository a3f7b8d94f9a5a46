Havris frozen-drift bench: drift of a frozen hold and the read window
* ----------------------------------------------------------------------------
* frozen_drift.sp   Drift of a frozen hold with the test gates closed
* ----------------------------------------------------------------------------

.include ../../top/havris_core.spice

.param tclk    = {1/fclk}
.param vfs     = {vrefp - vrefn}
.param tighten = 1

.csparam clock_period = {1/fclk}
.csparam full_scale   = {vrefp - vrefn}
.csparam supply       = {vdd}
.csparam tighten      = {tighten}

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

* == Input, +0.9 VR differential =============================================
vinp  inp_s 0 {vicm + 0.45*vfs}
vinn  inn_s 0 {vicm - 0.45*vfs}
rinp  inp_s vinp 50
rinn  inn_s vinn 50

* == Freeze, 38 ns into the seventh hold after reset =========================
* Holds start on the rising clk edges at 105 ns + k tconv.
vfrz  frz_s 0 pwl(0 0 742.5n 0 743n {vdd})
rfrz  frz_s freeze 50

* == Test gates, closed 1 ns into reset ======================================
* The boost capacitors charge only on a rising enable, so tp_en steps up
* after the operating point. The pins then charge toward the parked outputs
* through the rest of reset.
vtpen tpen_s 0 pwl(0 0 1n 0 1.5n {vdd})
rtpen tpen_s tp_en 50

* == Stage ===================================================================
xdut vinp vinn vrefp vrefn ibias clk rst_n 0 vop von dout2 dout1 dout0 ph_hold
+ clk_ctrl tp_p tp_n 0 0 0 0 freeze tp_en vdd 0 havris_core

* == Loads, a tester's DC measure on the test pins ===========================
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
* == Run =====================================================================
* The frozen hold starts at 705 ns. The window opens 2.05 us later and spans
* 40 clk periods.
let tclk       = clock_period
let hold_start = 705n
let first      = hold_start + 2050n
let periods    = 40
let stop       = first + periods*tclk + 5n

* The rates are microvolts a microsecond, so reltol is cut tenfold and the
* step held to 0.5 ns. This holds for the whole run, because ngspice reads
* options only when an analysis starts and a resumed run keeps the old ones.
* tighten = 4 is the check run.
let step_cap  = 0.5n/tighten
let tolerance = 1e-4/tighten
option reltol=$&tolerance

save v(vop) v(von) v(tp_p) v(tp_n) v(ph_hold) v(xdut.sump) v(xdut.sumn) v(xdut.cmfb)
+ v(xdut.xcap.xfp_g) v(xdut.xcap.xfn_g) v(xdut.xtpp.g) v(xdut.xtpn.g)
tran $&step_cap $&stop

* == Signals =================================================================
let out_diff = v(vop) - v(von)
let out_cm   = (v(vop) + v(von))/2
let pin_diff = v(tp_p) - v(tp_n)
let sum_diff = v(xdut.sump) - v(xdut.sumn)
let sum_cm   = (v(xdut.sump) + v(xdut.sumn))/2
let cmfb     = v(xdut.cmfb)
let flip_p   = v(xdut.xcap.xfp_g) - v(vop)
let flip_n   = v(xdut.xcap.xfn_g) - v(von)
let test_p   = v(xdut.xtpp.g) - v(vop)
let test_n   = v(xdut.xtpn.g) - v(von)

set wr_vecnames
set wr_singlescale
wrdata frozen_drift.dat out_diff out_cm pin_diff sum_diff sum_cm cmfb flip_p flip_n test_p test_n

* == Frozen hold =============================================================
* ph_hold must rise at the seventh hold and stay high to the end of the run.
let half = supply/2
let since = hold_start - 30n
meas tran frozen_at when v(ph_hold)=$&half rise=1 td=$&since
let held_from = frozen_at + 5n
meas tran hold_low min v(ph_hold) from=$&held_from to=$&stop
if hold_low < half
  echo "error: the hold was not frozen through the window"
  quit 1
end
let frozen_at_ns = frozen_at*1e9
echo "frozen_at_ns = $&frozen_at_ns"

* == Slopes ==================================================================
* clk keeps running into the clock generator, so each signal is averaged
* over every whole clk period. The signals are first put on a uniform grid,
* because meas returns seven digits, too few for a running integral.
linearize out_diff out_cm pin_diff sum_diff sum_cm cmfb flip_p flip_n test_p test_n
let nsignal = 10
let per_period = floor(tclk/step_cap + 0.5)
let start = floor(first/step_cap + 0.5)
let means = vector(nsignal*periods)
let index = 0
foreach signal out_diff out_cm pin_diff sum_diff sum_cm cmfb flip_p flip_n test_p test_n
  let wave = $signal
  let period = 0
  while period < periods
    let from = start + period*per_period
    let means[index*periods + period] = mean(wave[from, from + per_period - 1])
    let period = period + 1
  end
  let index = index + 1
end

* The frozen common mode still settles through the window, with a time
* constant of about 0.54 us at ff_hot, and a straight line reads that tail
* as a drift of about 0.9 V/ms. Every signal is therefore fitted with a
* line plus the exponential of the output CM. Its time constant is the best
* fit between 100 ns and 1.5 us, found on four ever finer grids, because an
* error of 0.1 % in it moves the CM rate by about 1 mV/ms.
let centres = first + (vector(periods) + 0.5)*tclk
let offsets = centres - mean(centres)
let sxx = mean(offsets*offsets)
let cm_means = means[periods, 2*periods - 1]
let cm_centred = cm_means - mean(cm_means)
let sxy = mean(offsets*cm_centred)
let best = 1e30
let best_tau = 0
let centre = sqrt(100n*1.5u)
let half_span = ln(15)/2
let stage = 0
while stage < 4
  let point = 0
  while point < 41
    let tau = centre*exp((point - 20)*half_span/20)
    let tail = exp(-(centres - centres[0])/tau)
    let tail = tail - mean(tail)
    let see = mean(tail*tail)
    let sxe = mean(offsets*tail)
    let sey = mean(tail*cm_centred)
    let det = sxx*see - sxe*sxe
    let line = (sxy*see - sey*sxe)/det
    let amplitude = (sey*sxx - sxy*sxe)/det
    let residue = cm_centred - line*offsets - amplitude*tail
    let misfit = mean(residue*residue)
    if misfit < best
      let best = misfit
      let best_tau = tau
    end
    let point = point + 1
  end
  let centre = best_tau
  let half_span = half_span/20
  let stage = stage + 1
end
let tail_ns = best_tau*1e9
if best_tau > 1.4u
  echo "error: no settling tail below 1.4 us fits the output CM"
  quit 1
end

let tail = exp(-(centres - centres[0])/best_tau)
let tail = tail - mean(tail)
let see = mean(tail*tail)
let sxe = mean(offsets*tail)
let det = sxx*see - sxe*sxe
let slopes = vector(nsignal)
let levels = vector(nsignal)
let index = 0
while index < nsignal
  let series = means[index*periods, index*periods + periods - 1]
  let centred = series - mean(series)
  let sxy = mean(offsets*centred)
  let sey = mean(tail*centred)
  let slopes[index] = (sxy*see - sey*sxe)/det
  let levels[index] = series[periods - 1]
  let index = index + 1
end

* == Figures =================================================================
* Rates in mV/ms, V/ms for the gates. Gate figures are Vgs against the
* output on the same side.
let diff_drift_mv_ms     = slopes[0]
let cm_drift_mv_ms       = slopes[1]
let pin_drift_mv_ms      = slopes[2]
let sum_diff_drift_mv_ms = slopes[3]
let sum_cm_drift_mv_ms   = slopes[4]
let cmfb_drift_mv_ms     = slopes[5]
let flip_p_droop_v_ms    = slopes[6]/1000
let flip_n_droop_v_ms    = slopes[7]/1000
let test_p_droop_v_ms    = slopes[8]/1000
let test_n_droop_v_ms    = slopes[9]/1000
let out_cm_v             = levels[1]
let sum_cm_v             = levels[4]
let cmfb_v               = levels[5]
let flip_p_vgs_v         = levels[6]
let flip_n_vgs_v         = levels[7]
let test_p_vgs_v         = levels[8]
let test_n_vgs_v         = levels[9]

* Read window. A step may err by 0.5 % of VR, and the test-mode bench
* already spends 0.321 % at its worst corner, which leaves 2.15 mV. The two
* reads of a step fall in separate frozen holds whose drifts can differ in
* sign, so the residue allows that margin over twice the rate. The output
* CM may also move 50 mV, and a boosted gate lose 0.1 V.
let margin_mv = (0.005 - 0.00321)*full_scale*1000
let droop = vecmax(abs(slopes[6, 9]))/1000
let window_diff_us = 1000*margin_mv/(2*abs(diff_drift_mv_ms))
let window_cm_us   = 1000*50/abs(cm_drift_mv_ms)
let window_gate_us = 1000*0.1/droop
let windows = vector(3)
let windows[0] = window_diff_us
let windows[1] = window_cm_us
let windows[2] = window_gate_us
let read_window_us = vecmin(windows)

echo "tail_ns = $&tail_ns"
echo "diff_drift_mv_ms = $&diff_drift_mv_ms"
echo "pin_drift_mv_ms = $&pin_drift_mv_ms"
echo "cm_drift_mv_ms = $&cm_drift_mv_ms"
echo "sum_diff_drift_mv_ms = $&sum_diff_drift_mv_ms"
echo "sum_cm_drift_mv_ms = $&sum_cm_drift_mv_ms"
echo "cmfb_drift_mv_ms = $&cmfb_drift_mv_ms"
echo "flip_p_droop_v_ms = $&flip_p_droop_v_ms"
echo "flip_n_droop_v_ms = $&flip_n_droop_v_ms"
echo "test_p_droop_v_ms = $&test_p_droop_v_ms"
echo "test_n_droop_v_ms = $&test_n_droop_v_ms"
echo "out_cm_v = $&out_cm_v"
echo "sum_cm_v = $&sum_cm_v"
echo "cmfb_v = $&cmfb_v"
echo "flip_p_vgs_v = $&flip_p_vgs_v"
echo "flip_n_vgs_v = $&flip_n_vgs_v"
echo "test_p_vgs_v = $&test_p_vgs_v"
echo "test_n_vgs_v = $&test_n_vgs_v"
echo "margin_mv = $&margin_mv"
echo "window_diff_us = $&window_diff_us"
echo "window_cm_us = $&window_cm_us"
echo "window_gate_us = $&window_gate_us"
echo "read_window_us = $&read_window_us"
.endc

.end
