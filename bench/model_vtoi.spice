* model: V-to-I converter at eight inputs
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_vtoi.spice
.include ../netlist/vfc_cdc.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xbias vdd 0 ibias bn bp vfc_bias

* input through 1 kOhm
Vin vsource 0 0.1
Rin vsource vin 1k

* V-to-I converter into the charge cell's input, through a meter
* up is held high and vc at mid-window, as in the charge phase
Xdut vdd 0 vin isink bn bp vfc_vtoi
Vmeter load isink 0
Xcdc vdd 0 load vdd vc 0 0 0 0 0 0 vdd vfc_cdc
Vc vcsource 0 1.5
Rc vcsource vc 1k

.control
set num_threads=1
let index = 1
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alter vin dc = $level
  op
  let vin_v = v(vin)
  let sense_v = v(xdut.sense)
  let isink_ua = 1e6 * i(vmeter)
  echo "vin_v_$&index = $&vin_v"
  echo "sense_v_$&index = $&sense_v"
  echo "isink_ua_$&index = $&isink_ua"
  let index = index + 1
end
.endc

.end
