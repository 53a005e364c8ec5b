* model: converter at eight inputs, one period each
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include harness.spice

* full-scale period, which the model bench sets from the model's own figure
.param full_scale_period=2.6u
.csparam period_fs = {full_scale_period}

* inputs first_point to last_point of the eight, 0.1 V apart
.param first_point=1
.param last_point=8
.csparam first = {first_point}
.csparam last = {last_point}

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vin vin 0 0.1
Vrst rst_n 0 pulse(0 {vdd_core} 2u 10n 10n 1 2)

* step the input from 0.1 to 0.8 V
* each run lasts to falling edge 3 after release (2.5 periods) with 30% of margin
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(rst_n) v(vin)
let index = first
while index <= last
  let level = 0.1 * index
  alter vin dc = $&level
  let stop = 2u + 1.3 * 2.5 * period_fs * 0.8 / level
  tran 2n $&stop 0 20n
  set file = transfer_{$&index}.txt
  wrdata $file v(fout) v(rst_n) v(vin)
  let index = index + 1
end
.endc

.end
