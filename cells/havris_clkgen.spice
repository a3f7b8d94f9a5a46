* ----------------------------------------------------------------------------
* havris_clkgen.spice   Divide-by-2 and non-overlapping phase generator
* ----------------------------------------------------------------------------

.subckt havris_clkgen clk rst_n pd freeze tp_en ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb
+ ph_h ph_hb ph_x ph_xb ph_hold clk_ctrl tp_on vdd vss

* ============================================================================
* Input buffers
* ============================================================================
* The clock stops in power-down with clk1 high. The register is held in
* reset then, so every phase is low and the clock draws no current.
xmn_clkb     clkb1     clk       vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmn_clkbp    clkb1     pd        vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xmp_clkb     clkb1     clk       clkb_s1   vdd  sky130_fd_pr__pfet_01v8    w=3.36  l=0.15  ad=0.974  as=0.974  pd=7.3    ps=7.3
xmp_clkbp    clkb_s1   pd        vdd       vdd  sky130_fd_pr__pfet_01v8    w=3.36  l=0.15  ad=0.974  as=0.974  pd=7.3    ps=7.3
* Clock of the test controller, stopped high in power-down with clk1
xmn_ctl      clk_ctrl  clkb1     vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmp_ctl      clk_ctrl  clkb1     vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
xmn_pd       pdb       pd        vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xmp_pd       pdb       pd        vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmn_clk      clk1      clkb1     vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ fans out to four gates
xmp_clk      clk1      clkb1     vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the NMOS for equal edges
xmn_rst      rst       rst_n     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_rst      rst       rst_n     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum
* freeze is taken only once the guard below has seen the stage valid
xmn_frz      freezeb   freeze    frz_s1    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmn_frzok    frz_s1    valid     vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmp_frz      freezeb   freeze    vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmp_frzok    freezeb   valid     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* ============================================================================
* Divide-by-2 register
* ============================================================================

* next state, held in hold while frozen
xmn_da       dnext     state     d_s1      vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmn_db       d_s1      freezeb   vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_da       dnext     state     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_db       dnext     freezeb   vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series

* master, transparent while clk is low
xmn_tg1      dnext     clkb1     m1        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate
xmp_tg1      dnext     clk1      m1        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate
xmn_m2a      m2        m1        vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmn_m2b      m2        rst       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_m2a      m2        m1        m2_s1     vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
xmp_m2b      m2_s1     rst       vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
xmn_m3       m3        m2        vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ keeper, weak by design
xmp_m3       m3        m2        vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ keeper, weak by design
xmn_tg2      m3        clk1      m1        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate
xmp_tg2      m3        clkb1     m1        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate

* slave, transparent while clk is high
xmn_tg3      m2        clk1      s1        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate
xmp_tg3      m2        clkb1     s1        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate
xmn_s2a      state     s1        s2_s1     vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmn_s2b      s2_s1     rst_n     vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_s2a      state     s1        vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_s2b      state     rst_n     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmn_s3       s3        state     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ keeper, weak by design
xmp_s3       s3        state     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ keeper, weak by design
xmn_tg4      s3        clkb1     s1        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate
xmp_tg4      s3        clk1      s1        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum transfer gate

* next state, stable while clk is high
* While clk is high the master output is held, and it reads "next is A" only
* in the first half of a sample cycle. ph_s is decoded from it because
* the cycle flag still reads A for a clock-to-output delay after the edge
* that starts the hold.
xmn_nx1      nx1       m2        vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_nx1      nx1       m2        vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum
xmn_nx2      next_a    nx1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_nx2      next_a    nx1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum

* cycle A flag
xmn_a        a         state     vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ fans out to four gates
xmp_a        a         state     vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the NMOS for equal edges
xmn_ab       ab        a         vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_ab       ab        a         vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum

