Design failures
===============

Each entry gives what failed, its cause and the fix. The runs named are schematic
simulations at typical unless stated.

Inverted fout
-------------
The first vfc_buf drove fout from up through three inverters, so fout was high while
C0 discharged. The cause was a taper stage added to the fout chain without a fourth
inverter. The chain now has four stages (up, upn, fmid, fdrv, fout), and fullscale at
tt shows fout high during the charge phase.

Timestep too small in the converter
-----------------------------------
The first whole-converter runs stopped with 'timestep too small' near a reversal, in 13
of 30 mismatch samples of fullscale and in some inputs of transfer. ngspice names the
first node of the deck (vh), but moving vl ahead of vh moves the message to vl, so the
name tells nothing about the cause. Three causes were found and fixed:

- The dump nodes of vfc_cdc sat on diode-connected devices that carried no current for
  half of each period. Each copy is now dumped to its far rail through a switch.
- The comparator output, a slow analog edge, was inside the positive-feedback loop of
  the select switch and the output inverter. A restoring inverter after each
  comparator now squares the edge before the select, which took the failures of a
  39-run sweep (12 samples at 0.2, 0.3 and 0.5 V plus the nominal runs) from 5 to 0
  at a 5 ns step.
- With a maximum step of 20 ns the solver reached the fast select edge with a step it
  could not recover from. The converter benches now use a maximum step of 5 ns. With
  10 ns, 2 of the same 39 runs still failed.

KLU, a 1 TOhm shunt on every node, trapezoidal integration and looser current
tolerances were each tried and moved the failures without removing them, so none of
them is used.

Gain margin of the V-to-I loop
------------------------------
The first nulling resistor of vfc_opamp, 20 kOhm, put the zero below the crossover.
The phase margin read 80 to 115 degrees but |T| stayed flat out to 150 MHz, which left
7.6 dB of gain margin at ss_cold. The resistor is now 11.4 kOhm (rppd, l = 44 um), which
gives at least 20 dB of gain margin at every corner with 63 degrees or more of phase
margin.
