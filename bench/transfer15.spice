* napvfc transfer15
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include harness.spice

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vin vin 0 0.1
Vrst rst_n 0 pulse(0 {vdd_core} 2u 10n 10n 1 2)

* step the input from 0.1 to 0.8 V in 50 mV steps
* each run lasts as long as in the transfer bench at the same input
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(rst_n) v(vin)
let index = 1
foreach level 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  alter vin dc = $level
  let stop = 2u + 4.5 * 2.6u * 0.8 / $level
  tran 2n $&stop 0 20n
  set file = transfer_{$&index}.txt
  wrdata $file v(fout) v(rst_n) v(vin)
  let index = index + 1
end
.endc

.end
