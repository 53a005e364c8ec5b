* vfc_vtoi V-to-I error
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.param vin=0.8
.options method=gear maxord=1 reltol=1e-4

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_vtoi.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xbias vdd 0 ibias bn bp vfc_bias

* input source through 1 kOhm
Vin vsource 0 {vin}
Rin vsource vin 1k

Xdut vdd 0 vin isink bn bp vfc_vtoi

* load, the charge cell's input diode of four 4u/8u units
Vload vdd vload 0
XLA isink isink vload vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLB isink isink vload vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLC isink isink vload vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLD isink isink vload vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
save v(vin) v(xdut.sense) i(vload)
op
let error_mv = (v(xdut.sense) - v(vin)) * 1000
let isink_ua = i(vload) * 1e6
print error_mv isink_ua
.endc

.end
