mulvref power-up from a supply ramp, then a brown-out
.include $ROOT/cells/mulvref.sp
.param ramp=10u
.param tdip={ramp+150u}
.csparam ramp={ramp}
.csparam tdip={tdip}

* SUPPLY, 10 OHM AND 1 NH
vsup sup 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+1u} 0.5 {tdip+1m} 0.5 {tdip+1m+1u} {vdd})
rsup sup sl 10
lsup sl vdd 1n

* PD LOW THROUGH 1 KOHM
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 pd vref mulvref
cload vref 0 2p

.tran 0.1u {tdip+1m+100u} 0 0.5u
.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vreg) v(xdut.top) v(xdut.vbn) v(xdut.xstartup.sx) i(vsup)
run

* AFTER THE RAMP
let t_start = ramp + 20u
let t_settled = ramp + 140u
let t_idd = ramp + 100u
meas tran vref_start_v find v(vref) at=t_start
meas tran vref_v find v(vref) at=t_settled
meas tran vreg_v find v(xdut.vreg) at=t_settled
meas tran top_v find v(xdut.top) at=t_settled
meas tran vdd_v find v(vdd) at=t_settled
meas tran sx_v find v(xdut.xstartup.sx) at=t_settled
meas tran idd_a avg i(vsup) from=t_idd to=t_settled
let idd_ua = -idd_a*1e6
let headroom_v = vdd_v - vreg_v
let top_margin_v = vreg_v - top_v
print idd_ua headroom_v top_margin_v

* PEAK OVER THE FINAL VALUE, AFTER THE RAMP AND AFTER THE BROWN-OUT
* Each window ends where its final value is read, so neither peak is below it.
let t_end = tdip + 1m + 100u
meas tran peak_ramp_v max v(vref) from=0 to=t_settled
meas tran vref_end_v find v(vref) at=t_end
meas tran peak_back_v max v(vref) from=tdip to=t_end
let overshoot_pct = 100*max((peak_ramp_v - vref_v)/vref_v, (peak_back_v - vref_end_v)/vref_end_v)
print overshoot_pct

* START-UP TIME, FROM THE END OF THE RAMP TO THE LAST ENTRY INTO THE 1 % BAND
* An entry before the ramp ends counts as zero.
let band = abs(v(vref) - vref_v) - 0.01*vref_v
meas tran t_band when band=0 cross=last from=0 to=t_settled
let t_start_us = (t_band - ramp)*1e6
if t_start_us < 0
  let t_start_us = 0
end
print t_start_us

* BROWN-OUT RECOVERY
let t_back = tdip + 1m + 1u + 20u
meas tran vref_brownout_v find v(vref) at=t_back
.endc
.end
