* ----------------------------------------------------------------------------
* comp.sp   Comparator bank thresholds and decision time
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and references
* ============================================================================
vdd      vdd      0        pwl(0 0 1n {vdd})
vss      vss      0        0
vrp      vrefp    0        pwl(0 0 1n {vrefp})
vrn      vrefn    0        pwl(0 0 1n {vrefn})

* Own supply and references for the comparators, for their power. The
* supply comes up after the clock generator has settled in reset, so that
* no strobe reaches the latches before the first compare phase.
vddc     vddc     0        pwl(0 0 13n 0 14n {vdd})
vrpc     vrefpc   0        pwl(0 0 1n {vrefp})
vrnc     vrefnc   0        pwl(0 0 1n {vrefn})
vsel     sel      0        pwl(0 0 1n {vdd})

* ============================================================================
* Inputs, 50 Ohm a side, one pair per comparator, set by the search below
* ============================================================================
* Each comparator has its own input pair and bank switches so that the three
* searches run in the same transient.
vsp0     srcp0    0        dc {vicm}
vsn0     srcn0    0        dc {vicm}
vspp     srcpp    0        dc {vicm}
vsnp     srcnp    0        dc {vicm}
vspn     srcpn    0        dc {vicm}
vsnn     srcnn    0        dc {vicm}
rsp0     srcp0    vinp0    50
rsn0     srcn0    vinn0    50
rspp     srcpp    vinpp    50
rsnp     srcnp    vinnp    50
rspn     srcpn    vinpn    50
rsnn     srcnn    vinnn    50

* bank switches as placed in the core
xbkp0    vinp0    bankp0   ph_s vdd vss havris_bsw w=4
xbkn0    vinn0    bankn0   ph_s vdd vss havris_bsw w=4
xbkpp    vinpp    bankpp   ph_s vdd vss havris_bsw w=4
xbknp    vinnp    banknp   ph_s vdd vss havris_bsw w=4
xbkpn    vinpn    bankpn   ph_s vdd vss havris_bsw w=4
xbknn    vinnn    banknn   ph_s vdd vss havris_bsw w=4

* ============================================================================
* Clocks
* ============================================================================
* Reset is released before the first clk edge at 14 ns, so the first cycle
* samples and the decision is read 52 ns in, late in its compare phase. The
* 13 ns after the supply ramp let the bank switches precharge their boost
* capacitors before their first sample phase.
vclk     clk_src  0        pulse(0 {vdd} 14n 0.5n 0.5n 24.5n {1/fclk})
rclk     clk_src  clk      50
vrst     rst_n    0        pwl(0 0 12n 0 12.5n {vdd})
vfrz     freeze   0        0

xclk     clk rst_n vss freeze vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb
+        ph_h ph_hb ph_x ph_xb ph_hold clk_ctrl tp_on vdd vss havris_clkgen

* the rest of the stage on each phase line
cl_s     ph_s     vss      100f
cl_seb   ph_seb   vss      20f
cl_h     ph_h     vss      120f
cl_hb    ph_hb    vss      40f
cl_x     ph_x     vss      140f
cl_xb    ph_xb    vss      40f
cl_hold  ph_hold  vss      0.2p

* ============================================================================
* Comparators, 0, +VR/2 and -VR/2
* ============================================================================
xzero    bankp0 bankn0 vss vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb
+        out0 outb0 vrefpc vrefnc vss vddc vss havris_comp
xplus    bankpp banknp sel vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb
+        outp outbp vrefpc vrefnc vss vddc vss havris_comp
xminus   bankpn banknn vss sel ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb
+        outn outbn vrefpc vrefnc vss vddc vss havris_comp

* Decode inputs and routing. The outb loads return to the supply so that each
* SR latch powers up with out low, and a decision of 1 shows as an edge.
cl_o0    out0     vss      10f
cl_ob0   outb0    vddc     10f
cl_op    outp     vss      10f
cl_obp   outbp    vddc     10f
cl_on    outn     vss      10f
cl_obn   outbn    vddc     10f

.csparam vsupply = {vdd}
.csparam vcm = {vicm}
.csparam vrefp_v = {vrefp}
.csparam vrefn_v = {vrefn}

.control
save v(out0) v(outp) v(outn)

* Coarse steps let the latch resolve the wrong way on inputs of 20 mV, so
* the truncation tolerance is tightened instead of the step.
option trtol=1

let vhalf = vsupply / 2

