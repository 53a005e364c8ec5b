Floorplan
=========

napvfc is placed as one hard block of 298 x 200 um (59,600 um², aspect 1.49), ring
included. The signal flows from west to east: vfc_bias and vfc_vtoi take ibias and vin at
the west edge, vfc_cdc sits in the middle with vfc_trim beside its trim pins, vfc_vwc
faces the charge cell's vc edge and takes vh and vl from the north edge, and vfc_buf
drives fout at the east edge. vdd_core, rst_n, trim0 to trim6 and fout_core leave by the
south edge, towards the chip's logic.

.. image:: floorplan.png

The numbers below are the ones in ``layout/floorplan.py``, which the cell scripts read
when they draw a cell to its outline; ``python3 doc/floorplan.py`` draws the picture from
the same file. Every cell is drawn to this plan, so that the macro only places and wires.

Outline and ring
----------------

A vdd ring and a vss ring on Metal5 and TopMetal1 run inside a band of 7 um along the
macro's edges. Between that band and the cells, a channel 13 um high runs along the
south edge under every cell, for vdd_core, rst_nh, bn and bp. Cells are 4 um apart
in the west column and between the west column and vfc_cdc, and 6 um apart between
vfc_cdc and the east column, where bn, bp and rst_nh rise from the channel to vfc_vwc.

Cells
-----

Positions are the lower-left corner of each cell in the macro, in um. Each cell carries a
vdd rail along its north edge and a vss rail along its south edge, inside its outline,
and brings every port to the edge named here as a pin shape.

.. list-table::
   :header-rows: 1

   * - Cell
     - Position
     - Size
     - Area (um²)
     - West edge
     - East edge
     - North edge
     - South edge
   * - vfc_vtoi
     - 8, 88
     - 106 x 104
     - 11,024
     - vin
     - isink
     - amp, gate
     - bn, bp, rst_n
   * - vfc_bias
     - 8, 20
     - 22 x 64
     - 1,408
     - ibias
     -
     - bn, bp
     - bn, bp, rst_n
   * - vfc_trim
     - 34, 20
     - 80 x 64
     - 5,120
     -
     - tp6, tp3, tp1, tp0, tp2, tp4, tp5
     - rst_nh
     - vdd_core, trim0 to trim6, rst_n, rst_nh
   * - vfc_cdc
     - 118, 20
     - 130 x 172
     - 22,360
     - tp6, tp3, tp1, tp0, tp2, tp4, tp5 facing vfc_trim, isink facing vfc_vtoi
     - up, vc
     -
     -
   * - vfc_vwc
     - 254, 84
     - 36 x 108
     - 3,888
     - up, vc
     -
     - vh, vl
     - bn, bp, rst_n, up
   * - vfc_buf
     - 254, 20
     - 36 x 60
     - 2,160
     -
     - fout
     - up
     - vdd_core, fout_core

Pins are listed in order from south to north on a west or east edge and from west to
east on a north or south edge. The cells take 45,960 um², 77% of the macro. The rst_n
port of vfc_vtoi, vfc_bias and vfc_vwc is the vdd-level reset, which the macro ties to
vfc_trim's rst_nh. vfc_vtoi's amp and gate, and the reset ports of vfc_vtoi and vfc_bias,
come with the later redraw of those cells; vfc_bias and vfc_vwc are drawn later too.
bn, bp on vfc_bias, rst_nh on vfc_trim and up on vfc_vwc each have a pin on two edges,
joined inside the cell, so that no track between cells has to cross another.

Nets between cells
------------------

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Route
   * - vc
     - vfc_cdc, east edge
     - vfc_vwc, west edge
     - straight across the 6 um gap, with a vss track on each side on the same layer
       and nothing above or below it
   * - up
     - vfc_vwc, west and south edges
     - vfc_cdc, east edge, and vfc_buf, north edge
     - straight across each gap; it crosses no other net
   * - isink
     - vfc_vtoi, east edge
     - vfc_cdc, west edge
     - straight across the 4 um gap, away from up
   * - tp0 to tp6
     - vfc_trim, east edge
     - vfc_cdc, west edge
     - straight across the 4 um gap, in the same order on both sides
   * - bn, bp
     - vfc_bias, north and south edges
     - vfc_vtoi, south edge, and vfc_vwc, south edge
     - north across the 4 um gap to vfc_vtoi; south into the channel, east under
       vfc_cdc, and up the gap west of vfc_buf, away from up, fout and the tp bus
   * - rst_nh
     - vfc_trim, north and south edges
     - vfc_vtoi, vfc_bias and vfc_vwc, rst_n
     - north across the gap to vfc_vtoi; in the channel to vfc_bias and, beside bn
       and bp, to vfc_vwc
   * - vdd_core
     - south pin
     - vfc_trim and vfc_buf, south edges
     - one track along the channel
   * - vh, vl
     - north pins
     - vfc_vwc, north edge
     - straight down
   * - vin, ibias
     - west pins
     - vfc_vtoi and vfc_bias, west edges
     - straight across the ring band
   * - fout, fout_core
     - vfc_buf, east and south edges
     - east and south pins
     - straight across the ring band and the channel

Fit of the cells drawn today
----------------------------

vfc_trim is drawn to its outline. vfc_cdc (176.8 x 192.2 um today) and vfc_vtoi
(111.2 x 103.5 um) are drawn before this plan. vfc_vtoi is 5.2 um wider than its outline
and fits its height, and its redraw with the compensated R0 brings it inside, since the
rppd segments that set its width shorten as rhigh takes about 8.5% of R0. vfc_cdc must
lose 46.8 um of width and 20.2 um of height, and its redraw packs the mirrors and
switches beside the capacitor array and moves its trim switches to the west edge,
facing vfc_trim.
