.include suntrim_bmref.spice
.include suntrim_trim.spice

.subckt suntrim_core vdda vss en code0 code1 code2 code3 code4 code5 itrim
xreference vdda vss en vbp vbn suntrim_bmref
xtrim vdda vss en code0 code1 code2 code3 code4 code5 vbp itrim suntrim_trim
.ends suntrim_core
