* napvfc power-up in both supply orders
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include ../netlist/napvfc.spice
.include sources.spice

* start of each supply's ramp, which the control block swaps for the second order
.param vdd_start=1u
.param core_start=100u

Vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
Vcore vdd_core 0 pwl(0 0 {core_start} 0 {core_start + 5u} {vdd_core})
Vin vin 0 0.8

* Trim pins at code 63, where every bit differs from the preset code 64, and
* rst_n released at 115 us. Both come from logic on vdd_core, so they follow it.
Vrelease release 0 pwl(0 0 115u 0 115.01u 1)
Btrim trim 0 v = v(vdd_core)
Brst rst_n 0 v = v(vdd_core) * v(release)

Xdut vdd 0 vdd_core vin_pin vh vl ibias rst_n fout fout_core
+ trim trim trim trim trim trim trim napvfc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(fout_core) v(rst_n) v(vdd) v(vdd_core) i(vdd) i(vcore) v(xdut.tp0) v(xdut.tp1) v(xdut.tp2) v(xdut.tp3) v(xdut.tp4) v(xdut.tp5) v(xdut.tp6)

* vdd first, vdd_core 100 us later
tran 2n 135u 0 20n uic
wrdata sequencing_vdd_first.txt v(fout) v(fout_core) v(rst_n) v(vdd) v(vdd_core) i(vdd) i(vcore) v(xdut.tp0) v(xdut.tp1) v(xdut.tp2) v(xdut.tp3) v(xdut.tp4) v(xdut.tp5) v(xdut.tp6)

* vdd_core first, vdd 100 us later
alterparam vdd_start=100u
alterparam core_start=1u
reset
tran 2n 135u 0 20n uic
wrdata sequencing_core_first.txt v(fout) v(fout_core) v(rst_n) v(vdd) v(vdd_core) i(vdd) i(vcore) v(xdut.tp0) v(xdut.tp1) v(xdut.tp2) v(xdut.tp3) v(xdut.tp4) v(xdut.tp5) v(xdut.tp6)
.endc

.end
