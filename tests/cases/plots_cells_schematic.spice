* The cells of bench temp
* ilmref
.subckt ilmref vdd vss vref
.ends
