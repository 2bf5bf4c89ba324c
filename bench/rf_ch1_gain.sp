* rf_ch1_gain: rf_ch1 with the selected tone alone, for the gain row at the worst crossing
.include rf_ch1.sp
.param tones=1
