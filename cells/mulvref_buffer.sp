* mulvref_buffer, written by cells/mulvref_buffer.py
.subckt mulvref_buffer vreg vss vbp vh pd vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 selb32 selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47 selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61 selb62 selb63
xamplifier vreg vss vbp vh fb pd vo mulvref_buffer_amplifier
xladder vo vss fb pd vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 selb32 selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47 selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61 selb62 selb63 mulvref_buffer_ladder
.ends mulvref_buffer

.subckt mulvref_buffer_amplifier vreg vss vbp vh fb pd vo

* VH FILTER
xrfa vh rf1 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ the core's halving node drives no load of its own, so its ripple above 100 kHz is filtered here; no DC current, so no error
xrfb rf1 rf2 vss sky130_fd_pr__res_high_po w=0.69 l=170
xrfc rf2 rf3 vss sky130_fd_pr__res_high_po w=0.69 l=170
xrfd rf3 rf4 vss sky130_fd_pr__res_high_po w=0.69 l=170
xrfe rf4 rf5 vss sky130_fd_pr__res_high_po w=0.69 l=170
xrff rf5 vhf vss sky130_fd_pr__res_high_po w=0.69 l=170
xcf vhf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, a pole near 170 kHz, well above the wake's time scale

* TAIL
xm61a cs vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ three bias units, 1.0 uA at -40 C, so the slew rate into the Miller capacitor stays near 0.7 V/us
xm61b cs vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm61c cs vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* INPUT PAIR
xm62a n1 vhf cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ two units a side in weak inversion, so VSG stays near the threshold and the tail keeps 0.18 V at sf, -40 C; the well at cs removes the body effect
xm62b n1 vhf cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xm63a nd fb cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ feedback side, on the mirror's diode
xm63b nd fb cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* MIRROR LOAD
xm64 nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=4 as=4 pd=17 ps=17 $ 128 um2 a device for its flicker noise
xm65 n1 nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=4 as=4 pd=17 ps=17

* SECOND STAGE
xm66 vo n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 $ near the mirror's density at tt, so n1 sits close to nd
xm67a vo vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ seven units of half the vbp unit's area, 0.9 uA left in m66 at sf, -40 C with the bias at 1/1.26; the small gate area keeps the pre-regulator's phase margin
xm67b vo vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm67c vo vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm67d vo vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm67e vo vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm67f vo vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xm67g vo vbp vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* COMPENSATION
xrza n1 rz1 vss sky130_fd_pr__res_high_po w=0.69 l=180 $ nulling resistor, about 250 kohm, whose zero offsets the pole of the 2 pF load at the middle code
xrzb rz1 rz2 vss sky130_fd_pr__res_high_po w=0.69 l=180
xrzc rz2 nz vss sky130_fd_pr__res_high_po w=0.69 l=180
xcm nz vo sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ Miller capacitor, about 1.5 pF, its lower plate on vo
xco vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, holds vo against vreg above the loop's crossover

* POWER-DOWN CLAMPS
xm69 vo pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switch, the ladder and the capacitors to empty
xm71 n1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ n1 has no DC path of its own with the tail off

* WIRE LOAD ESTIMATE
cw_vhf vhf vss 5f
cw_cs cs vss 10f
cw_n1 n1 vss 10f
cw_nd nd vss 5f
cw_nz nz vss 5f
cw_vo vo vss 30f
.ends mulvref_buffer_amplifier

.subckt mulvref_buffer_ladder vo vss fb pd vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 selb32 selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47 selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61 selb62 selb63

