* mulvref_pdsw
.subckt mulvref_pdsw vdd vss pd ng nb vset vbw vbn vbp vreg vref pdi

* PD BUFFER
* Two inverters give every clamp a sharp edge near half of vdd, so a slow pd edge releases the macro at its midpoint.
xm41 pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, it drives M43 and the second inverter
xm42 pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm51 pdi pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ drives the gates of every clamp and of M31
xm52 pdi pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* CLAMPS
xm43 ng pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ ng to vdd turns M1 and M2 off
xm44 nb pdi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switches on the bias and gate nodes, which carry no DC current once pd is high
xm45 vset pdi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm50 vbw pdi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switch on the pair gate, which carries no DC current once pd is high
xm46 vbn pdi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm47 vbp pdi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ safe only because vreg goes to vss too
xm48 vreg pdi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ wider, it discharges Cc and the vreg loads
xm49 vref pdi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends mulvref_pdsw
