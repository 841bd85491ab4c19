* mulvref_startup
.subckt mulvref_startup vdd vss vbw vbn vreg vref pd

* PULL-UP
xm31 su pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ off while pd is high
xm32 su2 vreg su vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ gated by vreg, which comes up last
xm33 sx vreg su2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* SENSE AND DISABLE
xm35 sx vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, wins only once vreg has cut the pull-up back
xm36 sx pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ holds sx low in power-down

* INJECTORS
xm37 vdd sx vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ follower into vbn, which starts M3, M2 and M6
xm39 vdd sx vbw vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ follower into the pair's gate, which starts the bias
xm38 vdd sx vref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ charges the 2 pF load faster than the divider can

* WIRE LOAD ESTIMATE
cw_sx sx vss 5f
cw_su su vss 2f
cw_su2 su2 vss 2f
.ends mulvref_startup
