* mulvref_startup
.subckt mulvref_startup vdd vss vbn vref pd top

* PULL-UP
xm31 su pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ off while pd is high
xm32 sx top su2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ gated by top, the last node to come up
xm33 su2 top su vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ second L 20 um in series keeps the released pull-up under 50 nA at ff_hot

* SENSE AND DISABLE
xm35 sx vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ overcomes the pull-up only once vbn is up and top has cut the pull-up back
xm36 sx pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ holds sx low in power-down, so neither follower can fight the clamps

* INJECTORS
xm37 vdd sx vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ follower into vbn, wider than the vref one since vbn carries the most gate area
xm38 vdd sx vref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak follower that lifts vref, and with it vset, out of the low state

* WIRE LOAD ESTIMATE
cw_sx sx vss 5f
cw_su su vss 2f
cw_su2 su2 vss 2f
.ends mulvref_startup
