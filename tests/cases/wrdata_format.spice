* wrdata format of ngspice
* An ideal pulse stands in for fout so that the figures are known exactly:
* 400 kHz, high for 1.01 us of 2.5 us (40.4 %), and the 10 kOhm load
* draws (3.3 V - v(fout)) / 10 kOhm from vdd, 196.68 uA on average.
* fout_core is the same pulse at 1.2 V, delayed by 40 ns.
vdd vdd 0 dc 3.3
vrst rst_n 0 pulse(0 3.3 5u 10n 10n 1 2)
vout fout 0 pulse(0 3.3 0.3u 10n 10n 1u 2.5u)
rload fout vdd 10k
vcore fout_core 0 pulse(0 1.2 0.34u 10n 10n 1u 2.5u)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u 0 20n
wrdata fullscale.txt v(fout) v(fout_core) v(rst_n) i(vdd)
wrdata spellings.txt fout V(RST_N) vdd#branch
.endc
.end
