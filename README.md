# napvfc

napvfc is a voltage-to-frequency converter hard IP on IHP SG13G2 for the telemetry
channels of a power-management chip. A 0.1 to 0.8 V sense voltage is forced across a
polysilicon resistor, the resistor current is mirrored into a 10 pF MIM capacitor, and
an all-MOS voltage window comparator reverses the capacitor current each time the
capacitor voltage reaches VH (2.0 V) or VL (1.0 V). The output is a square wave of about
386 kHz at 0.8 V, high while the capacitor charges, which a counter reads. The
converter runs from 3.0 to 3.6 V on sg13_hv devices over -40 to 125 C, with VH, VL, a
10 uA bias current and the power-up reset supplied from outside.

```
 vin ──► vfc_vtoi: vfc_opamp ─► NMOS follower ─► R0 (rppd, 8 x 12.7 kOhm, dummies)
                                    │ isink = vin / R0
 vfc_cdc:  PMOS mirror (+Ic) ──┐    ▼
           NMOS mirror (−Id) ──┴─ steering switch + dummies ─► vc ─┬─ C0 (cap_cmim, 10 pF)
                                        ▲ up                         │
 vfc_vwc:  vfc_comp_n (vc vs vh) ─ threshold stage ─┐                │
           vfc_comp_p (vc vs vl) ─ threshold stage ─┴─ select (by up) ─► inverter ─► up
           rst_n: up forced high, vc precharged to vl ◄──────────────┘
 vfc_buf:  up ─► fout (vdd), fout_core (vdd_core)
 vfc_bias: ibias ─► bn, bp for every block
```

Each block is a hand-written SPICE subcircuit in `netlist/`, and the top level is
`netlist/napvfc.spice`. vfc_vtoi and vfc_cdc are drawn by a KLayout script in
`layout/`, which reads every size from the block's netlist. The counter that reads
fout_core, vfc_counter, is synthesisable SystemVerilog in `rtl/`, with its testbench in
`bench/` and its OpenROAD flow script in `flow/`. The Python model of the converter's
errors and noise is `napvfc/model.py`.

The user guide is the datasheet, `doc/datasheet.rst`. The error budget that sets the
sizes is in `doc/error_budget.rst`, the design review in `doc/design_review.rst`, the
runs at the crossings of the corners in `doc/crossings.rst`, the longer sweeps in
`doc/sweeps.rst`, and the design failures met so far in `doc/failures.rst`.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_core | supply | 1.08 to 1.32 V | supply of fout_core and the counter |
| vin | analog input | 0.1 to 0.8 V | sense voltage, gate input only |
| vh, vl | analog input | 2.0 V, 1.0 V | window thresholds; vl precharges C0 during reset |
| ibias | current input | 10 uA into the pin | bias reference |
| rst_n | digital input, vdd | active low | power-up reset |
| fout | digital output, vdd | 0 to 500 kHz | square wave, high while C0 charges, up to 5 pF load |
| fout_core | digital output, vdd_core | same | level-shifted copy for the counter |

## Results

