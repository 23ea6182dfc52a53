conv08: guimon_adc in the 0.8 V range on the twelve levels
* The body, its timing and conditions: conv_frame.inc. Figures: max_err_lsb and the codes
* (guimon.conv_post), kick_mv (guimon.kick), power_uw (guimon.logic_power: this deck's analog_power_uw
* plus the logic's own from its transistors).
.param fsv=0.8 rngv=1
.include ../spice/guimon_ctrl_cosim.spice
.include levels.inc
.include conv_frame.inc
.end
