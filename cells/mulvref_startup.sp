* mulvref_startup
.subckt mulvref_startup vdd vss ng nb vbw vbn vset vreg vref pd

* KICK CURRENT
* Four L 20 um units in series give 0.22 to 0.68 uA over the corners.
xm30a su1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ always on; su1 to su3 sit at vdd in power-down
xm30b su2 vss su1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm30c su3 vss su2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm31 sx pd su3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ off while pd is high; last in the stack, so no node floats
xm32 sx sx sk vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=4 ad=0.84 as=0.84 pd=4.4 ps=4.4 $ four times the density of the followers M39 and M37, which stop near sk
xm32b sk sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33 $ the kick level sk, at L 4 um as M7, near vbw's final value

* KICKS, EACH LIMITED TO A LEVEL OR TO A COPY OF THE KICK CURRENT
xm39 vdd sx vbw vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ follower into the pair's gate; lifts vbw to sk and no further, which starts the bias
xm37 vreg sx vset vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ follower into M5's gate, so the loop holds vreg near sk plus VSG5 while top is low; drain on vreg, so no vdd path reaches vset
xm34 vdd sx vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=4 ad=0.84 as=0.84 pd=4.4 ps=4.4 $ as wide as M32, so it lifts vref to about sk, below its least final value of 1.11 V; at four times the width mismatch samples carried vref past its final value
xm33 ng sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ about the kick current out of ng, so M2 feeds vreg before vbn is up; short, for a small drain on ng
xm33b nb sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.25 as=0.25 pd=1.5 ps=1.5 $ stands in for M6 while vbn is low
xm33c vset sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ a sixteenth of the kick current, stands in for M5s while vbn is low

* SENSE
* vbn comes up last, so the kicks stay on until M2 has its own drive.
xm35 sx vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ five vbn units, more than the largest kick current, so sx falls and every follower turns off
xm35b sk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 $ takes sk down as well, so no kick copy is left on
xm36 sx pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ hold sx and sk low in power-down
xm36b sk pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends mulvref_startup
