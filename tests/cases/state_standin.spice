* Stand-in for rxlpf in the tests of the benches' state check: every net that the check reads is
* held by its own source at a level that the test sets, in volts (vcm_v, vbn_v, vbp_v, cm1_v to
* cm3_v, n1p_v, n1n_v, n2p_v, n2n_v, outp_v and outn_v).
.subckt rxlpf inp inn outp outn vcm trim0 trim1 trim2 avdd avss vsub
vlevel vcm avss {vcm_v}
vbias vbn avss {vbn_v}
vnode1p n1p avss {n1p_v}
vnode1n n1n avss {n1n_v}
vnode2p n2p avss {n2p_v}
vnode2n n2n avss {n2n_v}
voutp outp avss {outp_v}
voutn outn avss {outn_v}
xcore avss rxlpf_standin_core
.ends

.subckt rxlpf_standin_core avss
vgate vbp avss {vbp_v}
vamp1 cm1 avss {cm1_v}
vamp2 cm2 avss {cm2_v}
vamp3 cm3 avss {cm3_v}
.ends
