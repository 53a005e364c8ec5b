* napvfc fullscale
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include harness.spice

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vin vin 0 0.8
Vrst rst_n 0 pulse(0 {vdd_core} 2u 10n 10n 1 2)

* 25 us holds falling edge 5 after release, the end of period 4, down to 200 kHz
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(fout_core) v(rst_n) i(vdd)
tran 2n 25u 0 20n
wrdata fullscale.txt v(fout) v(fout_core) v(rst_n) i(vdd)
.endc

.end
