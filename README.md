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
           NMOS mirror (−Id) ──┴─ steering switch + dummies ─► vc ─┬─ Cf + code · Cu (cap_cmim)
                                        ▲ up                         │
 vfc_vwc:  vfc_comp_n (vc vs vh) ─ threshold stage ─┐                │
           vfc_comp_p (vc vs vl) ─ threshold stage ─┴─ select (by up) ─► inverter ─► up
           rst_nh: up forced high, vc precharged to vl ◄──────────────┘
 vfc_buf:  up ─► fout (vdd), fout_core (vdd_core)
 vfc_bias: ibias ─► bn, bp for every block
 vfc_trim: trim[6:0] (vdd_core) ─► tp[6:0] (vdd) ─► trim switches of vfc_cdc
           rst_n (vdd_core) ─► rst_nh (vdd) ─► reset of vfc_vwc
           vdd_core detector: code 64 and reset while vdd_core is absent
```

The timing capacitor is a fixed part Cf of about 6.8 pF and seven binary-weighted
groups of 44.6 fF MIM units, which the trim code switches onto vc. The code is set at
test so that the output reaches 400.0 kHz at 0.8 V, a full-scale trim. With the trim pins
all low the code is 64, about 10.1 pF, and every row of the specification is judged there.
rst_n and the trim pins are inputs on vdd_core. While vdd_core is absent, vfc_trim holds
the code at 64 and the converter in reset, so the two supplies may come up in either
order.

Each block is a hand-written SPICE subcircuit in `netlist/`, and the top level is
`netlist/napvfc.spice`. The regular capacitor array of vfc_cdc, `netlist/vfc_cdc_array.spice`,
is typed out by `netlist/vfc_cdc_array.py` (`make netlist`). vfc_vtoi, vfc_cdc and vfc_trim
are drawn by KLayout scripts in `layout/`, which read every size from the block's netlist
and write each matched row and the capacitor array as a literal pattern. The counter that reads
fout_core, vfc_counter, is synthesisable SystemVerilog in `rtl/`, with its testbench in
`bench/` and its OpenROAD flow script in `flow/`. The Python model of the converter's
errors and noise is `napvfc/model.py`.

napvfc becomes one placeable macro of 298 x 200 um. Its floorplan, `doc/floorplan.rst`,
fixes every cell's outline, position and port edges, and `layout/floorplan.py` holds the
same numbers for the cell scripts; vfc_trim is drawn to it, and the other cells follow as
they are redrawn.

The user guide is the datasheet, `doc/datasheet.rst`. The error budget that sets the
sizes is in `doc/error_budget.rst`, the design review in `doc/design_review.rst`, the
runs at the crossings of the corners in `doc/crossings.rst`, the longer sweeps in
`doc/sweeps.rst`, and the design failures met so far in `doc/failures.rst`.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_core | supply | 1.08 to 1.32 V | supply of fout_core and the counter |
| vin | analog input | 0.1 to 0.8 V | sense voltage, gate input only; drive it from 1 kOhm or less |
| vh, vl | analog input | 2.0 V, 1.0 V | window thresholds; vl precharges C0 during reset |
| ibias | current input | 10 uA into the pin | bias reference |
| rst_n | digital input, vdd_core | active low | reset; held low for at least 1 us, and taken as low while vdd_core is absent |
| fout | digital output, vdd | 0 to 500 kHz | square wave, high while C0 charges, up to 5 pF load |
| fout_core | digital output, vdd_core | same | level-shifted copy for the counter |
| trim0 to trim6 | digital inputs, vdd_core | static | gain trim, code = pins XOR 64; all low gives code 64 |

## Results

The main figures come from `signoff run signoff/napvfc.toml` in the clean-clone CI run
of commit 88d6961, whose netlists, layouts and benches are those of this commit (later
commits changed the documents only). Its benches run at reltol 3e-4 and a 20 ns
maximum step. On the netlists and layouts of commit b69f188, the run of commit da7c367
at reltol 1e-4 and 5 ns gave frequencies within 0.02%, supply currents within 0.06%,
linearity errors within 0.001% FS and supply sensitivities within 0.002 %/V of that
commit's run at the present setting; the trim error moved by up to 0.011 points, as it
follows the frequency at one code, the model's agreement by 0.0008 points and its
reversal residual by up to 0.007 ns. vfc_vtoi, vfc_cdc and vfc_trim are simulated as extracted from their layouts (Magic,
capacitance only); vfc_bias, vfc_comp_n, vfc_comp_p and vfc_buf have no layout and are
simulated from their netlists, so the tool's own table writes "met on the schematic"
for every converter row. Every row of the specification is judged with the trim pins
low, at code 64. The last column gives the figure of the run on commit 9124e6f, before
the trim, with vfc_vtoi and vfc_cdc extracted. The corners are tt (3.3 V, 27 C),
ss_cold (ss, 3.0 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs).
The offset and duty rows use 30 fixed-seed mismatch samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Worst before the trim |
|---|---|---|---|---|---|
| f(0.8 V) / f(0.1 V) | 7 to 9 | 7.863 | 7.887 | 7.806 | 7.805 at ff_hot |
| Linearity error (% FS) | at most 1.0 | 0.146 | 0.125 | 0.177 | 0.179 at ff_hot |
| Frequency at 0.8 V (kHz) | 300 to 500 | 387.7 | 325.6 | 465.0 | 322.5 at ss_cold |
| V-to-I offset, 30 samples at 0.1 and 0.8 V (mV) | ±6 | −2.27 to 1.35, σ 0.77 | | | −2.27 to 1.35, σ 0.77 |
| Duty cycle at 0.8 V, 30 samples (%) | 45 to 55 | 49.80 to 50.33 | | | 49.75 to 50.49 |
| Phase margin at 0.1 / 0.8 V, vin from 1 kOhm (deg) | at least 55 | 69.9 / 78.0 | 77.4 / 87.1 | 63.0 / 68.3 | 63.0 at ff_hot, 0.1 V |
| First full period after release (us) | at most 60 | 30.4 | 36.3 | 25.2 | 36.7 at ss_cold |
| Supply current at 0.8 V (uA) | at most 300 | 216.0 | | | 215.6 |
| Supply sensitivity (%/V, stretch) | ±0.5 | 0.124 | 0.148 | 0.109 | 0.137 at ss_cold |
| Model against transistors, worst of 8 inputs (%) | at most 1 | 0.016 | 0.004 | 0.058 | 0.146 at ff_hot |

Of the 66 findings of the design reviews of the plan, 33 are still open: the charge
cell's steps and delay compensation, the temperature drift, the power-down, the drawn
converter, the macro and the read-out. `doc/design_review.rst` lists every finding with
the row, bench, fault or document that covers it.

fout_core runs at the frequency of fout at
every corner (387.70, 325.58 and 464.97 kHz) and reaches vdd_core, 1.20, 1.08 and 1.32 V
(bench fullscale). The supply current at 0.8 V is 207.1 uA at ss_cold and 224.5 uA at
ff_hot; it rose by 0.3 uA at tt against the run of commit b69f188 (215.7 uA), the load of
vfc_trim's vdd_core detector.

The trim rows and the model's own rows are the project's:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f at code 0, 0.8 V (kHz) | at least 412 | 537.3 | 452.1 | 642.7 |
| f at code 127, 0.8 V (kHz) | at most 388 | 305.8 | 256.4 | 367.5 |
| Trim code found | | 56 | 20 | 101 |
| Trimmed f against 400 kHz (%) | ±0.5 | −0.115 | +0.048 | −0.025 |
| Step of f from code 63 to 64 (%) | 0 to 1 | 0.628 | 0.613 | 0.649 |
| Model frequency at 0.8 V, from the fit alone (kHz) | 300 to 500 | 387.7 | 325.6 | 465.1 |
| Model's reversal fit, largest residual (ns) | at most 1 | 0.456 | 0.240 | 0.187 |
| Model's 8-point linearity less the transistors' (% FS) | ±0.05 | +0.003 | +0.001 | +0.008 |
| Model's trim code | | 57 | 21 | 103 |

The trim figures come from bench trim (`python3 -m napvfc.trim_bench`), which runs the
converter at codes 0, 63, 64 and 127, interpolates the code for 400.0 kHz, runs that code
and its neighbour, and walks on, one code at a time, until two neighbouring codes bracket
the target (8, 7 and 8 codes at tt, ss_cold and ff_hot). It runs every code in one ngspice
process a corner, stepping the code by alterparam and reset, so a mismatch run keeps its
draw across the codes and the bench starts no workers of its own. The model's own
frequency at 0.8 V is judged on bench model_fit, which runs the block decks and fits the
model without the whole converter; bench model prints the same figure (387.7, 325.6 and
465.1 kHz) beside its comparison with the transistors, and runs its decks one at a time.
The model's code lies one code from the search's at tt, two at ff_hot, because
the model takes Ceff as piecewise linear between codes 0, 64 and 127 while each bit that is
off adds its own lane and switch to vc. The model's 1 mV-step sweep reads 0.179, 0.151 and
0.233 % FS at tt, ss_cold and ff_hot, and its estimate of the period jitter from the
comparators' noise is 4.53 ns rms rising to rising and 5.40 ns falling to falling at
0.1 V, 0.57 and 0.68 ns at 0.8 V, at tt. The datasheet gives the fitted parameters and
says how the jitter is estimated.

The power-up rows are the project's, from bench sequencing in the same run: the converter
at 0.8 V, with one supply ramped and the other held at 0 for 100 us, then ramped, the
trim pins at code 63 (every bit differs from the preset code 64), and rst_n, on vdd_core,
released 10 us after both supplies are up; both orders run at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Supply current, vdd up and vdd_core absent (uA) | at most 300 | 217.2 | 209.5 | 223.7 |
| fout edges, vdd up and vdd_core absent | 0 | 0 | 0 | 0 |
| Trim outputs at the wrong level once both supplies are up, both orders | 0 | 0 | 0 | 0 |
| First full period after release, vdd first (us) | at most 60 | 3.82 | 4.55 | 3.18 |
| First full period after release, vdd_core first (us) | at most 60 | 3.82 | 4.55 | 3.18 |

With vdd_core up and vdd absent, vdd_core supplies 0.13 nA, 0.01 nA and 29 nA, and
fout_core stays low (0.46 uV, 0.44 uV and 21 uV at most). Before the
vdd_core detector and the reset shifter, the same bench on the schematic of commit e2d7b5f
drew 478 uA at tt with vdd_core absent, every trim output near 0.1 V (code 0), and the
converter never left reset once rst_n rose to 1.2 V.

The counter rows come from the same sign-off run, at tt alone, because the logic has no
analog corner:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Failed checks of the self-checking testbench | 0 | 0 | counter (Icarus) |
| Outputs unknown after reset | 0 | 0 | counter (Icarus) |
| Worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 13.386 (slow) | counter_flow (OpenROAD) |
| Worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.110 (fast) | counter_flow (OpenROAD) |
| Routing and antenna violations | 0 | 0 | counter_flow (OpenROAD) |

The routed counter holds 322 cells without fill, 6144 um² of cell area on a die of
21987 um², at 50 MHz.

The transfer at tt, extracted core, from the same run:

| vin (V) | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 |
|---|---|---|---|---|---|---|---|---|
| f (kHz) | 49.31 | 98.16 | 146.79 | 195.25 | 243.56 | 291.73 | 339.78 | 387.70 |
| Residual (kHz) | −0.565 | −0.040 | 0.257 | 0.382 | 0.357 | 0.199 | −0.090 | −0.500 |

The best-fit line through these points has a gain of 483.3 kHz/V and an intercept of
1.54 kHz at tt (406.1 kHz/V and 1.08 kHz at ss_cold, 579.0 kHz/V and 2.49 kHz at ff_hot).

The faults planted in the circuits and the logic are judged by the clean-clone CI run
of commit 88d6961. The charge copy of vfc_cdc with two of its four PMOS units
(charge_mirror_half) gave 217.7 kHz at ss_cold against the 300 kHz limit, and bench
model_fit on the same patch (charge_mirror_half_model) gave a model frequency of 217.7 kHz
there; vfc_trim without its vdd_core detector (trim_no_detector), its presets' gate left
undriven, drew 510.9 uA at tt with vdd_core absent against 300 uA; a 100 fF Miller capacitor (miller_100f) gave a phase margin of 11.6 degrees; the
counter's synchroniser taken from its first stage (counter_sync_first_stage) failed 10
checks of the counter testbench; and the capacitor generator stopped one bit short
(trim_msb_unit), so that the MSB has no units, gave 474.2 kHz at code 127 at ff_hot
against 388 kHz. The circuit faults rebuild the layout from the patched netlist or
generator first. In the earlier clean-clone runs (commits f096d79 and da7c367) the
model bench under the charge-copy patch stopped without a figure, once short of edges
and once on its reversal residual; `doc/failures.rst` gives both causes.

### Drawn blocks

`signoff run` on signoff/vfc_vtoi.toml, signoff/vfc_cdc.toml and signoff/vfc_trim.toml
checks each drawn block with the kit's DRC deck, Netgen LVS against its netlist, Magic
extraction, and rows of the block's own (the project's, not the specification's). The
wiring figure is Magic's capacitance without the floating nodes that it leaves on rppd
bodies (257.4 fF of them in vfc_vtoi, 514.5 fF with them).

| Block | Size | Devices | Wiring | DRC | LVS | Rows: tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| vfc_vtoi | 111.2 x 103.5 um | 21 | 257.1 fF | no violation | match | v(sense) − v(vin) at 0.8 V: −0.031 / −0.043 / −0.015 mV (±6) |
| vfc_cdc | 176.8 x 192.2 um | 63 MOS, 131 MIM and 53 dummy units | 708.9 fF, 194.5 fF of it on vc | no violation | match | Ic/Id at 8 uA: 99.53 / 99.57 / 99.46 % (99 to 101) |
| vfc_trim | 80.0 x 64.0 um, its floorplan outline | 77 | 317.6 fF | no violation | match | outputs within 1.45 / 1.69 / 1.44 mV and 2.59 mV at sf_cold of their rails (50 mV); idle current from vdd 252.8 / 236.5 / 253.4 nA and 397.4 nA at sf_cold, from vdd_core 1.5 nA at ff_hot (1000 nA, codes 0, 63, 64 and 127); latch ratio 9.13 / 5.36 / 12.55 and 3.90 at sf_cold (at least 2); detector ratio 156.7 / 88.0 / 223.7 and 61.4 at sf_cold; detector load 0.25 / 0.24 / 0.24 uA and 0.40 uA at sf_cold (0.5 uA); rst_n switching level, rising 0.51 / 0.65 / 0.49 and 0.61 of vdd_core at sf_cold (at most 0.7), falling 0.49 / 0.49 / 0.49 and 0.52 (at least 0.3) |

vfc_trim has a fourth corner of its own, sf_cold (sf, 3.6 V, -40 C, vdd_core 1.08 V),
where its level shifters are hardest to flip: the weakest NMOS pull-down on the lowest
core supply against the strongest cross-coupled PMOS on the highest vdd. Its row
trim_ratio divides the pull-down current at half vdd by the most that the cross-coupled
PMOS sources, for the worst bit and half; its detector ratio divides what the detector
NMOS pulls from the node hold at half vdd once vdd_core is up by the most that the load
sources, so that hold falls and releases the presets. Its
levels and idle currents are read with the pins at codes 63, 64, 127 and 0 and rst_n
high and low, after a power-up with vdd_core 2 us after vdd, so the preset state (code 64,
rst_nh low) is read too, 0.5 us before vdd_core rises.
The level error is the largest distance of an output, or of the detector's node hold once
vdd_core is up, from its rail; at every corner it is hold, which the load's current lifts
above vss through the detector NMOS. Before the detector, the cell was 68.3 x 40.1 um with 56 devices
and 136.6 fF of wiring, and drew 5.8 nA from vdd at ff_hot; the detector's single load
is its idle current now (clean-clone CI run of commit b69f188 before, 88d6961 now).

The layout fault r0_strap, a patch to the layout script that straps one R0 segment
with Metal1, fails LVS of vfc_vtoi; trim_pulldown_small, bit 3's pull-down shrunk from
4 to 1 um, fails trim_ratio of vfc_trim (1.06 at sf_cold). The project's own rule script,
`python3 -m napvfc.rules build/gds/vfc_vtoi.gds build/gds/vfc_cdc.gds build/gds/vfc_trim.gds`,
measures the substrate-tie distance of rule LU.b and the spacing beside wide metal on
the three layouts and finds no violation.

![vfc_vtoi](doc/layout_vfc_vtoi.png) ![vfc_cdc](doc/layout_vfc_cdc.png)
![vfc_trim](doc/layout_vfc_trim.png)

vfc_vtoi: the input pair and load of vfc_opamp as common-centroid rows with dummies
(`D B A A B B A A B B A A B B A A B B A A B D` and `D B A A B D`), the follower, the
Miller capacitor, and R0 as eight rppd segments between its dummies. vfc_cdc: the PMOS
and NMOS mirrors as common-centroid rows with dummies, the steering switches, the
capacitor array (Cf in two plates above and two below a block of 16 x 8 units, bits 5
and 6 in whole rows, bits 0 to 4 in point-symmetric pairs in the two centre rows, inside
a ring of dummy units), and the trim switches beside the array, each bit next to its
rows. vfc_trim, drawn to its outline in the floorplan: eight level shifters side by side,
the trim bits in the order of vfc_cdc's tp pins and the reset shifter beside them, the
vdd_core PMOS, the NMOS and the vdd PMOS each in its own ring, and the vdd_core detector
with its four-device load; its inputs and rst_nh are pins on the south edge, the tp
outputs on the east edge facing vfc_cdc, and rst_nh has a second pin on the north edge,
with the vdd rail along the north edge, the vss rail along the south and the kit's
no-fill layers over the devices. Every matched row and the array are written as literal
patterns in the block's script, and every port, with sense and gate of vfc_vtoi, is
labelled on metal in the top cell. `make layout-png` draws these pictures.

### Crossings

loop, comp_delay, vwc_delay, fullscale and startup were run once outside CI at four
crossings of the corners (ff at 3.0 V and 125 C with bcs passives; ss at -40 C with bcs
passives; ff at 125 C with wcs passives; ss at 3.0 V and 125 C with wcs passives), on
the schematic and on the extracted core, with `make crossings`, on the netlists and
layouts of commit e804ce1, before the trim. Every row met there; `doc/crossings.rst` has
the table. The extremes, extracted: 311.97 kHz at 0.8 V at the slow-hot crossing and
477.94 kHz at ss_cold_bcs, a phase margin of 62.7 degrees at ff_hot_low, a first period
of 37.8 us and a loop delay of 13.1 ns at 8 uA at the slow-hot crossing. The trim's
reach was run at ss_hot_wcs and ff_cold_bcs on commit 774b838's netlists and layouts
(code 64 at 314.88 and 481.10 kHz, codes 14 and 110 found). These figures predate the
reset path through vfc_trim and are run again once, on the whole macro.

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

The converter benches integrate with backward Euler, because ngspice stalls with the
kit's PSP models under second-order gear (see `doc/failures.rst`), at a relative
tolerance of 3e-4 and a maximum step of 20 ns. Backward Euler at 5 ns was checked once
against second-order gear at a 1 ns maximum step, on fullscale at tt run as a scratch
bench over 150 us, on the schematic of an earlier commit that differs from this one
only by estimated wire capacitances; the present setting was then checked against
backward Euler at 5 ns and reltol 1e-4 on scratch copies of transfer at tt with the
extracted blocks of this commit (`doc/failures.rst` gives the times):

| vin | Backward Euler, 5 ns | Gear, 1 ns | Difference |
|---|---|---|---|
| 0.1 V | 49.069 kHz | 49.068 kHz | 0.002% |
| 0.8 V | 385.80 kHz | 385.78 kHz | 0.005% |

| vin | reltol 1e-4, 5 ns | reltol 3e-4, 20 ns | Difference |
|---|---|---|---|
| 0.1 V | 49.3041 kHz | 49.3054 kHz | 0.003% |
| 0.8 V | 387.6736 kHz | 387.6996 kHz | 0.007% |

## Using it

The project needs ngspice, KLayout with its Python module, Magic and Netgen (through
`signoff`), Icarus Verilog, Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, the IHP
SG13G2 PDK under `PDK_ROOT`, Python 3.11 with NumPy and pytest (matplotlib for the
plots), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the open
list in `signoff/pending`.

`make install` installs the Python packages that `pyproject.toml` lists (NumPy, KLayout's
Python module and pytest), and not napvfc itself. The package runs from the checkout that
it sits in, so start its scripts from the project's root (`python3 -m napvfc.measure`), as
signoff does. Install them and run the tests:

    make install
    make test

Draw the layouts into `build/gds/` and, after a layout change, redraw the pictures in
`doc/`. `make layout` types out the capacitor array of vfc_cdc first, and
`CELLS=vfc_cdc` (a comma-separated list) draws only the blocks named:

    make layout
    make layout-png

Simulate the converter at typical and print its transfer table:

    make transfer

Simulate the converter at each corner at its own trim code and print each transfer table,
into `build/transfer_trimmed/`. The defaults are the codes that bench trim found in the
clean-clone CI runs of commits b69f188 and 88d6961 (56 at tt, 20 at ss_cold, 101 at
ff_hot). Set
`TRANSFER_CORNERS` and `TRANSFER_CODE_<corner>` to run others:

    make transfer-trimmed
    make transfer-trimmed TRANSFER_CORNERS=tt TRANSFER_CODE_tt=57

Run the sign-off of the converter, as CI does (`signoff run` on signoff/vfc_vtoi.toml,
signoff/vfc_cdc.toml and signoff/vfc_trim.toml signs off the drawn blocks):

    make signoff

Run the counter's testbench and its OpenROAD flow (about 2 minutes):

    make counter-bench
    make counter-flow

Run the crossings outside CI, with the trim's reach at the slowest and the fastest
crossing:

    make crossings

Run the longer sweeps outside CI and record them in `doc/sweeps.rst`: the model's
1 mV-step sweep at the three corners, the 15-point transfer at the three corners, and
the full-scale frequency against temperature and supply:

    make model-sweep
    make transfer15
    make sweep-supply-temp

Sweep a converter trimmed at tt over temperature and supply, with the code that bench
trim found at tt:

    make sweep-trimmed TRIM_CODE=56

Redraw the datasheet's curves from a sign-off run's folder (by default
`build/signoff/napvfc`) and the sweep folders:

    make install-plots
    make plots

`.ci/run` installs what it uses, runs `make test`, draws the layouts, runs the rule
script on all three, runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## CPU time

Wall time of each run of a bench in the converter's sign-off, as the clean-clone CI run
of commit 88d6961 made them (about eight runs side by side on 8 cores, one ngspice
thread each, vfc_vtoi, vfc_cdc and vfc_trim extracted, reltol 3e-4 and a 20 ns maximum
step), taken from the times of the files in each run's folder, the slowest corner in
brackets, and the number of runs that one `signoff run` makes. Every bench runs one
ngspice process at a time, so its wall time is about its CPU time. The last column gives
the run of commit b69f188, in which bench trim ran up to four ngspice runs at a time
and bench model up to five:

| Bench | Wall time of one run | Runs in a sign-off | Commit b69f188 |
|---|---|---|---|
| transfer (8 inputs) | 282 s (328 s) | 3 | 271 s (304 s) |
| fullscale | 59 s (77 s) | 33 (3 corners, 30 samples) | 56 s (71 s) |
| psens | 119 s (142 s) | 3 | 204 s (242 s) |
| startup | 40 s (44 s) | 3 | 39 s (46 s) |
| offset | about 1 s | 60 (30 samples at 0.1 and 0.8 V) | about 1 s |
| loop | under 1 s for both inputs | 3 corners, both inputs | under 1 s |
| trim_range | 127 s (151 s) | 3 | 188 s (218 s) |
| trim, 7 or 8 codes in one process | 459 s (464 s) | 3 | 236 s (248 s) |
| model, decks one at a time | 299 s (332 s) | 3 | 171 s (181 s) |
| model_fit | 82 s (86 s) | 3 | not a bench then |
| sequencing (both orders) | 143 s (164 s) | 3 | not a bench then |
| counter | 30 s | 1 | 39 s |
| counter_flow | 66 s | 1 | 131 s |

Run alone at tt on the schematic, one at a time on an idle machine, bench trim took
137.6 to 165.0 s of CPU time (36 to 44 s of wall time) with its four workers and 162 s
(2 minutes 42 s) in one process; bench model took 172 to 189 s of CPU time (58 to 60 s
of wall time) with its five workers and 204 to 208 s (3 minutes 25 s to 3 minutes 29 s)
one deck at a time. Their figures agreed within their tolerances.

That CI run took 1617 s of wall time and 142.0 minutes of CPU time (user and system, of
the whole `.ci/run`): 1089 s for the converter's rows, 472 s for its six faults (run side
by side, each on one core, as the sign-off tool shares the cores among them; the slowest,
charge_mirror_half_model, took 7.8 minutes with its layout build), and 56 s for the rest:
installation, tests, layouts, rule script and the three block configurations. The run of
commit b69f188 took 1215 s (771 s of rows, 396 s of five faults). With the full model
bench judging the model's row under the charge-mirror fault, the run of commit fc7a1e6
took 2270 s and 148.7 CPU minutes; `doc/failures.rst` gives the cause. The trim's 91
transistors had made each converter run about 2.3 times as long, and the run of commit
da7c367 took 4264 s (1771 s of rows, 2426 s of faults) at reltol 1e-4 and a 5 ns step;
`doc/failures.rst` gives the profile and the change.

## Caveats

The process specification rates sg13_hv gates at 3.3 V at 27 C, while the converter
runs up to 3.6 V with full-rail logic gates. No design change can avoid this within the
supply range, and no lifetime figure is claimed.

vfc_bias, vfc_comp_n, vfc_comp_p and vfc_buf are not drawn, so every row is judged with
them from their netlists.

The trim code is static. A change while the converter runs disturbs the period in which
it lands.

The period jitter is an estimate from .noise of the comparators, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is the comparators'
share alone: the noise of the mirrors and of R0 is not included.

An unbypassed source of 100 to 500 kOhm, such as a high-value divider, takes the loop's
phase margin at ff_hot and 0.1 V below the specification's 55 degrees or to within a
fraction of a degree of it, so buffer such a source or bypass vin to vss.
