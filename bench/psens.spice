* napvfc psens
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

* supply steps kept inside 3.0 to 3.6 V
.csparam supply_lo={max(3.0, vdd - 0.3)}
.csparam supply_hi={min(3.6, vdd + 0.3)}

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
save v(fout) v(rst_n) i(vdd) v(vdd)
alter vdd dc = $&supply_lo
tran 2n 25u 0 20n
wrdata psens_lo.txt v(fout) v(rst_n) i(vdd) v(vdd)
alter vdd dc = $&supply_hi
tran 2n 25u 0 20n
wrdata psens_hi.txt v(fout) v(rst_n) i(vdd) v(vdd)
.endc

.end
