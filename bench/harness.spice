* napvfc harness

.include ../netlist/napvfc.spice

* thresholds through 1 kOhm
Vvh vh_src 0 2.0
Rvh vh_src vh 1k
Vvl vl_src 0 1.0
Rvl vl_src vl 1k

* bias current and its source resistance
Ibias vdd ibias 10u
Rbias vdd ibias 10meg

* input through 1 kOhm
Rin vin vin_pin 1k

* trim pins, all low for the untrimmed code 64
* A trim bench sets a code with alter on these sources.
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vtrim6 trim6 0 0

* converter with its loads
* fout drives 5 pF of pad and trace, fout_core the counter's synchroniser
Xdut vdd 0 vdd_core vin_pin vh vl ibias rst_n fout fout_core
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 napvfc
Cfout fout 0 5p
Cfout_core fout_core 0 10f
