conv05: guimon_adc in the 0.5 V range on the twelve levels scaled by 0.5 / 0.8
.param fsv=0.5 rngv=0
.include ../spice/guimon_ctrl_cosim.spice
.include levels.inc
.include conv_frame.inc
.end
