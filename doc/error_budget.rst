Error budget
============

The converter's period is the sum of a charge and a discharge ramp across the window,
each lengthened by the time that the loop adds at its reversal:

.. math::

   T = C_{eff}\,\Delta V \left(\frac{1}{I_c} + \frac{1}{I_d}\right) + a_{up} + a_{down},
   \qquad f = \frac{1}{T}

.. math::

   I_c = K_c\,I, \qquad I_d = K_d\,I, \qquad I = \frac{G\,(v_{in} - V_{os})}{R_0}

with :math:`\Delta V = V_H - V_L = 1.0` V, :math:`C_{eff}` the capacitance on vc
(C0 of 10 pF plus about 1%), :math:`K_c` and :math:`K_d` the ratios of the charge and
discharge currents to the resistor current :math:`I`, :math:`G` and :math:`V_{os}`
the gain and offset of the V-to-I converter, and :math:`R_0` the resistor at its
own voltage. :math:`a_{up}` is the time added at the top reversal and
:math:`a_{down}` at the bottom one. Each holds about :math:`2\,t_d`, where
:math:`t_d` is the loop delay from a threshold crossing to the current reversal,
because the ramp runs on for :math:`t_d` past the threshold and needs as long again
to come back. With :math:`K_c = K_d = K`, the two intercepts together are the
:math:`4\,t_d` of the budget below. The model in ``napvfc/model.py`` uses these names.

Only terms that change with :math:`I` bend the line. A constant offset moves the
zero, and a constant charge per reversal or a constant ratio changes the gain. The
budget below shares the 1.0% of full scale among the terms that bend it, and sizes
the blocks from that share.

Linearity
---------

The figures in this table come from the model of the equation above, evaluated at the
eight inputs of the transfer bench with a least-squares line, full scale being the
largest frequency.

.. list-table::
   :header-rows: 1

   * - Source
     - Mechanism
     - Allocation (% FS)
     - Design figure
   * - Loop delay
     - adds :math:`4 t_d` to each period, so the top of the curve is lowered by
       :math:`4 t_d f`
     - 0.34
     - 16 ns at ff_hot (474 kHz) gives 0.33%, 12 ns at typical gives 0.20%
   * - Mirror ratio against current
     - :math:`\lambda` and the diode's :math:`V_{GS}` moving with :math:`I`
     - 0.20
     - Id/I drifts from 1.5% to 0.6% over 1 to 8 uA in vfc_cdc, which bends the
       line by 0.04%
   * - V-to-I gain, rppd voltage coefficient
     - finite loop gain and a resistor that changes with its voltage
     - 0.10
     - 80 dB of amplifier gain leaves 0.01% of gain error
   * - Charge injection, leakage at 125 C
     - a fixed charge per reversal changes the gain, leakage of a few pA adds a
       zero error
     - 0.05
     - half-size dummies on the steering switches
   * - Reserve
     -
     - 0.31
     -

The delay term is the one that sets the comparator current. With 60 uA per comparator
and inner nodes held low by diode loads, the loop delay at 0.8 mV/ns must stay within
16 ns at 125 C, because a comparator on a fixed bias is slowest when hot while the
frequency is then highest.

Offset
------

The specification's V-to-I offset is measured before trim and must lie within ±6 mV
in each of 30 mismatch samples. The kit draws threshold mismatch with 4.5 mV·um for an
sg13_hv PMOS and 7.0 mV·um for an NMOS. For a pair the difference is :math:`\sqrt{2}`
larger.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - :math:`\sigma(\Delta V_T)` of the pair
     - Input-referred
   * - PMOS input pair, weak inversion
     - 60 um² each or more
     - 0.82 mV
     - 0.82 mV
   * - NMOS mirror load, strong inversion
     - 100 um² each or more
     - 0.99 mV
     - 0.40 mV at :math:`g_{m,load}/g_{m,pair} \le 0.4`
   * - Total
     -
     -
     - 0.91 mV, within the 1.1 mV allocation

With σ of 1.1 mV, ±6 mV is 5.5σ, so a miss in 30 samples has a probability of about
1e-6. The offset moves the zero of the transfer and not its linearity.

Duty cycle and mirror ratio
---------------------------

The duty cycle is :math:`I_d / (I_c + I_d)`, so 45 to 55% needs :math:`I_c/I_d`
within ±18%. The design holds the systematic part under 1% and σ under 1.5%.

.. list-table::
   :header-rows: 1

   * - Pair
     - Area a side
     - σ of the current ratio
   * - PMOS input diode against charge copy (4 units of 4u/8u)
     - 128 um²
     - 0.37%
   * - PMOS input diode against discharge copy
     - 128 um²
     - 0.37%
   * - NMOS diode against discharge copy (4 units of 2u/8u)
     - 64 um²
     - 0.83%
   * - Total
     -
     - 1.0%

Each ratio is :math:`g_m/I \cdot \sigma(\Delta V_T)` with :math:`g_m/I` of about
6.7 /V at 0.3 V of overdrive.

Charge injection
----------------

A steering switch of 2u/0.45u holds about 4 fC of channel charge. Half of it lands on
vc at each edge, and the half-size dummy driven by the opposite phase takes it back.
What is left is a fixed charge per reversal, which changes the gain by well under 0.1%
and does not bend the line.

Noise
-----

ngspice has no periodic noise analysis, so the period jitter is an estimate from the
comparator's input noise in a .noise run, divided by the ramp slope. At 0.1 V the
slope is 0.1 mV/ns, so 0.2 mV rms of noise gives 2 ns rms at each crossing against a
period of 21 us, about 1e-4. The counter averages many periods, so noise is not a
term of the linearity budget.
