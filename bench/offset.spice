* offset
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.param vin=0.8

.include frontend.spice

* input source
Vin vsource 0 {vin}

.control
set num_threads=1
save v(vsource) v(xdut.sense)
op
let vos_mv = (v(xdut.sense) - v(vsource)) * 1000
print vos_mv
.endc

.end
