mulvref whole macro, supply rejection at the vdd pin
.include $ROOT/cells/mulvref.sp

* SUPPLY, 10 OHM AND 1 NH, RIPPLE AT THE SOURCE
vsup sup 0 dc {vdd} ac 1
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
op
let vref_op_v = v(vref)
let idd_op_ua = -i(vsup)*1e6
print vref_op_v idd_op_ua

ac dec 20 1 10meg
let rejection_db = db(v(vref)/v(vdd))
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_worst_db max rejection_db from=1k to=10meg
.endc
.end
