mulvref core rejection, vreg to vref, with vreg driven alone
.include $ROOT/cells/mulvref_prereg.sp
.include $ROOT/cells/mulvref_ibias.sp
.include $ROOT/cells/mulvref_startup.sp
.include $ROOT/cells/mulvref_pdsw.sp

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 {vdd}
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

* BLOCKS WIRED AS IN THE TOP, RIPPLE IN THE VREG WIRE TO EVERY LOAD
xprereg vdd 0 vbn top vset ng nb vregl vreg mulvref_prereg
xibias vregl 0 vbw vbn vbp vregl vregl vregl vregl vregl vregl vregl 0 0 0 0 0 0 0 0 mulvref_ibias
xcore vregl 0 vbp vref pdi top mulvref_core
xstartup vdd 0 ng nb vbw vbn vset vregl vref pdi mulvref_startup
xpdsw vdd 0 pd ng nb vset vbw vbn vbp vregl vref pdi mulvref_pdsw
cload vref 0 2p
vripple vregl vreg dc 0 ac 1

.nodeset v(vref)=1.2 v(vreg)=2.6 v(vregl)=2.6 v(vbn)=1.17 v(vbp)=1.45 v(ng)=2.3 v(nb)=0.85 v(top)=2.4 v(vset)=1.5
.control
set num_threads=1
op
let vref_op_v = v(vref)
print vref_op_v

ac dec 20 1 10meg
let core_db = db(v(vref)/v(vregl))
meas ac core_1k_db find core_db at=1k
.endc
.end
