* mulvref_startup
.subckt mulvref_startup vdd vss vbn vref pd top

* PULL-UP, OFF ONCE THE CORE IS UP OR PD IS HIGH
xm31 su pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm32 sx top su vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ gated by the core top node, the last node to come up, so injection holds until the core runs

* SENSE AND DISABLE
xm35 sx vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weaker than the pull-up until vreg is up, so injection holds until the prereg runs
xm36 sx pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* INJECTORS
xm37 vdd sx vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xm38 vdd sx vref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84

* WIRE LOAD ESTIMATE
cw_sx sx vss 5f
cw_su su vss 2f
.ends mulvref_startup