The main figures come from `signoff run signoff/napvfc.toml` on the netlists and layout
script of this commit. vfc_vtoi and vfc_cdc are simulated as extracted from their
layouts (Magic, capacitance only); vfc_bias, vfc_comp_n, vfc_comp_p and vfc_buf have no
layout and are simulated from their netlists. The tool's own table therefore writes
"met on the schematic" for every row, because four blocks are not drawn. The last
column gives the worst figure of the same row with every block from its netlist, from
`signoff sim signoff/napvfc.toml transfer fullscale offset loop startup psens --schematic`.
The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives wcs) and ff_hot
(ff, 3.6 V, 125 C, passives bcs). The offset and duty rows use 30 fixed-seed mismatch
samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Worst, schematic |
|---|---|---|---|---|---|
| f(0.8 V) / f(0.1 V) | 7 to 9 | 7.863 | 7.887 | 7.805 | 7.804 at ff_hot |
| Linearity error (% FS) | at most 1.0 | 0.146 | 0.126 | 0.179 | 0.179 at ff_hot |
| Frequency at 0.8 V (kHz) | 300 to 500 | 385.1 | 322.5 | 463.3 | 324.5 at ss_cold |
| V-to-I offset, 30 samples at 0.1 and 0.8 V (mV) | ±6 | −2.27 to 1.35, σ 0.77 | | | −1.71 to 2.17, σ 0.92 |
| Duty cycle at 0.8 V, 30 samples (%) | 45 to 55 | 49.75 to 50.49 | | | 49.70 to 50.43 |
| Phase margin at 0.1 / 0.8 V (deg) | at least 55 | 69.9 / 78.0 | 77.4 / 87.1 | 63.0 / 68.3 | 65.3 at ff_hot, 0.1 V |
| First full period after release (us) | at most 60 | 30.6 | 36.7 | 25.3 | 36.5 at ss_cold |
| Supply current at 0.8 V (uA) | at most 300 | 215.6 | | | 215.6 at tt |
| Supply sensitivity (%/V, stretch) | ±0.5 | 0.104 | 0.137 | 0.090 | 0.211 at ss_cold |
| Model against transistors, worst of 8 inputs (%) | at most 1 | 0.114 | 0.106 | 0.146 | |
| Model frequency at 0.8 V, project row (kHz) | 300 to 500 | 384.7 | 322.2 | 462.7 | |

fout_core, the level-shifted copy that the counter reads, runs at the frequency of fout
at every corner in the same run (385.09, 322.53 and 463.31 kHz) and reaches vdd_core,
1.20, 1.08 and 1.32 V at tt, ss_cold and ff_hot (bench fullscale). At ss_cold,
vdd_core is 1.08 V, where the level shifter's PMOS has the least drive.

The model rows come from the command bench model in the same run
(`python3 -m napvfc.model_bench`), which fits the model's parameters from block runs of
the extracted vfc_vtoi and vfc_cdc at each corner and compares the model with the whole
converter at the eight inputs. The model's 1 mV-step sweep reads a linearity error of
0.229, 0.198 and 0.292 % FS at tt, ss_cold and ff_hot, and its jitter estimate from the
comparators' .noise is 2.9 ns rms at 0.1 V and 0.36 ns rms at 0.8 V at tt. The
datasheet gives the fitted parameters and says how the jitter is estimated.

The counter rows come from the same run, at tt alone, because the logic has no analog
corner:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Failed checks of the self-checking testbench | 0 | 0 | counter (Icarus) |
| Outputs unknown after reset | 0 | 0 | counter (Icarus) |
| Worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 13.386 (slow) | counter_flow (OpenROAD) |
| Worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.110 (fast) | counter_flow (OpenROAD) |
| Routing and antenna violations | 0 | 0 | counter_flow (OpenROAD) |

The routed counter holds 322 cells without fill, 6144 um² of cell area on a die of
21987 um², at 50 MHz.

The 30 offset samples differ between the two runs although the amplifier's transistors
are the same. The tool renumbers the devices of an extracted netlist, which is the
likely cause; it was not checked further. Both sets lie inside ±6 mV.

The transfer at tt, extracted core, from the same run:

| vin (V) | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 |
|---|---|---|---|---|---|---|---|---|
| f (kHz) | 48.98 | 97.51 | 145.81 | 193.94 | 241.92 | 289.77 | 337.49 | 385.09 |
| Residual (kHz) | −0.563 | −0.040 | 0.256 | 0.381 | 0.357 | 0.198 | −0.090 | −0.499 |

The faults planted in the circuits and the logic are caught in the same run: halving
the NMOS charge mirror (charge_mirror_half) gives 215.6 kHz at ss_cold against the
300 kHz limit, and the same patch moves the model's own full-scale frequency below
300 kHz (charge_mirror_half_model); a 100 fF Miller capacitor (miller_100f) gives a
phase margin of 11.6 degrees; and the counter's synchroniser taken from its first
stage (counter_sync_first_stage) fails 10 checks of the counter testbench. The circuit
faults rebuild the layout from the patched netlist first.

### Drawn blocks

`signoff run signoff/vfc_vtoi.toml` and `signoff run signoff/vfc_cdc.toml` check each
drawn block with the kit's DRC deck, Netgen LVS against its netlist, Magic extraction,
and one row of the block's own at the three corners (these rows are the project's,
not the specification's):