* ============================================================================
* Successive approximation, 0.5 mV steps over +-64 mV of each threshold
* ============================================================================
* The three searches share each transient. lo and hi are carried across
* the transients as strings, because vectors made during a run are removed
* with it by destroy.
set lo0 = -0.064
set hi0 =  0.064
set lop =  0.536
set hip =  0.664
set lon = -0.664
set hin = -0.536
repeat 8
  let lo0 = $lo0
  let hi0 = $hi0
  let lop = $lop
  let hip = $hip
  let lon = $lon
  let hin = $hin
  let mid0 = (lo0 + hi0) / 2
  let midp = (lop + hip) / 2
  let midn = (lon + hin) / 2
  let v1 = vcm + mid0 / 2
  let v2 = vcm - mid0 / 2
  let v3 = vcm + midp / 2
  let v4 = vcm - midp / 2
  let v5 = vcm + midn / 2
  let v6 = vcm - midn / 2
  alter vsp0 dc = $&v1
  alter vsn0 dc = $&v2
  alter vspp dc = $&v3
  alter vsnp dc = $&v4
  alter vspn dc = $&v5
  alter vsnn dc = $&v6
  tran 0.2n 52n 0 0.2n uic
  let last = length(v(out0)) - 1
  if v(out0)[last] gt vhalf
    let hi0 = mid0
  else
    let lo0 = mid0
  end
  if v(outp)[last] gt vhalf
    let hip = midp
  else
    let lop = midp
  end
  if v(outn)[last] gt vhalf
    let hin = midn
  else
    let lon = midn
  end
  set lo0 = "$&lo0"
  set hi0 = "$&hi0"
  set lop = "$&lop"
  set hip = "$&hip"
  set lon = "$&lon"
  set hin = "$&hin"
  destroy all
end

let th0 = ($lo0 + $hi0) / 2
let thp = ($lop + $hip) / 2
let thn = ($lon + $hin) / 2
let th0_mv = 1000 * th0
let thp_mv = 1000 * (thp - 0.6)
let thn_mv = 1000 * (thn + 0.6)
echo "th0_mv = $&th0_mv"
echo "thp_mv = $&thp_mv"
echo "thn_mv = $&thn_mv"

* ============================================================================
* Decision time 2 mV above each threshold, and power
* ============================================================================
* Two conversions, power averaged from one strobe to the next
let v1 = vcm + (th0 + 0.002) / 2
let v2 = vcm - (th0 + 0.002) / 2
let v3 = vcm + (thp + 0.002) / 2
let v4 = vcm - (thp + 0.002) / 2
let v5 = vcm + (thn + 0.002) / 2
let v6 = vcm - (thn + 0.002) / 2
alter vsp0 dc = $&v1
alter vsn0 dc = $&v2
alter vspp dc = $&v3
alter vsnp dc = $&v4
alter vspn dc = $&v5
alter vsnn dc = $&v6
save v(out0) v(outp) v(outn) v(ph_l) v(bankp0) v(bankpp) v(bankpn) v(bankn0) v(banknp)
+    v(banknn) i(vddc) i(vrpc) i(vrnc)
tran 0.2n 152n 0 0.2n uic
meas tran t_strobe when v(ph_l)=$&vhalf rise=1 td=30n
meas tran t_out0 when v(out0)=$&vhalf rise=1 td=30n
meas tran t_outp when v(outp)=$&vhalf rise=1 td=30n
meas tran t_outn when v(outn)=$&vhalf rise=1 td=30n
let t_decide_ns = 1e9 * (max(max(t_out0, t_outp), t_outn) - t_strobe)
echo "t_decide_ns = $&t_decide_ns"

* bank node kick after the strobe, worst of the three, common and differential
let t_end = t_strobe + 5n
let kc0 = abs((v(bankp0) + v(bankn0)) / 2 - vrefn_v)
let kcp = abs((v(bankpp) + v(banknp)) / 2 - vrefn_v)
let kcn = abs((v(bankpn) + v(banknn)) / 2 - vrefn_v)
let kd0 = abs(v(bankp0) - v(bankn0))
let kdp = abs(v(bankpp) - v(banknp))
let kdn = abs(v(bankpn) - v(banknn))
meas tran kc0_max max kc0 from=$&t_strobe to=$&t_end
meas tran kcp_max max kcp from=$&t_strobe to=$&t_end
meas tran kcn_max max kcn from=$&t_strobe to=$&t_end
meas tran kd0_max max kd0 from=$&t_strobe to=$&t_end
meas tran kdp_max max kdp from=$&t_strobe to=$&t_end
meas tran kdn_max max kdn from=$&t_strobe to=$&t_end
let kick_cm_mv   = 1000 * max(max(kc0_max, kcp_max), kcn_max)
let kick_diff_mv = 1000 * max(max(kd0_max, kdp_max), kdn_max)
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"

* all three comparators, supply and references
let t_from = t_strobe - 1n
let t_to   = t_from + 100n
meas tran idd avg i(vddc) from=$&t_from to=$&t_to
meas tran irp avg i(vrpc) from=$&t_from to=$&t_to
meas tran irn avg i(vrnc) from=$&t_from to=$&t_to
let power_mw = 1e3 * (vsupply * abs(idd) + vrefp_v * abs(irp) + vrefn_v * abs(irn))
echo "power_mw = $&power_mw"
.endc

.end
