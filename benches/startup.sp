mulvref start-up time after a 10 us supply ramp
.include $ROOT/cells/mulvref.sp
.include $ROOT/cells/mulvref_prereg.sp
.include $ROOT/cells/mulvref_ibias.sp
.include $ROOT/cells/mulvref_core.sp
.include $ROOT/cells/mulvref_pdsw.sp
.param ramp=10u
.csparam ramp={ramp}

* SUPPLY RAMP FROM 0 V, 10 OHM AND 1 NH
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.tran 0.1u {ramp+150u} 0 0.5u
.control
set num_threads=1
save v(vref)
run

* FINAL VALUE
* The run goes on 10 us past this reading, because a measure at its last point fails.
let t_settled = ramp + 140u
meas tran vref_v find v(vref) at=t_settled

* FROM THE END OF THE RAMP TO THE LAST ENTRY INTO THE 1 % BAND
* An entry before the ramp ends counts as zero.
let band = abs(v(vref) - vref_v) - 0.01*vref_v
meas tran t_band when band=0 cross=last from=0 to=t_settled
let t_start_us = (t_band - ramp)*1e6
if t_start_us < 0
  let t_start_us = 0
end
print t_start_us
.endc
.end
