adc: whole converter on transistors, 64-point coherent record on bin 29
.param ripple_vpp = 0
.include $ROOT/benches/adc_frame.spice
.include $ROOT/benches/adc_record.spice
.control
set num_threads=1
run_record adc
.endc
.end
