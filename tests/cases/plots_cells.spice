* The cells of bench temp
* ilmref, extracted by Magic
.subckt ilmref vdd vss vref
.ends
