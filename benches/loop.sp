OTA loop gains in the amplify phase of the SHA, MDAC1 and MDAC2
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* bias current and references
iref vdda ibext 20u
rref ibext vdda 50meg
cref ibext vssa 1p
rpin ibext ibin 1k
xbias ibin ib_sha ib_m1 ib_m2 vdda vssa bias
vvrefp vrefp_src 0 1.1
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0.5
rvrefn vrefn_src vrefn 10
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 10
vvcmi vcmi_src 0 1.0
rvcmi vcmi_src vcmi 10

* the ladder, for the comparators that load each stage; lo holds every strobe
* low, which is where the comparators sit while their stage amplifies
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder

* static clocks: hi and lo close or open a tgate
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

* sha holding: 0.4 pF flipped around the ota
xota_sha tp_sha tn_sha op_sha on_sha cmc_sha ib_sha vcmref_sha bn1_sha bn2_sha bn1_sha bn2_sha bp1_sha bp2_sha bp1_sha bp2_sha bnc_sha bnc_sha bpc_sha bpc_sha vdda vssa ota
.nodeset v(op_sha)=0.8 v(on_sha)=0.8 v(tp_sha)=1.0 v(tn_sha)=1.0
vdp_sha yp_sha op_sha dc 0 ac 0
vdn_sha yn_sha on_sha dc 0 ac 0
idp_sha 0 op_sha dc 0 ac 0
idn_sha 0 on_sha dc 0 ac 0
xcmfb_sha yp_sha yn_sha cmf_sha vcm vcmref_sha lo hi hi lo vdda vssa cmfb
vc_sha cmc_sha cmf_sha dc 0 ac 0
ic_sha 0 cmf_sha dc 0 ac 0
* dc paths for the ac runs: cmc as the settled switched-capacitor cmfb leaves it,
* inputs 0.2 V above the opposite output, both open above a millihertz
ecm_sha cmx_sha 0 vol='v(vcmref_sha) + (v(yp_sha) + v(yn_sha))/2 - v(vcm)'
lcm_sha cmx_sha cmc_sha 1e9
vsp_sha sp_sha yn_sha dc 0.2
lsp_sha sp_sha tp_sha 1e9
vsn_sha sn_sha yp_sha dc 0.2
lsn_sha sn_sha tn_sha 1e9
xcsp_sha tn_sha bcp_sha sky130_fd_pr__cap_mim_m3_1 W=13.96 L=13.96 MF=1 m=1
xsfp_sha bcp_sha yp_sha hi lo vdda vssa tgate
xsip_sha bcp_sha vcm lo hi vdda vssa tgate
xstp_sha tn_sha vcmi lo hi vdda vssa tgate
xcsn_sha tp_sha bcn_sha sky130_fd_pr__cap_mim_m3_1 W=13.96 L=13.96 MF=1 m=1
xsfn_sha bcn_sha yn_sha hi lo vdda vssa tgate
xsin_sha bcn_sha vcm lo hi vdda vssa tgate
xstn_sha tp_sha vcmi lo hi vdda vssa tgate
* load: mdac1 sampling and six sub-adc comparators
xsc0p_sha tsp_sha bs0p_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss0p_sha bs0p_sha yp_sha hi lo vdda vssa tgate
xsr0p_sha bs0p_sha vcm lo hi vdda vssa tgate
xsc1p_sha tsp_sha bs1p_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss1p_sha bs1p_sha yp_sha hi lo vdda vssa tgate
xsr1p_sha bs1p_sha vcm lo hi vdda vssa tgate
xsc2p_sha tsp_sha bs2p_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss2p_sha bs2p_sha yp_sha hi lo vdda vssa tgate
xsr2p_sha bs2p_sha vcm lo hi vdda vssa tgate
xsc3p_sha tsp_sha bs3p_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss3p_sha bs3p_sha yp_sha hi lo vdda vssa tgate
xsr3p_sha bs3p_sha vcm lo hi vdda vssa tgate
xsstp_sha tsp_sha vcmi hi lo vdda vssa tgate
xsub_sha yp_sha yn_sha tap3 tap5 tap7 tap9 tap11 tap13 lo dsha0 dsha1 dsha2 dsha3 dsha4 dsha5 vdda vssa subadc
xsc0n_sha tsn_sha bs0n_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss0n_sha bs0n_sha yn_sha hi lo vdda vssa tgate
xsr0n_sha bs0n_sha vcm lo hi vdda vssa tgate
xsc1n_sha tsn_sha bs1n_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss1n_sha bs1n_sha yn_sha hi lo vdda vssa tgate
xsr1n_sha bs1n_sha vcm lo hi vdda vssa tgate
xsc2n_sha tsn_sha bs2n_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss2n_sha bs2n_sha yn_sha hi lo vdda vssa tgate
xsr2n_sha bs2n_sha vcm lo hi vdda vssa tgate
xsc3n_sha tsn_sha bs3n_sha sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss3n_sha bs3n_sha yn_sha hi lo vdda vssa tgate
xsr3n_sha bs3n_sha vcm lo hi vdda vssa tgate
xsstn_sha tsn_sha vcmi hi lo vdda vssa tgate

