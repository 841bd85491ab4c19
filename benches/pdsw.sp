mulvref power-down switches, supply current and vref with pd asserted, then the wake
.include $ROOT/cells/mulvref.sp
.include $ROOT/cells/mulvref_prereg.sp
.include $ROOT/cells/mulvref_ibias.sp
.include $ROOT/cells/mulvref_core.sp
.include $ROOT/cells/mulvref_startup.sp

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup sl 10
lsup sl vdd 1n

* PD HIGH FROM 40 US TO 100 US, 1 KOHM AND 10 NS EDGES
vpd pdin 0 pwl(0 0 40u 0 40.01u {vdd} 100u {vdd} 100.01u 0)
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.tran 0.05u 126u 0 0.2u
.control
set num_threads=1
save v(vref) i(vsup)
run

* POWERED DOWN
meas tran idd_pd_a avg i(vsup) from=80u to=100u
let idd_pd_na = -idd_pd_a*1e9
print idd_pd_na
meas tran vref_pd_v find v(vref) at=99u
let vref_pd_mv = vref_pd_v*1e3
print vref_pd_mv

* AWAKE AGAIN
meas tran vref_wake_v find v(vref) at=125u
.endc
.end
