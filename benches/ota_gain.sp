OTA open-loop DC gain with a DC servo

vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply vdda vdda_ota 0

* reference current and levels
iref vdda ibext 20u
rref ibext vdda 50meg
cref ibext vssa 1p
rpin ibext ibin 1k
xbias ibin ib_sha ib1 ib2 vdda vssa bias
rdum1 ib_sha vdda 30k
rdum2 ib2 vdda 30k
vvcm vcmsrc 0 0.8
rvcm vcmsrc vcm 10

xota inp inn outp outn cmc ib1 vcmref bn1 bn2 bn1 bn2 bp1 bp2 bp1 bp2 bnc bnc bpc bpc vdda_ota vssa ota

* output load: next stage sampling caps and comparators
xlp outp vssa sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 MF=1 m=1
xln outn vssa sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 MF=1 m=1

* switched-capacitor cmfb in steady state: sense caps hold vcm - vcmref
ecm cmc 0 vol='v(vcmref) + (v(outp) + v(outn))/2 - v(vcm)'

* dc servo: inputs sit 0.2 V above the opposite output, open above a nanohertz
vsp sp outn dc 0.2
vsn sn outp dc 0.2
rsp sp inp 1g
rsn sn inn 1g
cinp inp acp 1
cinn inn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

.control
set num_threads=1
let fails = 0
let gains = vector(3)
let index = 0

foreach level -0.6 0.6 0
  let target = $level
  let shift = 0.2 + target/2
  alter vsp dc = $&shift
  let shift = 0.2 - target/2
  alter vsn dc = $&shift
  op
  let held = v(outp) - v(outn)
  if abs(held - target) > 0.01
    echo "error: servo holds $&held V instead of $level V"
    let fails = fails + 1
  end
  let vocm = (v(outp) + v(outn))/2
  let bno = (v(bn1) + v(bn2))/2
  let bpo = (v(bp1) + v(bp2))/2
  let fold = (v(xota.fold1) + v(xota.fold2))/2
  let src = (v(xota.src1) + v(xota.src2))/2
  ac lin 1 1 1
  let gains[index] = db(v(outp) - v(outn))
  let index = index + 1
end

* idle current from a transient at zero output
tran 0.5n 20n
meas tran isupply avg i(vsupply) from=10n to=20n

if fails = 0
  let gain_min = vecmin(gains)
  echo "gain_min_db = $&gain_min"
  let gain = gains[0]
  echo "gain_m06_db = $&gain"
  let gain = gains[1]
  echo "gain_p06_db = $&gain"
  let gain = gains[2]
  echo "gain_0_db = $&gain"
  echo "vocm_v = $&op3.vocm"
  echo "bno_v = $&op3.bno"
  echo "bpo_v = $&op3.bpo"
  echo "fold_v = $&op3.fold"
  echo "src_v = $&op3.src"
  let idd = isupply*1e6
  echo "idd_ua = $&idd"
end
.endc
.end
