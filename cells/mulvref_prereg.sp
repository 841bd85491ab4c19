* mulvref_prereg
.subckt mulvref_prereg vdd vss vbn top vset ng nb vfb vreg

* MIRROR FROM VDD, 1:8
xm1 ng ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ W/L of 10 at 0.8 uA, so M2 is in weak inversion and its gds stays low with 0.19 V across it at ss and 125 C
xm2a vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ eight copies of M1, 6.4 uA of I2 at tt; drawn in two fingers
xm2b vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2c vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2d vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2e vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2f vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2g vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2h vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* MIRROR INPUT
xm3a ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ three vbn units at L 20 um, so 8 gds3 stays under gds2
xm3b ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm3c ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

* SET POINT FROM THE CORE TOP NODE
xm5r vset vset top top sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7 $ L 0.5 um, whose threshold sits about 0.1 V below M5's at L 1 um, so vreg clears top by 0.15 to 0.23 V at every corner
xm5s vset vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ one vbn unit

* SUPER SOURCE FOLLOWER
xm5 nb vset vfb vfb sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=1 ad=0.6 as=0.6 pd=3.4 ps=3.4 $ at about twice M5r's density; its well at its source
xm6a nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ two vbn units
xm6b nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm4 vreg nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ short shunt for gm4
xcc nb vreg sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Miller capacitor, about 60 fF, top plate on nb; larger values put the crossover on a doublet near 1 MHz

.ends mulvref_prereg
