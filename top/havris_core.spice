* ----------------------------------------------------------------------------
* havris_core.spice   Havris stage core, every analog leaf and its logic
* ----------------------------------------------------------------------------

.include ../cells/havris_bsw.spice
.include ../cells/havris_capdac.spice
.include ../cells/havris_ota.spice
.include ../cells/havris_bias.spice
.include ../cells/havris_comp.spice
.include ../cells/havris_decode.spice
.include ../cells/havris_clkgen.spice

.subckt havris_core vinp vinn vrefp vrefn ibias clk rst_n pd vop von
+ dout2 dout1 dout0 ph_hold clk_ctrl tp_p tp_n force_en fdo fk1 fk2 freeze tp_en vdd vss

* Phases
* The stage's own reset, rst_stage_n, is held low in power-down and until
* the bias has arrived after it.
xclk clk rst_stage_n pd freeze tp_en ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb ph_h ph_hb
+ ph_x ph_xb ph_hold clk_ctrl tp_on vdd vss havris_clkgen

* Capacitor array and switches
xcap vinp vinn sump sumn vop von vrefp vrefn ph_s ph_se ph_seb ph_h
+ gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_capdac

* Amplifier and bias
* The P-side summing node drives the inverting input, so C_1 closes the loop to vop.
xota sumn sump vop von ph_h ph_hb ph_x ph_xb vrefp vrefn vbn vbp vbcn vbcp cmfb cmfb
+ rst_stage_n vdd vss havris_ota
xbias ibias vbn vbp vbcn vbcp rst_n pd rst_stage_n rst_stage vdd vss havris_bias

* Comparator bank
* Each comparator has its own pair of input switches. With one shared pair
* the strobe kickback of the zero comparator reached the +-VR/2 comparators
* through the common bottom plates and moved their thresholds outward by
* about 30 mV at tt.
xbank0p vinp bank0p ph_s vdd vss havris_bsw w=4
xbank0n vinn bank0n ph_s vdd vss havris_bsw w=4
xbank1p vinp bank1p ph_s vdd vss havris_bsw w=4
xbank1n vinn bank1n ph_s vdd vss havris_bsw w=4
xbank2p vinp bank2p ph_s vdd vss havris_bsw w=4
xbank2n vinn bank2n ph_s vdd vss havris_bsw w=4
xcmp0 bank0p bank0n vss vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb do do_b vrefp vrefn rst_stage vdd vss havris_comp
xcmp1 bank1p bank1n vdd vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb k1 k1_b vrefp vrefn rst_stage vdd vss havris_comp
xcmp2 bank2p bank2n vss vdd ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb k2 k2_b vrefp vrefn rst_stage vdd vss havris_comp

* Decode and reference drivers
xdec do k1 k2 force_en fdo fk1 fk2 ph_h ph_x dout2 dout1 dout0
+ gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_decode

* Test gates
xtpp vop tp_p tp_on vdd vss havris_bsw w=2
xtpn von tp_n tp_on vdd vss havris_bsw w=2

* ============================================================================
* Wire load estimates of the top level
* ============================================================================
* Routes between the cells, from their drawn or estimated sizes and the
* floorplan (OTA above the array on one axis, bias beside the OTA, clock
* generator and decode below the array, comparators at its sides), at
* 0.1 fF/um. Both nets of a pair get the same load. Dropped once the core
* is drawn and extracted whole.

* summing nodes, array to OTA inputs, 40 um on the axis
cw_sump     sump        vss 4f
cw_sumn     sumn        vss 4f
* outputs to the flip switches, the test gates and the pins, 150 um
cw_vop      vop         vss 15f
cw_von      von         vss 15f
* inputs to the sampling switches and the comparator bank, 300 um
cw_vinp     vinp        vss 30f
cw_vinn     vinn        vss 30f
* comparator inputs, 20 um from their switches
cw_bank0p   bank0p      vss 2f
cw_bank0n   bank0n      vss 2f
cw_bank1p   bank1p      vss 2f
cw_bank1n   bank1n      vss 2f
cw_bank2p   bank2p      vss 2f
cw_bank2n   bank2n      vss 2f
* phases from below the array to the array, the comparators and the OTA
cw_ph_s     ph_s        vss 30f
cw_ph_se    ph_se       vss 30f
cw_ph_seb   ph_seb      vss 30f
cw_ph_c     ph_c        vss 20f
cw_ph_cb    ph_cb       vss 20f
cw_ph_l     ph_l        vss 20f
cw_ph_lb    ph_lb       vss 20f
cw_ph_h     ph_h        vss 40f
cw_ph_hb    ph_hb       vss 40f
cw_ph_x     ph_x        vss 30f
cw_ph_xb    ph_xb       vss 30f
* decisions to the decode, 100 um
cw_do       do          vss 10f
cw_k1       k1          vss 10f
cw_k2       k2          vss 10f
* reference switch drives, decode to the switch columns, 60 um
cw_gsp_p    gsp_p       vss 6f
cw_gsp_n    gsp_n       vss 6f
cw_gsn_p    gsn_p       vss 6f
cw_gsn_n    gsn_n       vss 6f
cw_ghp_p    ghp_p       vss 6f
cw_ghp_n    ghp_n       vss 6f
cw_ghn_p    ghn_p       vss 6f
cw_ghn_n    ghn_n       vss 6f
* bias lines to the OTA, 60 um, and the CMFB node's jumper
cw_vbn      vbn         vss 6f
cw_vbp      vbp         vss 6f
cw_vbcn     vbcn        vss 6f
cw_vbcp     vbcp        vss 6f
cw_cmfb     cmfb        vss 1f
* stage reset, test gate enable, 300 um
cw_rst_n    rst_stage_n vss 30f
cw_rst      rst_stage   vss 30f
cw_tp_on    tp_on       vss 30f

* Each reference switch drive crosses the summing track of its own side
* once on its way to the switch column, about 0.02 fF a crossing.
cc_gsp_p    gsp_p       sump 0.02f
cc_gsp_n    gsp_n       sump 0.02f
cc_ghp_p    ghp_p       sump 0.02f
cc_ghp_n    ghp_n       sump 0.02f
cc_gsn_p    gsn_p       sumn 0.02f
cc_gsn_n    gsn_n       sumn 0.02f
cc_ghn_p    ghn_p       sumn 0.02f
cc_ghn_n    ghn_n       sumn 0.02f

.ends havris_core
