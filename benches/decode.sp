mulvref decoders: every code once, the worst change of each field and power-down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/mulvref_shift.sp
.include $ROOT/cells/mulvref_decode.sp
.param vdd=3.3 vreg=2.6 vccd=1.8 skew=5n
.temp 27

* SCHEDULE
* code c from 0 to 63 from 1 us, 0.5 us each, with t[9:4] = c and t[3:0] = c mod 16
* d = 7 and v = 31 at 33 us, d = -8 at 38 us and 7 at 43 us, v = -32 at 48 us and 31 at 53 us
* in the changes of v, t4 moves {skew} after the other value bits
* every input falls and pd rises at 58 us, when vreg is taken to 0 V

* SUPPLIES
vsup vdd 0 {vdd}
vccdsource vccd 0 {vccd}
vregsource vregsource 0 pwl(0 {vreg} 58u {vreg} 58.1u 0)
rreg vregsource vreg 10k

* PD, 1 KOHM AND 10 NS EDGES
vpd pdsource 0 pwl(0 0 58u 0 58.01u {vdd})
rpd pdsource pd 1k

* NG FROM TWO M1 UNITS AT THE PRE-REGULATOR'S 1.6 UA
vng vddng 0 {vdd}
xm1a ng ng vddng vddng sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm1b ng ng vddng vddng sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
ing ng 0 pwl(0 1.6u 58u 1.6u 58.01u 0)
sng vddng ng pd 0 clamp
.model clamp sw vt={vdd/2} vh=0.1 ron=1k roff=1e12

* CODE SWEEP, A BINARY COUNT
vcount0 count0 0 pulse(0 {vccd} 1.5u 10n 10n 490n 1u 32)
vcount1 count1 0 pulse(0 {vccd} 2u 10n 10n 990n 2u 16)
vcount2 count2 0 pulse(0 {vccd} 3u 10n 10n 1990n 4u 8)
vcount3 count3 0 pulse(0 {vccd} 5u 10n 10n 3990n 8u 4)
vcount4 count4 0 pulse(0 {vccd} 1.5u 10n 10n 490n 1u 32)
vcount5 count5 0 pulse(0 {vccd} 2u 10n 10n 990n 2u 16)
vcount6 count6 0 pulse(0 {vccd} 3u 10n 10n 1990n 4u 8)
vcount7 count7 0 pulse(0 {vccd} 5u 10n 10n 3990n 8u 4)
vcount8 count8 0 pulse(0 {vccd} 9u 10n 10n 7990n 16u 2)
vcount9 count9 0 pulse(0 {vccd} 17u 10n 10n 15990n 32u 1)

* WORST CHANGES, IN SERIES WITH THE SWEEP
vwrite0 tsource0 count0 pwl(0 0 33u 0 33.01u {vccd} 38u {vccd} 38.01u 0 43u 0 43.01u {vccd} 58u {vccd} 58.01u 0)
vwrite1 tsource1 count1 pwl(0 0 33u 0 33.01u {vccd} 38u {vccd} 38.01u 0 43u 0 43.01u {vccd} 58u {vccd} 58.01u 0)
vwrite2 tsource2 count2 pwl(0 0 33u 0 33.01u {vccd} 38u {vccd} 38.01u 0 43u 0 43.01u {vccd} 58u {vccd} 58.01u 0)
vwrite3 tsource3 count3 pwl(0 0 38u 0 38.01u {vccd} 43u {vccd} 43.01u 0)
vwrite4 tsource4 count4 pwl(0 0 33u 0 33.01u {vccd} {48u+skew} {vccd} {48u+skew+10n} 0 {53u+skew} 0 {53u+skew+10n} {vccd} 58u {vccd} 58.01u 0)
vwrite5 tsource5 count5 pwl(0 0 33u 0 33.01u {vccd} 48u {vccd} 48.01u 0 53u 0 53.01u {vccd} 58u {vccd} 58.01u 0)
vwrite6 tsource6 count6 pwl(0 0 33u 0 33.01u {vccd} 48u {vccd} 48.01u 0 53u 0 53.01u {vccd} 58u {vccd} 58.01u 0)
vwrite7 tsource7 count7 pwl(0 0 33u 0 33.01u {vccd} 48u {vccd} 48.01u 0 53u 0 53.01u {vccd} 58u {vccd} 58.01u 0)
vwrite8 tsource8 count8 pwl(0 0 33u 0 33.01u {vccd} 48u {vccd} 48.01u 0 53u 0 53.01u {vccd} 58u {vccd} 58.01u 0)
vwrite9 tsource9 count9 pwl(0 0 48u 0 48.01u {vccd} 53u {vccd} 53.01u 0)

