* mulvref_prereg
.subckt mulvref_prereg vdd vss vbn vset ng nb vfb vreg

* MIRROR FROM VDD, 1:8
xm1 ng ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2a vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2b vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2c vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2d vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2e vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2f vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2g vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm2h vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* MIRROR INPUT
xm3a ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm3b ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

* SUPER SOURCE FOLLOWER
xm5 nb vset vfb vfb sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=8 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ narrow, so VSG5 exceeds vref by about 0.25 V more than M14, which sets vreg above top
xm6a nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ two vbn units, so nb slews vreg up fast enough for the wake time
xm6b nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm4 vreg nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ shunt, takes what the loads leave of I2
xcc nb vreg sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ Miller capacitor, 0.4 pF

* WIRE LOAD ESTIMATE
cw_ng ng vss 20f
cw_nb nb vss 10f
cw_vreg vreg vss 40f
.ends mulvref_prereg
