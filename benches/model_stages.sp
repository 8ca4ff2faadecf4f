model stages: ota offsets and mim ratios of the sha holding and both mdacs amplifying, static
.include $ROOT/spice/sha.spice
.include $ROOT/spice/mdac.spice

* every operating point here needs gmin stepping, so ngspice's plain newton pass is skipped
.options noopiter

vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
vssa vssa 0 0
vrefp vrefp_source 0 1.1
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10
vvcmi vcmi_source 0 1.0
rvcmi vcmi_source vcmi 10
iibias 0 ibias 20u
cibias ibias 0 1p
xdecp vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdecn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdecm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdeci vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=3
xbias ibias ib_sha ib_mdac1 ib_mdac2 vdda vssa bias

* the ladder draws its reference current through the 10 ohm sources, as in the converter
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder

vinp vinp_source 0 0.8
rinp vinp_source vinp 50
vinn vinn_source 0 0.8
rinn vinn_source vinn 50

* static clocks: the sha holds while both mdacs amplify, so each block keeps its own phase
vhi hi_source 0 {vdd}
rhi hi_source hi 50
vlo lo_source 0 0
rlo lo_source lo 50

* the decisions of both mdacs, which share them: unit k uses d(2+k) and d(3-k), and at mid
* scale exactly one of each pair is set, so every unit sits at vcm. each settle the pattern
* moves on: unit 1 to +vref; unit 1 to -vref with unit 2 to +vref; unit 1 back to vcm, unit 2
* to -vref and unit 3 to +vref. every pattern keeps the outputs within 0.6 V of zero
.param settle = 100n
.param edge = 1n
vd0 d0_source 0 {vdd}
rd0 d0_source d0 50
vd1 d1_source 0 pwl(0 {vdd} {3 * settle} {vdd} {3 * settle + edge} 0)
rd1 d1_source d1 50
vd2 d2_source 0 pwl(0 {vdd} {2 * settle} {vdd} {2 * settle + edge} 0 {3 * settle} 0 {3 * settle + edge} {vdd})
rd2 d2_source d2 50
vd3 d3_source 0 pwl(0 0 {settle} 0 {settle + edge} {vdd} {2 * settle} {vdd} {2 * settle + edge} 0)
rd3 d3_source d3 50
vd4 d4_source 0 pwl(0 0 {2 * settle} 0 {2 * settle + edge} {vdd} {3 * settle} {vdd} {3 * settle + edge} 0)
rd4 d4_source d4 50
vd5 d5_source 0 pwl(0 0 {3 * settle} 0 {3 * settle + edge} {vdd})
rd5 d5_source d5 50
vsettle settle_node 0 {settle}
rsettle settle_node 0 1meg

* mdac2 takes the quiet input, because its input switches are open while it amplifies
xsha vinp vinn shap shan lo hi lo hi hi lo vcm vcmi ib_sha lo vdda vssa sha
xmdac1 shap shan res1p res1n d0 d1 d2 d3 d4 d5 lo hi lo hi hi lo
+ vrefp vrefn vcm vcmi ib_mdac1 lo vdda vssa mdac
xmdac2 vinp vinn res2p res2n d0 d1 d2 d3 d4 d5 lo hi lo hi hi lo
+ vrefp vrefn vcm vcmi ib_mdac2 lo vdda vssa mdac
cwshap shap vssa 20f
cwshan shan vssa 20f
cwr1p res1p vssa 20f
cwr1n res1n vssa 20f
cwr2p res2p vssa 30f
cwr2n res2n vssa 30f

.nodeset v(shap)=0.8 v(shan)=0.8 v(res1p)=0.8 v(res1n)=0.8 v(res2p)=0.8 v(res2n)=0.8
+ v(xsha.xp)=1.0 v(xsha.xn)=1.0 v(xmdac1.xp)=1.0 v(xmdac1.xn)=1.0 v(xmdac2.xp)=1.0 v(xmdac2.xn)=1.0