* INPUTS, 1 KOHM
rt0 tsource0 t0 1k
rt1 tsource1 t1 1k
rt2 tsource2 t2 1k
rt3 tsource3 t3 1k
rt4 tsource4 t4 1k
rt5 tsource5 t5 1k
rt6 tsource6 t6 1k
rt7 tsource7 t7 1k
rt8 tsource8 t8 1k
rt9 tsource9 t9 1k

* SHIFTERS AND DECODERS
xshift vdd 0 vccd pd ng t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 mulvref_shift
xdecode vreg 0 pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
+ selb32 selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47
+ selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61 selb62 selb63 mulvref_decode

* R1 SWITCHES, DRAINS AT 0.1 V
vsegments segments 0 0.1
xswitch1 segments therm1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch2 segments therm2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch3 segments therm3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch4 segments therm4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch5 segments therm5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch6 segments therm6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch7 segments therm7 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch8 segments therm8 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch9 segments therm9 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch10 segments therm10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch11 segments therm11 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch12 segments therm12 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch13 segments therm13 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch14 segments therm14 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xswitch15 segments therm15 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* TAP SWITCHES, CHANNEL AT 1.2 V AND WELL AT 1.35 V
vchannel channel 0 1.2
vwell well 0 1.35
.subckt tap sel selb channel well
xn channel sel channel 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp channel selb channel well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends tap
xtap0 sel0 selb0 channel well tap
xtap1 sel1 selb1 channel well tap
xtap2 sel2 selb2 channel well tap
xtap3 sel3 selb3 channel well tap
xtap4 sel4 selb4 channel well tap
xtap5 sel5 selb5 channel well tap
xtap6 sel6 selb6 channel well tap
xtap7 sel7 selb7 channel well tap
xtap8 sel8 selb8 channel well tap
xtap9 sel9 selb9 channel well tap
xtap10 sel10 selb10 channel well tap
xtap11 sel11 selb11 channel well tap
xtap12 sel12 selb12 channel well tap
xtap13 sel13 selb13 channel well tap
xtap14 sel14 selb14 channel well tap
xtap15 sel15 selb15 channel well tap
xtap16 sel16 selb16 channel well tap
xtap17 sel17 selb17 channel well tap
xtap18 sel18 selb18 channel well tap
xtap19 sel19 selb19 channel well tap
xtap20 sel20 selb20 channel well tap
xtap21 sel21 selb21 channel well tap
xtap22 sel22 selb22 channel well tap
xtap23 sel23 selb23 channel well tap
xtap24 sel24 selb24 channel well tap
xtap25 sel25 selb25 channel well tap
xtap26 sel26 selb26 channel well tap
xtap27 sel27 selb27 channel well tap
xtap28 sel28 selb28 channel well tap
xtap29 sel29 selb29 channel well tap
xtap30 sel30 selb30 channel well tap
xtap31 sel31 selb31 channel well tap
xtap32 sel32 selb32 channel well tap
xtap33 sel33 selb33 channel well tap
xtap34 sel34 selb34 channel well tap
xtap35 sel35 selb35 channel well tap
xtap36 sel36 selb36 channel well tap
xtap37 sel37 selb37 channel well tap
xtap38 sel38 selb38 channel well tap
xtap39 sel39 selb39 channel well tap
xtap40 sel40 selb40 channel well tap
xtap41 sel41 selb41 channel well tap
xtap42 sel42 selb42 channel well tap
xtap43 sel43 selb43 channel well tap
xtap44 sel44 selb44 channel well tap
xtap45 sel45 selb45 channel well tap
xtap46 sel46 selb46 channel well tap
xtap47 sel47 selb47 channel well tap
xtap48 sel48 selb48 channel well tap
xtap49 sel49 selb49 channel well tap
xtap50 sel50 selb50 channel well tap
xtap51 sel51 selb51 channel well tap
xtap52 sel52 selb52 channel well tap
xtap53 sel53 selb53 channel well tap
xtap54 sel54 selb54 channel well tap
xtap55 sel55 selb55 channel well tap
xtap56 sel56 selb56 channel well tap
xtap57 sel57 selb57 channel well tap
xtap58 sel58 selb58 channel well tap
xtap59 sel59 selb59 channel well tap
xtap60 sel60 selb60 channel well tap
xtap61 sel61 selb61 channel well tap
xtap62 sel62 selb62 channel well tap
xtap63 sel63 selb63 channel well tap

