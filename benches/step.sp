mulvref supply step of 100 mV in 10 ns, away from the nearer end of the supply range and back
.include $ROOT/cells/mulvref.sp
.param tup=200u tdown=300u
.param jump={vdd > 3.45 ? -0.1 : 0.1}

* SUPPLY, 10 OHM AND 1 NH, RAMP THEN STEPS AT THE SOURCE
vsup sup 0 pwl(0 0 10u {vdd} {tup} {vdd} {tup+10n} {vdd+jump} {tdown} {vdd+jump} {tdown+10n} {vdd})
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.tran 5n 400u 0 0.1u
.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vreg)
run

* FIRST STEP
* The settling time is the last time vref lies outside 0.1 mV of its new value, zero if never.
meas tran vref_before_up find v(vref) at=199u
meas tran vref_after_up find v(vref) at=299u
meas tran up_high max v(vref) from=200u to=299u
meas tran up_low min v(vref) from=200u to=299u
let up_dev = max(abs(up_high - vref_before_up), abs(up_low - vref_before_up))
let outside_up = (abs(v(vref) - vref_after_up) gt 0.1e-3)*(time gt 200u)*(time lt 299u)*(time - 200u)
let t_up = vecmax(outside_up)

* STEP BACK
meas tran vref_after_down find v(vref) at=399u
meas tran down_high max v(vref) from=300u to=399u
meas tran down_low min v(vref) from=300u to=399u
let down_dev = max(abs(down_high - vref_after_up), abs(down_low - vref_after_up))
let outside_down = (abs(v(vref) - vref_after_down) gt 0.1e-3)*(time gt 300u)*(time lt 399u)*(time - 300u)
let t_down = vecmax(outside_down)

let step_dev_mv = max(up_dev, down_dev)*1e3
let step_settle_us = max(t_up, t_down)*1e6
print step_dev_mv step_settle_us
.endc
.end
