mulvref pre-regulator rejection, vdd to vreg
.include $ROOT/cells/mulvref.sp
.include $ROOT/cells/mulvref_ibias.sp
.include $ROOT/cells/mulvref_core.sp
.include $ROOT/cells/mulvref_startup.sp
.include $ROOT/cells/mulvref_pdsw.sp

* SUPPLY, 10 OHM AND 1 NH, RIPPLE AT THE SOURCE
vsup sup 0 dc {vdd} ac 1
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.nodeset v(vref)=1.2 v(xdut.vreg)=2.6 v(xdut.vbn)=1.17 v(xdut.vbp)=1.45 v(xdut.ng)=2.3 v(xdut.nb)=0.85 v(xdut.top)=2.4 v(xdut.vset)=1.5
.control
set num_threads=1
op
let vref_op_v = v(vref)
print vref_op_v

ac dec 20 1 10meg
let vreg_db = db(v(xdut.vreg)/v(vdd))
meas ac vreg_1k_db find vreg_db at=1k
.endc
.end
