* vfc_trim rst_n threshold
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vdd_core=1.2
.options method=gear reltol=1e-4
.csparam half = {vdd / 2}
.csparam core = {vdd_core}

.include ../netlist/vfc_trim.spice

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vrst rst_n 0 0

* trim pins low, rst_nh loaded with about the reset inputs it drives
Xdut vdd 0 vdd_core 0 0 0 0 0 0 0 rst_n tp0 tp1 tp2 tp3 tp4 tp5 tp6 rst_nh vfc_trim
Crst rst_nh 0 48f

.control
set num_threads=1

* Sweep rst_n up and down over vdd_core; rst_nh crosses vdd / 2 where the latch flips
dc vrst 0 $&core 1m
meas dc rise_v when v(rst_nh)=$&half rise=1
let rise_fraction = rise_v / core
print rise_v rise_fraction
dc vrst $&core 0 -1m
meas dc fall_v when v(rst_nh)=$&half fall=1
let fall_fraction = fall_v / core
print fall_v fall_fraction
.endc

.end
