* Stand-in for rxlpf in the tests of the psrr bench: the trim stand-in's differential RC low-pass,
* whose RC nodes drive the outputs through ideal buffers that add known shares of avdd. Side p adds
* kp times avdd and kl times avdd through a 1 kHz low-pass, side n adds kn times avdd, so the gain
* from avdd to the differential output is kp - kn + kl / (1 + j f / 1 kHz). Each share is taken of
* avdd less its DC level, so that the outputs rest at vcm. The nets that the benches' state check
* reads sit at vcm.
* The test sets rs, cfix, cstep, kp, kn and kl; a side's capacitance at code k is cfix + k cstep,
* because the buffers keep the bench's load off the RC nodes.
.subckt rxlpf inp inn outp outn vcm trim0 trim1 trim2 avdd avss vsub
vlevel vcm avss 0.8
rp inp rcp {rs}
rn inn rcn {rs}
cfp rcp avss {cfix}
cfn rcn avss {cfix}
b0ps rcp b0p i = v(rcp, b0p) * (v(trim0) > 0.6 ? 1 : 1e-12)
c0p b0p avss {cstep}
b0ns rcn b0n i = v(rcn, b0n) * (v(trim0) > 0.6 ? 1 : 1e-12)
c0n b0n avss {cstep}
b1ps rcp b1p i = v(rcp, b1p) * (v(trim1) > 0.6 ? 1 : 1e-12)
c1p b1p avss {2 * cstep}
b1ns rcn b1n i = v(rcn, b1n) * (v(trim1) > 0.6 ? 1 : 1e-12)
c1n b1n avss {2 * cstep}
b2ps rcp b2p i = v(rcp, b2p) * (v(trim2) > 0.6 ? 1 : 1e-12)
c2p b2p avss {4 * cstep}
b2ns rcn b2n i = v(rcn, b2n) * (v(trim2) > 0.6 ? 1 : 1e-12)
c2n b2n avss {4 * cstep}
* keeps every bottom plate at a defined voltage while its switch is open
rb0p b0p avss 1e12
rb0n b0n avss 1e12
rb1p b1p avss 1e12
rb1n b1n avss 1e12
rb2p b2p avss 1e12
rb2n b2n avss 1e12

* avdd through a 1 kHz low-pass, and its DC level
rlow avdd slow 159154.943
clow slow avss 1e-9
vlevel_dd level avss {vdd}

* output buffers, each in series with its share of avdd less its DC level
ebp outp sump rcp avss 1
ekp sump lowp avdd level {kp}
elp lowp avss slow level {kl}
ebn outn sumn rcn avss 1
ekn sumn avss avdd level {kn}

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
