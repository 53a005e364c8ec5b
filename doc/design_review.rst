Design review
=============

The plan was read against the specification before any design work, by readers with
no part in it, for ordinary operation, for limits and mode changes, and for its
budgets. Each finding below came with a failing case and was folded into the plan.
The last column names the row, bench or fault of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Offset at typical over 30 samples: an NMOS load costed with the PMOS mismatch
       coefficient, with a 40 um² pair and a weak-inversion load, gives σ of 1.7 to
       3.1 mV, so a sample outside ±6 mV is likely
     - high
     - PMOS pair in weak inversion at 60 um² or more each, NMOS load in strong
       inversion at 100 um² or more each, :math:`g_{m,load}/g_{m,pair} \le 0.4`
     - row vtoi_offset, 30 samples at 0.1 and 0.8 V; the error budget
   * - A circuit fault in a drawn block is patched in the netlist while the GDS and its
       extraction stay clean, so the row reads the clean figure
     - high
     - the layout script takes every size from the block's netlist, and such a fault
       is rebuilt with make layout
     - the faults charge_mirror_half and miller_100f, each rebuilt with
       ``build = "make layout"``, and the layout fault r0_strap, all in
       ``signoff run signoff/napvfc.toml``
   * - The model takes C0 alone and a delay from an ideal ramp, and sits about 1%
       above the transistors at every input
     - high
     - Ceff and the time added per reversal are fitted from vfc_cdc driving vfc_vwc
       on the real vc net at three currents
     - row model_agreement at every corner, from the command bench model
   * - The delay budget was set at the slow corner, while the bend grows with
       :math:`t_d f` and is largest at ff_hot (20 ns there bends the line by 0.41%)
     - medium
     - loop delay within 16 ns at ff_hot, 60 uA per comparator, delay recorded at
       both temperature ends
     - row linearity at ff_hot; bench vwc_delay at tt, 125 C and -40 C
   * - A counter that reads its first synchroniser stage, or leaves reset with fin
       high, miscounts near a gate boundary or after reset
     - medium
     - cycle-exact reference, directed fin edges near each boundary, detection armed
       after two samples, first window never valid
     - rows counter_bench and counter_reset (bench counter), and the fault
       counter_sync_first_stage
   * - The CI time had no time-step basis: 0.1 V at ss_cold simulated at 1 ns steps
       takes 91,000 points
     - medium
     - an explicit maximum step in every converter bench, checked once against a
       finer one, and the CPU time of each bench recorded. The step was 5 ns with
       backward Euler at reltol 1e-4; since the trim it is 20 ns at reltol 3e-4,
       compared with the earlier setting on the extracted core (see the design
       failures)
     - the step check in the design failures; CPU times in the README
   * - A realised typical full scale of 379 kHz puts the slow-hot crossing at 304 kHz
     - low
     - the realised typical full scale is centred at 386 kHz, window 375 to 397 kHz
     - row f_fullscale
   * - fullscale measured the first period after release, which starts 10 to 20 mV
       above vl
     - low
     - periods 2 to 4 after release are measured
     - bench fullscale
   * - psens stepped the supply to 2.7 V at ss_cold and 3.9 V at ff_hot
     - low
     - the supply steps between max(3.0, vdd − 0.3) and min(3.6, vdd + 0.3) V
     - bench psens, row supply_sensitivity (stretch)
   * - sg13_hv gates see 3.6 V while the process specification rates them at 3.3 V
     - low
     - none is possible within the supply range of the specification; the caveat is
       stated and no lifetime is claimed
     - README and datasheet

Review of the window comparator change
--------------------------------------

The threshold stages of vfc_vwc, the rail dumps of vfc_cdc and backward-Euler
integration change the plan, so they were read the same way by a reader with no part
in them, working from the specification, the plan and the netlists. The reading used
six short ngspice runs of the schematic (fullscale at the slow-hot crossing, vfc_cdc
with vfc_vwc on the real vc net at ss_cold and ff_hot, and DC sweeps of both
comparators with their threshold stages).

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Full scale at tt read 372.9 kHz and the slow-hot crossing 302.1 kHz, only 0.7%
       above the 300 kHz limit
     - medium
     - R0 segments shortened to 97.71 um, which centres tt at 385.8 kHz
     - row f_fullscale; the slow-hot crossing run in the README
   * - The comp_p threshold stage trips 1.4 to 2.4 mV early, where its comment said
       0.2 mV, and vwc_delay counts that offset as negative delay at low current
     - low
     - comments corrected; the offset narrows the window and changes gain only
     - bench vwc_delay; the model's fit of each half period against 1/Ic and 1/Id,
       row model_agreement
   * - The backward-Euler step check was made on a netlist that has since changed
     - low
     - check repeated on the final netlist
     - step check in the README