* mdac1 amplifying: cf and three dac units per side
xota_m1 tp_m1 tn_m1 op_m1 on_m1 cmc_m1 ib_m1 vcmref_m1 bno1_m1 bno2_m1 pcg1_m1 pcg2_m1 bpo1_m1 bpo2_m1 ncg1_m1 ncg2_m1 bnco_m1 bnci_m1 bpco_m1 bpci_m1 vdda vssa ota
.nodeset v(op_m1)=0.8 v(on_m1)=0.8 v(tp_m1)=1.0 v(tn_m1)=1.0
vdp_m1 yp_m1 op_m1 dc 0 ac 0
vdn_m1 yn_m1 on_m1 dc 0 ac 0
idp_m1 0 op_m1 dc 0 ac 0
idn_m1 0 on_m1 dc 0 ac 0
xcmfb_m1 yp_m1 yn_m1 cmf_m1 vcm vcmref_m1 lo hi hi lo vdda vssa cmfb
vc_m1 cmc_m1 cmf_m1 dc 0 ac 0
ic_m1 0 cmf_m1 dc 0 ac 0
ecm_m1 cmx_m1 0 vol='v(vcmref_m1) + (v(yp_m1) + v(yn_m1))/2 - v(vcm)'
lcm_m1 cmx_m1 cmc_m1 1e9
vsp_m1 sp_m1 yn_m1 dc 0.2
lsp_m1 sp_m1 tp_m1 1e9
vsn_m1 sn_m1 yp_m1 dc 0.2
lsn_m1 sn_m1 tn_m1 1e9
vbn1 pcg1_m1 bno1_m1 dc 0 ac 0
ibn1 0 bno1_m1 dc 0 ac 0
vbn2 pcg2_m1 bno2_m1 dc 0 ac 0
ibn2 0 bno2_m1 dc 0 ac 0
vbp1 ncg1_m1 bpo1_m1 dc 0 ac 0
ibp1 0 bpo1_m1 dc 0 ac 0
vbp2 ncg2_m1 bpo2_m1 dc 0 ac 0
ibp2 0 bpo2_m1 dc 0 ac 0
vbnc bnci_m1 bnco_m1 dc 0 ac 0
ibnc 0 bnco_m1 dc 0 ac 0
vbpc bpci_m1 bpco_m1 dc 0 ac 0
ibpc 0 bpco_m1 dc 0 ac 0
xcfp_m1 tn_m1 bfp_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsfp_m1 bfp_m1 yp_m1 hi lo vdda vssa tgate
xsip_m1 bfp_m1 vcm lo hi vdda vssa tgate
xcd0p_m1 tn_m1 bd0p_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd0p_m1 bd0p_m1 vrefp hi lo vdda vssa tgate
xsx0p_m1 bd0p_m1 vcm lo hi vdda vssa tgate
xcd1p_m1 tn_m1 bd1p_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd1p_m1 bd1p_m1 vcm hi lo vdda vssa tgate
xsx1p_m1 bd1p_m1 vcm lo hi vdda vssa tgate
xcd2p_m1 tn_m1 bd2p_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd2p_m1 bd2p_m1 vrefn hi lo vdda vssa tgate
xsx2p_m1 bd2p_m1 vcm lo hi vdda vssa tgate
xstp_m1 tn_m1 vcmi lo hi vdda vssa tgate
xcfn_m1 tp_m1 bfn_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsfn_m1 bfn_m1 yn_m1 hi lo vdda vssa tgate
xsin_m1 bfn_m1 vcm lo hi vdda vssa tgate
xcd0n_m1 tp_m1 bd0n_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd0n_m1 bd0n_m1 vrefn hi lo vdda vssa tgate
xsx0n_m1 bd0n_m1 vcm lo hi vdda vssa tgate
xcd1n_m1 tp_m1 bd1n_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd1n_m1 bd1n_m1 vcm hi lo vdda vssa tgate
xsx1n_m1 bd1n_m1 vcm lo hi vdda vssa tgate
xcd2n_m1 tp_m1 bd2n_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd2n_m1 bd2n_m1 vrefp hi lo vdda vssa tgate
xsx2n_m1 bd2n_m1 vcm lo hi vdda vssa tgate
xstn_m1 tp_m1 vcmi lo hi vdda vssa tgate
* load: mdac2 sampling and six sub-adc comparators
xsc0p_m1 tsp_m1 bs0p_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss0p_m1 bs0p_m1 yp_m1 hi lo vdda vssa tgate
xsr0p_m1 bs0p_m1 vcm lo hi vdda vssa tgate
xsc1p_m1 tsp_m1 bs1p_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss1p_m1 bs1p_m1 yp_m1 hi lo vdda vssa tgate
xsr1p_m1 bs1p_m1 vcm lo hi vdda vssa tgate
xsc2p_m1 tsp_m1 bs2p_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss2p_m1 bs2p_m1 yp_m1 hi lo vdda vssa tgate
xsr2p_m1 bs2p_m1 vcm lo hi vdda vssa tgate
xsc3p_m1 tsp_m1 bs3p_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss3p_m1 bs3p_m1 yp_m1 hi lo vdda vssa tgate
xsr3p_m1 bs3p_m1 vcm lo hi vdda vssa tgate
xsstp_m1 tsp_m1 vcmi hi lo vdda vssa tgate
xsub_m1 yp_m1 yn_m1 tap3 tap5 tap7 tap9 tap11 tap13 lo dm1_0 dm1_1 dm1_2 dm1_3 dm1_4 dm1_5 vdda vssa subadc
xsc0n_m1 tsn_m1 bs0n_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss0n_m1 bs0n_m1 yn_m1 hi lo vdda vssa tgate
xsr0n_m1 bs0n_m1 vcm lo hi vdda vssa tgate
xsc1n_m1 tsn_m1 bs1n_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss1n_m1 bs1n_m1 yn_m1 hi lo vdda vssa tgate
xsr1n_m1 bs1n_m1 vcm lo hi vdda vssa tgate
xsc2n_m1 tsn_m1 bs2n_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss2n_m1 bs2n_m1 yn_m1 hi lo vdda vssa tgate
xsr2n_m1 bs2n_m1 vcm lo hi vdda vssa tgate
xsc3n_m1 tsn_m1 bs3n_m1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xss3n_m1 bs3n_m1 yn_m1 hi lo vdda vssa tgate
xsr3n_m1 bs3n_m1 vcm lo hi vdda vssa tgate
xsstn_m1 tsn_m1 vcmi hi lo vdda vssa tgate