* LADDER
xrl0 rb1 vss vss sky130_fd_pr__res_high_po w=0.69 l=3.5 $ bottom part, 296 units; every part is made of this one unit, so the heads, which have no temperature coefficient, are the same share everywhere and the tap ratios are counts
xrl1 rb2 rb1 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl2 rb3 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl3 rb4 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl4 rb5 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl5 rb6 rb5 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl6 rb7 rb6 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl7 rb8 rb7 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl8 rb9 rb8 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl9 rb10 rb9 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl10 rb11 rb10 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl11 rb12 rb11 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl12 rb13 rb12 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl13 rb14 rb13 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl14 rb15 rb14 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl15 rb16 rb15 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl16 rb17 rb16 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl17 rb18 rb17 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl18 rb19 rb18 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl19 rb20 rb19 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl20 rb21 rb20 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl21 rb22 rb21 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl22 rb23 rb22 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl23 rb24 rb23 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl24 rb25 rb24 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl25 rb26 rb25 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl26 rb27 rb26 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl27 rb28 rb27 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl28 rb29 rb28 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl29 rb30 rb29 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl30 rb31 rb30 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl31 rb32 rb31 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl32 rb33 rb32 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl33 rb34 rb33 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl34 rb35 rb34 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl35 rb36 rb35 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl36 rb37 rb36 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl37 rb38 rb37 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl38 rb39 rb38 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl39 rb40 rb39 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl40 rb41 rb40 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl41 rb42 rb41 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl42 rb43 rb42 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl43 rb44 rb43 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl44 rb45 rb44 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl45 rb46 rb45 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl46 rb47 rb46 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl47 rb48 rb47 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl48 rb49 rb48 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl49 rb50 rb49 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl50 rb51 rb50 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl51 rb52 rb51 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl52 rb53 rb52 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl53 rb54 rb53 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl54 rb55 rb54 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl55 rb56 rb55 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl56 rb57 rb56 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl57 rb58 rb57 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl58 rb59 rb58 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl59 rb60 rb59 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl60 rb61 rb60 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl61 rb62 rb61 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl62 rb63 rb62 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl63 rb64 rb63 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl64 rb65 rb64 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl65 rb66 rb65 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl66 rb67 rb66 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl67 rb68 rb67 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl68 rb69 rb68 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl69 rb70 rb69 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl70 rb71 rb70 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl71 rb72 rb71 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl72 rb73 rb72 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl73 rb74 rb73 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl74 rb75 rb74 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl75 rb76 rb75 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl76 rb77 rb76 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl77 rb78 rb77 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl78 rb79 rb78 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl79 rb80 rb79 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl80 rb81 rb80 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl81 rb82 rb81 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl82 rb83 rb82 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl83 rb84 rb83 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl84 rb85 rb84 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl85 rb86 rb85 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl86 rb87 rb86 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl87 rb88 rb87 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl88 rb89 rb88 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl89 rb90 rb89 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl90 rb91 rb90 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl91 rb92 rb91 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl92 rb93 rb92 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl93 rb94 rb93 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl94 rb95 rb94 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl95 rb96 rb95 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl96 rb97 rb96 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl97 rb98 rb97 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl98 rb99 rb98 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl99 rb100 rb99 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl100 rb101 rb100 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl101 rb102 rb101 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl102 rb103 rb102 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl103 rb104 rb103 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl104 rb105 rb104 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl105 rb106 rb105 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl106 rb107 rb106 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl107 rb108 rb107 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl108 rb109 rb108 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl109 rb110 rb109 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl110 rb111 rb110 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl111 rb112 rb111 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl112 rb113 rb112 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl113 rb114 rb113 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl114 rb115 rb114 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl115 rb116 rb115 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl116 rb117 rb116 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl117 rb118 rb117 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl118 rb119 rb118 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl119 rb120 rb119 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl120 rb121 rb120 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl121 rb122 rb121 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl122 rb123 rb122 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl123 rb124 rb123 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl124 rb125 rb124 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl125 rb126 rb125 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl126 rb127 rb126 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl127 rb128 rb127 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl128 rb129 rb128 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl129 rb130 rb129 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl130 rb131 rb130 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl131 rb132 rb131 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl132 rb133 rb132 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl133 rb134 rb133 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl134 rb135 rb134 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl135 rb136 rb135 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl136 rb137 rb136 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl137 rb138 rb137 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl138 rb139 rb138 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl139 rb140 rb139 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl140 rb141 rb140 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl141 rb142 rb141 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl142 rb143 rb142 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl143 rb144 rb143 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl144 rb145 rb144 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl145 rb146 rb145 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl146 rb147 rb146 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl147 rb148 rb147 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl148 rb149 rb148 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl149 rb150 rb149 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl150 rb151 rb150 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl151 rb152 rb151 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl152 rb153 rb152 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl153 rb154 rb153 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl154 rb155 rb154 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl155 rb156 rb155 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl156 rb157 rb156 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl157 rb158 rb157 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl158 rb159 rb158 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl159 rb160 rb159 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl160 rb161 rb160 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl161 rb162 rb161 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl162 rb163 rb162 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl163 rb164 rb163 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl164 rb165 rb164 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl165 rb166 rb165 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl166 rb167 rb166 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl167 rb168 rb167 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl168 rb169 rb168 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl169 rb170 rb169 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl170 rb171 rb170 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl171 rb172 rb171 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl172 rb173 rb172 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl173 rb174 rb173 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl174 rb175 rb174 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl175 rb176 rb175 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl176 rb177 rb176 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl177 rb178 rb177 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl178 rb179 rb178 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl179 rb180 rb179 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl180 rb181 rb180 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl181 rb182 rb181 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl182 rb183 rb182 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl183 rb184 rb183 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl184 rb185 rb184 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl185 rb186 rb185 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl186 rb187 rb186 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl187 rb188 rb187 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl188 rb189 rb188 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl189 rb190 rb189 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl190 rb191 rb190 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl191 rb192 rb191 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl192 rb193 rb192 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl193 rb194 rb193 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl194 rb195 rb194 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl195 rb196 rb195 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl196 rb197 rb196 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl197 rb198 rb197 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl198 rb199 rb198 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl199 rb200 rb199 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl200 rb201 rb200 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl201 rb202 rb201 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl202 rb203 rb202 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl203 rb204 rb203 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl204 rb205 rb204 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl205 rb206 rb205 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl206 rb207 rb206 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl207 rb208 rb207 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl208 rb209 rb208 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl209 rb210 rb209 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl210 rb211 rb210 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl211 rb212 rb211 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl212 rb213 rb212 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl213 rb214 rb213 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl214 rb215 rb214 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl215 rb216 rb215 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl216 rb217 rb216 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl217 rb218 rb217 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl218 rb219 rb218 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl219 rb220 rb219 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl220 rb221 rb220 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl221 rb222 rb221 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl222 rb223 rb222 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl223 rb224 rb223 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl224 rb225 rb224 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl225 rb226 rb225 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl226 rb227 rb226 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl227 rb228 rb227 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl228 rb229 rb228 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl229 rb230 rb229 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl230 rb231 rb230 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl231 rb232 rb231 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl232 rb233 rb232 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl233 rb234 rb233 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl234 rb235 rb234 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl235 rb236 rb235 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl236 rb237 rb236 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl237 rb238 rb237 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl238 rb239 rb238 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl239 rb240 rb239 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl240 rb241 rb240 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl241 rb242 rb241 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl242 rb243 rb242 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl243 rb244 rb243 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl244 rb245 rb244 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl245 rb246 rb245 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl246 rb247 rb246 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl247 rb248 rb247 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl248 rb249 rb248 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl249 rb250 rb249 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl250 rb251 rb250 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl251 rb252 rb251 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl252 rb253 rb252 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl253 rb254 rb253 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl254 rb255 rb254 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl255 rb256 rb255 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl256 rb257 rb256 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl257 rb258 rb257 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl258 rb259 rb258 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl259 rb260 rb259 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl260 rb261 rb260 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl261 rb262 rb261 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl262 rb263 rb262 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl263 rb264 rb263 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl264 rb265 rb264 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl265 rb266 rb265 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl266 rb267 rb266 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl267 rb268 rb267 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl268 rb269 rb268 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl269 rb270 rb269 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl270 rb271 rb270 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl271 rb272 rb271 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl272 rb273 rb272 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl273 rb274 rb273 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl274 rb275 rb274 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl275 rb276 rb275 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl276 rb277 rb276 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl277 rb278 rb277 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl278 rb279 rb278 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl279 rb280 rb279 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl280 rb281 rb280 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl281 rb282 rb281 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl282 rb283 rb282 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl283 rb284 rb283 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl284 rb285 rb284 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl285 rb286 rb285 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl286 rb287 rb286 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl287 rb288 rb287 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl288 rb289 rb288 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl289 rb290 rb289 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl290 rb291 rb290 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl291 rb292 rb291 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl292 rb293 rb292 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl293 rb294 rb293 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl294 rb295 rb294 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl295 t0 rb295 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl296 t1 t0 vss sky130_fd_pr__res_high_po w=0.69 l=3.5 $ 63 segments between tap 0 and tap 63, one unit each
xrl297 t2 t1 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl298 t3 t2 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl299 t4 t3 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl300 t5 t4 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl301 t6 t5 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl302 t7 t6 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl303 t8 t7 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl304 t9 t8 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl305 t10 t9 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl306 t11 t10 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl307 t12 t11 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl308 t13 t12 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl309 t14 t13 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl310 t15 t14 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl311 t16 t15 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl312 t17 t16 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl313 t18 t17 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl314 t19 t18 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl315 t20 t19 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl316 t21 t20 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl317 t22 t21 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl318 t23 t22 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl319 t24 t23 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl320 t25 t24 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl321 t26 t25 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl322 t27 t26 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl323 t28 t27 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl324 t29 t28 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl325 t30 t29 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl326 t31 t30 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl327 fb t31 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl328 t33 fb vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl329 t34 t33 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl330 t35 t34 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl331 t36 t35 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl332 t37 t36 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl333 t38 t37 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl334 t39 t38 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl335 t40 t39 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl336 t41 t40 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl337 t42 t41 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl338 t43 t42 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl339 t44 t43 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl340 t45 t44 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl341 t46 t45 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl342 t47 t46 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl343 t48 t47 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl344 t49 t48 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl345 t50 t49 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl346 t51 t50 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl347 t52 t51 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl348 t53 t52 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl349 t54 t53 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl350 t55 t54 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl351 t56 t55 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl352 t57 t56 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl353 t58 t57 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl354 t59 t58 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl355 t60 t59 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl356 t61 t60 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl357 t62 t61 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl358 t63 t62 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl359 rt1 t63 vss sky130_fd_pr__res_high_po w=0.69 l=3.5 $ top part, eight units, so that tap 63 sits below vo
xrl360 rt2 rt1 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl361 rt3 rt2 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl362 rt4 rt3 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl363 rt5 rt4 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl364 rt6 rt5 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl365 rt7 rt6 vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xrl366 vo rt7 vss sky130_fd_pr__res_high_po w=0.69 l=3.5

