* startup: enable to a settled detector output, no RF, LO pins at their common mode

.include chain.inc
.include logic.inc
vrf rfsrc 0 0
vch0 ch0_src 0 0
rch0 ch0_src ch0 100

* LO HELD AT COMMON MODE
vlop lops 0 {vdd/2}
vlon lons 0 {vdd/2}
rlop lops lop 50
rlon lons lon 50

.option method=trap
.control
save v(det_out)
tran 1n 12u 0 1n
let det = v(det_out)
linearize det
set wr_singlescale
set wr_vecnames
wrdata startup.txt det
.endc
.end
