* ---------------------------------------------------------------------------
* ilmref.spice    170 mV fractional band-gap reference, top cell
* ---------------------------------------------------------------------------
.subckt ilmref vdd vss vref vref_buf trim4 trim3 trim2 trim1 trim0

* nkick, nsrc, nb, the trim segment drains and the buffer's ntail, n1 and
* ncc are brought up to the top, where the layout labels them
Xstartup vdd vss pgate ngate nkick ilmref_startup
Xbias    vdd vss pgate ngate nsrc  ilmref_bias
Xmirror  vdd pgate ia vref         ilmref_mirror
Xtrim    vdd vss pgate vref trim4 trim3 trim2 trim1 trim0
+        nsign nseg3 nseg2 nseg1 nseg0 ilmref_trim
Xcore    ia vref vss nb            ilmref_core

* unity gain, the feedback gate on vref_buf
Xbuffer  vdd vss pgate vref vref_buf vref_buf ntail n1 ncc ilmref_buffer

.ends ilmref
