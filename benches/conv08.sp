conv08: guimon_adc in the 0.8 V range on the twelve levels
.param fsv=0.8 rngv=1
.include ../spice/guimon_ctrl_cosim.spice
.include levels.inc
.include conv_frame.inc
.end
