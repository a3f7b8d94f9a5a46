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
+ rst_n vdd vss havris_ota
xbias ibias vbn vbp vbcn vbcp vdd vss havris_bias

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
xcmp0 bank0p bank0n vss vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb do do_b vrefp vrefn vdd vss havris_comp
xcmp1 bank1p bank1n vdd vss ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb k1 k1_b vrefp vrefn vdd vss havris_comp
xcmp2 bank2p bank2n vss vdd ph_s ph_se ph_seb ph_c ph_cb ph_l ph_lb k2 k2_b vrefp vrefn vdd vss havris_comp

* Decode and reference drivers
xdec do k1 k2 force_en fdo fk1 fk2 ph_h ph_x dout2 dout1 dout0
+ gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_decode

* Test gates
xtpp vop tp_p tp_en vdd vss havris_bsw w=2
xtpn von tp_n tp_en vdd vss havris_bsw w=2

.ends havris_core