Checked and found sound in the reading: polarity and a single up edge at both
reversals at ss_cold and ff_hot, the handover of the select in both directions, reset
while C0 discharges, a loop delay of 7.6 to 9.2 ns against 16 ns, the fixed charge of
the rail dumps (a gain change of about 0.3%, at most 0.025% of full scale left after a
fit of gain, offset and delay), headroom at 3.0 V, and a supply current of 214.5 uA at
tt.

Review of the layout and model plan
-----------------------------------

The layout section, the model section and the work that follows the first cut were
read once more against the sign-off tool's rules, the kit and the netlists as built, by
one reader with no part in them and with no simulation run. The first two findings
below concern the drawn blocks, the last three the model and the counter.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The Miller fault cannot be probed on a rebuilt layout: the loop bench reads
       v(xdut.sense) and v(xdut.gate), inner nets of vfc_vtoi, and under a layout
       fault only nets labelled in the top cell can be probed, so the run errors and
       the fault counts as not caught
     - high
     - sense and gate are labelled on metal in vfc_vtoi's top cell, and every drawn
       cell gives its ports explicitly in the configuration
     - the fault miller_100f (``build = "make layout"``), which must fail row
       phase_margin in ``signoff run signoff/napvfc.toml``
   * - Faults on drawn blocks run on the clean build: a fault's copy carries the built
       GDS, so a netlist patch alone is judged on the clean layout, and the
       charge-mirror patch (2 units against 4 + 4) can crash a placer written for fixed
       counts, and a crash is no catch
     - medium
     - every fault that touches a drawn block or the layout script names
       ``build = "make layout"``; the script draws any unit count and fills an uneven
       common-centroid row with dummies
     - all three fault entries: charge_mirror_half and miller_100f in
       ``signoff/napvfc.toml``, r0_strap in ``signoff/vfc_vtoi.toml``
   * - The model counts the loop delay twice: a half period fitted as
       :math:`C_{eff}\Delta V/I + t_d` has an intercept of about :math:`2 t_d`, and
       :math:`f = 1/(2 C_{eff}\Delta V/(K I) + 4 t_d)` with that fitted value adds
       about 35 ns at 0.8 V and tt, so the model reads 1.2 to 1.7% low
     - high
     - :math:`T = C_{eff}\Delta V (1/I_c + 1/I_d) + a_{up} + a_{down}` with the fitted
       intercepts and no separate delay term; the comparator delay of bench vwc_delay
       is a cross-check only
     - row model_agreement; test_delay_counted_once in tests/test_model.py, built
       from the vwc_delay figures at tt
   * - The model bench can simulate the schematic on its transistor side: a command's
       decks keep their .include lines, napvfc.spice includes the schematic vfc_vtoi
       and vfc_cdc, and ngspice keeps the first definition of a subcircuit
     - medium
     - every deck of the model bench takes the listed cells from the corner's netlist
       alone, takes napvfc, vfc_vwc and the harness without their .include lines,
       refuses a subcircuit defined twice, and fails on ngspice's redefinition warning
     - bench model; test_expand_drops_listed_cells_and_inlines_levels_above and
       test_prepare_refuses_a_second_definition in tests/test_model.py
   * - The logic fault can pass edges placed half a cycle either side of a gate
       boundary: taking the first synchroniser stage moves detection by one clk, and
       random edges hit the one-cycle slot in only 0.1 to 1% of windows
     - medium
     - directed fin edges at every half-cycle offset from 3.5 clk cycles before to 3.5
       after each gate boundary, with the boundary edge (the clk edge that loads count)
       stated in the testbench
     - row counter_bench; the fault counter_sync_first_stage fails 10 checks, 8 of
       them directed (the offsets 2.0 and 1.5 cycles before a boundary) and 2 random

Also changed after that reading: the layout fault is a metal strap across one R0
segment, which shortens R0 by a segment and is visible to LVS after series merging. A
segment contacted at its other end is the same resistor and is no fault.

Findings of the layout work
---------------------------

