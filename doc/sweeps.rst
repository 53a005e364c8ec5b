Transistor sweeps
=================

The converter's output frequency is linear in vin, with a slope set by R0, C0 and the
1.0 V window. The sign-off rows judge that line at eight inputs and the 0.8 V frequency
at three corners. The sweeps below look between and beyond those points: the transfer
at 15 inputs, and the 0.8 V frequency across the temperature and supply ranges. The
model's sweep in 1 mV steps is described last. The transistor sweeps are run outside CI, on the transistor netlists, with vfc_vtoi and vfc_cdc extracted
from their layouts (Magic, capacitance only) and vfc_bias, vfc_comp_n, vfc_comp_p and
vfc_buf from their netlists, as in the sign-off run. The layouts must be built first
(``make layout``).

Transfer at 15 inputs
---------------------

``bench/transfer15.spice`` is the transfer testbench with the input stepped from 0.1 to
0.8 V in 50 mV steps, each run lasting as long as in the transfer bench at the same
input. ``bench/transfer15.toml`` includes the sign-off configuration and adds the bench,
so the corners and cells are those of the sign-off run. Run it at the three corners
with::

    make transfer15

which calls
``signoff sim bench/transfer15.toml transfer15 --corner tt,ss_cold,ff_hot -j 2 --out build/sweep_transfer15``
and prints each corner's ``transfer_table.txt``. The post script,
``python3 -m napvfc.measure transfer15``, reads exactly 15 files (``transfer_1.txt`` to
``transfer_15.txt``), takes the frequency of periods 2 and 3 after reset release, and
fits one least-squares line through all 15 points. A residual is the distance of a
point above that line, and the linearity error is the largest residual in % of the
frequency at 0.8 V.

The three runs took 9 min 47 s of wall time with ``-j 3`` on an otherwise idle machine
(26 min of CPU), at reltol 3e-4 and a 20 ns maximum step, with vfc_vtoi, vfc_cdc and
vfc_trim extracted and the trim pins low (code 64). Every one of the 45 runs finished
and every point was measured:

.. list-table:: Frequency (kHz) and residual (% FS), extracted core
   :header-rows: 1

   * - vin (V)
     - tt
     - Residual
     - ss_cold
     - Residual
     - ff_hot
     - Residual
   * - 0.10
     - 49.31
     - -0.160
     - 41.28
     - -0.138
     - 59.57
     - -0.196
   * - 0.15
     - 73.77
     - -0.083
     - 61.80
     - -0.072
     - 88.98
     - -0.096
   * - 0.20
     - 98.16
     - -0.024
     - 82.27
     - -0.021
     - 118.26
     - -0.024
   * - 0.25
     - 122.50
     - 0.021
     - 102.69
     - 0.018
     - 147.45
     - 0.029
   * - 0.30
     - 146.79
     - 0.053
     - 123.09
     - 0.046
     - 176.57
     - 0.066
   * - 0.35
     - 171.04
     - 0.075
     - 143.45
     - 0.065
     - 205.62
     - 0.089
   * - 0.40
     - 195.25
     - 0.086
     - 163.79
     - 0.075
     - 234.62
     - 0.101
   * - 0.45
     - 219.42
     - 0.089
     - 184.09
     - 0.076
     - 263.58
     - 0.103
   * - 0.50
     - 243.56
     - 0.081
     - 204.38
     - 0.070
     - 292.48
     - 0.094
   * - 0.55
     - 267.66
     - 0.065
     - 224.63
     - 0.056
     - 321.34
     - 0.075
   * - 0.60
     - 291.73
     - 0.041
     - 244.87
     - 0.035
     - 350.15
     - 0.046
   * - 0.65
     - 315.77
     - 0.008
     - 265.08
     - 0.006
     - 378.92
     - 0.009
   * - 0.70
     - 339.78
     - -0.033
     - 285.27
     - -0.028
     - 407.64
     - -0.039
   * - 0.75
     - 363.75
     - -0.082
     - 305.43
     - -0.070
     - 436.32
     - -0.096
   * - 0.80
     - 387.70
     - -0.138
     - 325.58
     - -0.119
     - 464.97
     - -0.160
   * - Linearity (% FS)
     -
     - 0.160
     -
     - 0.138
     -
     - 0.196

