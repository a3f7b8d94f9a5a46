* ----------------------------------------------------------------------------
* bsw_stress.sp   Oxide and junction stress of the bootstrapped switch
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and clock
* ============================================================================
vdd   vdd  0    {vdd}
vss   vss  0    0
ven   en   0    pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)

* ============================================================================
* Input and switch
* ============================================================================
* The input is not locked to the clock, so the edges meet every level. The
* smallest switch in use is the one tested, because its boost ratio is the
* highest.
vsrc  src  0    sin(0.75 0.6 1.1e6)
rsrc  src  in   50
xsw   in   out  en vdd vss havris_bsw w=2
chold out  vss  200f

* The step case resets out to vrefn and vrefp on alternate cycles before
* turn-on, so the gate rises while out is up to 1.2 V from in.
vrst  rst  0    pulse(0 0 5n 0.3n 0.3n 10n 50n)
vrl   rlev 0    pulse({vrefn} {vrefp} 0 0.1n 0.1n 49.8n 100n)
srst  out  rlev rst 0 reset_switch
.model reset_switch sw(vt={vdd/2} ron=10 roff=1e12)

.control

* ============================================================================
* Device terminals (drain gate source body) and polarity
* ============================================================================
set dev = ( xmip    xmin    xmsp    xmsn    xmcp    xmcn    xmg     xmxp    xmxk    xmxf    xmci    xmdc    xmdn    xmsw   )
set dn  = ( xsw.enb xsw.enb xsw.ens xsw.ens xsw.ct  xsw.cb  xsw.g   xsw.x   xsw.x   xsw.x   xsw.cb  xsw.g   xsw.m   in     )
set gn  = ( en      en      en      en      xsw.g   xsw.ens xsw.x   en      en      xsw.g   xsw.g   vdd     xsw.enb xsw.g  )
set sn  = ( vdd     vss     vdd     vss     vdd     vss     xsw.ct  vdd     xsw.cb  xsw.cb  in      xsw.m   vss     out    )
set bn  = ( vdd     vss     vdd     vss     xsw.ct  vss     xsw.ct  vdd     vss     vss     vss     vss     vss     vss    )
set pol = ( -1      1       -1      1       -1      1       -1      -1      1       1       1       1       1       1      )

* A device counts as off while its gate is within 0.4 V of both channel ends.
let limit_on = 0.4

* ============================================================================
* Full scale (0.15 to 1.35 V), over range to the absolute maximum input
* (0.1 to 1.42 V), then full scale
* with out reset before each turn-on
* ============================================================================
let supply = @vdd[dc]
foreach case 1 2 3
  if $case = 2
    alter @vsrc[sin] = [ 0.76 0.66 1.1e6 ]
  end
  if $case = 3
    alter @vsrc[sin] = [ 0.75 0.6 1.1e6 ]
    alter @vrst[pulse] = [ 0 $&supply 5n 0.3n 0.3n 10n 50n ]
  end
  tran 0.1n 2u

  let cell_gs  = 0
  let cell_gd  = 0
  let cell_gb  = 0
  let cell_ds  = 0
  let cell_rev = 0
  let cell_fwd = 0
  let i = 1
  while i <= 14
    set k = "$&i"
    let p     = $pol[$k]
    let vgs   = v($gn[$k]) - v($sn[$k])
    let vgd   = v($gn[$k]) - v($dn[$k])
    let vgb   = v($gn[$k]) - v($bn[$k])
    let vds   = v($dn[$k]) - v($sn[$k])
    let jd    = p*(v($dn[$k]) - v($bn[$k]))
    let js    = p*(v($sn[$k]) - v($bn[$k]))
    let off   = (p*vgs lt limit_on) * (p*vgd lt limit_on)
    let m_gs  = vecmax(abs(vgs))
    let m_gd  = vecmax(abs(vgd))
    let m_gb  = vecmax(abs(vgb)*off)
    let m_ds  = vecmax(abs(vds))
    let m_rev = vecmax(jd)
    let m_js  = vecmax(js)
    let m_rev = (m_rev + m_js + abs(m_rev - m_js))/2
    let m_fwd = vecmax(-jd)
    let m_js  = vecmax(-js)
    let m_fwd = (m_fwd + m_js + abs(m_fwd - m_js))/2
    echo "$case $dev[$k] vgs $&m_gs vgd $&m_gd vgb_off $&m_gb vds $&m_ds jrev $&m_rev jfwd $&m_fwd"

    let cell_gs  = (cell_gs  + m_gs  + abs(cell_gs  - m_gs))/2
    let cell_gd  = (cell_gd  + m_gd  + abs(cell_gd  - m_gd))/2
    let cell_gb  = (cell_gb  + m_gb  + abs(cell_gb  - m_gb))/2
    let cell_ds  = (cell_ds  + m_ds  + abs(cell_ds  - m_ds))/2
    let cell_rev = (cell_rev + m_rev + abs(cell_rev - m_rev))/2
    let cell_fwd = (cell_fwd + m_fwd + abs(cell_fwd - m_fwd))/2
    let i = i + 1
  end
  let nwell = vecmax(v(xsw.ct))

