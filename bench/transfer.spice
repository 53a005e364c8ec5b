* napvfc transfer
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

* trim code, all pins low (code 64) unless --at code=N sets another
.param code=64
.csparam trim_code = {code}
.include trim_pins.spice

.include harness.spice

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vin vin 0 0.1
Vrst rst_n 0 pulse(0 {vdd_core} 2u 10n 10n 1 2)

* step the input from 0.1 to 0.8 V
* each run lasts 4.5 nominal periods after release, enough for falling edge 4
* with 30% of margin for a slow corner
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(rst_n) v(vin)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
alter vtrim4 dc = $&level4
alter vtrim5 dc = $&level5
alter vtrim6 dc = $&level6
echo "trim code $&trim_code, pins 0 to 6 at $&level0 $&level1 $&level2 $&level3 $&level4 $&level5 $&level6 V"
let index = 1
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alter vin dc = $level
  let stop = 2u + 4.5 * 2.6u * 0.8 / $level
  tran 2n $&stop 0 20n
  set file = transfer_{$&index}.txt
  wrdata $file v(fout) v(rst_n) v(vin)
  let index = index + 1
end
.endc

.end
