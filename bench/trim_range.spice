* napvfc trim_range
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4
.csparam pin_high = {vdd_core}

.include harness.spice

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vin vin 0 0.8
Vrst rst_n 0 pulse(0 {vdd_core} 2u 10n 10n 1 2)

* code 0: trim6 high, the rest low, 20 us for falling edge 4 at 380 kHz
* code 127: trim0 to trim5 high, trim6 low, 30 us for it at 210 kHz
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(rst_n)
alter vtrim6 dc = $&pin_high
tran 2n 20u 0 20n
wrdata trim_code0.txt v(fout) v(rst_n)
alter vtrim6 dc = 0
foreach pin vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
  alter $pin dc = $&pin_high
end
tran 2n 30u 0 20n
wrdata trim_code127.txt v(fout) v(rst_n)
.endc

.end
