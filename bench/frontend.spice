* V-to-I front end harness

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_vtoi.spice
.include ../netlist/vfc_cdc.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xbias vdd 0 ibias bn bp vfc_bias

* input resistance of the source
Rin vsource vin 1k

* converter front end, charging into a held vc
Xdut vdd 0 vin isink bn bp vfc_vtoi
Xcdc vdd 0 isink vdd vc 0 0 0 0 0 0 vdd vfc_cdc
Vc vcsource 0 1.5
Rc vcsource vc 1k
