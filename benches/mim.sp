mim: mdac1 gain and dac steps from its capacitor ratios, fixed-seed mismatch
.include $ROOT/benches/phase_frame.spice

* every operating point here needs gmin stepping, so ngspice's plain newton pass is skipped
.options noopiter
.csparam supply = {vdd}

.control
set num_threads=1

* mdac1 amplifies with a 1 kHz signal on the references; unit k alone on +vref gives
* its step Ck/Cf, less the loop's finite-gain error, as the residue over vref. the
* decision sources are altered in place, because a reset costs a whole netlist setup
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = -0.5
set steps = ( )
foreach k 1 2 3
  alter vd1_3 dc = 0
  alter vd1_4 dc = 0
  alter vd1_5 dc = 0
  if $k = 1
    alter vd1_3 dc = $&supply
  end
  if $k = 2
    alter vd1_4 dc = $&supply
  end
  if $k = 3
    alter vd1_5 dc = $&supply
  end
  ac lin 1 1k 1k
  let step = -real((v(res1p) - v(res1n)) / (v(vrefp) - v(vrefn)))
  let dac_step{$k} = step
  let error = 100 * (step - 1)
  echo "dac_step{$k} = $&step"
  echo "dac_step{$k}_pct = $&error"
  set steps = ( $steps $curplot )
end

* the flip-around gain is 1 + (C1 + C2 + C3)/Cf; the Cf term's own finite-gain error,
* about 1/(A beta), is left out
let gain = 1
foreach plot $steps
  let gain = gain + {$plot}.step
end
let error = 100 * (gain / 4 - 1)
echo "mdac1_gain = $&gain"
echo "mdac1_gain_pct = $&error"
.endc
.end
