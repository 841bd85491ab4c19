mulvref drift over temperature, box method
.include $ROOT/cells/mulvref.sp

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 {vdd}
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.nodeset v(vref)=1.22 v(xdut.vreg)=2.6 v(xdut.vbn)=1.0 v(xdut.vbp)=1.5 v(xdut.ng)=2.5 v(xdut.nb)=0.8
.control
set num_threads=1
dc temp -40 125 5
meas dc vref_min_v min v(vref)
meas dc vref_max_v max v(vref)
meas dc vref_27_v find v(vref) at=27
let tc_ppm = (vref_max_v - vref_min_v)/(vref_27_v*165)*1e6
print tc_ppm
.endc
.end
