Havris model block: sampling switch on-resistance over the input and kT/C noise
* ----------------------------------------------------------------------------
* switch.sp   Sampling switch figures for the pipeline model
* ----------------------------------------------------------------------------

* C_S or C_1 of one side, two units, behind each sampling switch
.param csample = 200f

* The header asks for KLU, which has no noise analysis
.option sparse

* == Supplies and levels =====================================================
vdd   vdd  0    {vdd}
ven   en   0    pulse(0 {vdd} 2n 0.5n 0.5n 100n 200n)

* swept level and the level 10 mV below it
vlev  lev  0    dc 0.75
vdrop lev  levm dc 0.01

* == Sampling switch =========================================================
xsample lev out en vdd 0 havris_bsw10
vam     out levm 0

* == Sampling network for .noise =============================================
* The main device alone, its gate a supply above the input as the bootstrap
* holds it, into the sampled capacitance: the switch is the only noise
* source, so the integral over frequency is the kT/C estimate of one side.
vnin  nin  0    dc 0.75 ac 1
vgate ngate 0   dc {vdd + 0.75}
xmain nin ngate ncap 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cns   ncap 0    {csample}

.control
* == kT/C of one side at mid level ===========================================
* First, because a save list leaves a later noise analysis without data
noise v(ncap) vnin dec 20 1 100g
setplot noise2
let sample_noise_uv = 1e6*onoise_total
echo "sample_noise_uv = $&sample_noise_uv"
setplot const

save i(vam) v(xsample.g)

* == On-resistance, 0.15 to 1.35 V ==========================================
foreach level 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35
  alter vlev dc = $level
  tran 0.5n 30n
  meas tran i_on avg i(vam) from=25n to=30n
  meas tran v_gate avg v(xsample.g) from=25n to=30n
  let r_on = 0.01/abs(i_on)
  echo "switch_point $level $&r_on $&v_gate"
end
.endc

.end