| Block | Size | Devices | Wiring | DRC | LVS | Row: tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| vfc_vtoi | 111.2 x 103.5 um | 21 | 514.5 fF | no violation | match | v(sense) − v(vin) at 0.8 V: −0.031 / −0.043 / −0.015 mV (±6) |
| vfc_cdc | 95.5 x 129.6 um | 32 | 181.5 fF | no violation | match | Ic/Id at 8 uA: 99.53 / 99.57 / 99.51 % (99 to 101) |

The layout fault r0_strap, a patch to the layout script that straps one R0 segment
with Metal1, fails LVS of vfc_vtoi in the same run (R0 reads L = 781.68 um in the
netlist and 683.97 um in the layout). The project's own rule script,
`python3 -m napvfc.rules build/gds/vfc_vtoi.gds build/gds/vfc_cdc.gds`, measures the
substrate-tie distance of rule LU.b and the spacing beside wide metal on both layouts
and finds no violation.

![vfc_vtoi](doc/layout_vfc_vtoi.png) ![vfc_cdc](doc/layout_vfc_cdc.png)

vfc_vtoi (left): the input pair and load of vfc_opamp as common-centroid rows with
dummies, the follower, the Miller capacitor, and R0 as eight rppd segments between its
dummies on the right. vfc_cdc (right): the PMOS and NMOS mirrors as common-centroid rows
with dummies, the steering switches, and C0 as 2 x 2 MIM units. Tap rings enclose
the transistor rows and each cell, and every port, with sense and gate of vfc_vtoi, is labelled on
metal in the top cell. `make layout-png` draws these pictures.

### Crossings

loop, comp_delay, vwc_delay, fullscale and startup were run once outside CI at four
crossings of the corners (ff at 3.0 V and 125 C with bcs passives; ss at -40 C with bcs
passives; ff at 125 C with wcs passives; ss at 3.0 V and 125 C with wcs passives), on
the schematic and on the extracted core, with `make crossings`. Every row met there;
`doc/crossings.rst` has the table. The extremes, extracted: 311.97 kHz at 0.8 V at the
slow-hot crossing and 477.94 kHz at ss_cold_bcs, a phase margin of 62.7 degrees at
ff_hot_low, a first period of 37.8 us and a loop delay of 13.1 ns at 8 uA at the
slow-hot crossing.

### Block figures

From `signoff sim` at the bench named, on the netlists of this commit, with vfc_cdc
extracted where the bench uses it:

| Figure | Value | Bench |
|---|---|---|
| Loop delay at 8 uA, about 0.8 mV/ns, top / bottom (ns) | 9.0 / 8.5 at tt, 10.7 / 8.7 at ss_cold, 9.7 / 8.7 at ff_hot | vwc_delay (vfc_cdc extracted) |
| Loop delay at 1 uA, top / bottom (ns) | 13.7 / 6.9 at tt | vwc_delay (vfc_cdc extracted) |
| Comparator delay at 0.8 mV/ns, comp_n / comp_p (ns) | 5.5 / 4.6 at tt | comp_delay (schematic) |
| Comparator supply at rest, comp_n / comp_p (uA) | 63.9 / 62.6 at tt | comp_delay (schematic) |
| Phase margin, loop broken at the follower gate, 0.1 / 0.8 V (deg) | 68.7 / 79.4 at tt, 62.4 / 69.8 at ff_hot | loop_broken (schematic) |

loop_broken keeps its own copy of the follower and R0, so its figures describe the
schematic only; the closed-loop margin of row phase_margin is measured on the extracted
vfc_vtoi. On the schematic the closed-loop margin at 0.1 V reads 3 to 4 degrees above
the broken-loop one (72.5 against 68.7 at tt, 65.3 against 62.4 at ff_hot), because the
input pair's gate capacitance feeds vin into the sense node.

The converter benches integrate with backward Euler at a maximum step of 5 ns, because
ngspice stalls with the kit's PSP models otherwise (see `doc/failures.rst`). The step
was checked once against second-order gear at a 1 ns maximum step, on fullscale at tt
run as a scratch bench over 150 us, on the schematic of an earlier commit that differs
from this one only by estimated wire capacitances:

