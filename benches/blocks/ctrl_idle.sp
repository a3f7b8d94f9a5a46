Havris controller current with its clock running and stopped
* ----------------------------------------------------------------------------
* ctrl_idle.sp   Test controller supply current, clocked and stopped
* ----------------------------------------------------------------------------

.include ../../build/ctrl/havris_ctrl.spice

.param tclk = {1/fclk}

vdd   vdd   0 {vdd}

* == Clock, rewritten by the control block, and reset ========================
vclk  clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 20n 0 20.5n {vdd})
rrst  rst_s rst_n 50
vtck  tck 0 0
vtdi  tdi 0 0
vtcs  tcs 0 0

* Corner values read by the control block
vpar1 par_vdd  0 {vdd}
vpar2 par_fclk 0 {fclk}

xctrl clk rst_n tck tdi tcs tdo force_en fdo fk1 fk2 freeze tp_en vdd 0 havris_ctrl

* == Loads, the core's test ports ============================================
cfen  force_en 0 10f
cfdo  fdo      0 10f
cfk1  fk1      0 10f
cfk2  fk2      0 10f
cfrz  freeze   0 10f
ctpe  tp_en    0 10f
ctdo  tdo      0 50f

.control
* Clock running: the last 20 periods of 1.1 us
save i(vdd)
tran 0.2n 1100n
meas tran idd_clocked avg i(vdd) from=100n to=1100n
let clocked_ua = -idd_clocked*1e6
echo "clocked_ua = $&clocked_ua"

* Clock held high, as the core holds clk_ctrl in power-down
let high = @vpar1[dc]
let held = vector(7)
let held[0] = high
let held[1] = high
let held[2] = 5n
let held[3] = 0.5n
let held[4] = 0.5n
let held[5] = 24.5n
let held[6] = 50n
alter @vclk[pulse] = held
tran 0.2n 300n
meas tran idd_stopped avg i(vdd) from=200n to=300n
let stopped_ua = abs(idd_stopped)*1e6
echo "stopped_ua = $&stopped_ua"
.endc

.end
