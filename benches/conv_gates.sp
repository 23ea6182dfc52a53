conv_gates: guimon_adc in the 0.8 V range with the logic as its kit-cell transistors
* kept out of CI (make conv-gates) because a run takes tens of CPU-minutes
.param fsv=0.8 rngv=1
.include ../build/rtl/guimon_ctrl.spice
.include levels.inc
.include conv_frame.inc
.end
