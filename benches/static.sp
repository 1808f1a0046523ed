Static current of the cells with no logic
* Each cell has its own VDD source, so that each current is read alone. VBN sits at 0 V unless a
* corner sets the parameter vbn (the reverse-bias configuration sets -0.4), and the bias tap's
* VREF leaks to ground through 1 GOhm, because an open node has no operating point.

xbias vbn vref vdd_bias vss bias_tap
xendcap vdd_endcap vss endcap
xfill1 vdd_fill1 vss fill_1
xfill2 vdd_fill2 vss fill_2

v_bias vdd_bias 0 {vdd}
v_endcap vdd_endcap 0 {vdd}
v_fill1 vdd_fill1 0 {vdd}
v_fill2 vdd_fill2 0 {vdd}
vvss vss 0 0
.param vbn=0
vvbn vbn 0 {vbn}
rvref vref 0 1g

.control
op
let bias_tap_idd_na = -i(v_bias) * 1e9
let bias_tap_ibn_na = abs(i(vvbn)) * 1e9
let endcap_idd_na = -i(v_endcap) * 1e9
let fill_1_idd_na = -i(v_fill1) * 1e9
let fill_2_idd_na = -i(v_fill2) * 1e9
print bias_tap_idd_na bias_tap_ibn_na endcap_idd_na fill_1_idd_na fill_2_idd_na
.endc
.end
