DCVSL buffer delay against body bias
* Read the corner from corner.inc, which run.sh writes into the run folder
* with the model section, temp, vdd and vsdsl (unused here).
.include corner.inc
.csparam vsupply={vdd}
.param ramp=100p rise=200p fall=1700p

* define the DCVSL buffer, every NMOS body on vbn
.subckt dcvsl_buf a an y yn vdd vss vbn
xtrue qn a vss vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xcomp q an vss vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xloadq q qn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xloadqn qn q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xiny_p y qn vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xiny_n y qn vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
xinyn_p yn q vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xinyn_n yn q vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
.ends

* set the supply and one body net per bias point
vdd vdd 0 {vdd}
vvbn_zero vbn_zero 0 0
vvbn_reverse vbn_reverse 0 -0.4
vvbn_forward vbn_forward 0 0.4

* ramp A up then down at full swing
va a 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
van an 0 pwl(0 {vdd} {rise} {vdd} {rise+ramp} 0 {fall} 0 {fall+ramp} {vdd})

* place the buffers and load each output
xzero a an y_zero yn_zero vdd 0 vbn_zero dcvsl_buf
xreverse a an y_reverse yn_reverse vdd 0 vbn_reverse dcvsl_buf
xforward a an y_forward yn_forward vdd 0 vbn_forward dcvsl_buf
cy_zero y_zero 0 5f
cyn_zero yn_zero 0 5f
cy_reverse y_reverse 0 5f
cyn_reverse yn_reverse 0 5f
cy_forward y_forward 0 5f
cyn_forward yn_forward 0 5f

.control
set num_threads=1
let half = vsupply/2
set half = "$&half"

* simulate both edges
tran 1p 3.2n

* measure A to Y on both edges and the body current
foreach bias zero reverse forward
  meas tran delay_rise trig at=250e-12 targ v(y_$bias) val=$half rise=1
  meas tran delay_fall trig at=1750e-12 targ v(y_$bias) val=$half fall=1
  meas tran body_current avg i(vvbn_$bias) from=1e-9 to=1.6e-9
  let delay_rise_ps = delay_rise*1e12
  let delay_fall_ps = delay_fall*1e12
  let body_current_na = -body_current*1e9

  * Index the loop variable, because a plain $bias would swallow the suffix.
  echo delay_y_rise_$bias[0]_ps = $&delay_rise_ps
  echo delay_y_fall_$bias[0]_ps = $&delay_fall_ps
  echo body_current_$bias[0]_na = $&body_current_na
  let delay_rise_$bias = delay_rise_ps
  let delay_fall_$bias = delay_fall_ps
end

* compare against VBN = 0 V
foreach bias reverse forward
  let change_rise = 100*(delay_rise_$bias/delay_rise_zero - 1)
  let change_fall = 100*(delay_fall_$bias/delay_fall_zero - 1)
  echo change_y_rise_$bias[0]_percent = $&change_rise
  echo change_y_fall_$bias[0]_percent = $&change_fall
end
.endc
.end