The eight inputs shared with the transfer bench give the same frequencies to the last
printed digit, because the deck runs each input exactly as the transfer bench does. The
linearity error reads higher than the eight-point figure of the sign-off row in the
clean-clone CI run of commit b69f188 (0.160 against 0.146 % FS at tt, 0.138 against
0.125 at ss_cold, 0.196 against 0.177 at ff_hot). The residuals follow one smooth bow, highest near 0.45 V, with no point off
the curve, and the extra inputs in the middle pull the line up there, so both ends lie
further below it. Every corner stays well inside the 1.0 % FS limit and the 0.5 % FS
stretch goal.

Frequency against temperature and supply
----------------------------------------

The fullscale bench at tt, with vin at 0.8 V, was swept over temperature at 3.3 V and
over supply at 27 C with ``signoff sim``'s ``--at`` option. Both sweeps run with::

    make sweep-supply-temp

which calls, one after the other::

    signoff sim signoff/napvfc.toml fullscale --corner tt --samples 0 --at temp=-40,0,27,85,125 -j 2 --out build/sweep_temperature
    signoff sim signoff/napvfc.toml fullscale --corner tt --samples 0 --at vdd=3.0,3.15,3.3,3.45,3.6 -j 2 --out build/sweep_supply

``--samples 0`` leaves out the duty-cycle row's 30 mismatch samples, so each sweep makes
five runs, about 2 minutes of wall time on 2 cores. The runs use the typical models
without mismatch, with vfc_vtoi, vfc_cdc and vfc_trim extracted and the trim pins low
(code 64), on the netlists and layouts of commit b69f188. vdd_core stays at 1.2 V in
both sweeps. Each sweep folder's
``spec/values.csv`` holds the frequency and supply-current rows, one line for each
value of the sweep (``tt temp=-40.0``, ``tt vdd=3.0`` and so on).

.. list-table:: Temperature at 3.3 V, tt, extracted core
   :header-rows: 1

   * - Temperature (C)
     - -40
     - 0
     - 27
     - 85
     - 125
   * - Frequency at 0.8 V (kHz)
     - 392.11
     - 389.63
     - 387.70
     - 382.89
     - 379.10
   * - Duty cycle (%)
     - 50.07
     - 50.07
     - 50.07
     - 50.07
     - 50.07
   * - Supply current (uA)
     - 217.9
     - 216.6
     - 215.7
     - 214.2
     - 213.3

.. list-table:: Supply at 27 C, tt, extracted core
   :header-rows: 1

   * - Supply (V)
     - 3.0
     - 3.15
     - 3.3
     - 3.45
     - 3.6
   * - Frequency at 0.8 V (kHz)
     - 387.55
     - 387.63
     - 387.70
     - 387.77
     - 387.83
   * - Duty cycle (%)
     - 50.09
     - 50.08
     - 50.07
     - 50.06
     - 50.05
   * - Supply current (uA)
     - 211.3
     - 213.5
     - 215.7
     - 218.0
     - 220.3

The frequency falls by 3.3 % from -40 to 125 C, and faster when hot: -0.016 %/C between
-40 and 0 C, -0.024 %/C between 85 and 125 C, and a fitted slope of -0.020 %/C. Across the
supply range it rises by 0.07 %, a fitted slope of 0.121 %/V, which agrees with the
supply_sensitivity row (0.122 %/V at tt in the clean-clone CI run of commit b69f188,
from 3.0 and 3.6 V alone). fout_core follows fout at every point, and its high level
stays at 1.20 V.

Plots
-----

``doc/plots.py`` draws the datasheet plots as PNGs in ``doc/``. It needs matplotlib,
which `make install-plots` installs. Run it with::

    make plots

It reads the sign-off run folder ``build/signoff/napvfc`` (give another one with
``make plots RUN=folder``, for example the ``--out`` folder of a ``signoff sim`` run)
and the two sweep folders above, and prints each file that it reads. Name some plots
with ``PLOTS``, for example ``make plots PLOTS="offset duty"``.

.. list-table::
   :header-rows: 1

   * - File
     - Plot
     - Source
   * - ``transfer.png``
     - Transfer at tt, ss_cold and ff_hot, with the residuals from each corner's
       best-fit line in % FS
     - ``spec/transfer/CORNER/transfer_table.txt`` of the run folder
   * - ``f_temperature.png``
     - Frequency at 0.8 V against temperature, tt at 3.3 V
     - ``build/sweep_temperature/spec/values.csv``, row f_fullscale
   * - ``f_supply.png``
     - Frequency at 0.8 V against supply, tt at 27 C
     - ``build/sweep_supply/spec/values.csv``, row f_fullscale
   * - ``offset_histogram.png``
     - V-to-I offset, 30 samples at 0.1 and at 0.8 V, with the ±6 mV limits
     - row vtoi_offset of the run folder's ``spec/values.csv``
   * - ``duty_histogram.png``
     - Duty cycle at 0.8 V, 30 samples
     - row duty_cycle of the run folder's ``spec/values.csv``

