* napvfc trim search run
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=1e-4

* trim pins (the code XOR 64) and run length, which the trim bench sets
.param pin0=0
.param pin1=0
.param pin2=0
.param pin3=0
.param pin4=0
.param pin5=0
.param pin6=0
.param stop_time=30u
.csparam run_stop = {stop_time}
.csparam level0 = {pin0 * vdd_core}
.csparam level1 = {pin1 * vdd_core}
.csparam level2 = {pin2 * vdd_core}
.csparam level3 = {pin3 * vdd_core}
.csparam level4 = {pin4 * vdd_core}
.csparam level5 = {pin5 * vdd_core}
.csparam level6 = {pin6 * vdd_core}

.include harness.spice

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vin vin 0 0.8
Vrst rst_n 0 pulse(0 {vdd} 2u 10n 10n 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(rst_n)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
alter vtrim4 dc = $&level4
alter vtrim5 dc = $&level5
alter vtrim6 dc = $&level6
tran 2n $&run_stop 0 5n
wrdata trim.txt v(fout) v(rst_n)
.endc

.end