* the switched-capacitor cmfb leaves cmc without a dc path, so each cmc follows its
* settled level through 1e6 H, whose current holds over the transient's 400 ns; with 1e9 H
* the transient's newton steps were ill-conditioned, and one ss_cold sample in 20 stopped at
* its first time point
ecm_sha cmx_sha 0 vol='v(xsha.vcmref) + (v(shap) + v(shan)) / 2 - v(vcm)'
lcm_sha cmx_sha xsha.cmc 1e6
ecm_m1 cmx_m1 0 vol='v(xmdac1.vcmref) + (v(res1p) + v(res1n)) / 2 - v(vcm)'
lcm_m1 cmx_m1 xmdac1.cmc 1e6
ecm_m2 cmx_m2 0 vol='v(xmdac2.vcmref) + (v(res2p) + v(res2n)) / 2 - v(vcm)'
lcm_m2 cmx_m2 xmdac2.cmc 1e6

* each floating summing node gets its dc level 0.2 V above its own output through 1e6 H,
* so every ota sits at unity dc feedback in its real bias
vsp_sha sp_sha shap dc 0.2
lsp_sha sp_sha xsha.xp 1e6
vsn_sha sn_sha shan dc 0.2
lsn_sha sn_sha xsha.xn 1e6
vsp_m1 sp_m1 res1p dc 0.2
lsp_m1 sp_m1 xmdac1.xp 1e6
vsn_m1 sn_m1 res1n dc 0.2
lsn_m1 sn_m1 xmdac1.xn 1e6
vsp_m2 sp_m2 res2p dc 0.2
lsp_m2 sp_m2 xmdac2.xp 1e6
vsn_m2 sn_m2 res2n dc 0.2
lsn_m2 sn_m2 xmdac2.xn 1e6

.control
set num_threads=1

* with each summing node floating in the transient, each unit's two steps move its charge
* as in amplify; the operating point at its start has every ota at unity dc feedback,
* so each differential output there is its ota's input-referred offset, positive when
* outp is above outn
save v(shap) v(shan) v(res1p) v(res1n) v(res2p) v(res2n) v(vcm) v(vrefp) v(vrefn)
let settle = @vsettle[dc]
let stop = 4 * settle
tran 1n $&stop 0 10n
let settle = @vsettle[dc]
foreach stage sha res1 res2
  let vocm = (v({$stage}p)[0] + v({$stage}n)[0]) / 2 - v(vcm)[0]
  if abs(vocm) > 0.05
    echo "error: $stage output common mode $&vocm V from vcm"
    quit 1
  end
end
let offset_sha_mv = 1000 * (v(shap)[0] - v(shan)[0])
let offset_mdac1_mv = 1000 * (v(res1p)[0] - v(res1n)[0])
let offset_mdac2_mv = 1000 * (v(res2p)[0] - v(res2n)[0])
let vref_v = v(vrefp)[0] - v(vrefn)[0]
echo "offset_sha_mv = $&offset_sha_mv"
echo "offset_mdac1_mv = $&offset_mdac1_mv"
echo "offset_mdac2_mv = $&offset_mdac2_mv"
echo "vref_v = $&vref_v"

* each pattern's output change from mid scale, over vref, is minus the sum of the steps Ck/Cf
* of its units at +vref less those at -vref, each step less the loop's finite-gain error
let residue1 = v(res1p) - v(res1n)
let residue2 = v(res2p) - v(res2n)
let reference = v(vrefp) - v(vrefn)
foreach stage 1 2
  let changes = vector(4)
  foreach k 0 1 2 3
    let at = ($k + 1) * settle - 2n
    meas tran level find residue{$stage} at=$&at
    meas tran vref find reference at=$&at
    let changes[$k] = (level - residue{$stage}[0]) / vref
  end
  let step1 = -changes[1]
  let step2 = step1 - changes[2]
  let step3 = step2 - changes[3]
  let drift_mv = 1000 * changes[0] * vref
  echo "mdac{$stage}_dac1 = $&step1"
  echo "mdac{$stage}_dac2 = $&step2"
  echo "mdac{$stage}_dac3 = $&step3"
  echo "mdac{$stage}_drift_mv = $&drift_mv"
end
rusage all
.endc
.end
