mulvref pre-regulator loop by Tian's double injection, and the loop through ibias
.include $ROOT/cells/mulvref.sp
.param loop1v=0 loop1i=0 loop2v=0 loop2i=0

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 {vdd}
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

* BLOCKS WIRED AS IN THE TOP, PROBES IN THE VFB AND VBN WIRES
xprereg vdd 0 vbnp vref ng nb vfb vreg mulvref_prereg
xibias vreg 0 vbn vbp mulvref_ibias
xcore vreg 0 vbn vbp vref pd top mulvref_core
xstartup vdd 0 vbn vref pd top mulvref_startup
xpdsw vdd 0 pd ng nb vref vbn vbp vreg vref mulvref_pdsw
cload vref 0 2p
vprobe1 vfb vreg dc 0 ac {loop1v}
iprobe1 0 vfb dc 0 ac {loop1i}
vprobe2 vbnp vbn dc 0 ac {loop2v}
iprobe2 0 vbnp dc 0 ac {loop2i}

.nodeset v(vref)=1.23 v(vreg)=2.67 v(vbn)=1.13 v(vbp)=1.43 v(ng)=2.2 v(nb)=0.85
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
let vx = v(vfb)
let ix = i(vprobe1)
alterparam loop1v=0
alterparam loop1i=1
reset
ac dec 20 1 1g
let t1 = -1/(1-1/(2*(ac1.ix*v(vfb)-ac1.vx*i(vprobe1))+ac1.vx+i(vprobe1)))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac loop1_dc_db find t1db at=1
meas ac ugf_hz when t1db=0 fall=1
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
.endc
.end
