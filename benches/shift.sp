mulvref level shifters: static current, vccd absent, the hardest write and power-down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/mulvref_shift.sp
.param vdd=3.3 vlow=1.62 vhigh=1.98
.csparam vddlevel={vdd}
.csparam vlowlevel={vlow}
.temp 27

* SCHEDULE
* vccd at 1.62 V holds 0x2aa, 0x155 is written at 20 us, and t1 ramps up and down from 30 to 45 us
* vccd and the inputs rise to 1.98 V from 50 to 55 us, and 0x2aa is written at 70 us
* every input rises at 80 us, and pd at 85 us
* xone and xzero have vccd absent, start with every latch at one or at zero, and see ng come alive from 2 to 4 us

* SUPPLIES
vsup vdd 0 {vdd}
vsupone vddone 0 {vdd}
vsupzero vddzero 0 {vdd}
vccdsource vccdsource 0 pwl(0 {vlow} 50u {vlow} 55u {vhigh})
rccd vccdsource vccd 10

* PD, 1 KOHM AND 10 NS EDGES
vpd pdsource 0 pwl(0 0 85u 0 85.01u {vdd})
rpd pdsource pd 1k

* NG FROM TWO M1 UNITS AT THE PRE-REGULATOR'S 1.6 UA, AT VDD IN POWER-DOWN
vng vddng 0 {vdd}
xm1a ng ng vddng vddng sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm1b ng ng vddng vddng sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
ing ng 0 pwl(0 1.6u 85u 1.6u 85.01u 0)
sng vddng ng pd 0 clamp
xm1c nglate nglate vddng vddng sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm1d nglate nglate vddng vddng sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
inglate nglate 0 pwl(0 0 2u 0 4u 1.6u 85u 1.6u 85.01u 0)
snglate vddng nglate pd 0 clamp
.model clamp sw vt={vdd/2} vh=0.1 ron=1k roff=1e12

* CODE, 10 NS EDGES
vcode0 code0 0 pwl(0 0 20u 0 20.01u 1 70u 1 70.01u 0 80u 0 80.01u 1)
vcode1 code1 0 pwl(0 1 20u 1 20.01u 0 30u 0 40u 1 45u 0 70u 0 70.01u 1 80u 1 80.01u 1)
vcode2 code2 0 pwl(0 0 20u 0 20.01u 1 70u 1 70.01u 0 80u 0 80.01u 1)
vcode3 code3 0 pwl(0 1 20u 1 20.01u 0 70u 0 70.01u 1 80u 1 80.01u 1)
vcode4 code4 0 pwl(0 0 20u 0 20.01u 1 70u 1 70.01u 0 80u 0 80.01u 1)
vcode5 code5 0 pwl(0 1 20u 1 20.01u 0 70u 0 70.01u 1 80u 1 80.01u 1)
vcode6 code6 0 pwl(0 0 20u 0 20.01u 1 70u 1 70.01u 0 80u 0 80.01u 1)
vcode7 code7 0 pwl(0 1 20u 1 20.01u 0 70u 0 70.01u 1 80u 1 80.01u 1)
vcode8 code8 0 pwl(0 0 20u 0 20.01u 1 70u 1 70.01u 0 80u 0 80.01u 1)
vcode9 code9 0 pwl(0 1 20u 1 20.01u 0 70u 0 70.01u 1 80u 1 80.01u 1)

* INPUTS AT VCCD LEVELS, 1 KOHM
bt0 tsource0 0 v=v(vccd)*v(code0)
rt0 tsource0 t0 1k
bt1 tsource1 0 v=v(vccd)*v(code1)
rt1 tsource1 t1 1k
bt2 tsource2 0 v=v(vccd)*v(code2)
rt2 tsource2 t2 1k
bt3 tsource3 0 v=v(vccd)*v(code3)
rt3 tsource3 t3 1k
bt4 tsource4 0 v=v(vccd)*v(code4)
rt4 tsource4 t4 1k
bt5 tsource5 0 v=v(vccd)*v(code5)
rt5 tsource5 t5 1k
bt6 tsource6 0 v=v(vccd)*v(code6)
rt6 tsource6 t6 1k
bt7 tsource7 0 v=v(vccd)*v(code7)
rt7 tsource7 t7 1k
bt8 tsource8 0 v=v(vccd)*v(code8)
rt8 tsource8 t8 1k
bt9 tsource9 0 v=v(vccd)*v(code9)
rt9 tsource9 t9 1k

