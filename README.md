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
`netlist/napvfc.spice`. The error budget that sets the sizes is in
`doc/error_budget.rst`, the design review in `doc/design_review.rst`, and the design
failures met so far in `doc/failures.rst`.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_core | supply | 1.08 to 1.32 V | supply of fout_core |
| vin | analog input | 0.1 to 0.8 V | sense voltage, gate input only |
| vh, vl | analog input | 2.0 V, 1.0 V | window thresholds; vl precharges C0 during reset |
| ibias | current input | 10 uA into the pin | bias reference |
| rst_n | digital input, vdd | active low | power-up reset |
| fout | digital output, vdd | 0 to 500 kHz | square wave, high while C0 charges, up to 5 pF load |
| fout_core | digital output, vdd_core | same | level-shifted copy for the counter |

## Results

Every figure below is from the schematic netlists (junction areas and estimated wire
loads, no layout yet), in the run `signoff run signoff/napvfc.toml --only lock,spec`
of the netlists in this commit. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V,
-40 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs). The offset and duty
rows use 30 fixed-seed mismatch samples at tt.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f(0.8 V) / f(0.1 V) | 7 to 9 | 7.862 | 7.886 | 7.804 |
| Linearity error (% FS) | at most 1.0 | 0.147 | 0.126 | 0.179 |
| Frequency at 0.8 V (kHz) | 300 to 500 | 385.8 | 323.1 | 464.3 |
| V-to-I offset, 30 samples (mV) | ±6 | −1.71 to 2.17, σ 0.92 | | |
| Duty cycle at 0.8 V, 30 samples (%) | 45 to 55 | 49.69 to 50.42 | | |
| Phase margin at 0.1 / 0.8 V (deg) | at least 55 | 70.3 / 79.0 | 77.8 / 88.3 | 63.2 / 69.1 |
| First full period after release (us) | at most 60 | 30.6 | 36.6 | 25.2 |
| Supply current at 0.8 V (uA) | at most 300 | 215.6 | | |
| Supply sensitivity (%/V, stretch) | ±0.5 | 0.135 | 0.165 | 0.124 |
| Model against transistors (%) | at most 1 | not built | | |

The transfer at tt from the same run:

| vin (V) | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 |
|---|---|---|---|---|---|---|---|---|
| f (kHz) | 49.07 | 97.69 | 146.08 | 194.31 | 242.38 | 290.31 | 338.12 | 385.80 |
| Residual (kHz) | −0.567 | −0.040 | 0.258 | 0.384 | 0.360 | 0.199 | −0.091 | −0.502 |

Block figures, also schematic, from `signoff sim` at the bench named:

| Figure | Value | Run |
|---|---|---|
| Loop delay at 0.8 mV/ns, top / bottom (ns) | 9.0 / 8.6 at tt, 10.7 / 9.9 at tt and 125 C, 7.8 / 7.6 at tt and -40 C, 9.7 / 8.8 at ff_hot, 10.2 / 8.7 at ss_cold | vwc_delay |
| Comparator delay at 0.8 mV/ns, comp_n / comp_p (ns) | 5.5 / 4.6 at tt | comp_delay |
| Comparator supply at rest, comp_n / comp_p (uA) | 63.9 / 62.6 at tt | comp_delay |
| Phase margin, loop broken at the follower gate, 0.1 / 0.8 V (deg) | 66.9 / 78.4 at tt, 60.7 / 68.9 at ff_hot | loop_broken |
| Frequency at 0.8 V at the slow-hot crossing (ss, 3.0 V, 125 C, wcs) (kHz) | 312.5 | fullscale --corner ss_cold --at temp=125 |

The vwc_delay figures at 125 C, -40 C and ss_cold come from runs with second-order
gear. The tt and ff_hot points were run again with the configuration's backward Euler
and gave the same delays to 0.1 ns.

The closed-loop margin (row phase_margin) reads 3 to 4 degrees above the broken-loop
one at 0.1 V, because the input pair's gate capacitance feeds vin into the sense node.
Both exceed 55 degrees at every corner.

The converter benches integrate with backward Euler at a maximum step of 5 ns, because
ngspice stalls with the kit's PSP models otherwise (see `doc/failures.rst`). The step
was checked once against second-order gear at a 1 ns maximum step, on fullscale at tt
run as a scratch bench over 150 us (schematic):

| vin | Backward Euler, 5 ns | Gear, 1 ns | Difference |
|---|---|---|---|
| 0.1 V | 49.069 kHz | 49.068 kHz | 0.002% |
| 0.8 V | 385.80 kHz | 385.78 kHz | 0.005% |

## Using it

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with NumPy
and pytest, and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing
item is on the open list in `signoff/pending`.

Install the measurement package and run the tests:

    make install
    make test

Simulate the converter at typical and print its transfer table:

    make transfer

Run the whole sign-off, as CI does:

    make signoff

`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## CPU time

CPU time of one run of each bench at tt, single-threaded, from the sign-off run above:

| Bench | CPU time |
|---|---|
| transfer (8 inputs) | 249 s |
| fullscale | 64 s |
| psens | 117 s |
| startup | 44 s |
| offset | under 1 s a sample |
| loop, loop_broken | about 3 s |
| vwc_delay | 45 s |
| comp_delay | about 1 s |

A whole `signoff run` took 9 minutes of wall time on 8 cores and 55 CPU minutes.

## Caveats

The process specification rates sg13_hv gates at 3.3 V at 27 C, while the converter
runs up to 3.6 V with full-rail logic gates. No design change can avoid this within the
supply range, and no lifetime figure is claimed.

Every row is judged on the schematic. The layouts of vfc_vtoi and vfc_cdc, the model,
the counter and its flow are not built yet; `signoff/pending` lists them.
