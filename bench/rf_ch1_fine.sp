* rf_ch1_fine: rf_ch1 at half its step, for the step-halving record

.include rf_ch1.sp
.param maxstep=1p
.end