* mdac2 amplifying: cf and three dac units per side
xota_m2 tp_m2 tn_m2 op_m2 on_m2 cmc_m2 ib_m2 vcmref_m2 bn1_m2 bn2_m2 bn1_m2 bn2_m2 bp1_m2 bp2_m2 bp1_m2 bp2_m2 bnc_m2 bnc_m2 bpc_m2 bpc_m2 vdda vssa ota
.nodeset v(op_m2)=0.8 v(on_m2)=0.8 v(tp_m2)=1.0 v(tn_m2)=1.0
vdp_m2 yp_m2 op_m2 dc 0 ac 0
vdn_m2 yn_m2 on_m2 dc 0 ac 0
idp_m2 0 op_m2 dc 0 ac 0
idn_m2 0 on_m2 dc 0 ac 0
xcmfb_m2 yp_m2 yn_m2 cmf_m2 vcm vcmref_m2 lo hi hi lo vdda vssa cmfb
vc_m2 cmc_m2 cmf_m2 dc 0 ac 0
ic_m2 0 cmf_m2 dc 0 ac 0
ecm_m2 cmx_m2 0 vol='v(vcmref_m2) + (v(yp_m2) + v(yn_m2))/2 - v(vcm)'
lcm_m2 cmx_m2 cmc_m2 1e9
vsp_m2 sp_m2 yn_m2 dc 0.2
lsp_m2 sp_m2 tp_m2 1e9
vsn_m2 sn_m2 yp_m2 dc 0.2
lsn_m2 sn_m2 tn_m2 1e9
xcfp_m2 tn_m2 bfp_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsfp_m2 bfp_m2 yp_m2 hi lo vdda vssa tgate
xsip_m2 bfp_m2 vcm lo hi vdda vssa tgate
xcd0p_m2 tn_m2 bd0p_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd0p_m2 bd0p_m2 vrefp hi lo vdda vssa tgate
xsx0p_m2 bd0p_m2 vcm lo hi vdda vssa tgate
xcd1p_m2 tn_m2 bd1p_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd1p_m2 bd1p_m2 vcm hi lo vdda vssa tgate
xsx1p_m2 bd1p_m2 vcm lo hi vdda vssa tgate
xcd2p_m2 tn_m2 bd2p_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd2p_m2 bd2p_m2 vrefn hi lo vdda vssa tgate
xsx2p_m2 bd2p_m2 vcm lo hi vdda vssa tgate
xstp_m2 tn_m2 vcmi lo hi vdda vssa tgate
xcfn_m2 tp_m2 bfn_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsfn_m2 bfn_m2 yn_m2 hi lo vdda vssa tgate
xsin_m2 bfn_m2 vcm lo hi vdda vssa tgate
xcd0n_m2 tp_m2 bd0n_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd0n_m2 bd0n_m2 vrefn hi lo vdda vssa tgate
xsx0n_m2 bd0n_m2 vcm lo hi vdda vssa tgate
xcd1n_m2 tp_m2 bd1n_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd1n_m2 bd1n_m2 vcm hi lo vdda vssa tgate
xsx1n_m2 bd1n_m2 vcm lo hi vdda vssa tgate
xcd2n_m2 tp_m2 bd2n_m2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsd2n_m2 bd2n_m2 vrefp hi lo vdda vssa tgate
xsx2n_m2 bd2n_m2 vcm lo hi vdda vssa tgate
xstn_m2 tp_m2 vcmi lo hi vdda vssa tgate
* load: fifteen flash comparators
xflash_m2 yp_m2 yn_m2 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lo
+ dm2_0 dm2_1 dm2_2 dm2_3 dm2_4 dm2_5 dm2_6 dm2_7 dm2_8 dm2_9 dm2_10 dm2_11 dm2_12 dm2_13 dm2_14 vdda vssa flash