.tran 5n 63u 0 50n
.control
set num_threads=1
save v(xdecode.vlog) v(vreg) i(vregsource)
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
+ selb32 selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47
+ selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61 selb62 selb63
run

* SETTLED
meas tran idle_a avg i(vregsource) from=37u to=38u
meas tran vreg_v avg v(vreg) from=37u to=38u
meas tran vlog_v avg v(xdecode.vlog) from=37u to=38u
let decode_idle_na = -idle_a*1e9
let vlog_drop_mv = (vreg_v - vlog_v)*1e3
print decode_idle_na vlog_drop_mv

* DROOP OF VLOG AND CHARGE FROM VREG
* The charge is taken over 5 us, about ten times the rail's time constant, less the settled leakage.
meas tran low_v min v(xdecode.vlog) from=38u to=43u
meas tran charge_c integ i(vregsource) from=38u to=43u
let drift_close_droop_mv = (vlog_v - low_v)*1e3
let drift_close_charge_pc = -(charge_c - idle_a*5u)*1e12
meas tran low_v min v(xdecode.vlog) from=43u to=48u
meas tran charge_c integ i(vregsource) from=43u to=48u
let drift_open_droop_mv = (vlog_v - low_v)*1e3
let drift_open_charge_pc = -(charge_c - idle_a*5u)*1e12
meas tran low_v min v(xdecode.vlog) from=48u to=53u
meas tran charge_c integ i(vregsource) from=48u to=53u
let value_fall_droop_mv = (vlog_v - low_v)*1e3
let value_fall_charge_pc = -(charge_c - idle_a*5u)*1e12
meas tran low_v min v(xdecode.vlog) from=53u to=58u
meas tran charge_c integ i(vregsource) from=53u to=58u
let value_rise_droop_mv = (vlog_v - low_v)*1e3
let value_rise_charge_pc = -(charge_c - idle_a*5u)*1e12
print drift_close_droop_mv drift_close_charge_pc drift_open_droop_mv drift_open_charge_pc
print value_fall_droop_mv value_fall_charge_pc value_rise_droop_mv value_rise_charge_pc

* DRIFT SWITCHES
* Every switch gate crosses 0.5 V and half of vlog once in each change, so a change has 30
* crossings, and any more are counted as moves against the change.
* A measure that fails keeps its old value, so each starts from one that fails the figure.
let half = vlog_v/2
let last_s = 1
let first_s = 1
meas tran last_s when v(therm15)=$&half rise=1 from=38u
meas tran first_s when v(therm1)=$&half fall=1 from=43u
let drift_close_ns = (last_s - 38u)*1e9
let drift_open_ns = (first_s - 43u)*1e9
let n = length(time)
let closing = (time ge 38u) & (time lt 43u)
let opening = (time ge 43u) & (time lt 48u)
let drift_close_extra = -30
let drift_open_extra = -30
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let low = v(therm$j) gt 0.5
  let high = v(therm$j) gt half
  let moves = abs(low[1,n-1] - low[0,n-2]) + abs(high[1,n-1] - high[0,n-2])
  let drift_close_extra = drift_close_extra + mean(moves*closing[1,n-1])*(n-1)
  let drift_open_extra = drift_open_extra + mean(moves*opening[1,n-1])*(n-1)
end
let drift_close_extra = floor(drift_close_extra + 0.5)
let drift_open_extra = floor(drift_open_extra + 0.5)
print drift_close_ns drift_open_ns drift_close_extra drift_open_extra

