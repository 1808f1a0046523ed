CPL XOR select delay with a weak data source
* Read the corner from corner.inc, which run.sh writes into the run folder
* with the model section, temp, vdd and vsdsl (unused here).
.include corner.inc
.csparam vsupply={vdd}
.param ramp=100p rise=200p fall=1700p

* define the CPL XOR stage, x = a ? bn : b and xn = a ? b : bn
.subckt cpl_xor a an b bn y yn vdd vss vbn
xpass1 x a bn vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xpass2 x an b vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xpass3 xn a b vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xpass4 xn an bn vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xiny_p y xn vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xiny_n y xn vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
xinyn_p yn x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xinyn_n yn x vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
.ends

* define the DCVSL buffer with its latch nodes as ports
.subckt dcvsl_buf a an q qn y yn vdd vss vbn
xtrue qn a vss vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xcomp q an vss vbn sg13_lv_nmos w=0.8u l=0.13u ng=1
xloadq q qn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xloadqn qn q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xiny_p y qn vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xiny_n y qn vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
xinyn_p yn q vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xinyn_n yn q vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
.ends

* model 50 um of wire at 200 ohm and 5 fF per 10 um
.subckt wire near far
r1 near n1 200
r2 n1 n2 200
r3 n2 n3 200
r4 n3 n4 200
r5 n4 far 200
c0 near 0 2.5f
c1 n1 0 5f
c2 n2 0 5f
c3 n3 0 5f
c4 n4 0 5f
c5 far 0 2.5f
.ends

* set the supplies and the ideal data inputs
vdd vdd 0 {vdd}
vvbn vbn 0 0
vsource_b b_ideal 0 {vdd}
vsource_bn bn 0 0

* ramp the select up then down at full swing
va a 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
van an 0 pwl(0 {vdd} {rise} {vdd} {rise+ramp} 0 {fall} 0 {fall+ramp} {vdd})

* hold B high from a DCVSL latch node and from a DCVSL output
xsource vdd 0 latch latch_n source_y source_yn vdd 0 vbn dcvsl_buf
xwire_latch latch b_latch wire
xwire_output source_y b_output wire
csource_yn source_yn 0 5f

* place the XOR stages and load each output
xideal a an b_ideal bn y_ideal yn_ideal vdd 0 vbn cpl_xor
xlatch a an b_latch bn y_latch yn_latch vdd 0 vbn cpl_xor
xoutput a an b_output bn y_output yn_output vdd 0 vbn cpl_xor
cy_ideal y_ideal 0 5f
cyn_ideal yn_ideal 0 5f
cy_latch y_latch 0 5f
cyn_latch yn_latch 0 5f
cy_output y_output 0 5f
cyn_output yn_output 0 5f

.control
set num_threads=1
let half = vsupply/2
set half = "$&half"

* simulate both select edges
tran 1p 3.2n

* measure select to output and the dip on B
foreach source ideal latch output
  meas tran rise_y trig at=250e-12 targ v(y_$source) val=$half td=200e-12 cross=1
  meas tran rise_yn trig at=250e-12 targ v(yn_$source) val=$half td=200e-12 cross=1
  meas tran fall_y trig at=1750e-12 targ v(y_$source) val=$half td=1700e-12 cross=1
  meas tran fall_yn trig at=1750e-12 targ v(yn_$source) val=$half td=1700e-12 cross=1
  meas tran b_min min v(b_$source) from=150e-12 to=3.2e-9
  let rise_y_ps = rise_y*1e12
  let rise_yn_ps = rise_yn*1e12
  let fall_y_ps = fall_y*1e12
  let fall_yn_ps = fall_yn*1e12

  * Index the loop variable, because a plain $source would swallow the suffix.
  echo delay_a_rise_y_$source[0]_ps = $&rise_y_ps
  echo delay_a_rise_yn_$source[0]_ps = $&rise_yn_ps
  echo delay_a_fall_y_$source[0]_ps = $&fall_y_ps
  echo delay_a_fall_yn_$source[0]_ps = $&fall_yn_ps
  echo b_min_$source[0]_v = $&b_min
end

* check that the source buffer kept its state
meas tran latch_min min v(latch) from=150e-12 to=3.2e-9
meas tran source_y_min min v(source_y) from=150e-12 to=3.2e-9
echo latch_min_v = $&latch_min
echo source_y_min_v = $&source_y_min
.endc
.end
