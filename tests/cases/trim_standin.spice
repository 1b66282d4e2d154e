* Stand-in for rxlpf in the tests of the trim search: a differential RC low-pass whose capacitance
* the trim pins add in binary steps through ideal conductances, 1 S where the pin is above 0.6 V
* and 1 pS where it is not, with vcm from a fixed source. The nets that the benches' state check
* reads sit at vcm.
* The test sets rs, cfix and cstep; a side's capacitance at code k is cfix + k cstep plus the
* bench's load.
.subckt rxlpf inp inn outp outn vcm trim0 trim1 trim2 avdd avss vsub
vlevel vcm avss 0.8
rp inp outp {rs}
rn inn outn {rs}
cfp outp avss {cfix}
cfn outn avss {cfix}
b0ps outp b0p i = v(outp, b0p) * (v(trim0) > 0.6 ? 1 : 1e-12)
c0p b0p avss {cstep}
b0ns outn b0n i = v(outn, b0n) * (v(trim0) > 0.6 ? 1 : 1e-12)
c0n b0n avss {cstep}
b1ps outp b1p i = v(outp, b1p) * (v(trim1) > 0.6 ? 1 : 1e-12)
c1p b1p avss {2 * cstep}
b1ns outn b1n i = v(outn, b1n) * (v(trim1) > 0.6 ? 1 : 1e-12)
c1n b1n avss {2 * cstep}
b2ps outp b2p i = v(outp, b2p) * (v(trim2) > 0.6 ? 1 : 1e-12)
c2p b2p avss {4 * cstep}
b2ns outn b2n i = v(outn, b2n) * (v(trim2) > 0.6 ? 1 : 1e-12)
c2n b2n avss {4 * cstep}
* keeps every bottom plate at a defined voltage while its switch is open
rb0p b0p avss 1e12
rb0n b0n avss 1e12
rb1p b1p avss 1e12
rb1n b1n avss 1e12
rb2p b2p avss 1e12
rb2n b2n avss 1e12

* nets that the benches' state check reads, at vcm
vbias vbn vcm 0
vnode1p n1p vcm 0
vnode1n n1n vcm 0
vnode2p n2p vcm 0
vnode2n n2n vcm 0
xcore vcm rxlpf_standin_core
.ends

.subckt rxlpf_standin_core vcm
vgate vbp vcm 0
vamp1 cm1 vcm 0
vamp2 cm2 vcm 0
vamp3 cm3 vcm 0
.ends