Each plot's title says whether the runs used the extracted core or the schematic,
which the generator reads from the cell headers of every run's ``cells.spice``, and a
line at the bottom names the source folder. The committed PNGs were drawn with ``make plots`` from the folder of
``signoff run signoff/napvfc.toml`` (build/signoff/napvfc, with the model bench's
results) and the two sweep folders above.

When the run folder holds the model bench's results (``spec/model/CORNER/model_sweep.csv``,
the model in 1 mV steps), the transfer plot adds the model as a dashed curve at each
corner, and its distance from the transistors' best-fit line in the lower panel.
``make plots PLOT_OPTIONS=--model`` requires the model. Then a missing or malformed
sweep file stops the generator.

The generator reads every input before it draws, and stops with a message and a
non-zero exit status on a missing folder or file, a wrong header, a field that is not a
finite number, a sample count other than the row's, or a mix of extracted and schematic
runs. No PNG is written then.

Model sweep in 1 mV steps
-------------------------

The model bench evaluates the model at every millivolt from 0.1 to 0.8 V (701 inputs)
after fitting it at each corner, and writes the sweep to ``model_sweep.csv`` in its run
folder. It runs in every sign-off. To run it alone at the three corners, use::

    make model-sweep

which calls ``signoff sim signoff/napvfc.toml model --corner tt,ss_cold,ff_hot
--samples 0 -j 3 --out build/sweep_model``. The figures below are from the model bench
of ``signoff run signoff/napvfc.toml`` in the clean-clone CI run of commit b69f188, with
vfc_vtoi, vfc_cdc and vfc_trim extracted and the trim pins low (code 64). The
residual is taken from the best-fit line through all 701 points, in % of the frequency
at 0.8 V. Every corner's fit and sweep completed.

.. list-table:: Model in 1 mV steps
   :header-rows: 1

   * - Corner
     - Model f at 0.8 V (kHz)
     - Linearity (% FS)
     - Worst residual at
     - Largest positive residual
   * - tt
     - 387.73
     - 0.179
     - 0.1 V (−0.179)
     - 0.077 at 0.426 V
   * - ss_cold
     - 325.59
     - 0.151
     - 0.1 V (−0.151)
     - 0.067 at 0.434 V
   * - ff_hot
     - 465.11
     - 0.233
     - 0.1 V (−0.233)
     - 0.092 at 0.398 V

The model reads more bend than the 15-point transistor transfer (0.179 against 0.160
at tt) because of the number of points, not because of its error: at the same eight
inputs the model reads 0.148% FS against the transistors' 0.146, and the more points
lie in the middle of the bow, the higher they pull the line and the further below it
the end at 0.1 V lies. The row model_agreement bounds the model's error at the eight
inputs (0.016, 0.004 and 0.058% at tt, ss_cold and ff_hot, same run).

Trimmed frequency against temperature and supply
------------------------------------------------

The bench trimmed (the converter at one trim code, 0.8 V input) was run at tt with code
56, the code that bench trim finds at tt, 27 C and 3.3 V, over temperature at 3.3 V and
over supply at 27 C, with vfc_vtoi, vfc_cdc and vfc_trim extracted
(``make sweep-trimmed TRIM_CODE=56``, folders ``build/sweep_trimmed_temperature`` and
``build/sweep_trimmed_supply``, on the netlists and layouts of commit b69f188). The same
sweep on the netlists and layouts of commit fc7a1e6, with the reset path and the vdd_core
detector in vfc_trim, gave the same frequencies to 0.01 kHz, except 399.67 against
399.66 kHz at 3.6 V:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - -40
     - 0
     - 27
     - 85
     - 125
   * - f (kHz)
     - 404.09
     - 401.53
     - 399.54
     - 394.58
     - 390.66

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - 3.0
     - 3.15
     - 3.3
     - 3.45
     - 3.6
   * - f (kHz)
     - 399.39
     - 399.47
     - 399.54
     - 399.60
     - 399.66

The trim removes the spread of process and passives at test, not the drift: the
frequency falls by 3.3% from -40 to 125 C, about −204 ppm/C, mostly the temperature
coefficient of rppd, and moves by 0.12%/V with supply.
