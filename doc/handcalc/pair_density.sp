* nfet_01v8_lvt current density against gm/ID at L = 1 um and 2 um, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
vd1 d1 0 0.6
vs1 s1 0 0.15
vd2 d2 0 0.15
vg g 0 0.5
xpair d1 g s1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1
xtail d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1
.save v(g) i(vd1) i(vd2) @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gmbs]
+ @m.xtail.msky130_fd_pr__nfet_01v8_lvt[gm]
.control
set num_threads=1
dc vg 0.3 1.0 0.005
let gmidp = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm] / -i(vd1)
let gmidt = @m.xtail.msky130_fd_pr__nfet_01v8_lvt[gm] / -i(vd2)
let idp = -i(vd1)
let gmbgm = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gmbs] / @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]
let idt = -i(vd2)
meas dc vg_pair when gmidp=14 fall=1
meas dc id_pair find idp when gmidp=14 fall=1
meas dc pair_gmb_over_gm find gmbgm when gmidp=14 fall=1
meas dc id_tail find idt when gmidt=18 fall=1
let pair_ua_per_um = id_pair / 10 * 1e6
let tail_ua_per_um = id_tail / 10 * 1e6
let pair_vgs = vg_pair - 0.15
print pair_ua_per_um pair_vgs tail_ua_per_um
echo "HANDCALC DONE"
.endc
.end