* ============================================================================
* Hold tail delay
* ============================================================================
* The hold is stretched past the clk edge that ends it, so that ph_hold has
* fallen at its pin before any hold switch opens.
xmp_tail     tail1     a         vdd       vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ fast reset of the delay node
xmn_tail     tail1     a         vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=4     ad=0.122  as=0.122  pd=1.42   ps=1.42   $ starved pull-down sets the delay
xc_tail      tail1     vss                      sky130_fd_pr__cap_mim_m3_1 w=4     l=4     $ delay capacitor
xmn_taild    a_d       tail1     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small, limits crowbar current on the slow edge
xmp_taild    a_d       tail1     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small, limits crowbar current on the slow edge
xmn_hrawa    hold_raw  a         hraw_s1   vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmn_hrawb    hraw_s1   a_d       vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_hrawa    hold_raw  a         vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_hrawb    hold_raw  a_d       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmn_hrsta    hold_rawb hold_raw  hrst_s1   vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmn_hrstb    hrst_s1   run       vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_hrsta    hold_rawb hold_raw  vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmp_hrstb    hold_rawb run       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ two in series
xmn_hreq     hold_req  hold_rawb vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_hreq     hold_req  hold_rawb vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum

* ============================================================================
* First hold after reset
* ============================================================================
* The divider resets into the hold cycle, so a hold would start at the release
* of rst_n, cut short, on capacitors that never sampled, with the hold tail
* adding a runt at the next edge too. The hold and ph_hold wait instead for
* the first compare phase, which comes after a whole sample phase.
xmn_runa     run       rst       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xmn_runb     run       runb      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xmp_runa     run_s1    rst       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmp_runb     run       runb      run_s1    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmn_runba    runb      ph_c      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xmn_runbb    runb      run       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xmp_runba    runb_s1   ph_c      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmp_runbb    runb      run       runb_s1   vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* ============================================================================
* Hold phase
* ============================================================================
xmn_ha       hb1       hold_req  h_s1      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_hb       h_s1      fb_xb     h_s2      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_hc       h_s2      fb_cb     vss       vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmp_ha       hb1       hold_req  vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_hb       hb1       fb_xb     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_hc       hb1       fb_cb     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmn_hdrv     ph_h      hb1       vss       vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives flip switches and decode
xmp_hdrv     ph_h      hb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twice the NMOS for equal edges
xmn_hb2      hb2       hb1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_hb2      hb2       hb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum
xmn_hbdrv    ph_hb     hb2       vss       vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives OTA switch gates
xmp_hbdrv    ph_hb     hb2       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges
xmn_fbh      fb_hb     ph_h      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap
xmp_fbh      fb_hb     ph_h      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap
xmn_fbhs     fb_hbs    ph_h      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.22  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ shorter, the sample path has one more stage
xmp_fbhs     fb_hbs    ph_h      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.22  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ shorter, the sample path has one more stage

* ============================================================================
* Short phase
* ============================================================================
* ph_x is low in power-down, so the bootstrapped CMFB switches are off and
* no boosted gate floats above vdd while the stage sleeps.
xmn_xa       xb1       hold_rawb x_s1      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
xmn_xb       x_s1      fb_hb     x_s2      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
xmn_xc       x_s2      pdb       vss       vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1
xmp_xa       xb1       hold_rawb vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmp_xb       xb1       fb_hb     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmp_xc       xb1       pdb       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xmn_xdrv     ph_x      xb1       vss       vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives output short and CMFB switches
xmp_xdrv     ph_x      xb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twice the NMOS for equal edges
xmn_xb2      xb2       xb1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_xb2      xb2       xb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum
xmn_xbdrv    ph_xb     xb2       vss       vss  sky130_fd_pr__nfet_01v8    w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98   ps=1.98   $ drives OTA switch gates, slow fall
xmp_xbdrv    ph_xb     xb2       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges
xmn_fbx      fb_xb     ph_x      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap
xmp_fbx      fb_xb     ph_x      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap

