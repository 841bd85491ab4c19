* mulvref_core
.subckt mulvref_core vreg vss vbn vbp vref pd top

* TOP NODE FEED
xm11a top vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11 $ three vbp units, about 1 uA at tt
xm11b top vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11
xm11c top vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11

* NMOS AND PMOS GATE VOLTAGES IN SERIES
xm12 mid mid top top sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8 ad=1.5 as=1.5 pd=7 ps=7 $ W/L sets the drift balance with M13, well at its source
xm13 mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=8 ad=0.9 as=0.9 pd=4.6 ps=4.6 $ near its zero-TC density at 0.9 uA

* HALVING DIVIDER
xm15 vref vref top top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ equal to M14 and in its own well, so vref is half of top
xm14 vss vss vref vref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ long, so the divider takes under a tenth of I11 at 125 C

* POWER-DOWN CLAMPS
xm17 top pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switch, only the leakage of the core nodes to hold
xm18 mid pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ the same for mid

* WIRE LOAD ESTIMATE
cw_top top vss 15f
cw_mid mid vss 10f
.ends mulvref_core