| vin | Backward Euler, 5 ns | Gear, 1 ns | Difference |
|---|---|---|---|
| 0.1 V | 49.069 kHz | 49.068 kHz | 0.002% |
| 0.8 V | 385.80 kHz | 385.78 kHz | 0.005% |

## Using it

The project needs ngspice, KLayout with its Python module, Magic and Netgen (through
`signoff`), Icarus Verilog, Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, the IHP
SG13G2 PDK under `PDK_ROOT`, Python 3.11 with NumPy and pytest (matplotlib for the
plots), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the open
list in `signoff/pending`.

Install the measurement package and run the tests:

    make install
    make test

Draw the layouts into `build/gds/` and, after a layout change, redraw the pictures in
`doc/`:

    make layout
    make layout-png

Simulate the converter at typical and print its transfer table:

    make transfer

Run the sign-off of the converter, as CI does (`signoff run` on the other two
configurations signs off the drawn blocks):

    make signoff

Run the counter's testbench and its OpenROAD flow (about 2 minutes):

    make counter-bench
    make counter-flow

Run the crossings outside CI (about 11 minutes on 8 cores):

    make crossings

Run the longer sweeps outside CI and record them in `doc/sweeps.rst`: the model's
1 mV-step sweep at the three corners, the 15-point transfer at the three corners, and
the full-scale frequency against temperature and supply:

    make model-sweep
    make transfer15
    make sweep-supply-temp

Redraw the datasheet's curves from a sign-off run's folder (by default
`build/signoff/napvfc`) and the sweep folders:

    python3 -m pip install -e ".[plots]"
    make plots

`.ci/run` installs what it uses, runs `make test`, draws the layouts, runs the rule
script on both, runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## CPU time

CPU time of one run of each bench at tt, single-threaded (`signoff sim CONFIG BENCH
--corner tt -j 1`, timed with GNU time, vfc_vtoi and vfc_cdc extracted), and the number
of runs that one `signoff run` makes of it:

| Bench | CPU time of one run | Runs in a sign-off |
|---|---|---|
| transfer (8 inputs) | 229 s | 3 |
| fullscale | 63 s | 33 (3 corners, 30 samples) |
| psens | 119 s | 3 |
| startup | 41 s | 3 |
| offset | about 1 s | 60 (30 samples at 0.1 and 0.8 V) |
| loop | 3 s for both inputs | 3 corners, both inputs |
| vwc_delay | 110 s | not in a sign-off |
| model | 318 s of user time, two ngspice runs at a time (bash `time`) | 3 |
| counter | 30 s of wall time (`make counter-bench`) | 1 |
| counter_flow | 128 s of wall time on 2 threads (`make counter-flow`) | 1 |
| comp_delay | 2 s | not in a sign-off |
| loop_broken | 2 s | not in a sign-off |
| vtoi_error (signoff/vfc_vtoi.toml) | 2 s | 3 |
| cdc_ratio (signoff/vfc_cdc.toml) | 3 s | 3 |

The times include the start of `signoff sim`, about 1 s. The sign-off run
of the results above, with the model and the counter, took 23 min 17 s of wall time on
8 cores and 105 CPU minutes (12 min 41 s for the rows, 10 min 35 s for the four
faults, each circuit fault with its layout rebuilt), and ended SIGNOFF PASS. The two
block configurations take 12 s and 7 s. `.ci/run` on a clean clone of commit 176a7a4,
with an empty HOME, took 1280 s of wall time on 8 cores, of which 707 s were the
converter's rows and 540 s its four faults.

## Caveats

The process specification rates sg13_hv gates at 3.3 V at 27 C, while the converter
runs up to 3.6 V with full-rail logic gates. No design change can avoid this within the
supply range, and no lifetime figure is claimed.

vfc_bias, vfc_comp_n, vfc_comp_p and vfc_buf are not drawn, so every row is judged with
them from their netlists.

The period jitter is an estimate from .noise of the comparators, because ngspice has no
periodic noise analysis and its devices are silent in transient.
