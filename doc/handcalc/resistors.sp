* res_high_po_0p69 and res_xhigh_po_1p41 against length, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
v1 a 0 1
v2 b 0 1
v3 c 0 1
v4 d 0 1
xh10 a 0 0 sky130_fd_pr__res_high_po_0p69 l=10
xh20 b 0 0 sky130_fd_pr__res_high_po_0p69 l=20
xx3 c 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3
xx6 d 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=6
.control
set num_threads=1
op
let high_per_um = (1 / -i(v2) - 1 / -i(v1)) / 10
let high_ends = 1 / -i(v1) - 10 * high_per_um
let xhigh_per_um = (1 / -i(v4) - 1 / -i(v3)) / 3
let xhigh_ends = 1 / -i(v3) - 3 * xhigh_per_um
print high_per_um high_ends xhigh_per_um xhigh_ends
echo "HANDCALC DONE"
.endc
.end
