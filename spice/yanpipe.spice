* yanpipe top level

.subckt yanpipe vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n test_mode
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdda vssa vddd vssd

* clocks and bias
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdda vssa clkgen
xbias ibias ib_sha ib_mdac1 ib_mdac2 vdda vssa bias

* reset also presets the OTAs' common-mode control
xrstinv rst_n rst vdda vssa reset_inverter

* reference decoupling, 20 pF each on the references and vcm, 5 pF on vcmi
xdecp vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdecn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdecm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdeci vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=3

* one ladder for all 27 comparators
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder

* front end and first stage; sub1 decides as ph2 ends, with the mdac1 sample
xsha vinp vinn shap shan ph1 ph1b ph1e ph1eb ph2 ph2b vcm vcmi ib_sha rst vdda vssa sha
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lat2 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 vdda vssa subadc
xmdac1 shap shan res1p res1n d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vrefp vrefn vcm vcmi ib_mdac1 rst vdda vssa mdac

* second stage, clocked the other way round
xsub2 res1p res1n tap3 tap5 tap7 tap9 tap11 tap13 lat1 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 vdda vssa subadc
xmdac2 res1p res1n res2p res2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrefp vrefn vcm vcmi ib_mdac2 rst vdda vssa mdac

* back-end flash
xflash res2p res2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lat2
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 vdda vssa flash

* correction logic on its own supply
xlogic clk rst_n test_mode d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vddd vssd rsd_logic

* estimated clock and residue wiring
cwph1 ph1 vssa 40f
cwph1b ph1b vssa 40f
cwph2 ph2 vssa 40f
cwph2b ph2b vssa 40f
cwlat1 lat1 vssa 30f
cwlat2 lat2 vssa 60f
cwshap shap vssa 20f
cwshan shan vssa 20f
cwr1p res1p vssa 20f
cwr1n res1n vssa 20f
cwr2p res2p vssa 30f
cwr2n res2n vssa 30f
.ends yanpipe
