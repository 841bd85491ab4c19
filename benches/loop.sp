mulvref pre-regulator loop by Tian's double injection in the vreg wire, and the loop through ibias
.include $ROOT/cells/mulvref.sp
.param loop1v=0 loop1i=0 loop2v=0 loop2i=0

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 {vdd}
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

* BLOCKS WIRED AS IN THE TOP, PROBES IN THE VREG AND VBN WIRES
* M2 and M4 drive vreg, and every load of it, M5's source vfb among them, hangs
* on vregl, so each loop of the pre-regulator passes the first probe.
xprereg vdd 0 vbnp top vset ng nb vregl vreg mulvref_prereg
xibias vregl 0 vbw vbn vbp vregl vregl vregl vregl vregl vregl vregl 0 0 0 0 0 0 0 0 mulvref_ibias
xcore vregl 0 vbp vref pdi top mulvref_core
xstartup vdd 0 ng nb vbw vbn vset vregl vref pdi mulvref_startup
xpdsw vdd 0 pd ng nb vset vbw vbn vbp vregl vref pdi mulvref_pdsw
cload vref 0 2p
vprobe1 vregl vreg dc 0 ac {loop1v}
iprobe1 0 vregl dc 0 ac {loop1i}
vprobe2 vbnp vbn dc 0 ac {loop2v}
iprobe2 0 vbnp dc 0 ac {loop2i}

* OPENED COPY
* The loads take their current from vreg through 1 GH and hold its operating
* value on 1 F, so over the transient every loop of the pre-regulator is open.
vsupo supo 0 {vdd}
rsupo supo slo 10
lsupo slo vddo 1n
xprerego vddo 0 vbno topo vseto ngo nbo vreglo vrego mulvref_prereg
xibiaso vreglo 0 vbwo vbno vbpo vreglo vreglo vreglo vreglo vreglo vreglo vreglo 0 0 0 0 0 0 0 0 mulvref_ibias
xcoreo vreglo 0 vbpo vrefo pdio topo mulvref_core
xstartupo vddo 0 ngo nbo vbwo vbno vseto vreglo vrefo pdio mulvref_startup
xpdswo vddo 0 pd ngo nbo vseto vbwo vbno vbpo vreglo vrefo pdio mulvref_pdsw
cloado vrefo 0 2p
lhold vrego vreglo 1e9
chold vreglo 0 1

* The opened copy amplifies any error of its operating point by the open-loop
* gain, so the tolerances are tight enough to place nb within a few uV.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.nodeset v(vref)=1.2 v(vreg)=2.6 v(vregl)=2.6 v(vbn)=1.17 v(vbp)=1.4 v(ng)=2.4 v(nb)=0.85 v(top)=2.4 v(vset)=1.4
.nodeset v(vrefo)=1.2 v(vrego)=2.6 v(vreglo)=2.6 v(vbno)=1.17 v(vbpo)=1.4 v(ngo)=2.4 v(nbo)=0.85 v(topo)=2.4 v(vseto)=1.4
.control
set num_threads=1
op
let vref_op_v = v(vref)
let idd_op_ua = -i(vsup)*1e6
print vref_op_v idd_op_ua

* LOOP 1, VOLTAGE THEN CURRENT INJECTION
alterparam loop1v=1
reset
ac dec 20 1 1g
let vx = v(vregl)
let ix = i(vprobe1)
alterparam loop1v=0
alterparam loop1i=1
reset
ac dec 20 1 1g
let t1 = -1/(1-1/(2*(ac1.ix*v(vregl)-ac1.vx*i(vprobe1))+ac1.vx+i(vprobe1)))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac loop1_dc_db find t1db at=1
meas ac ugf_hz when t1db=0 fall=1
meas ac phase_dc find t1ph at=1
let t1ph = t1ph - 360*floor((phase_dc + 180)/360)
meas ac phase_ugf find t1ph at=ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg
meas ac f180_hz when t1ph=-180 fall=1
meas ac gain_f180_db find t1db at=f180_hz
let gain_margin_db = -gain_f180_db
print gain_margin_db

* LOOP 2, VOLTAGE THEN CURRENT INJECTION
alterparam loop1i=0
alterparam loop2v=1
reset
ac dec 20 1 1g
let vy = v(vbnp)
let iy = i(vprobe2)
alterparam loop2v=0
alterparam loop2i=1
reset
ac dec 20 1 1g
let t2 = -1/(1-1/(2*(ac3.iy*v(vbnp)-ac3.vy*i(vprobe2))+ac3.vy+i(vprobe2)))
let t2db = db(t2)
meas ac loop2_peak_db max t2db

* OPENED COPY HOLDS ITS OPERATING POINT
alterparam loop2i=0
reset
tran 0.1u 250u
meas tran open_start find v(vrego) at=0
meas tran open_high max v(vrego) from=0 to=250u
meas tran open_low min v(vrego) from=0 to=250u
let vreg_open_v = open_start
let open_drift_mv = max(open_high - open_start, open_start - open_low)*1e3
print vreg_open_v open_drift_mv
.endc
.end
