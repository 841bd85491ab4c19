* mulvref_ibias
.subckt mulvref_ibias vreg vss vbw vbn vbp therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15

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
* The fixed part is sized so that R1 is 153 kohm at tt with seven switches closed, the untrimmed code, counting the contact head of every strip and about 0.6 kohm of closed switches.
xr1a nr nr1 vss sky130_fd_pr__res_high_po w=0.69 l=108.4 $ fixed part, two legs of four 27.1 um strips, about 0.70 of R1, for Ib of 0.53 uA at tt
xr1b nr1 ns15 vss sky130_fd_pr__res_high_po w=0.69 l=108.4
xdr1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=27.1 $ dummy strip on either side of the legs, both ends at vss
xdr2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=27.1

* DRIFT SEGMENTS
xr1s15 ns15 ns14 vss sky130_fd_pr__res_high_po w=0.69 l=11.1 $ 5.75 kohm at tt, 0.0375 of R1, a vref step of about 7 mV at the middle code
xr1s14 ns14 ns13 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s13 ns13 ns12 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s12 ns12 ns11 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s11 ns11 ns10 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s10 ns10 ns9 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s9 ns9 ns8 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s8 ns8 ns7 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s7 ns7 ns6 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s6 ns6 ns5 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s5 ns5 ns4 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s4 ns4 ns3 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s3 ns3 ns2 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s2 ns2 ns1 vss sky130_fd_pr__res_high_po w=0.69 l=11.1
xr1s1 ns1 vss vss sky130_fd_pr__res_high_po w=0.69 l=11.1

* DRIFT SWITCHES
* A high therm(j) shorts segments 1 to j. The nodes sit within 0.1 V of vss, so a gate from vreg keeps every switch well on.
xms1 ns1 therm1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ 0.78 kohm at a 2.2 V gate and tt, 1.13 kohm at ss and 125 C, under a quarter of a segment
xms2 ns2 therm2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms3 ns3 therm3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms4 ns4 therm4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms5 ns5 therm5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms6 ns6 therm6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms7 ns7 therm7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms8 ns8 therm8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms9 ns9 therm9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms10 ns10 therm10 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms11 ns11 therm11 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms12 ns12 therm12 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms13 ns13 therm13 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms14 ns14 therm14 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xms15 ns15 therm15 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* PMOS MIRROR FROM VREG
xm9 vbw vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41 $ vbp unit at gm/ID near 14, so a copy saturates at about 0.14 V
xm10 vbp vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41 $ diode of the vbp mirror, the largest mismatch term; a larger area would slow the wake

* VBN FOR THE LONG MIRRORS
xm9n vbn vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41 $ one vbp unit into the vbn diode
xm16a vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ two L 20 um units, the density of every vbn mirror
xm16b vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

.ends mulvref_ibias
