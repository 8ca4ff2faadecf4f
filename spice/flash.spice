.subckt flash inp inn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lat d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdda vssa
* unit m compares against taps 8+m and 8-m, thresholds m Vref/8
x0 inp inn tap1 tap15 lat d0 d0b vdda vssa comparator
x1 inp inn tap2 tap14 lat d1 d1b vdda vssa comparator
x2 inp inn tap3 tap13 lat d2 d2b vdda vssa comparator
x3 inp inn tap4 tap12 lat d3 d3b vdda vssa comparator
x4 inp inn tap5 tap11 lat d4 d4b vdda vssa comparator
x5 inp inn tap6 tap10 lat d5 d5b vdda vssa comparator
x6 inp inn tap7 tap9 lat d6 d6b vdda vssa comparator
x7 inp inn tap8 tap8 lat d7 d7b vdda vssa comparator
x8 inp inn tap9 tap7 lat d8 d8b vdda vssa comparator
x9 inp inn tap10 tap6 lat d9 d9b vdda vssa comparator
x10 inp inn tap11 tap5 lat d10 d10b vdda vssa comparator
x11 inp inn tap12 tap4 lat d11 d11b vdda vssa comparator
x12 inp inn tap13 tap3 lat d12 d12b vdda vssa comparator
x13 inp inn tap14 tap2 lat d13 d13b vdda vssa comparator
x14 inp inn tap15 tap1 lat d14 d14b vdda vssa comparator
.ends
