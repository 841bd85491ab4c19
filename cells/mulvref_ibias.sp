* mulvref_ibias
.subckt mulvref_ibias vreg vss vbw vbn vbp

* NMOS PAIR, 1:8, IN WEAK INVERSION
* Two units make M7 and sixteen make M8. Weak inversion sets I1 R1 to n kT/q ln 8, so Ib goes as 1/R1 and not as 1/(mu Cox R1^2).
xm7a vbw vbw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33 $ W/L of 4 at 0.27 uA a unit, gm/ID near 18
xm7b vbw vbw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8a vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33 $ sixteen units, eight times M7
xm8b vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8c vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8d vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8e vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8f vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8g vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8h vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8i vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8j vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8k vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8l vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8m vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8n vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8o vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xm8p vbp vbw nr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xdm1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ dummy finger at each end of the three pair rows, off
xdm2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdm3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdm4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdm5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdm6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* R1
xr1a nr nr1 vss sky130_fd_pr__res_high_po w=0.69 l=158 $ about 150 kohm in two legs, for Ib of 0.54 uA at tt
xr1b nr1 vss vss sky130_fd_pr__res_high_po w=0.69 l=158
xdr1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=39.5 $ dummy segment on either side of the legs, both ends at vss
xdr2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=39.5

* PMOS MIRROR FROM VREG
xm9 vbw vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41 $ vbp unit at gm/ID near 14, so a copy saturates at about 0.14 V
xm10 vbp vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41 $ diode of the vbp mirror, the largest mismatch term; a larger area would slow the wake

* VBN FOR THE LONG MIRRORS
xm9n vbn vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41 $ one vbp unit into the vbn diode
xm16a vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ two L 20 um units, the density of every vbn mirror
xm16b vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

.ends mulvref_ibias