* ============================================================================
* Results (m_ still holds the main switch)
* ============================================================================
  if $case = 1
    echo "bsw_fs_main_vgs_max_v = $&m_gs"
    echo "bsw_fs_main_vgd_max_v = $&m_gd"
    echo "bsw_fs_main_vgb_off_max_v = $&m_gb"
    echo "bsw_fs_main_vds_max_v = $&m_ds"
    echo "bsw_fs_main_junction_reverse_max_v = $&m_rev"
    echo "bsw_fs_main_junction_forward_max_v = $&m_fwd"
    echo "bsw_fs_cell_vgs_max_v = $&cell_gs"
    echo "bsw_fs_cell_vgd_max_v = $&cell_gd"
    echo "bsw_fs_cell_vgb_off_max_v = $&cell_gb"
    echo "bsw_fs_cell_vds_max_v = $&cell_ds"
    echo "bsw_fs_cell_junction_reverse_max_v = $&cell_rev"
    echo "bsw_fs_cell_junction_forward_max_v = $&cell_fwd"
    echo "bsw_fs_nwell_max_v = $&nwell"
  end
  if $case = 2
    echo "bsw_or_main_vgs_max_v = $&m_gs"
    echo "bsw_or_main_vgd_max_v = $&m_gd"
    echo "bsw_or_main_vgb_off_max_v = $&m_gb"
    echo "bsw_or_main_vds_max_v = $&m_ds"
    echo "bsw_or_main_junction_reverse_max_v = $&m_rev"
    echo "bsw_or_main_junction_forward_max_v = $&m_fwd"
    echo "bsw_or_cell_vgs_max_v = $&cell_gs"
    echo "bsw_or_cell_vgd_max_v = $&cell_gd"
    echo "bsw_or_cell_vgb_off_max_v = $&cell_gb"
    echo "bsw_or_cell_vds_max_v = $&cell_ds"
    echo "bsw_or_cell_junction_reverse_max_v = $&cell_rev"
    echo "bsw_or_cell_junction_forward_max_v = $&cell_fwd"
    echo "bsw_or_nwell_max_v = $&nwell"
  end
  if $case = 3
    echo "bsw_step_main_vgs_max_v = $&m_gs"
    echo "bsw_step_main_vgd_max_v = $&m_gd"
    echo "bsw_step_main_vgb_off_max_v = $&m_gb"
    echo "bsw_step_main_vds_max_v = $&m_ds"
    echo "bsw_step_main_junction_reverse_max_v = $&m_rev"
    echo "bsw_step_main_junction_forward_max_v = $&m_fwd"
    echo "bsw_step_cell_vgs_max_v = $&cell_gs"
    echo "bsw_step_cell_vgd_max_v = $&cell_gd"
    echo "bsw_step_cell_vgb_off_max_v = $&cell_gb"
    echo "bsw_step_cell_vds_max_v = $&cell_ds"
    echo "bsw_step_cell_junction_reverse_max_v = $&cell_rev"
    echo "bsw_step_cell_junction_forward_max_v = $&cell_fwd"
    echo "bsw_step_nwell_max_v = $&nwell"
  end
end
.endc

.end
