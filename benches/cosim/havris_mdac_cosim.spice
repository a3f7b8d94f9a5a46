* ----------------------------------------------------------------------------
* havris_mdac_cosim.spice   Havris macro with an event-driven test controller
* ----------------------------------------------------------------------------

.include ../../top/havris_core.spice

.subckt havris_mdac_cosim vinp vinn vrefp vrefn ibias clk rst_n pd vop von
+ dout2 dout1 dout0 ph_hold tck tdi tcs tdo tp_p tp_n vdd vss

xcore vinp vinn vrefp vrefn ibias clk rst_n pd vop von dout2 dout1 dout0 ph_hold
+ clk_ctrl tp_p tp_n force_en fdo fk1 fk2 freeze tp_en vdd vss havris_core

* ============================================================================
* Controller in Icarus
* ============================================================================
* The synthesised netlist of make ctrl on the kit cells' Verilog models,
* compiled to build/ctrl/havris_ctrl.vvp, which signoff links into each run
* folder. The input bridge takes 0.1 ns. d_cosim keeps its 1 ns output
* delay, because a shorter one let ngspice fall behind the time that
* Icarus had reached (doc/notes/testmode-cosim-delay.md). An unknown
* output reads as low, the state of the test ports after reset.
ain   [clk_ctrl rst_n tck tdi tcs] [clk_d rst_d tck_d tdi_d tcs_d] ctrl_in
aref  [tdo_d force_d fdo_d fk1_d fk2_d freeze_d tp_d] [tdo_a force_a fdo_a fk1_a fk2_a freeze_a tp_a] ctrl_out
actrl [clk_d rst_d tck_d tdi_d tcs_d] [tdo_d force_d fdo_d fk1_d fk2_d freeze_d tp_d] ctrl_logic

.model ctrl_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model ctrl_out   dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n
.model ctrl_logic d_cosim delay=1n simulation="ivlng" sim_args=["$ROOT/build/ctrl/havris_ctrl.vvp"]

* ============================================================================
* Output buffers
* ============================================================================
* Kit buffers as the last stage of the controller, so the core's test ports
* and the tdo pin see a real driver.
xbtdo   tdo_a    vss vss vdd vdd tdo      sky130_fd_sc_hd__buf_2
xbforce force_a  vss vss vdd vdd force_en sky130_fd_sc_hd__buf_2
xbfdo   fdo_a    vss vss vdd vdd fdo      sky130_fd_sc_hd__buf_2
xbfk1   fk1_a    vss vss vdd vdd fk1      sky130_fd_sc_hd__buf_2
xbfk2   fk2_a    vss vss vdd vdd fk2      sky130_fd_sc_hd__buf_2
xbfrz   freeze_a vss vss vdd vdd freeze   sky130_fd_sc_hd__buf_2
xbtp    tp_a     vss vss vdd vdd tp_en    sky130_fd_sc_hd__buf_2

.ends havris_mdac_cosim
