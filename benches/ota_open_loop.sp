OTA alone: open-loop DC gain at -0.6, 0 and +0.6 V differential output, bias from an ideal reference

vdda vdda 0 {vdd}
vssa vssa 0 0
iref ibias vssa 20u
cref ibias vssa 1p
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10

xdut inp inn outp outn cmc ibias vcmref bn1 bn2 bn1 bn2 bp1 bp2 bp1 bp2 bnc bnc bpc bpc vdda vssa ota
xcloadp outp vssa sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 MF=1 m=1
xcloadn outn vssa sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 MF=1 m=1

* cmc where the settled switched-capacitor cmfb holds it
ecmc cmc 0 vol='v(vcmref) + (v(outp) + v(outn))/2 - v(vcm)'

* each input is held 0.2 V above the opposite output through a 1 Gohm, 1 F low pass
vholdp holdp outn dc 0.2
rholdp holdp inp 1g
choldp inp drivep 1
vdrivep drivep 0 dc 0 ac 0.5
vholdn holdn outp dc 0.2
rholdn holdn inn 1g
choldn inn driven 1
vdriven driven 0 dc 0 ac -0.5

.control
set num_threads=1
let gains = vector(3)
let misses = 0
let index = 0
foreach target -0.6 0 0.6
  let offset = 0.2 + $target / 2
  alter vholdp dc = $&offset
  let offset = 0.2 - $target / 2
  alter vholdn dc = $&offset
  op
  if abs(v(outp) - v(outn) - $target) > 0.01
    echo "error: the output sits at $&v(outp) and $&v(outn) V instead of $target V apart"
    let misses = misses + 1
  end
  let level = v(vcmref)
  set level = "$&level"
  ac lin 1 1 1
  let gains[index] = db(v(outp) - v(outn))
  let index = index + 1
end
if misses = 0
  let worst = vecmin(gains)
  echo "gain_min_db = $&worst"
  echo "vcmref_v = $level"
end
.endc
.end
