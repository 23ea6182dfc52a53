conv_gates: guimon_adc in the 0.8 V range with the logic as its kit-cell transistors
* As conv08, with build/rtl/guimon_ctrl.spice (make rtl) in place of the d_cosim logic, so every
* logic output reaches the analog blocks with its own gate delays and in its own order. Outside
* CI (make conv-gates): a run takes tens of CPU-minutes.
.param fsv=0.8 rngv=1
.include ../build/rtl/guimon_ctrl.spice
.include levels.inc
.include conv_frame.inc
.end
