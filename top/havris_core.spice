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

.subckt havris_core vinp vinn vrefp vrefn ibias clk rst_n vop von
+ dout2 dout1 dout0 ph_hold tp_p tp_n force_en fdo fk1 fk2 freeze tp_en vdd vss

* Phases
xclk clk rst_n freeze ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb ph_h ph_hb ph_x ph_xb
+ ph_hold vdd vss havris_clkgen

* Capacitor array and switches
xcap vinp vinn sump sumn vop von vrefp vrefn ph_s ph_se ph_seb ph_h
+ gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_capdac

* Amplifier and bias
* The P-side summing node drives the inverting input, so C_1 closes the loop to vop.
xota sumn sump vop von ph_h ph_hb ph_x ph_xb vrefp vrefn vbn vbp vbcn vbcp cmfb cmfb
+ vdd vss havris_ota
xbias ibias vbn vbp vbcn vbcp vdd vss havris_bias

* Comparator bank
xbankp vinp bankp ph_s vdd vss havris_bsw w=4
xbankn vinn bankn ph_s vdd vss havris_bsw w=4
xcmp0 bankp bankn vss vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb do do_b vrefp vrefn vdd vss havris_comp
xcmp1 bankp bankn vdd vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb k1 k1_b vrefp vrefn vdd vss havris_comp
xcmp2 bankp bankn vss vdd ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb k2 k2_b vrefp vrefn vdd vss havris_comp

* Decode and reference drivers
xdec do k1 k2 force_en fdo fk1 fk2 ph_h ph_x dout2 dout1 dout0
+ gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_decode

* Test gates
xtpp vop tp_p tp_en vdd vss havris_bsw w=2
xtpn von tp_n tp_en vdd vss havris_bsw w=2

.ends havris_core
