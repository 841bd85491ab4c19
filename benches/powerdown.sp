mulvref power-down and wake-up
.include $ROOT/cells/mulvref.sp
.param pdedge=10n
.csparam pdedge={pdedge}

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup sl 10
lsup sl vdd 1n

* PD HIGH FROM 100 US TO 300 US, 1 KOHM AND {PDEDGE} EDGES
vpd pdin 0 pwl(0 0 100u 0 {100u+pdedge} {vdd} 300u {vdd} {300u+pdedge} 0)
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.tran 0.05u 400u 0 0.2u
.control
set num_threads=1
save v(vref) v(pd) i(vsup) v(xdut.vreg) v(xdut.vbn) v(xdut.top) v(xdut.xcore.mid)
+ v(xdut.ng) v(xdut.nb) v(xdut.vset) v(xdut.vbw) v(xdut.vbp) v(xdut.xibias.nr) v(xdut.xibias.nr1)
+ v(xdut.xstartup.sx) v(xdut.xstartup.sk) v(xdut.xstartup.su1) v(xdut.xstartup.su2) v(xdut.xstartup.su3) v(xdut.xpdsw.pdb) v(xdut.pdi)
run

* POWERED DOWN
meas tran idd_pd_a avg i(vsup) from=250u to=300u
let idd_pd_na = -idd_pd_a*1e9
print idd_pd_na
meas tran top_pd_v find v(xdut.top) at=299u
meas tran mid_pd_v find v(xdut.xcore.mid) at=299u
meas tran vreg_pd_v find v(xdut.vreg) at=299u
meas tran vref_pd_v find v(vref) at=299u
meas tran ng_pd_v find v(xdut.ng) at=299u
meas tran nb_pd_v find v(xdut.nb) at=299u
meas tran vset_pd_v find v(xdut.vset) at=299u
meas tran vbw_pd_v find v(xdut.vbw) at=299u
meas tran vbn_pd_v find v(xdut.vbn) at=299u
meas tran vbp_pd_v find v(xdut.vbp) at=299u
meas tran nr_pd_v find v(xdut.xibias.nr) at=299u
meas tran nr1_pd_v find v(xdut.xibias.nr1) at=299u
meas tran sx_pd_v find v(xdut.xstartup.sx) at=299u
meas tran sk_pd_v find v(xdut.xstartup.sk) at=299u
meas tran su1_pd_v find v(xdut.xstartup.su1) at=299u
meas tran su2_pd_v find v(xdut.xstartup.su2) at=299u
meas tran su3_pd_v find v(xdut.xstartup.su3) at=299u
meas tran pdb_pd_v find v(xdut.xpdsw.pdb) at=299u
meas tran pdi_pd_v find v(xdut.pdi) at=299u

* WAKE-UP, FROM THE MIDPOINT OF THE PD EDGE TO THE LAST ENTRY INTO THE 1 % BAND
meas tran vref_wake_v find v(vref) at=399u
let band = abs(v(vref) - vref_wake_v) - 0.01*vref_wake_v
let t_release = 300u + pdedge/2
meas tran t_band when band=0 cross=last from=300u to=399u
let t_wake_us = (t_band - t_release)*1e6
print t_wake_us

* PEAK OVER THE FINAL VALUE AFTER THE RELEASE
meas tran peak_wake_v max v(vref) from=300u to=399u
let overshoot_pct = 100*(peak_wake_v - vref_wake_v)/vref_wake_v
print overshoot_pct
.endc
.end
