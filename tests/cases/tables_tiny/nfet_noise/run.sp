* Drain noise of sky130_fd_pr__nfet_01v8_lvt at tt (tt, 27.0 C)
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27.0

* Every drain on one held node; its current, through a 1 ohm transresistance, is the output
vd d 0 0.05
hout o 0 vd 1
vg0 g0 0 dc 0.1 ac 1
vg1 g1 0 dc 0.2
xw0l0g0 d g0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.0 nf=1
xw0l0g1 d g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.0 nf=1

.control
set filetype=binary
alter vd dc = 0.05
noise v(o) vg0 lin 2 9990.0 10010.0 1
write noise0.raw
alter vd dc = 0.15
noise v(o) vg0 lin 2 9990.0 10010.0 1
write noise1.raw
echo "NOISE TABLE DONE"
.endc
.end
