* ----------------------------------------------------------------------------
* clkgen.sp   Phase generator timing, freeze and reset
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and inputs
* ============================================================================
vdd      vdd      0        {vdd}
vss      vss      0        0

* clk rises at 10 ns + k * 50 ns, the first sample cycle starts at 110 ns
vclk     clk_src  0        pulse(0 {vdd} 10n 0.5n 0.5n 24.5n {1/fclk})
rclk     clk_src  clk      50

* reset until 85 ns, again from 1030 to 1140 ns
vrst     rst_src  0        pwl(0 0 85n 0 85.5n {vdd} 1030n {vdd} 1030.5n 0 1140n 0 1140.5n {vdd})
rrst     rst_src  rst_n    50

* freeze asserted 2 ns after the clk edge that starts a sample cycle
vfrz     frz_src  0        pwl(0 0 612n 0 612.5n {vdd} 862n {vdd} 862.5n 0)
rfrz     frz_src  freeze   50

* ============================================================================
* Device under test and loads
* ============================================================================
xdut     clk rst_n vss freeze vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb
+        ph_h ph_hb ph_x ph_xb ph_hold clk_ctrl tp_on vdd vss havris_clkgen

* switch gates per phase line: 20 fF per bootstrapped switch enable,
* 2 fF per plain gate, plus routing
cl_s     ph_s     vss      140f
cl_se    ph_se    vss      10f
cl_seb   ph_seb   vss      40f
cl_c     ph_c     vss      40f
cl_cb    ph_cb    vss      20f
cl_l     ph_l     vss      60f
cl_lb    ph_lb    vss      20f
cl_h     ph_h     vss      120f
cl_hb    ph_hb    vss      40f
cl_x     ph_x     vss      140f
cl_xb    ph_xb    vss      40f
cl_hold  ph_hold  vss      0.2p

* supply value for the control block
.csparam vsupply = {vdd}

.control
save v(ph_s) v(ph_se) v(ph_seb) v(ph_c) v(ph_cb) v(ph_l) v(ph_lb) v(ph_h) v(ph_hb)
+    v(ph_x) v(ph_xb) v(ph_hold) i(vdd)
tran 0.05n 1250n 0 0.05n

let vhalf = vsupply / 2
let vhigh = 0.9 * vsupply
let vlow  = 0.1 * vsupply

* ============================================================================
* Gaps, steady conversion starting at 310 ns
* ============================================================================
meas tran t_hfall  when v(ph_h)=$&vhalf   fall=1 td=305n
meas tran t_hstart when v(ph_h)=$&vhigh   fall=1 td=305n
meas tran t_xrise  when v(ph_x)=$&vhalf   rise=1 td=305n
meas tran t_xstart when v(ph_x)=$&vlow    rise=1 td=305n
meas tran t_sebf   when v(ph_seb)=$&vhalf fall=1 td=305n
meas tran t_serise when v(ph_se)=$&vhalf  rise=1 td=305n
meas tran t_srise  when v(ph_s)=$&vhalf   rise=1 td=305n
meas tran t_sefall when v(ph_se)=$&vhalf  fall=1 td=305n
meas tran t_sebr   when v(ph_seb)=$&vhalf rise=1 td=305n
meas tran t_sfall  when v(ph_s)=$&vhalf   fall=1 td=305n
meas tran t_crise  when v(ph_c)=$&vhalf   rise=1 td=305n
meas tran t_lrise  when v(ph_l)=$&vhalf   rise=1 td=305n
meas tran t_lfall  when v(ph_l)=$&vhalf   fall=1 td=305n
meas tran t_cfall  when v(ph_c)=$&vhalf   fall=1 td=305n
meas tran t_xfall  when v(ph_x)=$&vhalf   fall=1 td=355n
meas tran t_hrise  when v(ph_h)=$&vhalf   rise=1 td=355n
meas tran t_hbrise when v(ph_hb)=$&vhalf  rise=1 td=305n
meas tran t_xbfall when v(ph_xb)=$&vhalf  fall=1 td=305n
meas tran t_hbfall when v(ph_hb)=$&vhalf  fall=1 td=355n
meas tran t_xbrise when v(ph_xb)=$&vhalf  rise=1 td=355n
meas tran t_cbrise when v(ph_cb)=$&vhalf  rise=1 td=355n
meas tran t_holdf  when v(ph_hold)=$&vhalf fall=1 td=305n
meas tran t_holdr  when v(ph_hold)=$&vhalf rise=1 td=355n

