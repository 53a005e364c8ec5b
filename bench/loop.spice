* loop
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.param vin=0.8

.include frontend.spice

* input source, AC drive
Vin vsource 0 dc {vin} ac 1

.control
set num_threads=1
save v(vin) v(xdut.sense) v(xdut.gate)
ac dec 40 1 1g

* loop gain of the closed loop
let loopgain = v(xdut.sense) / (v(vin) - v(xdut.sense))
let loop_db = db(loopgain)
let loop_deg = cph(loopgain) * 180 / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf

* fail on a missing crossing instead of reusing a value
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf / 1000

* low-frequency gains of the loop and of the amplifier alone
let loop_gain_db = loop_db[0]
let amp_gain_db = db(v(xdut.gate)[0] / (v(vin)[0] - v(xdut.sense)[0]))
print pm_deg ugf_khz loop_gain_db amp_gain_db
.endc

.end