.control
set num_threads=1
set tplots = ( )

* each loop is opened by a probe source and measured by voltage and then current
* injection (tian), so the loading at the break stays exact

* the operating point must hold every output near vcm
op
foreach k sha m1 m2
  let vocm = (v(yp_$k) + v(yn_$k))/2
  let vod = v(yp_$k) - v(yn_$k)
  if abs(vocm - v(vcm)) > 0.05
    echo "error: $k output common mode at $&vocm V"
  end
  if abs(vod) > 0.05
    echo "error: $k differential output at $&vod V"
  end
end

* sha differential loop
alter vdp_sha acmag = 1
alter vdn_sha acmag = -1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -(v(op_sha) - v(on_sha))/(v(yp_sha) - v(yn_sha))
alter vdp_sha acmag = 0
alter vdn_sha acmag = 0
alter idp_sha acmag = 1
alter idn_sha acmag = -1
ac dec 20 1k 10g
let ir = i(vdn_sha) - i(vdp_sha)
let t = ({$voltage_run}.tv*(2 - ir)/ir - 1)/({$voltage_run}.tv + (2 - ir)/ir + 2)
alter idp_sha acmag = 0
alter idn_sha acmag = 0
set t_dsha = $curplot
set tplots = ( $tplots $curplot )

* mdac1 differential loop
alter vdp_m1 acmag = 1
alter vdn_m1 acmag = -1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -(v(op_m1) - v(on_m1))/(v(yp_m1) - v(yn_m1))
alter vdp_m1 acmag = 0
alter vdn_m1 acmag = 0
alter idp_m1 acmag = 1
alter idn_m1 acmag = -1
ac dec 20 1k 10g
let ir = i(vdn_m1) - i(vdp_m1)
let t = ({$voltage_run}.tv*(2 - ir)/ir - 1)/({$voltage_run}.tv + (2 - ir)/ir + 2)
alter idp_m1 acmag = 0
alter idn_m1 acmag = 0
set t_dm1 = $curplot
set tplots = ( $tplots $curplot )

