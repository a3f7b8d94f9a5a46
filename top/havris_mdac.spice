* ----------------------------------------------------------------------------
* havris_mdac.spice   Havris macro, core and test controller
* ----------------------------------------------------------------------------

.include havris_core.spice
* Synthesised by make ctrl from rtl/havris_ctrl.sv; not committed
.include ../build/ctrl/havris_ctrl.spice

.subckt havris_mdac vinp vinn vrefp vrefn ibias clk rst_n pd vop von
+ dout2 dout1 dout0 ph_hold tck tdi tcs tdo tp_p tp_n vdd vss

xcore vinp vinn vrefp vrefn ibias clk rst_n pd vop von dout2 dout1 dout0 ph_hold
+ clk_ctrl tp_p tp_n force_en fdo fk1 fk2 freeze tp_en vdd vss havris_core

* The controller's clock comes from the core and stops in power-down
xctrl clk_ctrl rst_n tck tdi tcs tdo force_en fdo fk1 fk2 freeze tp_en vdd vss havris_ctrl

* wire load estimate, clock generator to the controller, 100 um
cw_clk_ctrl clk_ctrl vss 10f

.ends havris_mdac