* TAP OVERLAP
* A tap counts as closed once either gate crosses the channel level of 1.2 V, before either
* device conducts. The gap from the old tap's opening to the new one's closing must be
* positive, and the margin by which every other gate stayed clear of 1.2 V as well.
let sel_s = 1
let selb_s = 1
meas tran sel_s when v(sel63)=1.2 fall=1 from=48u
meas tran selb_s when v(selb63)=1.2 rise=1 from=48u
let open_s = sel_s + (selb_s - sel_s)*(selb_s gt sel_s)
let sel_s = 0
let selb_s = 0
meas tran sel_s when v(sel0)=1.2 rise=1 from=48u
meas tran selb_s when v(selb0)=1.2 fall=1 from=48u
let close_s = sel_s + (selb_s - sel_s)*(selb_s lt sel_s)
let value_fall_gap_ns = (close_s - open_s)*1e9
let sel_s = 1
let selb_s = 1
meas tran sel_s when v(sel0)=1.2 fall=1 from=53u
meas tran selb_s when v(selb0)=1.2 rise=1 from=53u
let open_s = sel_s + (selb_s - sel_s)*(selb_s gt sel_s)
let sel_s = 0
let selb_s = 0
meas tran sel_s when v(sel63)=1.2 rise=1 from=53u
meas tran selb_s when v(selb63)=1.2 fall=1 from=53u
let close_s = sel_s + (selb_s - sel_s)*(selb_s lt sel_s)
let value_rise_gap_ns = (close_s - open_s)*1e9
let falling = (time ge 48u) & (time lt 53u)
let rising = (time ge 53u) & (time lt 58u)
let value_fall_third_v = 10
let value_rise_third_v = 10
let k = 1
while k lt 63
  let margin = vecmin(v(selb$&k) + 10*(1 - falling)) - 1.2
  let value_fall_third_v = (value_fall_third_v + margin - abs(value_fall_third_v - margin))/2
  let margin = 1.2 - vecmax(v(sel$&k) - 10*(1 - falling))
  let value_fall_third_v = (value_fall_third_v + margin - abs(value_fall_third_v - margin))/2
  let margin = vecmin(v(selb$&k) + 10*(1 - rising)) - 1.2
  let value_rise_third_v = (value_rise_third_v + margin - abs(value_rise_third_v - margin))/2
  let margin = 1.2 - vecmax(v(sel$&k) - 10*(1 - rising))
  let value_rise_third_v = (value_rise_third_v + margin - abs(value_rise_third_v - margin))/2
  let k = k + 1
end
print value_fall_gap_ns value_rise_gap_ns value_fall_third_v value_rise_third_v

* EVERY CODE
* An output counts as wrong unless it is within a tenth of vlog of its rail, 20 ns before the next code.
linearize
let step = time[1] - time[0]
let wrong_decode = 0
let c = 0
while c lt 64
  let index = floor(((1 + (c + 1)*0.5)*1e-6 - 20e-9)/step)
  let rail = v(xdecode.vlog)[index]
  let tap = c + 32 - 64*(c ge 32)
  let drift = c - 16*floor(c/16)
  let closed = 8*floor(drift/8) + 7 - (drift - 8*floor(drift/8))
  let j = 1
  while j le 15
    let wrong_decode = wrong_decode + (abs(v(therm$&j)[index] - rail*(closed ge j)) gt rail/10)
    let j = j + 1
  end
  let k = 0
  while k lt 64
    let wrong_decode = wrong_decode + (abs(v(sel$&k)[index] - rail*(k eq tap)) gt rail/10)
    let wrong_decode = wrong_decode + (abs(v(selb$&k)[index] - rail*(k ne tap)) gt rail/10)
    let k = k + 1
  end
  let c = c + 1
end

* POWER-DOWN
let index = floor(62e-6/step)
let wrong_pd = 0
let j = 1
while j le 15
  let wrong_pd = wrong_pd + (v(therm$&j)[index] gt 0.1)
  let j = j + 1
end
let k = 0
while k lt 64
  let wrong_pd = wrong_pd + (v(sel$&k)[index] gt 0.1) + (v(selb$&k)[index] gt 0.1)
  let k = k + 1
end
print wrong_decode wrong_pd
.endc
.end
