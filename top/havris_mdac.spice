* ----------------------------------------------------------------------------
* havris_mdac.spice   Havris macro, core and test controller
* ----------------------------------------------------------------------------

.include havris_core.spice
* Synthesised by make ctrl from rtl/havris_ctrl.sv; not committed
.include ../build/ctrl/havris_ctrl.spice

.subckt havris_mdac vinp vinn vrefp vrefn ibias clk rst_n pd vop von
+ dout2 dout1 dout0 ph_hold tck tdi tcs tdo tp_p tp_n vdd vss

xcore vinp vinn vrefp vrefn ibias clk rst_n pd vop von dout2 dout1 dout0 ph_hold
+ tp_p tp_n force_en fdo fk1 fk2 freeze tp_en vdd vss havris_core

xctrl clk rst_n tck tdi tcs tdo force_en fdo fk1 fk2 freeze tp_en vdd vss havris_ctrl

.ends havris_mdac