* mdac2 differential loop
alter vdp_m2 acmag = 1
alter vdn_m2 acmag = -1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -(v(op_m2) - v(on_m2))/(v(yp_m2) - v(yn_m2))
alter vdp_m2 acmag = 0
alter vdn_m2 acmag = 0
alter idp_m2 acmag = 1
alter idn_m2 acmag = -1
ac dec 20 1k 10g
let ir = i(vdn_m2) - i(vdp_m2)
let t = ({$voltage_run}.tv*(2 - ir)/ir - 1)/({$voltage_run}.tv + (2 - ir)/ir + 2)
alter idp_m2 acmag = 0
alter idn_m2 acmag = 0
set t_dm2 = $curplot
set tplots = ( $tplots $curplot )

* sha cmfb loop
alter vc_sha acmag = 1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -v(cmf_sha)/v(cmc_sha)
alter vc_sha acmag = 0
alter ic_sha acmag = 1
ac dec 20 1k 10g
let ir = -i(vc_sha)
let t = ({$voltage_run}.tv*(1 - ir)/ir - 1)/({$voltage_run}.tv + (1 - ir)/ir + 2)
alter ic_sha acmag = 0
set t_csha = $curplot
set tplots = ( $tplots $curplot )

* mdac1 cmfb loop
alter vc_m1 acmag = 1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -v(cmf_m1)/v(cmc_m1)
alter vc_m1 acmag = 0
alter ic_m1 acmag = 1
ac dec 20 1k 10g
let ir = -i(vc_m1)
let t = ({$voltage_run}.tv*(1 - ir)/ir - 1)/({$voltage_run}.tv + (1 - ir)/ir + 2)
alter ic_m1 acmag = 0
set t_cm1 = $curplot
set tplots = ( $tplots $curplot )

* mdac2 cmfb loop
alter vc_m2 acmag = 1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -v(cmf_m2)/v(cmc_m2)
alter vc_m2 acmag = 0
alter ic_m2 acmag = 1
ac dec 20 1k 10g
let ir = -i(vc_m2)
let t = ({$voltage_run}.tv*(1 - ir)/ir - 1)/({$voltage_run}.tv + (1 - ir)/ir + 2)
alter ic_m2 acmag = 0
set t_cm2 = $curplot
set tplots = ( $tplots $curplot )

* nmos-input booster loop
alter vbn1 acmag = 1
alter vbn2 acmag = -1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -(v(bno1_m1) - v(bno2_m1))/(v(pcg1_m1) - v(pcg2_m1))
alter vbn1 acmag = 0
alter vbn2 acmag = 0
alter ibn1 acmag = 1
alter ibn2 acmag = -1
ac dec 20 1k 10g
let ir = i(vbn2) - i(vbn1)
let t = ({$voltage_run}.tv*(2 - ir)/ir - 1)/({$voltage_run}.tv + (2 - ir)/ir + 2)
alter ibn1 acmag = 0
alter ibn2 acmag = 0
set t_bn = $curplot
set tplots = ( $tplots $curplot )

* pmos-input booster loop
alter vbp1 acmag = 1
alter vbp2 acmag = -1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -(v(bpo1_m1) - v(bpo2_m1))/(v(ncg1_m1) - v(ncg2_m1))
alter vbp1 acmag = 0
alter vbp2 acmag = 0
alter ibp1 acmag = 1
alter ibp2 acmag = -1
ac dec 20 1k 10g
let ir = i(vbp2) - i(vbp1)
let t = ({$voltage_run}.tv*(2 - ir)/ir - 1)/({$voltage_run}.tv + (2 - ir)/ir + 2)
alter ibp1 acmag = 0
alter ibp2 acmag = 0
set t_bp = $curplot
set tplots = ( $tplots $curplot )

* nmos-input booster cmfb loop
alter vbnc acmag = 1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -v(bnco_m1)/v(bnci_m1)
alter vbnc acmag = 0
alter ibnc acmag = 1
ac dec 20 1k 10g
let ir = -i(vbnc)
let t = ({$voltage_run}.tv*(1 - ir)/ir - 1)/({$voltage_run}.tv + (1 - ir)/ir + 2)
alter ibnc acmag = 0
set t_bnc = $curplot
set tplots = ( $tplots $curplot )

* pmos-input booster cmfb loop
alter vbpc acmag = 1
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -v(bpco_m1)/v(bpci_m1)
alter vbpc acmag = 0
alter ibpc acmag = 1
ac dec 20 1k 10g
let ir = -i(vbpc)
let t = ({$voltage_run}.tv*(1 - ir)/ir - 1)/({$voltage_run}.tv + (1 - ir)/ir + 2)
alter ibpc acmag = 0
set t_bpc = $curplot
set tplots = ( $tplots $curplot )

