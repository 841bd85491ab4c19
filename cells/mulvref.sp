* mulvref
.subckt mulvref vdd vss pd vref
xprereg vdd vss vbn vref ng nb vreg vreg mulvref_prereg
xibias vreg vss vbn vbp mulvref_ibias
xcore vreg vss vbn vbp vref pd top mulvref_core
xstartup vdd vss vbn vref pd top mulvref_startup
xpdsw vdd vss pd ng nb vref vbn vbp vreg vref mulvref_pdsw
.ends mulvref
