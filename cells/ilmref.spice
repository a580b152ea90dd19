* ---------------------------------------------------------------------------
* ilmref.spice    170 mV fractional band-gap reference, top cell
* ---------------------------------------------------------------------------
.subckt ilmref vdd vss vref

Xstartup vdd vss pgate ngate ilmref_startup
Xbias    vdd vss pgate ngate ilmref_bias
Xmirror  vdd pgate ia vref   ilmref_mirror
Xcore    ia vref vss         ilmref_core

* estimated wire loads until the layout exists
Cw_pgate pgate vss 40f
Cw_ngate ngate vss 20f
Cw_ia    ia    vss 30f
Cw_vref  vref  vss 30f

.ends ilmref
