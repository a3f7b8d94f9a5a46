* ----------------------------------------------------------------------------
* bsw_ron.sp   On-resistance of every switch type
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and levels
* ============================================================================
vdd   vdd  0    {vdd}
vrp   vrefp 0   {vrefp}
vrn   vrefn 0   {vrefn}
ven   en   0    pulse(0 {vdd} 2n 0.5n 0.5n 100n 200n)

* swept level and the level 10 mV below it
vlev  lev  0    dc 0.75
vdrop lev  levm dc 0.01

* ============================================================================
* Bootstrapped switches, one per width in use
* ============================================================================
xsample lev out_sample en vdd 0 havris_bsw w=10
xflip   lev out_flip   en vdd 0 havris_bsw w=4
xsmall  lev out_small  en vdd 0 havris_bsw w=2
vam_sample out_sample levm 0
vam_flip   out_flip   levm 0
vam_small  out_small  levm 0

* ============================================================================
* Reference and reset switches at their own levels
* ============================================================================
* Same devices as in havris_capdac, held on by static gates.
vrpm  vrefp vrefpm dc 0.01
vrnm  vrefnm vrefn dc 0.01
xmsp  vrefp  0   a_sp  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsn  vrefnm vdd a_sn  0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhp  vrefp  0   a_hp  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmhn  vrefnm vdd a_hn  0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtop vrefp  0   a_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vam_sp  a_sp  vrefpm 0
vam_sn  a_sn  vrefn  0
vam_hp  a_hp  vrefpm 0
vam_hn  a_hn  vrefn  0
vam_top a_top vrefpm 0

.control
save i(vam_sample) i(vam_flip) i(vam_small) i(vam_sp) i(vam_sn) i(vam_hp) i(vam_hn) i(vam_top)

* ============================================================================
* Sweep 0.3 to 1.2 V
* ============================================================================
let worst_sample = 0
let worst_flip   = 0
let worst_small  = 0
let at_sample    = 0
let at_flip      = 0
let at_small     = 0
foreach level 0.3 0.4 0.5 0.6 0.7 0.75 0.8 0.9 1.0 1.1 1.2
  alter vlev dc = $level
  tran 0.5n 30n
  meas tran i_sample avg i(vam_sample) from=25n to=30n
  meas tran i_flip   avg i(vam_flip)   from=25n to=30n
  meas tran i_small  avg i(vam_small)  from=25n to=30n
  let r_sample = 0.01/abs(i_sample)
  let r_flip   = 0.01/abs(i_flip)
  let r_small  = 0.01/abs(i_small)
  echo "level $level V  ron sample $&r_sample  flip $&r_flip  small $&r_small"
  if r_sample > worst_sample
    let worst_sample = r_sample
    let at_sample = $level
  end
  if r_flip > worst_flip
    let worst_flip = r_flip
    let at_flip = $level
  end
  if r_small > worst_small
    let worst_small = r_small
    let at_small = $level
  end
end

* ============================================================================
* Results
* ============================================================================
meas tran i_sp  avg i(vam_sp)  from=25n to=30n
meas tran i_sn  avg i(vam_sn)  from=25n to=30n
meas tran i_hp  avg i(vam_hp)  from=25n to=30n
meas tran i_hn  avg i(vam_hn)  from=25n to=30n
meas tran i_top avg i(vam_top) from=25n to=30n
let r_sp  = 0.01/abs(i_sp)
let r_sn  = 0.01/abs(i_sn)
let r_hp  = 0.01/abs(i_hp)
let r_hn  = 0.01/abs(i_hn)
let r_top = 0.01/abs(i_top)

echo "ron_bsw_sample_max_ohm = $&worst_sample"
echo "ron_bsw_sample_worst_level_v = $&at_sample"
echo "ron_bsw_flip_max_ohm = $&worst_flip"
echo "ron_bsw_flip_worst_level_v = $&at_flip"
echo "ron_bsw_small_max_ohm = $&worst_small"
echo "ron_bsw_small_worst_level_v = $&at_small"
echo "ron_ref_sp_ohm = $&r_sp"
echo "ron_ref_sn_ohm = $&r_sn"
echo "ron_ref_hp_ohm = $&r_hp"
echo "ron_ref_hn_ohm = $&r_hn"
echo "ron_top_reset_ohm = $&r_top"
.endc

.end
