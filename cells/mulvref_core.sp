* mulvref_core
.subckt mulvref_core vreg vss vbp vref pd top

* TOP NODE FEED
xm11a top vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41 $ three vbp units, the core and M5r
xm11b top vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41
xm11c top vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41

* NMOS AND PMOS GATE VOLTAGES IN SERIES
xm12 mid mid top top sky130_fd_pr__pfet_g5v0d10v5 w=4.4 l=0.5 ad=2.2 as=2.2 pd=9.8 ps=9.8 $ short, for a threshold about 0.1 V lower than at L 8 um
xm13 mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=20 ad=0.65 as=0.65 pd=3.6 ps=3.6 $ sets the drift balance with M12

* HALVING DIVIDER
xm15 vref vref top top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=14 ad=0.5 as=0.5 pd=3 ps=3 $ equal to M14 and in its own well, so vref is half of top
xm14 vss vss vref vref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=14 ad=0.5 as=0.5 pd=3 ps=3 $ L 14 um, so the divider current charges the 2 pF load within the wake time

* POWER-DOWN CLAMPS
xm17 top pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switch, only the leakage of the core nodes to hold
xm18 mid pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ the same for mid

.ends mulvref_core
