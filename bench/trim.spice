* napvfc at one trim code
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

* trim code and run length
* The trim search loads this deck without its .control block, and for each code
* sends alterparam code, reset, the alter lines of the pins and tran through a pipe.
.param code=64
.param stop_time=30u
.csparam run_stop = {stop_time}
.csparam trim_code = {code}
.include trim_pins.spice

.include harness.spice

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vin vin 0 0.8
Vrst rst_n 0 pulse(0 {vdd_core} 2u 10n 10n 1 2)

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
tran 2n $&run_stop 0 20n
wrdata trim.txt v(fout) v(rst_n)
echo "code = $&trim_code"
.endc

.end
