DCVSL buffer driven by SDSL levels
* Read the corner from corner.inc, which run.sh writes into the run folder
* with the model section, temp, vdd and vsdsl (the SDSL output high level).
.include corner.inc
.csparam vsupply={vdd}
.csparam vlevel={vsdsl}
.param ramp=100p start=200p
.param wtree=0.8u wload=0.4u

* define the DCVSL buffer
.subckt dcvsl_buf a an y yn vdd vss vbn
xtrue qn a vss vbn sg13_lv_nmos w={wtree} l=0.13u ng=1
xcomp q an vss vbn sg13_lv_nmos w={wtree} l=0.13u ng=1
xloadq q qn vdd vdd sg13_lv_pmos w={wload} l=0.13u ng=1
xloadqn qn q vdd vdd sg13_lv_pmos w={wload} l=0.13u ng=1
xiny_p y qn vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xiny_n y qn vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
xinyn_p yn q vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xinyn_n yn q vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
.ends

* set the supplies
vdd vdd 0 {vdd}
vvbn vbn 0 0

* ramp A up at full swing, at SDSL level on A, at SDSL level on both rails
va_rise_full a_rise_full 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
van_rise_full an_rise_full 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0)
va_rise_true a_rise_true 0 pwl(0 0 {start} 0 {start+ramp} {vsdsl})
van_rise_true an_rise_true 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0)
va_rise_both a_rise_both 0 pwl(0 0 {start} 0 {start+ramp} {vsdsl})
van_rise_both an_rise_both 0 pwl(0 {vsdsl} {start} {vsdsl} {start+ramp} 0)

* ramp A down in the same three ways
va_fall_full a_fall_full 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0)
van_fall_full an_fall_full 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
va_fall_true a_fall_true 0 pwl(0 {vsdsl} {start} {vsdsl} {start+ramp} 0)
van_fall_true an_fall_true 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
va_fall_both a_fall_both 0 pwl(0 {vsdsl} {start} {vsdsl} {start+ramp} 0)
van_fall_both an_fall_both 0 pwl(0 0 {start} 0 {start+ramp} {vsdsl})

* place the buffers
xrise_full a_rise_full an_rise_full y_rise_full yn_rise_full vdd 0 vbn dcvsl_buf
xrise_true a_rise_true an_rise_true y_rise_true yn_rise_true vdd 0 vbn dcvsl_buf
xrise_both a_rise_both an_rise_both y_rise_both yn_rise_both vdd 0 vbn dcvsl_buf
xfall_full a_fall_full an_fall_full y_fall_full yn_fall_full vdd 0 vbn dcvsl_buf
xfall_true a_fall_true an_fall_true y_fall_true yn_fall_true vdd 0 vbn dcvsl_buf
xfall_both a_fall_both an_fall_both y_fall_both yn_fall_both vdd 0 vbn dcvsl_buf

* load each output
cy_rise_full y_rise_full 0 5f
cyn_rise_full yn_rise_full 0 5f
cy_rise_true y_rise_true 0 5f
cyn_rise_true yn_rise_true 0 5f
cy_rise_both y_rise_both 0 5f
cyn_rise_both yn_rise_both 0 5f
cy_fall_full y_fall_full 0 5f
cyn_fall_full yn_fall_full 0 5f
cy_fall_true y_fall_true 0 5f
cyn_fall_true yn_fall_true 0 5f
cy_fall_both y_fall_both 0 5f
cyn_fall_both yn_fall_both 0 5f

* Set the latch state before the edge, because an SDSL level on an input
* leaves both states stable and the operating point could pick either one.
.ic v(xrise_full.qn)={vdd} v(xrise_full.q)=0
.ic v(xrise_true.qn)={vdd} v(xrise_true.q)=0
.ic v(xrise_both.qn)={vdd} v(xrise_both.q)=0
.ic v(xfall_full.qn)=0 v(xfall_full.q)={vdd}
.ic v(xfall_true.qn)=0 v(xfall_true.q)={vdd}
.ic v(xfall_both.qn)=0 v(xfall_both.q)={vdd}

.control
set num_threads=1
let half = vsupply/2
set half = "$&half"
echo vsdsl_v = $&vlevel

* simulate the six edges
tran 1p 3n

* report switching and the delay from ramp midpoint to 50 % of vdd
foreach case rise_full rise_true rise_both fall_full fall_true fall_both
  meas tran final find v(y_$case) at=3e-9
  let switched = abs(final - v(y_$case)[0]) gt half
  echo switched_$case = $&switched
  if switched
    meas tran delay_y trig at=250e-12 targ v(y_$case) val=$half cross=1
    meas tran delay_yn trig at=250e-12 targ v(yn_$case) val=$half cross=1
    let delay_y_ps = delay_y*1e12
    let delay_yn_ps = delay_yn*1e12

    * Index the loop variable, because a plain $case would swallow the suffix.
    echo delay_y_$case[0]_ps = $&delay_y_ps
    echo delay_yn_$case[0]_ps = $&delay_yn_ps
  end
end

* repeat with the strongest tree and weakest load of the x1 range
alterparam wtree=1.0u
alterparam wload=0.3u
reset
tran 1p 3n
foreach case rise_true rise_both
  meas tran final find v(y_$case) at=3e-9
  let switched = abs(final - v(y_$case)[0]) gt half
  echo strong_switched_$case = $&switched
end

* find the lowest A level that flips the buffer
alterparam wtree=0.8u
alterparam wload=0.4u
set flip = 0
foreach level 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05
  if $flip eq 0
    alterparam vsdsl=$level
    reset
    tran 1p 3n
    meas tran final find v(y_rise_true) at=3e-9
    if final gt half
      set flip = $level
    end
  end
end
echo flip_level_v = $flip
.endc
.end
