* mulvref_ibias
.subckt mulvref_ibias vreg vss vbn vbp

* NMOS PAIR, 1:4
* Each unit is two W 2 um by L 20 um devices in series, the same W/L as one vbn mirror unit at four times the area, for the matching that sets the bias current.
xm7a1 vbn vbn m7as vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm7a2 m7as vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm7b1 vbn vbn m7bs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm7b2 m7bs vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8a1 vbp vbn m8as vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5 $ M8 is four times M7
xm8a2 m8as vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8b1 vbp vbn m8bs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8b2 m8bs vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8c1 vbp vbn m8cs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8c2 m8cs vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8d1 vbp vbn m8ds vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8d2 m8ds vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8e1 vbp vbn m8es vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8e2 m8es vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8f1 vbp vbn m8fs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8f2 m8fs vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8g1 vbp vbn m8gs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8g2 m8gs vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8h1 vbp vbn m8hs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xm8h2 m8hs vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5

* R1
xr1a nr nr1 vss sky130_fd_pr__res_high_po w=0.69 l=158 $ sets the bias current where the drift at ss_cold and ff_hot balances, about 225 kohm in three legs
xr1b nr1 nr2 vss sky130_fd_pr__res_high_po w=0.69 l=158
xr1c nr2 vss vss sky130_fd_pr__res_high_po w=0.69 l=158

* PMOS MIRROR FROM VREG
xm9a vbn vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11 $ unit of every vbp mirror, not stacked, since the gate area on vbp sets the wake time
xm9b vbn vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11
xm10a vbp vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11
xm10b vbp vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11

* WIRE LOAD ESTIMATE
cw_vbn vbn vss 30f
cw_vbp vbp vss 30f
cw_nr nr vss 10f
.ends mulvref_ibias