* unity crossing and phase margin of every loop
setplot const
let fails = 0
foreach plot $tplots
  setplot $plot
  let bad = 0
  let gain = mag(t)
  let phase = 180/pi*cph(t)
  let f = real(frequency)
  let found = -1
  let k = 0
  while k < length(gain) - 1
    if gain[k] >= 1
      if gain[k+1] < 1
        let found = k
        break
      end
    end
    let k = k + 1
  end
  if found < 0
    echo "error: loop in $plot never crosses unity gain"
    let bad = 1
    let fc = 0
    let pm = -999
  else
    let x = ln(gain[k])/(ln(gain[k]) - ln(gain[k+1]))
    let fc = exp(ln(f[k]) + x*(ln(f[k+1]) - ln(f[k])))
    let pm = 180 + phase[k] + x*(phase[k+1] - phase[k])
    if phase[0] > 90
      echo "error: loop in $plot starts with positive feedback"
      let bad = 1
    end
    if phase[0] < -90
      echo "error: loop in $plot starts with positive feedback"
      let bad = 1
    end
  end
  setplot const
  let fails = fails + {$plot}.bad
end

setplot const
if fails = 0
  let figure = {$t_dm1}.pm
  echo "pm_diff_deg = $&figure"
  let figure = {$t_dsha}.pm
  echo "pm_sha_deg = $&figure"
  let figure = {$t_dm2}.pm
  echo "pm_mdac2_deg = $&figure"
  let figure = min({$t_csha}.pm, {$t_cm1}.pm)
  let figure = min(figure, {$t_cm2}.pm)
  echo "pm_cmfb_deg = $&figure"
  let figure = min({$t_bn}.pm, {$t_bp}.pm)
  echo "pm_booster_deg = $&figure"
  let figure = min({$t_bnc}.pm, {$t_bpc}.pm)
  echo "pm_booster_cmfb_deg = $&figure"
  let figure = {$t_dm1}.fc/1e6
  echo "crossover_mhz = $&figure"
  let figure = {$t_dsha}.fc/1e6
  echo "crossover_sha_mhz = $&figure"
  let figure = {$t_dm2}.fc/1e6
  echo "crossover_mdac2_mhz = $&figure"
  let figure = {$t_csha}.pm
  echo "pm_csha_deg = $&figure"
  let figure = db({$t_csha}.gain[0])
  echo "t0_csha_db = $&figure"
  let figure = {$t_csha}.fc/1e6
  echo "crossover_csha_mhz = $&figure"
  let figure = {$t_cm1}.pm
  echo "pm_cm1_deg = $&figure"
  let figure = db({$t_cm1}.gain[0])
  echo "t0_cm1_db = $&figure"
  let figure = {$t_cm1}.fc/1e6
  echo "crossover_cm1_mhz = $&figure"
  let figure = {$t_cm2}.pm
  echo "pm_cm2_deg = $&figure"
  let figure = db({$t_cm2}.gain[0])
  echo "t0_cm2_db = $&figure"
  let figure = {$t_cm2}.fc/1e6
  echo "crossover_cm2_mhz = $&figure"
  let figure = {$t_bn}.pm
  echo "pm_bn_deg = $&figure"
  let figure = db({$t_bn}.gain[0])
  echo "t0_bn_db = $&figure"
  let figure = {$t_bn}.fc/1e6
  echo "crossover_bn_mhz = $&figure"
  let figure = {$t_bp}.pm
  echo "pm_bp_deg = $&figure"
  let figure = db({$t_bp}.gain[0])
  echo "t0_bp_db = $&figure"
  let figure = {$t_bp}.fc/1e6
  echo "crossover_bp_mhz = $&figure"
  let figure = {$t_bnc}.pm
  echo "pm_bnc_deg = $&figure"
  let figure = db({$t_bnc}.gain[0])
  echo "t0_bnc_db = $&figure"
  let figure = {$t_bnc}.fc/1e6
  echo "crossover_bnc_mhz = $&figure"
  let figure = {$t_bpc}.pm
  echo "pm_bpc_deg = $&figure"
  let figure = db({$t_bpc}.gain[0])
  echo "t0_bpc_db = $&figure"
  let figure = {$t_bpc}.fc/1e6
  echo "crossover_bpc_mhz = $&figure"
end
.endc
.end
