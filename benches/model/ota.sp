Havris model block: OTA transfer over the swing, bandwidth, input load, noise and slew
* ----------------------------------------------------------------------------
* ota.sp   OTA figures for the pipeline model
* ----------------------------------------------------------------------------

* Hold-phase input common mode and output load, as in the OTA's AC bench
.param vinc = {vrefp - 0.11}
.param cout = {cload + 0.25p}
.param vocm = {(vrefp + vrefn)/2}
.option gmin=1e-18

* The header asks for KLU, which has no noise analysis
.option sparse

* == Supplies and bias =======================================================
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
iib   vdd   ibias {ibias}

* == Hold state ==============================================================
vph   ph_h  0 {vdd}
vphb  ph_hb 0 0
vpx   ph_x  0 0
vpxb  ph_xb 0 {vdd}

* == Device under test =======================================================
xbias ibias vbn vbp vbcn vbcp vdd vss rst_stage_n rst_stage vdd vss havris_bias
xdut  inp inn outp outn ph_h ph_hb ph_x ph_xb vrefp vrefn vbn vbp vbcn vbcp
+     cms cmd vdd vdd vss havris_ota
clp   outp 0 {cout}
cln   outn 0 {cout}

* == Differential DC loop ====================================================
* The filtered output difference steers the inputs, so the DC point holds the
* output difference at 2 vswg while the loop is open at every AC frequency.
* vstep adds a differential input step for the slew transient.
vswg  swg   0 0
bdif  dif   0 v = v(outp) - v(outn) - 2*v(swg)
rdif  dif   dfl 1e12
cdif  dfl   0 1
vicm  incm  0 {vinc}
eip   ip1   incm dfl 0 -0.5
ein   in1   incm dfl 0  0.5
vstp  ip2   ip1 pulse(0 0.15 2n 0.2n 0.2n 40n 100n)
vstn  in2   in1 pulse(0 -0.15 2n 0.2n 0.2n 40n 100n)
vap   inp   ip2 dc 0 ac 0.5
van   inn   in2 dc 0 ac 0.5 180

* == Common-mode DC loop =====================================================
* The CMFB node floats in hold, so an ideal loop pins it through 1 Gohm.
bocm  ocm   0 v = 0.5*(v(outp) + v(outn))
bcm   cmy   0 v = v(vbp) + 100*(v(ocm) - {vocm})
rcm   cmy   cmd 1e9

* == One MIM unit, for the array's capacitance at this corner ================
vcu   cu    0 dc 0 ac 1
xcu   cu    0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
* == Input-referred noise density ============================================
* First, because a save list leaves a later noise analysis without data
noise v(outp, outn) vap dec 10 1k 10g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata ota_noise.dat inoise_spectrum
setplot const

save outp outn inp inn swg vap#branch vcu#branch

* == Transfer over the swing =================================================
* The 1e12 ohm filter lets a DC solution pass the current tolerance with the
* loop unsatisfied, so the sweep closes the loop through 1 ohm. Even so a
* point of the sweep can come back unsolved; the target is written beside
* each point so that the model drops such points.
alter rdif = 1
dc vswg -0.4 0.4 0.02
alter rdif = 1e12
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let target = 2*v(swg)
wrdata ota_dc.dat vod vid target

* == Bandwidth and input load at mid swing ===================================
* The input load is read at 100 Hz, far below the first pole, once with the
* outputs free and once held by 1 F: the difference over the gain is the
* input-to-output coupling, which adds to the feedback capacitor in hold.
ac dec 20 100 10g
let adif = v(outp) - v(outn)
let mag = db(adif)
let a0 = abs(adif[0])
echo "a0 = $&a0"
meas ac fu when mag=0
let gbw_mhz = fu/1e6
echo "gbw_mhz = $&gbw_mhz"
let ifree = vap#branch
let cin_free_ff = 1e15*abs(imag(ifree[0]))/(2*pi*100*0.5)
echo "cin_free_ff = $&cin_free_ff"
let iunit = vcu#branch
let cunit_ff = 1e15*abs(imag(iunit[0]))/(2*pi*100)
echo "cunit_ff = $&cunit_ff"

* == Differential slew from a 0.3 V input step ===============================
* A positive step on inp drives the output difference up.
tran 0.02n 40n
let vodt = v(outp) - v(outn)
meas tran t_lo when vodt=0.1 rise=1
meas tran t_hi when vodt=0.5 rise=1
let slew_v_per_ns = 0.4/((t_hi - t_lo)*1e9)
echo "slew_v_per_ns = $&slew_v_per_ns"

* == Input load with the outputs held ========================================
alter clp = 1
alter cln = 1
ac lin 1 100 100
let iheld = vap#branch
let cin_held_ff = 1e15*abs(imag(iheld))/(2*pi*100*0.5)
echo "cin_held_ff = $&cin_held_ff"
.endc

.end