* SHIFTERS
xdut vdd 0 vccd pd ng t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 mulvref_shift
xone vddone 0 0 pd nglate 0 0 0 0 0 0 0 0 0 0
+ oneq0 oneq1 oneq2 oneq3 oneq4 oneq5 oneq6 oneq7 oneq8 oneq9
+ oneqb0 oneqb1 oneqb2 oneqb3 oneqb4 oneqb5 oneqb6 oneqb7 oneqb8 oneqb9 mulvref_shift
xzero vddzero 0 0 pd nglate 0 0 0 0 0 0 0 0 0 0
+ zeroq0 zeroq1 zeroq2 zeroq3 zeroq4 zeroq5 zeroq6 zeroq7 zeroq8 zeroq9
+ zeroqb0 zeroqb1 zeroqb2 zeroqb3 zeroqb4 zeroqb5 zeroqb6 zeroqb7 zeroqb8 zeroqb9 mulvref_shift

* DECODER LINES, 150 FF EACH
.subckt lines q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9
cq0 q0 0 150f
cq1 q1 0 150f
cq2 q2 0 150f
cq3 q3 0 150f
cq4 q4 0 150f
cq5 q5 0 150f
cq6 q6 0 150f
cq7 q7 0 150f
cq8 q8 0 150f
cq9 q9 0 150f
cqb0 qb0 0 150f
cqb1 qb1 0 150f
cqb2 qb2 0 150f
cqb3 qb3 0 150f
cqb4 qb4 0 150f
cqb5 qb5 0 150f
cqb6 qb6 0 150f
cqb7 qb7 0 150f
cqb8 qb8 0 150f
cqb9 qb9 0 150f
.ends lines
xlines q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 lines
xlinesone oneq0 oneq1 oneq2 oneq3 oneq4 oneq5 oneq6 oneq7 oneq8 oneq9
+ oneqb0 oneqb1 oneqb2 oneqb3 oneqb4 oneqb5 oneqb6 oneqb7 oneqb8 oneqb9 lines
xlineszero zeroq0 zeroq1 zeroq2 zeroq3 zeroq4 zeroq5 zeroq6 zeroq7 zeroq8 zeroq9
+ zeroqb0 zeroqb1 zeroqb2 zeroqb3 zeroqb4 zeroqb5 zeroqb6 zeroqb7 zeroqb8 zeroqb9 lines

* LATCHES POWERED UP IN EITHER STATE
.ic v(oneq0)={vdd} v(oneqb0)=0 v(oneq1)={vdd} v(oneqb1)=0 v(oneq2)={vdd} v(oneqb2)=0 v(oneq3)={vdd} v(oneqb3)=0 v(oneq4)={vdd} v(oneqb4)=0
.ic v(oneq5)={vdd} v(oneqb5)=0 v(oneq6)={vdd} v(oneqb6)=0 v(oneq7)={vdd} v(oneqb7)=0 v(oneq8)={vdd} v(oneqb8)=0 v(oneq9)={vdd} v(oneqb9)=0
.ic v(zeroq0)=0 v(zeroqb0)={vdd} v(zeroq1)=0 v(zeroqb1)={vdd} v(zeroq2)=0 v(zeroqb2)={vdd} v(zeroq3)=0 v(zeroqb3)={vdd} v(zeroq4)=0 v(zeroqb4)={vdd}
.ic v(zeroq5)=0 v(zeroqb5)={vdd} v(zeroq6)=0 v(zeroqb6)={vdd} v(zeroq7)=0 v(zeroqb7)={vdd} v(zeroq8)=0 v(zeroqb8)={vdd} v(zeroq9)=0 v(zeroqb9)={vdd}
.ic v(xone.absent)=0 v(xzero.absent)=0

.tran 10n 110u 0 50n
.control
set num_threads=1
run

* STATIC CURRENT WITH A CODE HELD AT 1.62 AND 1.98 V
* With vccd present, idd is the copy that pulls absent up, and the rest is leakage.
meas tran idd_a avg i(vsup) from=10u to=20u
meas tran iccd_a avg i(vccdsource) from=10u to=20u
let idd_held_162_na = -idd_a*1e9
let iccd_held_162_na = -iccd_a*1e9
meas tran idd_a avg i(vsup) from=60u to=70u
meas tran iccd_a avg i(vccdsource) from=60u to=70u
let idd_held_198_na = -idd_a*1e9
let iccd_held_198_na = -iccd_a*1e9
meas tran absent_v avg v(xdut.absent) from=10u to=20u
print idd_held_162_na iccd_held_162_na idd_held_198_na iccd_held_198_na absent_v

