* clock loads of the stages and comparator banks, for the benches that leave them out

* one stage: eight bottom-plate and four cmfb switches on its sampling phase,
* four switches and four cmfb switches on its amplifying phase, two top-plate
* switches on its early phase
.subckt stage_switches ph_s ph_sb ph_a ph_ab ph_e ph_eb vcm vdda vssa
xs1 vcm vcm ph_s ph_sb vdda vssa tgate
xs2 vcm vcm ph_s ph_sb vdda vssa tgate
xs3 vcm vcm ph_s ph_sb vdda vssa tgate
xs4 vcm vcm ph_s ph_sb vdda vssa tgate
xs5 vcm vcm ph_s ph_sb vdda vssa tgate
xs6 vcm vcm ph_s ph_sb vdda vssa tgate
xs7 vcm vcm ph_s ph_sb vdda vssa tgate
xs8 vcm vcm ph_s ph_sb vdda vssa tgate
xs9 vcm vcm ph_s ph_sb vdda vssa tgate
xs10 vcm vcm ph_s ph_sb vdda vssa tgate
xs11 vcm vcm ph_s ph_sb vdda vssa tgate
xs12 vcm vcm ph_s ph_sb vdda vssa tgate
xa1 vcm vcm ph_a ph_ab vdda vssa tgate
xa2 vcm vcm ph_a ph_ab vdda vssa tgate
xa3 vcm vcm ph_a ph_ab vdda vssa tgate
xa4 vcm vcm ph_a ph_ab vdda vssa tgate
xa5 vcm vcm ph_a ph_ab vdda vssa tgate
xa6 vcm vcm ph_a ph_ab vdda vssa tgate
xa7 vcm vcm ph_a ph_ab vdda vssa tgate
xa8 vcm vcm ph_a ph_ab vdda vssa tgate
xe1 vcm vcm ph_e ph_eb vdda vssa tgate
xe2 vcm vcm ph_e ph_eb vdda vssa tgate
.ends

* strobe input of a group of StrongARM comparators: tail nfet 4 um and four
* reset pfets of 1 um per unit
.subckt strobe_load lat vdda vssa units=1
XMtail tail lat vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w={4*units} nf={2*units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XMreset vdda lat reset vdda sky130_fd_pr__pfet_01v8 l=0.15 w={4*units} nf={4*units} ad={0.58*units} as={0.58*units} pd={5.16*units} ps={5.16*units}
ctail tail vssa {20f*units}
creset reset vssa {20f*units}
.ends
