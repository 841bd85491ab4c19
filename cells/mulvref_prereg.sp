* mulvref_prereg
.subckt mulvref_prereg vdd vss vbn vset ng nb vfb vreg

* MIRROR FROM VDD, 1:8
xm1 ng ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ wide, so M2 stays saturated with 0.28 V across it at ss_cold
xm2a vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ eight copies of M1, 5 uA of I2 at tt
xm2b vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2c vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2d vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2e vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2f vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2g vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2h vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* MIRROR INPUT
xm3a ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ two vbn units at L 20 um, so 8 gds3 is under a tenth of gds2
xm3b ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

* SUPER SOURCE FOLLOWER
xm5 nb vset vfb vfb sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=8 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ narrow, so vreg, vref plus VSG5, clears the core top node by about 0.3 V
xm6a nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ two vbn units, enough to slew nb against Cc within the wake time
xm6b nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm4 vreg nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ short shunt for gm4, takes about 40 % of I2 at tt
xcc nb vreg sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ Miller capacitor, 0.4 pF, top plate on nb

* WIRE LOAD ESTIMATE
cw_ng ng vss 20f
cw_nb nb vss 10f
cw_vreg vreg vss 40f
.ends mulvref_prereg
