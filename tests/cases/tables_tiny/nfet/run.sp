* gm/ID tables of sky130_fd_pr__nfet_01v8_lvt at tt (tt, 27.0 C)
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

* Source at 0; a pfet runs on negative gate and drain voltages with its body above the source
vg g 0 0
vd d 0 0.05
vb b 0 0
xw0l0 d g 0 b sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.0 nf=1

.control
set filetype=binary
save v(g) v(d) @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
alter vb dc = -0.0
dc vg 0 0.2 0.1 vd 0.05 0.15 0.05
write vsb0.raw
alter vb dc = -0.2
dc vg 0 0.2 0.1 vd 0.05 0.15 0.05
write vsb1.raw
echo "TABLES DONE"
.endc
.end
