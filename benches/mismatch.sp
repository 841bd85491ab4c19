mulvref output spread under device mismatch, one sample a run
.include $ROOT/cells/mulvref.sp

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 pwl(0 0 2u {vdd})
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.tran 0.1u 80u 0 0.5u
.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vreg) v(xdut.top)
run
meas tran vref_v find v(vref) at=79u
let vref_mv = vref_v*1000
print vref_mv

* HEADROOM ON EITHER SIDE OF VREG
meas tran vdd_v find v(vdd) at=79u
meas tran vreg_v find v(xdut.vreg) at=79u
meas tran top_v find v(xdut.top) at=79u
let headroom_v = vdd_v - vreg_v
let top_margin_v = vreg_v - top_v
print headroom_v top_margin_v
.endc
.end
