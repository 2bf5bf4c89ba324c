* LO
* 0 to vdd squares with 40 ps edges from 50 ohm; both start at vdd/2, so the operating point has the LO balanced
.param tlo=409.8360656p
vlop lops 0 pwl(0 {vdd/2} 20p {vdd} {tlo/2-20p} {vdd} {tlo/2+20p} 0 {tlo-20p} 0 {tlo+20p} {vdd}) r=20p
vlon lons 0 pwl(0 {vdd/2} 20p 0 {tlo/2-20p} 0 {tlo/2+20p} {vdd} {tlo-20p} {vdd} {tlo+20p} 0) r=20p
rlop lops lop 50
rlon lons lon 50

