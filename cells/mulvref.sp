* mulvref
.subckt mulvref vdd vss pd vref
xprereg vdd vss vbn top vset ng nb vreg vreg mulvref_prereg
* DRIFT FIELD AT ITS MIDDLE CODE, THERM1 TO THERM7 HIGH
xibias vreg vss vbw vbn vbp vreg vreg vreg vreg vreg vreg vreg
+ vss vss vss vss vss vss vss vss mulvref_ibias
xcore vreg vss vbp vref pdi top mulvref_core
xstartup vdd vss ng nb vbw vbn vset vreg vref pdi mulvref_startup
xpdsw vdd vss pd ng nb vset vbw vbn vbp vreg vref pdi mulvref_pdsw
.ends mulvref