* WRITES AT 1.62 V
* A measure that fails keeps its old value, so each starts from one that fails the figure.
let vmid = vddlevel/2
let tmid = vlowlevel/2
let set_s = 1
let clear_s = 1
let set_level_v = 10
meas tran set_s trig v(t0) val=$&tmid rise=1 targ v(q0) val=$&vmid rise=1
meas tran clear_s trig v(t1) val=$&tmid fall=1 targ v(q1) val=$&vmid fall=1
let write_set_ns = set_s*1e9
let write_clear_ns = clear_s*1e9
meas tran set_level_v find v(t1) when v(q1)=$&vmid rise=1 from=30u to=45u
let set_margin_v = vlowlevel - set_level_v
print write_set_ns write_clear_ns set_level_v set_margin_v

* OUTPUTS AGAINST THE CODE
* An output counts as wrong unless it is within a tenth of vdd of its rail.
let written = (time ge 28u) & (time le 29u)
let rewritten = (time ge 78u) & (time le 79u)
let reset = (time ge 60u) & (time le 80u)
let down = (time ge 105u) & (time le 110u)
let wrong_write_162 = 0
let wrong_write_198 = 0
let wrong_absent_one = 0
let wrong_absent_zero = 0
let wrong_pd = 0
let wrong_pd_absent = 0
let margin = vddlevel/10
foreach i 0 1 2 3 4 5 6 7 8 9
  let first = floor(341/2^$i) - 2*floor(341/2^($i+1))
  let second = 1 - first
  let wrong_write_162 = wrong_write_162 + (abs(mean(v(q$i)*written)/mean(written) - vddlevel*first) gt margin)
  let wrong_write_162 = wrong_write_162 + (abs(mean(v(qb$i)*written)/mean(written) - vddlevel*second) gt margin)
  let wrong_write_198 = wrong_write_198 + (abs(mean(v(q$i)*rewritten)/mean(rewritten) - vddlevel*second) gt margin)
  let wrong_write_198 = wrong_write_198 + (abs(mean(v(qb$i)*rewritten)/mean(rewritten) - vddlevel*first) gt margin)
  let wrong_pd = wrong_pd + (vecmin(v(q$i) + 10*(1 - down)) lt vddlevel - margin) + (vecmax(v(qb$i)*down) gt margin)
  let wrong_absent_one = wrong_absent_one + (vecmax(v(oneq$i)*reset) gt margin) + (vecmin(v(oneqb$i) + 10*(1 - reset)) lt vddlevel - margin)
  let wrong_absent_zero = wrong_absent_zero + (vecmax(v(zeroq$i)*reset) gt margin) + (vecmin(v(zeroqb$i) + 10*(1 - reset)) lt vddlevel - margin)
  let wrong_pd_absent = wrong_pd_absent + (vecmax(v(oneq$i)*down) gt margin) + (vecmin(v(oneqb$i) + 10*(1 - down)) lt vddlevel - margin)
  let wrong_pd_absent = wrong_pd_absent + (vecmax(v(zeroq$i)*down) gt margin) + (vecmin(v(zeroqb$i) + 10*(1 - down)) lt vddlevel - margin)
end
print wrong_write_162 wrong_write_198 wrong_absent_one wrong_absent_zero wrong_pd wrong_pd_absent

* VCCD ABSENT
* The reset time runs from the start of ng to the last latch of xone falling past half of vdd.
let reset_us = 0
foreach i 0 1 2 3 4 5 6 7 8 9
  let fall_s = 1
  meas tran fall_s when v(oneq$i)=$&vmid fall=1
  let reset_us = reset_us + (fall_s - 2u - reset_us)*(fall_s - 2u gt reset_us)
end
let reset_us = reset_us*1e6
meas tran idd_a avg i(vsupone) from=60u to=80u
let idd_absent_one_na = -idd_a*1e9
meas tran idd_a avg i(vsupzero) from=60u to=80u
let idd_absent_zero_na = -idd_a*1e9
meas tran absent_off_v avg v(xone.absent) from=60u to=80u
print reset_us idd_absent_one_na idd_absent_zero_na absent_off_v

* POWER-DOWN WITH EVERY INPUT HIGH
meas tran idd_a avg i(vsup) from=100u to=110u
meas tran iccd_a avg i(vccdsource) from=100u to=110u
let idd_pd_na = -idd_a*1e9
let iccd_pd_na = -iccd_a*1e9
let shift_pd_na = idd_pd_na + iccd_pd_na
meas tran idd_a avg i(vsupone) from=100u to=110u
let idd_pd_absent_na = -idd_a*1e9
meas tran absent_pd_v avg v(xdut.absent) from=100u to=110u
print idd_pd_na iccd_pd_na shift_pd_na idd_pd_absent_na absent_pd_v
.endc
.end
