* napvfc startup
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include harness.spice

* ramp both supplies from zero, release reset at 5 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcore vdd_core 0 pwl(0 0 1u {vdd_core})
Vin vin 0 0.1
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vdd_core})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(rst_n)
tran 2n 80u 0 20n uic
wrdata startup.txt v(fout) v(rst_n)
.endc

.end
