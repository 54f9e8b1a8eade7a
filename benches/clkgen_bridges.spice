* clkgen's bridges to the analog pins

* The input bridge has one threshold, because a level between two thresholds reads X, and Icarus
* takes 0 -> X -> 1 on clk as two rising edges.
aclkgen_in [clk rst_n auto missing] [clk_logic rst_n_logic auto_logic missing_logic] clkgen_in
.model clkgen_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

aclkgen [clk_logic rst_n_logic auto_logic missing_logic] [ph1_logic ph2_logic hold_logic ready_logic]
+ clkgen

aclkgen_out [ph1_logic ph2_logic hold_logic ready_logic] [ph1_level ph2_level hold_level ready_level]
+ clkgen_out
.model clkgen_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* outputs at the supply, through the 500 Ohm of a small driver
bph1 ph1_drive 0 v = v(ph1_level) * v(vdd)
bph2 ph2_drive 0 v = v(ph2_level) * v(vdd)
bhold hold_drive 0 v = v(hold_level) * v(vdd)
bready ready_drive 0 v = v(ready_level) * v(vdd)
rph1 ph1_drive ph1 500
rph2 ph2_drive ph2 500
rhold hold_drive hold 500
rready ready_drive ready 500
