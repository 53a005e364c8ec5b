* napvfc harness

.include ../netlist/napvfc.spice
.include sources.spice

* trim pins, all low for the untrimmed code 64
* A trim bench sets a code with alter on these sources.
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vtrim6 trim6 0 0

Xdut vdd 0 vdd_core vin_pin vh vl ibias rst_n fout fout_core
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 napvfc