let gap_hx   = t_xrise - t_hfall
let gap_hseb = t_sebf - t_hfall
let gap_hse  = t_serise - t_hfall
let gap_hs   = t_srise - t_hfall
let gap_sc   = t_crise - t_sfall
let gap_ch   = t_hrise - t_cfall
let gap_xh   = t_hrise - t_xfall
let gap_hbxb = t_xbfall - t_hbrise
let gap_xbhb = t_hbfall - t_xbrise
let gap_cbhb = t_hbfall - t_cbrise
let gaps = vector(10)
let gaps[0] = gap_hx
let gaps[1] = gap_hseb
let gaps[2] = gap_hse
let gaps[3] = gap_hs
let gaps[4] = gap_sc
let gaps[5] = gap_ch
let gaps[6] = gap_xh
let gaps[7] = gap_hbxb
let gaps[8] = gap_xbhb
let gaps[9] = gap_cbhb
let gap_min_ns = 1e9 * vecmin(gaps)
let gap_max_ns = 1e9 * vecmax(gaps)
let gap_h_x_ns = 1e9 * gap_hx
let gap_h_seb_ns = 1e9 * gap_hseb
let gap_h_se_ns = 1e9 * gap_hse
let gap_h_s_ns = 1e9 * gap_hs
let gap_s_c_ns = 1e9 * gap_sc
let gap_c_h_ns = 1e9 * gap_ch
let gap_x_h_ns = 1e9 * gap_xh
let gap_hb_xb_ns = 1e9 * gap_hbxb
let gap_xb_hb_ns = 1e9 * gap_xbhb
let gap_cb_hb_ns = 1e9 * gap_cbhb
echo "gap_h_x_ns = $&gap_h_x_ns"
echo "gap_h_seb_ns = $&gap_h_seb_ns"
echo "gap_h_se_ns = $&gap_h_se_ns"
echo "gap_h_s_ns = $&gap_h_s_ns"
echo "gap_s_c_ns = $&gap_s_c_ns"
echo "gap_c_h_ns = $&gap_c_h_ns"
echo "gap_x_h_ns = $&gap_x_h_ns"
echo "gap_hb_xb_ns = $&gap_hb_xb_ns"
echo "gap_xb_hb_ns = $&gap_xb_hb_ns"
echo "gap_cb_hb_ns = $&gap_cb_hb_ns"

* ph_hold at its pin against the first hold switch edge, at 90 % of ph_h
* and 10 % of ph_x, so that the lead counts from where a switch starts to move
let lead_h = t_hstart - t_holdf
let lead_x = t_xstart - t_holdf
let ph_hold_lead_ns = 1e9 * min(lead_h, lead_x)
let ph_l_delay_ns   = 1e9 * (t_lrise - t_crise)
let ph_l_lead_ns    = 1e9 * (t_cfall - t_lfall)
let ph_se_lead_ns   = 1e9 * (t_sfall - t_sefall)
let ph_seb_lead_ns  = 1e9 * (t_sfall - t_sebr)
let ph_s_width_ns   = 1e9 * (t_sfall - t_srise)
let ph_h_width_ns   = 1e9 * (t_hfall - t_hrise + 100n)
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "ph_hold_lead_ns = $&ph_hold_lead_ns"
echo "ph_l_delay_ns = $&ph_l_delay_ns"
echo "ph_l_lead_ns = $&ph_l_lead_ns"
echo "ph_se_lead_ns = $&ph_se_lead_ns"
echo "ph_seb_lead_ns = $&ph_seb_lead_ns"
echo "ph_s_width_ns = $&ph_s_width_ns"

* ============================================================================
* Power over four conversions
* ============================================================================
meas tran idd avg i(vdd) from=210n to=610n
let power_mw = -1e3 * vsupply * idd
echo "power_mw = $&power_mw"

* ============================================================================
* Freeze: hold from 660 ns kept until the edge after release (910 ns)
* ============================================================================
meas tran frz_hmin min v(ph_h)  from=665n to=910n
meas tran frz_smax max v(ph_s)  from=665n to=910n
meas tran frz_xmax max v(ph_x)  from=665n to=910n
meas tran aft_smax max v(ph_s)  from=912n to=935n
let freeze_ok = (frz_hmin gt vhigh) * (frz_smax lt vlow) * (frz_xmax lt vlow) * (aft_smax gt vhigh)
echo "freeze_ok = $&freeze_ok"

* ============================================================================
* Reset: outputs shorted, no sample, then a sample cycle first
* ============================================================================
meas tran r1_hmax max v(ph_h)    from=20n   to=85n
meas tran r1_xmin min v(ph_x)    from=20n   to=85n
meas tran r1_smax max v(ph_s)    from=20n   to=85n
meas tran r1_cmax max v(ph_c)    from=20n   to=85n
meas tran r1_smp  max v(ph_s)    from=110n  to=135n
meas tran r2_hmax max v(ph_h)    from=1040n to=1140n
meas tran r2_xmin min v(ph_x)    from=1040n to=1140n
meas tran r2_smax max v(ph_s)    from=1040n to=1140n
meas tran r2_smp  max v(ph_s)    from=1160n to=1185n
let r1 = (r1_hmax lt vlow) * (r1_xmin gt vhigh) * (r1_smax lt vlow) * (r1_cmax lt vlow) * (r1_smp gt vhigh)
let r2 = (r2_hmax lt vlow) * (r2_xmin gt vhigh) * (r2_smax lt vlow) * (r2_smp gt vhigh)
let reset_ok = r1 * r2
echo "reset_ok = $&reset_ok"
.endc

.end