* TAP SWITCHES
xmn0 t0 sel0 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ NMOS half, on with sel high
xmp0 t0 selb0 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ PMOS half, its well at vo, above every tap
xmn1 t1 sel1 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp1 t1 selb1 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn2 t2 sel2 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp2 t2 selb2 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn3 t3 sel3 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp3 t3 selb3 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn4 t4 sel4 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp4 t4 selb4 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn5 t5 sel5 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp5 t5 selb5 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn6 t6 sel6 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp6 t6 selb6 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn7 t7 sel7 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp7 t7 selb7 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn8 t8 sel8 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp8 t8 selb8 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn9 t9 sel9 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp9 t9 selb9 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn10 t10 sel10 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp10 t10 selb10 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn11 t11 sel11 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp11 t11 selb11 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn12 t12 sel12 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp12 t12 selb12 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn13 t13 sel13 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp13 t13 selb13 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn14 t14 sel14 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp14 t14 selb14 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn15 t15 sel15 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp15 t15 selb15 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn16 t16 sel16 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp16 t16 selb16 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn17 t17 sel17 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp17 t17 selb17 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn18 t18 sel18 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp18 t18 selb18 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn19 t19 sel19 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp19 t19 selb19 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn20 t20 sel20 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp20 t20 selb20 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn21 t21 sel21 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp21 t21 selb21 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn22 t22 sel22 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp22 t22 selb22 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn23 t23 sel23 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp23 t23 selb23 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn24 t24 sel24 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp24 t24 selb24 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn25 t25 sel25 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp25 t25 selb25 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn26 t26 sel26 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp26 t26 selb26 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn27 t27 sel27 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp27 t27 selb27 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn28 t28 sel28 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp28 t28 selb28 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn29 t29 sel29 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp29 t29 selb29 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn30 t30 sel30 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp30 t30 selb30 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn31 t31 sel31 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp31 t31 selb31 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn32 fb sel32 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp32 fb selb32 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn33 t33 sel33 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp33 t33 selb33 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn34 t34 sel34 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp34 t34 selb34 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn35 t35 sel35 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp35 t35 selb35 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn36 t36 sel36 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp36 t36 selb36 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn37 t37 sel37 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp37 t37 selb37 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn38 t38 sel38 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp38 t38 selb38 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn39 t39 sel39 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp39 t39 selb39 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn40 t40 sel40 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp40 t40 selb40 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn41 t41 sel41 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp41 t41 selb41 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn42 t42 sel42 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp42 t42 selb42 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn43 t43 sel43 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp43 t43 selb43 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn44 t44 sel44 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp44 t44 selb44 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn45 t45 sel45 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp45 t45 selb45 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn46 t46 sel46 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp46 t46 selb46 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn47 t47 sel47 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp47 t47 selb47 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn48 t48 sel48 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp48 t48 selb48 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn49 t49 sel49 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp49 t49 selb49 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn50 t50 sel50 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp50 t50 selb50 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn51 t51 sel51 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp51 t51 selb51 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn52 t52 sel52 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp52 t52 selb52 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn53 t53 sel53 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp53 t53 selb53 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn54 t54 sel54 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp54 t54 selb54 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn55 t55 sel55 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp55 t55 selb55 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn56 t56 sel56 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp56 t56 selb56 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn57 t57 sel57 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp57 t57 selb57 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn58 t58 sel58 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp58 t58 selb58 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn59 t59 sel59 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp59 t59 selb59 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn60 t60 sel60 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp60 t60 selb60 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn61 t61 sel61 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp61 t61 selb61 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn62 t62 sel62 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp62 t62 selb62 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmn63 t63 sel63 vt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmp63 t63 selb63 vt vo sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* OUTPUT FILTER
xroa vt ro1 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ about 240 kohm, so the load pole at the middle code sits close to its zero, and the gate and well coupling of the 64 switches reaches the pin filtered
xrob ro1 ro2 vss sky130_fd_pr__res_high_po w=0.69 l=170
xroc ro2 vref vss sky130_fd_pr__res_high_po w=0.69 l=170
xcout vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ about 2.5 pF beside the 2 pF load

* POWER-DOWN CLAMPS
xm68 vref pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum switches, only leakage to hold
xm70 fb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* WIRE LOAD ESTIMATE
cw_fb fb vss 10f
cw_vt vt vss 20f
cw_vref vref vss 20f
.ends mulvref_buffer_ladder
