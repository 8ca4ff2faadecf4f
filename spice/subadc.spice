.subckt subadc inp inn tap3 tap5 tap7 tap9 tap11 tap13 lat d0 d1 d2 d3 d4 d5 vdda vssa
* unit m compares against taps 8+m and 8-m, thresholds m Vref/8
x0 inp inn tap3 tap13 lat d0 d0b vdda vssa comparator
x1 inp inn tap5 tap11 lat d1 d1b vdda vssa comparator
x2 inp inn tap7 tap9 lat d2 d2b vdda vssa comparator
x3 inp inn tap9 tap7 lat d3 d3b vdda vssa comparator
x4 inp inn tap11 tap5 lat d4 d4b vdda vssa comparator
x5 inp inn tap13 tap3 lat d5 d5b vdda vssa comparator
.ends
