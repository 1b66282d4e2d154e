* {{ cell }}: degenerated nfet pair with split tails, written by hodgmcsizer
* Sizes in um. The pair's A units are M1 (gate inp), its B units M2 (gate inn).
.subckt {{ cell }} inp inn outp outn vbn avss
{% for i in range(s.pair_units) %}
XM1{{ suffix[i] }} outn inp sa avss sky130_fd_pr__nfet_01v8_lvt w={{ s.pair_w }} l={{ s.pair_l }} nf=1
{% endfor %}
{% for i in range(s.pair_units) %}
XM2{{ suffix[i] }} outp inn sb avss sky130_fd_pr__nfet_01v8_lvt w={{ s.pair_w }} l={{ s.pair_l }} nf=1
{% endfor %}
{% for i in range(s.tail_nf) %}
XT1{{ suffix[i] }} sa vbn avss avss sky130_fd_pr__nfet_01v8_lvt w={{ s.tail_w }} l={{ s.tail_l }} nf=1
{% endfor %}
{% for i in range(s.tail_nf) %}
XT2{{ suffix[i] }} sb vbn avss avss sky130_fd_pr__nfet_01v8_lvt w={{ s.tail_w }} l={{ s.tail_l }} nf=1
{% endfor %}
XR1 sa r1 avss sky130_fd_pr__res_high_po_0p69 l={{ s.rhigh_l }}
XR2 r1 r2 avss sky130_fd_pr__res_high_po_0p69 l={{ s.rhigh_l }}
XR3 r2 r3 avss sky130_fd_pr__res_xhigh_po_1p41 l={{ s.rxhigh_l }}
XR4 r3 r4 avss sky130_fd_pr__res_xhigh_po_1p41 l={{ s.rxhigh_l }}
XR5 r4 r5 avss sky130_fd_pr__res_high_po_0p69 l={{ s.rhigh_l }}
XR6 r5 sb avss sky130_fd_pr__res_high_po_0p69 l={{ s.rhigh_l }}
.ends
