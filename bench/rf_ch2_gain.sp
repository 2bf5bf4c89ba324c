* rf_ch2_gain: rf_ch2 with the selected tone alone, for the gain row at the worst crossing
.include rf_ch2.sp
.param tones=1
