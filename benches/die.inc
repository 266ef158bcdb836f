* ----------------------------------------------------------------------------
* die.inc  the IP on a die bench, every pin on the board's nets
* ----------------------------------------------------------------------------
* The three supplies on vdd, the three grounds on the board's ground; LS is
* the whole degeneration (the top's default ls).

Xip   rfin rfout vref code4 code3 code2 code1 code0 swap cmp
+     vdd vdd vdd 0 0 0 pelwideband
