* offset
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.param vin=0.8

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_vtoi.spice
.include ../netlist/vfc_cdc.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xbias vdd 0 ibias bn bp vfc_bias

* input through its source resistance
Vin vsource 0 {vin}
Rin vsource vin 1k

* converter front end, charging into a held vc
Xdut vdd 0 vin isink bn bp vfc_vtoi
Xcdc vdd 0 isink vdd vc vfc_cdc
Vc vcsource 0 1.5
Rc vcsource vc 1k

.control
save v(vsource) v(xdut.sense)
op
let vos_mv = (v(xdut.sense) - v(vsource)) * 1000
print vos_mv
.endc

.end