* ============================================================================
* Sample phases
* ============================================================================
xmn_smpa     sb1       next_a    smp_s1    vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_smpb     smp_s1    clk1      smp_s2    vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_smpc     smp_s2    fb_hbs    vss       vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmp_smpa     sb1       next_a    vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_smpb     sb1       clk1      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_smpc     sb1       fb_hbs    vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmn_se1      se1       sb1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ fans out to three gates
xmp_se1      se1       sb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the NMOS for equal edges
xmn_sebdrv   ph_seb    se1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98   ps=1.98   $ drives eight reset PMOS gates, slow fall
xmp_sebdrv   ph_seb    se1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges
xmn_sedrv    ph_se     ph_seb    vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_sedrv    ph_se     ph_seb    vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum

* ph_s falls after ph_se
xmn_sed1     sed1      se1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the ph_se lead
xmp_sed1     sed1      se1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the ph_se lead
xmn_sed2     se1_d     sed1      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the ph_se lead
xmp_sed2     se1_d     sed1      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the ph_se lead
xmn_spla     spb       se1       vss       vss  sky130_fd_pr__nfet_01v8    w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ drives the ph_s driver
xmn_splb     spb       se1_d     vss       vss  sky130_fd_pr__nfet_01v8    w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ drives the ph_s driver
xmp_spla     spb       se1       spl_s1    vdd  sky130_fd_pr__pfet_01v8    w=3.36  l=0.15  ad=0.974  as=0.974  pd=7.3    ps=7.3    $ two in series
xmp_splb     spl_s1    se1_d     vdd       vdd  sky130_fd_pr__pfet_01v8    w=3.36  l=0.15  ad=0.974  as=0.974  pd=7.3    ps=7.3    $ two in series
xmn_sdrv     ph_s      spb       vss       vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives six sampling switches
xmp_sdrv     ph_s      spb       vdd       vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twice the NMOS for equal edges
xmn_fbs      fb_sb     ph_s      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap
xmp_fbs      fb_sb     ph_s      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap

* ============================================================================
* Compare phase
* ============================================================================
* ph_c takes the delayed cycle flag, so that a late clk cannot open it at the
* start of a sample cycle, and ends close to ph_x at the start of the hold.
xmn_clkc1    clkc1     clkb1     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, lets the delayed flag end ph_c
xmp_clkc1    clkc1     clkb1     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.3   ad=0.244  as=0.244  pd=2.26   ps=2.26   $ long, lets the delayed flag end ph_c
xmn_clkc2    clkc2     clkc1     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, lets the delayed flag end ph_c
xmp_clkc2    clkc2     clkc1     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.3   ad=0.244  as=0.244  pd=2.26   ps=2.26   $ long, lets the delayed flag end ph_c
xmn_clkc3    clkc3     clkc2     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, lets the delayed flag end ph_c
xmp_clkc3    clkc3     clkc2     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.3   ad=0.244  as=0.244  pd=2.26   ps=2.26   $ long, lets the delayed flag end ph_c
xmn_clkc4    clkc      clkc3     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, lets the delayed flag end ph_c
xmp_clkc4    clkc      clkc3     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.3   ad=0.244  as=0.244  pd=2.26   ps=2.26   $ long, lets the delayed flag end ph_c
xmn_ca       cb1       a_d       c_s1      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_cb       c_s1      clkc      c_s2      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_cc       c_s2      fb_sb     vss       vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmp_ca       cb1       a_d       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_cb       cb1       clkc      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_cc       cb1       fb_sb     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmn_cdrv     ph_c      cb1       vss       vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives three comparators
xmp_cdrv     ph_c      cb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges
xmn_cb2      cb2       cb1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_cb2      cb2       cb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum
xmn_cbdrv    ph_cb     cb2       vss       vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives three comparators
xmp_cbdrv    ph_cb     cb2       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges
xmn_fbc      fb_cb     ph_c      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap
xmp_fbc      fb_cb     ph_c      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ long, sets the non-overlap gap