These came up while drawing and extracting vfc_vtoi and vfc_cdc. Each names the run
that measured it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Finding
     - Severity
     - Action
     - Covered by
   * - Extracted wiring capacitance is five to eight times the estimates that the
       schematic carried: 83 fF on the diode node of the amplifier's mirror load (db),
       58 fF on the first-stage output that drives the second stage (da), 53 fF on the
       tail, 40 fF on sense and 37 fF on the follower gate,
       against 10 to 20 fF estimated (extracted netlist of
       ``signoff run signoff/vfc_vtoi.toml``)
     - medium
     - the loop was checked on the extracted core: its margin falls by 1.8 to
       2.9 degrees against the schematic and is least at ff_hot and 0.1 V, 63.0
       against 65.3 degrees (the sign-off run and
       ``signoff sim signoff/napvfc.toml loop --schematic``)
     - row phase_margin on the extracted core in ``signoff run signoff/napvfc.toml``
   * - Magic extracts no capacitance from the rppd bodies of R0 to the substrate
       (about 26 fF a segment from the kit's figures)
     - low
     - none needed: the kit's rppd model carries that body capacitance to its bulk
       terminal in both the schematic and the extracted netlist, so it is counted once
     - read in the kit's resistor model; rows phase_margin and startup on the
       extracted core
   * - Ic/Id of vfc_cdc sits 0.47% below 1 at every corner, from channel-length
       modulation in the discharge path (99.53, 99.57 and 99.51% at tt, ss_cold and
       ff_hot, extracted)
     - low
     - kept: the row allows 99 to 101%, and it moves the duty cycle by about 0.1%
     - row charge_ratio in ``signoff run signoff/vfc_cdc.toml``; row duty_cycle
   * - Row charge_ratio of vfc_cdc is judged without mismatch samples; a scratch run
       of 30 fixed-seed samples at tt gave σ 0.66% and a range of 97.9 to 100.8%, so
       a sample can fall outside the block's own 99 to 101%
     - low
     - the block row stays a nominal check of the drawn mirrors; the converter's duty
       cycle, which that ratio sets, is judged over the 30 samples
     - row duty_cycle over 30 samples in ``signoff run signoff/napvfc.toml``

Findings of the model and counter work
--------------------------------------

These came up while building the model, the counter and its flow. Each names the run
that showed it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Finding
     - Severity
     - Action
     - Covered by
   * - Under the charge-mirror fault the model bench stopped with an error instead of
       printing a figure: its converter run was sized for the nominal period, and the
       faulty circuit's period is 1.5 times longer, so fout had two falling edges where
       three were needed (the fault run of ``signoff run signoff/napvfc.toml``)
     - high
     - each converter run of the model bench now lasts 1.3 times the time to falling
       edge 3 that the model predicts from its own block runs
     - the fault charge_mirror_half_model, which must fail row model_fullscale
   * - The model's error bows by about ±0.1% over the inputs, so its eight-point
       linearity reads 0.19% of full scale against 0.15% for the transistors at tt
     - low
     - kept: the model stays within 0.15% of the transistors at every input and
       corner, against 1%
     - row model_agreement at every corner
   * - rst_n comes from the converter's power-up reset, which has no timing relation to
       clk, so a release close to a clk edge can leave the counter's flops out of step
     - medium
     - a reset synchroniser (assert at once, release on the second clk edge) in
       vfc_counter, followed by the testbench's reference model
     - row counter_reset and the reset test of bench counter; rst_n and fin are
       constrained as asynchronous in the flow
   * - A gate_sel change in the middle of a window would load a count of mixed length
     - low
     - a change of gate_sel restarts the window and clears valid
     - every gate_sel value in bench counter, row counter_bench
   * - With CTS_BUF_DISTANCE at 100, the clock-tree root drove 16 leaves against the
       cell library's fanout limit of 8
     - low
     - CTS_BUF_DISTANCE of 20, which leaves no fanout, slew or capacitance violator
     - bench counter_flow, rows counter_setup, counter_hold and counter_routing

Review of the landed converter, and of the trim and drawing plan
----------------------------------------------------------------

After the model, the counter and the datasheet had landed, the converter as built was
read again by subject (circuit and waveforms, layout and extraction, model and
documents, counter and flow), with single bench runs and short scratch decks where a
claim needed one, and stress cases outside the benches (reset in mid-ramp, 0 V and
over-range input, input and supply steps, a slow supply ramp) were run on the extracted
core at three corners. The stress cases recovered every time. The plan's trim and
drawing sections were then read against the specification by hand calculation and
fixed before the work started.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The jitter estimate added the two comparators' terms as independent, but a
       crossing's noise also sets where the next ramp starts, so it read about 1.6
       times low (4.54 ns rms in a seeded Monte Carlo of the ideal ramp at tt and
       0.1 V, 2.88 ns from the old formula)
     - high
     - :math:`\sigma_T^2 = \sigma_t^2 (1/s_u + 1/s_d)^2 + \sigma_b^2 (1/s_u^2 + 1/s_d^2)`
       for rising-to-rising periods, the terms swapped for falling-to-falling, with the
       sources it leaves out named
     - a known-answer test against a seeded Monte Carlo of the ideal ramp oscillator
       (tests/test_model.py)
   * - A constant reversal intercept left half-period residuals of −7.1 and +6.0 ns at
       ff_hot, and the model's eight-point linearity read 0.19 to 0.23% of full scale
       against the transistors' 0.13 to 0.18%
     - high
     - each intercept fitted as a function of the forced current over at least four
       currents from 0.8 to 10 uA, its largest residual printed and bounded at 1 ns
     - project rows model_reversal_fit and model_linearity at every corner
   * - The datasheet lacked figures that an integrator designs with (pin loads, ibias
       compliance, reset current, input beyond the range, rst_n width, fout edges,
       area)
     - medium
     - open: added with the drawn converter
     - not covered yet
   * - The charge-mirror fault was described as halving the NMOS mirror, while its
       patch removes two of the four PMOS units of the charge copy
     - low
     - the README and the design failures describe the patch
     - the fault charge_mirror_half
   * - The flow's violation figure counts no slew, capacitance or fanout violator
     - high
     - open: counted with the drawn converter
     - not covered yet
   * - The flow was called stock, while it replaces platform steps and stops at
       routing
     - low
     - open: described as it is with the drawn converter
     - not covered yet
   * - One count in the shortest gate is 0.79% of full scale (126 counts at 385 kHz)
     - medium
     - the trim is searched with the project's period extractor, not the counter, and
       the datasheet names gate_sel 2 or more for a production trim; the full
       resolution table is open
     - bench trim; datasheet, section Trim
   * - The signed-off phase margin is a closed-loop estimate about 3 degrees above a
       true loop cut (65.3 against 62.4 degrees at ff_hot, 0.1 V, schematic)
     - high
     - open: a loop-cut row between separate amp and gate ports of vfc_vtoi
     - not covered yet
   * - The loop delay, the largest linearity term of the error budget, is gated by no
       row
     - medium
     - open: rows on the loop delay at 8 uA with the drawn converter
     - not covered yet
   * - Wiring figures held resistor bodies (257 of the 514.5 fF of vfc_vtoi), and the
       "second-stage input" figure was on the load's diode node
     - medium
     - figures quoted without body nodes, net names corrected
     - README and the findings of the layout work
   * - The layout scripts were general placers that returned a non-centroid row for
       odd counts without a word
     - medium
     - every matched row written literally in its block's script; a plain row with a
       printed note where the netlist's counts differ
     - tests/test_layout.py: the product build prints no note, a build without the
       MSB units or with half the charge copy prints it and still writes the GDS
   * - ``make transfer`` on a fresh clone stopped at a missing GDS
     - medium
     - ``make transfer`` draws the layouts first
     - the README's commands run on a fresh clone
   * - A trim search through the counter could not resolve one code (±0.76% a count
       at 400 kHz in the shortest gate) and would cost about 310 CPU minutes
     - high
     - the search measures periods with the project's extractor: codes 0 and 127, the
       interpolated code and its neighbour, then codes 63 and 64
     - bench trim, rows trim_error and carry_step
   * - A flat extracted vfc_vtoi has no place for a series probe at the loop cut, and a
       drawn vfc_vwc no longer shows each comparator's own current
     - high
     - open: separate ports amp and gate on vfc_vtoi with the drawn converter; no row
       on a comparator's own current
     - not covered yet
   * - The trim range left out fixed capacitance (about 90 fF of comparator gates,
       switches and wiring, and the off units), so code 0 could miss 412 kHz
     - medium
     - Cf of four 1.71 pF plates and units of 44.6 fF, about 7.3 to 12.9 pF with the
       parasitics, and trim_range also run at the slowest and the fastest crossing
     - project rows trim_range_code0 and trim_range_code127 at every corner;
       ``make crossings``
   * - The level shifter's hardest flip was placed at ss_cold, while the supplies are
       independent and the PMOS is strongest at sf, -40 C, 3.6 V
     - medium
     - pull-downs sized for a ratio of at least 2 there
     - row trim_ratio of vfc_trim at its fourth corner sf_cold
   * - vfc_trim was never to be drawn, so every converter row would stay on the
       schematic of a cell
     - medium
     - vfc_trim drawn with its own configuration of kind analog
     - ``signoff run signoff/vfc_trim.toml``

Review of the trimmed gain and of the macro plan
------------------------------------------------

After the trim had landed, the trimmed converter was read again by subject (circuit and
drawn cells, search and model, the IP as an integrator and a new user meet it), with runs
of the extracted cells and a fresh clone, and the macro plan was read against the
specification, the sign-off tool and the kit's technology LEF. The findings below are
those that the trim repair covers. The numbers are those of the plan's review record.
The findings on the charge cell's steps and delay compensation, the temperature drift,
the power-down, the drawn converter, the macro and the read-out are open: of the 66
findings of the plan's reviews, 33 are open after this work (18, 20 to 24, 29, 33 to 37,
39 to 42, 44, 45, 48, 49, 51, 53, 54, 56 to 60 and 62 to 66).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - rst_n was a vdd input planned on the logic edge: driven at vdd_core, the reset
       inverter trips at 1.35 to 1.68 V, so the converter stays in reset with 18 to
       42 uA of crowbar current
     - high
     - rst_n is a vdd_core input through an eighth level shifter in vfc_trim, whose
       output rst_nh drives vfc_vwc; every bench that instantiates napvfc drives rst_n
       at vdd_core
     - bench sequencing, rows sequencing_start_vdd_first and
       sequencing_start_core_first at every corner; row trim_levels of vfc_trim
       covers rst_nh
   * - 43
     - vdd up with vdd_core absent: both pull-downs of each trim latch are off, qb floats
       near 1.7 V, each output inverter conducts about 40 uA and the code reads 0
       (537.3 kHz and 495 uA at tt)
     - high
     - one detector of vdd_core on vdd with a single load under 0.5 uA holds every
       latch at code 64 and reset through a preset NMOS until vdd_core is up
     - rows sequencing_current, sequencing_edges and sequencing_code at every corner;
       the fault trim_no_detector; row trim_ratio of vfc_trim covers the detector
   * - 46
     - the datasheet's trim claim (500 kHz/V within 0.13%) holds only at each corner's
       own temperature and at 0.8 V, and gives no bound
     - medium
     - the datasheet calls it a full-scale trim and gives the gain and intercept after
       trim, the bound as half the largest step near the target, the procedure and
       the drift after a trim at 27 C
     - datasheet, section Trim
   * - 47
     - the trim and model benches start four and five ngspice runs inside a sign-off that
       already fills the cores
     - medium
     - the trim search runs its codes in one ngspice process a corner, stepped by
       alterparam and reset, and the model bench runs its decks one at a time
     - bench trim, bench model and bench model_fit, which judges the model's own
       frequency without the whole converter so that the charge-mirror fault, on one
       core, runs the block decks alone; the CPU times in the README
   * - 49
     - the crossing table and the datasheet's extremes came from netlists before the
       trim
     - medium
     - open: the crossings are run again once, on the macro; until then every crossing
       figure names the commit and the netlists that it came from
     - doc/crossings.rst and the datasheet name the commit
   * - 50
     - make install made an editable install into the system Python, so a second
       clone's install re-pointed the first
     - low
     - make install installs the dependencies alone, and the package runs from the
       checkout it sits in
     - tests/test_install.py: two copies of the package side by side, each started
       from its own root, import their own
   * - 52
     - the error budget's noise and delay figures no longer matched the measurements
     - low
     - the noise section follows the period-jitter formula, and a column beside each
       linearity term gives the figure measured or modelled at ff_hot
     - the error budget
   * - 55
     - an always-on keeper breaks the 1000 nA idle row, and a reset that never releases
       passes rows on current, edges and levels
     - medium-high
     - no keepers; the detector's single load; a row on the first full period after
       release in both orders; idle rows at codes 0, 63, 64 and 127
     - rows sequencing_start_vdd_first and sequencing_start_core_first; rows
       trim_idle_vdd and trim_idle_core of vfc_trim
   * - 61
     - vfc_trim fell between the work orders and would be drawn a third time or never to
       an outline
     - medium
     - the floorplan is written with the trim repair, and vfc_trim is drawn to it
     - the floorplan document; the outline test of vfc_trim's GDS
   * - —
     - an unbypassed 100–500 kOhm vin source leaves about 55 degrees or less at
       ff_hot, 0.1 V; the jitter rows omit mirror and R0 noise
     - medium
     - vin's source bounded at 1 kOhm; jitter rows named comparators' share
     - datasheet and README
