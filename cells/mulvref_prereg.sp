* mulvref_prereg
.subckt mulvref_prereg vdd vss vbn top vset ng nb vfb vreg

* MIRROR FROM VDD, 2:8
xm1a ng ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ W/L of 10 at 0.8 uA a unit, so M2 is in weak inversion and its gds stays low with 0.19 V across it at ss and 125 C
xm1b ng ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ second unit doubles gm1, so ng tracks vdd above 1 MHz against its coupling to vreg and vss
xm2a vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ eight units, four times M1, 6.4 uA of I2 at tt; drawn in two fingers
xm2b vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2c vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2d vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2e vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2f vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2g vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xm2h vreg ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* MIRROR INPUT
xm3a ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ six vbn units at L 20 um, so 4 gds3 stays under gds2
xm3b ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm3c ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm3d ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm3e ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm3f ng vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

* SET POINT FROM THE CORE TOP NODE
xm5ra vset vset top top sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=3.5 as=3.5 pd=15 ps=15 $ two halves at L 0.5 um, whose threshold sits about 0.1 V below M5's at L 1 um, so vreg clears top by 0.17 to 0.23 V at every corner; drawn on either side of M5
xm5rb vset vset top top sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=3.5 as=3.5 pd=15 ps=15
xm5s vset vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ one vbn unit

* SUPER SOURCE FOLLOWER
xm5 nb vset vfb vfb sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=3 as=3 pd=13 ps=13 $ at about 9 times M5r's density, its well at its source; 6 and 7 um2 of gate, since the offset of this pair sets both headroom rows, and the low density ratio keeps vreg - top from growing with temperature
xm6a nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ two vbn units
xm6b nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xm4 vreg nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ short shunt for gm4
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, which moves the vbn pole away from the crossover and holds the loop through ibias near -15 dB; a larger one slows the wake
xcc nb vreg sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Miller capacitor, about 80 fF, top plate on nb; with every block drawn, 5.5 um left 65.7 deg at ff and -40 C, and 6 um keeps the worst rejection near 2 MHz at -53.6 dB

.ends mulvref_prereg