* ============================================================================
* Latch strobe
* ============================================================================
xmp_ldly     ldly1     ph_c      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ fast reset of the delay node
xmn_ldly     ldly1     ph_c      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ starved pull-down sets the strobe delay
xc_ldly      ldly1     vss                      sky130_fd_pr__cap_mim_m3_1 w=4     l=4     $ delay capacitor
xmn_ldlyd    c_d       ldly1     vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small, limits crowbar current on the slow edge
xmp_ldlyd    c_d       ldly1     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small, limits crowbar current on the slow edge
* clkb1 ends the strobe at the clk edge, ahead of ph_c
xmn_la       lb1       ph_c      l_s1      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_lb       l_s1      c_d       l_s2      vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmn_lc       l_s2      clkb1     vss       vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ three in series
xmp_la       lb1       ph_c      vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_lb       lb1       c_d       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmp_lc       lb1       clkb1     vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ three in series
xmn_ldrv     ph_l      lb1       vss       vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives three latch tails
xmp_ldrv     ph_l      lb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges
xmn_lb2      lb2       lb1       vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_lb2      lb2       lb1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ minimum
xmn_lbdrv    ph_lb     lb2       vss       vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives three comparators
xmp_lbdrv    ph_lb     lb2       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges

* ============================================================================
* Hold output
* ============================================================================
xmn_hoa      ho1       a         vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmn_hob      ho1       runb      vss       vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xmp_hoa      ho1       a         ho_s1     vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
xmp_hob      ho_s1     runb      vdd       vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ two in series
xmn_ho2      ho2       ho1       vss       vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ fans out to the pin driver
xmp_ho2      ho2       ho1       vdd       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for equal edges
xmn_hodrv    ph_hold   ho2       vss       vss  sky130_fd_pr__nfet_01v8    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 0.2 pF pin, fast fall
xmp_hodrv    ph_hold   ho2       vdd       vdd  sky130_fd_pr__pfet_01v8    w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ twice the NMOS for equal edges

* ============================================================================
* Freeze guard
* ============================================================================
* After reset or power-down the first two holds are not valid yet, and a
* frozen hold has no refresh to recover. A chain of set-only latches,
* cleared in reset, steps on each hold and each refresh phase, so valid
* rises at the start of the third hold and freeze acts from that hold on.
xmg1c   g1_b     rst_n    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg1s   g1_b     ph_h     vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg1kp  g1_b     g1       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg1kn  g1_b     g1       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg1ip  g1       g1_b     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg1in  g1       g1_b     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

xmg2c   g2_b     rst_n    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg2s   g2_b     ph_x     g2_s1    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg2t   g2_s1    g1       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg2kp  g2_b     g2       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg2kn  g2_b     g2       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg2ip  g2       g2_b     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg2in  g2       g2_b     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

xmg3c   g3_b     rst_n    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg3s   g3_b     ph_h     g3_s1    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg3t   g3_s1    g2       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg3kp  g3_b     g3       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg3kn  g3_b     g3       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg3ip  g3       g3_b     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg3in  g3       g3_b     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

xmg4c   g4_b     rst_n    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg4s   g4_b     ph_x     g4_s1    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg4t   g4_s1    g3       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg4kp  g4_b     g4       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg4kn  g4_b     g4       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg4ip  g4       g4_b     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg4in  g4       g4_b     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

xmg5c   valid_b  rst_n    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg5s   valid_b  ph_h     g5_s1    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg5t   g5_s1    g4       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg5kp  valid_b  valid    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg5kn  valid_b  valid    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmg5ip  valid    valid_b  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmg5in  valid    valid_b  vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ============================================================================
* Test gate enable
* ============================================================================
* The test gates open in power-down for the same reason as the CMFB switches.
xmtn1  tpn  tp_en  tp_s1 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn2  tp_s1 pdb   vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtp1  tpn  tp_en  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtp2  tpn  pdb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmton  tp_on tpn   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtop  tp_on tpn   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire load estimates
cw_ph_s     ph_s      vss 20f
cw_ph_h     ph_h      vss 20f
cw_ph_x     ph_x      vss 20f
cw_ph_c     ph_c      vss 10f
cw_ph_l     ph_l      vss 10f
cw_clk1     clk1      vss 2f
cw_clkb1    clkb1     vss 2f
cw_a        a         vss 2f

.ends havris_clkgen
