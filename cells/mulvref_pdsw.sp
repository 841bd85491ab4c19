* mulvref_pdsw
.subckt mulvref_pdsw vdd vss pd ng nb vset vbw vbn vbp vreg vref

* PD INVERTER
xm41 pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, it drives one gate
xm42 pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* CLAMPS
xm43 ng pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ ng to vdd turns M1 and M2 off
xm44 nb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switches on the bias and gate nodes, which carry no DC current once pd is high
xm45 vset pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm50 vbw pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switch on the pair gate, which carries no DC current once pd is high
xm46 vbn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm47 vbp pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ safe only because vreg goes to vss too
xm48 vreg pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ wider, it discharges Cc and the vreg loads
xm49 vref pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* WIRE LOAD ESTIMATE
cw_pdb pdb vss 5f
.ends mulvref_pdsw
