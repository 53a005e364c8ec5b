* loop_broken
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.param vin=0.8

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_opamp.spice
.include ../netlist/vfc_cdc.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xbias vdd 0 ibias bn bp vfc_bias

* input through its source resistance
Vin vsource 0 {vin}
Rin vsource vin 1k

* amplifier of vfc_vtoi
Xamp vdd 0 vin sense out bn bp vfc_opamp

* Break the loop with a series source between the amplifier and the follower gate.
* It carries no DC, and the gate impedance is far above the amplifier's output impedance.
Vinj gate out dc 0 ac 1

* follower and R0 copied from the schematic of vfc_vtoi; keep them equal to it
* The loop can only be cut outside the drawn block, so this bench runs on the
* schematic alone, with no wire loads.
XMF isink gate sense 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XR0 sense r1 0 rppd w=2u l=97.71u b=0
XR1 r1 r2 0 rppd w=2u l=97.71u b=0
XR2 r2 r3 0 rppd w=2u l=97.71u b=0
XR3 r3 r4 0 rppd w=2u l=97.71u b=0
XR4 r4 r5 0 rppd w=2u l=97.71u b=0
XR5 r5 r6 0 rppd w=2u l=97.71u b=0
XR6 r6 r7 0 rppd w=2u l=97.71u b=0
XR7 r7 0 0 rppd w=2u l=97.71u b=0

* charging into a held vc
Xcdc vdd 0 isink vdd vc 0 0 0 0 0 0 vdd vfc_cdc
Vc vcsource 0 1.5
Rc vcsource vc 1k

.control
set num_threads=1
save v(out) v(gate)
ac dec 40 1 1g

* loop gain returned to the break
let loopgain = -v(out) / v(gate)
let loop_db = db(loopgain)
let loop_deg = cph(loopgain) * 180 / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf

* fail on a missing crossing instead of reusing a value
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf / 1000
let loop_gain_db = loop_db[0]
print pm_deg ugf_khz loop_gain_db
.endc

.end
