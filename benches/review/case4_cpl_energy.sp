CPL XOR energy seen by each supply
* Read the corner from corner.inc, which run.sh writes into the run folder
* with the model section, temp, vdd and vsdsl (unused here).
.include corner.inc
.csparam vsupply={vdd}
.param ramp=100p rise=200p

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

* define the input driver
.subckt driver in out vdd vss vbn
xp out in vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xn out in vss vbn sg13_lv_nmos w=0.7u l=0.13u ng=1
.ends

* give each stage and each driver group its own supply
vcell_ideal vdd_ideal 0 {vdd}
vcell_driven vdd_driven 0 {vdd}
vselect vdd_select 0 {vdd}
vdata vdd_data 0 {vdd}
vvbn vbn 0 0

* drive one stage from ideal sources, B high and A rising
vsource_a a_ideal 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd})
vsource_an an_ideal 0 pwl(0 {vdd} {rise} {vdd} {rise+ramp} 0)
vsource_b b_ideal 0 {vdd}
vsource_bn bn_ideal 0 0
xideal a_ideal an_ideal b_ideal bn_ideal y_ideal yn_ideal vdd_ideal 0 vbn cpl_xor
cy_ideal y_ideal 0 5f
cyn_ideal yn_ideal 0 5f

* drive the other stage through inverters on their own supplies
vin_a in_a 0 pwl(0 {vdd} {rise} {vdd} {rise+ramp} 0)
vin_an in_an 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd})
vin_b in_b 0 0
vin_bn in_bn 0 {vdd}
xdrive_a in_a a_driven vdd_select 0 vbn driver
xdrive_an in_an an_driven vdd_select 0 vbn driver
xdrive_b in_b b_driven vdd_data 0 vbn driver
xdrive_bn in_bn bn_driven vdd_data 0 vbn driver
xdriven a_driven an_driven b_driven bn_driven y_driven yn_driven vdd_driven 0 vbn cpl_xor
cy_driven y_driven 0 5f
cyn_driven yn_driven 0 5f

.control
set num_threads=1

* simulate one select edge
tran 1p 2.2n

* compute the power delivered by every source
let power_cell_ideal = -v(vdd_ideal)*i(vcell_ideal)
let power_data_ideal = -v(b_ideal)*i(vsource_b)
let power_select_ideal = -v(a_ideal)*i(vsource_a) - v(an_ideal)*i(vsource_an)
let power_cell_driven = -v(vdd_driven)*i(vcell_driven)
let power_data_driven = -v(vdd_data)*i(vdata)
let power_select_driven = -v(vdd_select)*i(vselect)

* integrate each over the edge and its settling
foreach supply cell_ideal data_ideal select_ideal cell_driven data_driven select_driven
  meas tran energy integ power_$supply from=150e-12 to=2.2e-9
  let energy_fj = energy*1e15

  * Index the loop variable, because a plain $supply would swallow the suffix.
  echo energy_$supply[0]_fj = $&energy_fj
  let energy_$supply = energy_fj
end

* report the share that a cell-supply meter misses
foreach drive ideal driven
  let missed = 100*energy_data_$drive/(energy_data_$drive + energy_cell_$drive)
  echo missed_$drive[0]_percent = $&missed
end
.endc
.end
