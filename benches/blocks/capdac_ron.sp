* ----------------------------------------------------------------------------
* capdac_ron.sp   Reference switch time constants of the capacitor array
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and references
* ============================================================================
vdd   vdd   0  {vdd}
vss   vss   0  0
vrp   vrefp 0  {vrefp}
vrn   vrefn 0  {vrefn}

* The OTA holds the summing nodes in hold, so the bench pins them at vrefp
* and every bottom plate sees its full capacitor.
vsp   sump  0  {vrefp}
vsn   sumn  0  {vrefp}
vop   vop   0  {vicm}
von   von   0  {vicm}

* ============================================================================
* Input
* ============================================================================
* Cycle 1 samples vinp = vrefn, vinn = vrefp, cycle 2 the reverse, so each
* switch makes a full 1.2 V step.
vip   src_p 0  pwl(0 {vrefn} 60n {vrefn} 61n {vrefp})
vin   src_n 0  pwl(0 {vrefp} 60n {vrefp} 61n {vrefn})
rip   src_p vinp 50
rin   src_n vinn 50

* ============================================================================
* Phases, 100 ns cycle
* ============================================================================
vphs  ph_s   0 pulse(0 {vdd} 0.5n 0.2n 0.2n 24.3n 100n)
vphe  ph_se  0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.3n 100n)
vpheb ph_seb 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.3n 100n)
vphh  ph_h   0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.3n 100n)
vphx  ph_x   0 pulse({vdd} 0 50n 0.2n 0.2n 49.3n 100n)

* ============================================================================
* Forced codes: 101 then 001
* ============================================================================
* s1 = 1, s2 = 0 in cycle 1 and s1 = 0, s2 = 1 in cycle 2 give every
* reference switch one step of its own.
vfdo  fdo    0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vfk1  fk1    0 0
vfk2  fk2    0 {vdd}
vfen  fen    0 {vdd}

* ============================================================================
* Decode and array
* ============================================================================
xdec  vss vss vss fen fdo fk1 fk2 ph_h ph_x dout2 dout1 dout0
+     gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_decode
xdac  vinp vinn sump sumn vop von vrefp vrefn ph_s ph_se ph_seb
+     ph_h gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_capdac

.control
save v(xdac.bsp) v(xdac.bsn) v(xdac.bhp) v(xdac.bhn) v(vrefp) v(vrefn)
tran 0.1n 210n 0 0.05n

* ============================================================================
* Tail time constants
* ============================================================================
* Each step is timed between 1 - exp(-2) and 1 - exp(-5) of its swing, which
* spans three time constants of the final, linear part.
let vp    = vecmax(v(vrefp))
let vn    = vecmin(v(vrefn))
let swing = vp - vn
let up2   = vn + 0.864665*swing
let up5   = vn + 0.993262*swing
let dn2   = vp - 0.864665*swing
let dn5   = vp - 0.993262*swing

meas tran t_spp trig v(xdac.bsp) val=$&up2 rise=1 td=50n  targ v(xdac.bsp) val=$&up5 rise=1 td=50n
meas tran t_snn trig v(xdac.bsn) val=$&dn2 fall=1 td=50n  targ v(xdac.bsn) val=$&dn5 fall=1 td=50n
meas tran t_hpn trig v(xdac.bhp) val=$&dn2 fall=1 td=50n  targ v(xdac.bhp) val=$&dn5 fall=1 td=50n
meas tran t_hpp trig v(xdac.bhp) val=$&up2 rise=1 td=99n  targ v(xdac.bhp) val=$&up5 rise=1 td=99n
meas tran t_spn trig v(xdac.bsp) val=$&dn2 fall=1 td=150n targ v(xdac.bsp) val=$&dn5 fall=1 td=150n
meas tran t_snp trig v(xdac.bsn) val=$&up2 rise=1 td=150n targ v(xdac.bsn) val=$&up5 rise=1 td=150n
meas tran t_hnn trig v(xdac.bhn) val=$&dn2 fall=1 td=150n targ v(xdac.bhn) val=$&dn5 fall=1 td=150n
meas tran t_hnp trig v(xdac.bhn) val=$&up2 rise=1 td=199n targ v(xdac.bhn) val=$&up5 rise=1 td=199n

let tau_spp = t_spp/3*1e9
let tau_spn = t_spn/3*1e9
let tau_snp = t_snp/3*1e9
let tau_snn = t_snn/3*1e9
let tau_hpp = t_hpp/3*1e9
let tau_hpn = t_hpn/3*1e9
let tau_hnp = t_hnp/3*1e9
let tau_hnn = t_hnn/3*1e9
let tau_max = tau_spp
foreach other tau_spn tau_snp tau_snn tau_hpp tau_hpn tau_hnp tau_hnn
  let tau_max = (tau_max + $other + abs(tau_max - $other))/2
end

* ============================================================================
* Results
* ============================================================================
echo "capdac_tau_sp_pmos_ns = $&tau_spp"
echo "capdac_tau_sp_nmos_ns = $&tau_spn"
echo "capdac_tau_sn_pmos_ns = $&tau_snp"
echo "capdac_tau_sn_nmos_ns = $&tau_snn"
echo "capdac_tau_hp_pmos_ns = $&tau_hpp"
echo "capdac_tau_hp_nmos_ns = $&tau_hpn"
echo "capdac_tau_hn_pmos_ns = $&tau_hnp"
echo "capdac_tau_hn_nmos_ns = $&tau_hnn"
echo "capdac_tau_max_ns = $&tau_max"
.endc

.end
