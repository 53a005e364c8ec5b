* napvfc sources and loads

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

* fout drives 5 pF of pad and trace, fout_core the counter's synchroniser
Cfout fout 0 5p
Cfout_core fout_core 0 10f
