* mulvref_shift, written by cells/mulvref_shift.py
.subckt mulvref_shift vdd vss vccd pd ng t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9

* VCCD ABSENT
* absent is high only while vccd is below about one threshold voltage, and then holds every latch at the zero code.
xcopy absent ng vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ about 35 nA at tt, the only standing current. A narrow device copies more than its W/L
xsense absent vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhold absent pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ ng is at vdd in power-down, so absent needs a holder
cwabsent absent vss 10f $ wire along the ten bits

* A write pulls one side of the latch low through set or clear, and the other side rises later through
* the weak PMOS. Both lines of a bit are then low for a while, which keeps a skew of up to 15 ns
* between bits from closing a third tap in the decoders.

* BIT 0
xinp0 tb0 t0 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn0 tb0 t0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ L 1 um, for a low leakage from vccd at 125 C
xlatchp0 q0 qb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 6.5 uA at fs, -40 C and 3.6 V
xlatchpb0 qb0 q0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn0 q0 qb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb0 qb0 q0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset0 qb0 t0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ 64 uA at fs, -40 C and 1.62 V, ten times the latch PMOS. At L 0.5 um the ten of a held code leak 28 nA at sf and 125 C in power-down
xclear0 q0 tb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset0 q0 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb0 tb0 vss 1f

* BIT 1
xinp1 tb1 t1 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn1 tb1 t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp1 q1 qb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb1 qb1 q1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn1 q1 qb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb1 qb1 q1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset1 qb1 t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear1 q1 tb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset1 q1 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb1 tb1 vss 1f

* BIT 2
xinp2 tb2 t2 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn2 tb2 t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp2 q2 qb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb2 qb2 q2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn2 q2 qb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb2 qb2 q2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset2 qb2 t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear2 q2 tb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset2 q2 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb2 tb2 vss 1f

* BIT 3
xinp3 tb3 t3 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn3 tb3 t3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp3 q3 qb3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb3 qb3 q3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn3 q3 qb3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb3 qb3 q3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset3 qb3 t3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear3 q3 tb3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset3 q3 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb3 tb3 vss 1f

* BIT 4
xinp4 tb4 t4 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn4 tb4 t4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp4 q4 qb4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb4 qb4 q4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn4 q4 qb4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb4 qb4 q4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset4 qb4 t4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear4 q4 tb4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset4 q4 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb4 tb4 vss 1f

* BIT 5
xinp5 tb5 t5 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn5 tb5 t5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp5 q5 qb5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb5 qb5 q5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn5 q5 qb5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb5 qb5 q5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset5 qb5 t5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear5 q5 tb5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset5 q5 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb5 tb5 vss 1f

* BIT 6
xinp6 tb6 t6 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn6 tb6 t6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp6 q6 qb6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb6 qb6 q6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn6 q6 qb6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb6 qb6 q6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset6 qb6 t6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear6 q6 tb6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset6 q6 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb6 tb6 vss 1f

* BIT 7
xinp7 tb7 t7 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn7 tb7 t7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp7 q7 qb7 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb7 qb7 q7 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn7 q7 qb7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb7 qb7 q7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset7 qb7 t7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear7 q7 tb7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset7 q7 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb7 tb7 vss 1f

* BIT 8
xinp8 tb8 t8 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn8 tb8 t8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp8 q8 qb8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb8 qb8 q8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn8 q8 qb8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb8 qb8 q8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset8 qb8 t8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear8 q8 tb8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset8 q8 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb8 tb8 vss 1f

* BIT 9
xinp9 tb9 t9 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinn9 tb9 t9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchp9 q9 qb9 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchpb9 qb9 q9 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchn9 q9 qb9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlatchnb9 qb9 q9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xset9 qb9 t9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xclear9 q9 tb9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreset9 q9 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
cwtb9 tb9 vss 1f

.ends mulvref_shift
