mulvref bias current, the bias's draw from vreg in vbp units after a supply ramp
.include $ROOT/cells/mulvref_prereg.sp
.include $ROOT/cells/mulvref_core.sp
.include $ROOT/cells/mulvref_startup.sp
.include $ROOT/cells/mulvref_pdsw.sp
.param ramp=10u

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

* BLOCKS WIRED AS IN THE TOP, THE BIAS FED THROUGH AN AMMETER
xprereg vdd 0 vbn top vset ng nb vreg vreg mulvref_prereg
vbias vreg vregb 0
xibias vregb 0 vbw vbn vbp vreg vreg vreg vreg vreg vreg vreg 0 0 0 0 0 0 0 0 mulvref_ibias
xcore vreg 0 vbp vref pdi top mulvref_core
xstartup vdd 0 ng nb vbw vbn vset vreg vref pdi mulvref_startup
xpdsw vdd 0 pd ng nb vset vbw vbn vbp vreg vref pdi mulvref_pdsw
cload vref 0 2p

.tran 0.1u 160u 0 0.5u
.control
set num_threads=1
save v(vref) v(vreg) v(vbp) i(vbias)
run

* SETTLED, 140 US AFTER THE RAMP
meas tran ib_a avg i(vbias) from=110u to=150u
meas tran vref_v find v(vref) at=150u
let ib_ua = ib_a*1e6/3
print ib_ua
.endc
.end
