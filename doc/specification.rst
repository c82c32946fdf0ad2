Specification
=============

cotter-check is a dual mode logic (DML) cell library for the IHP SG13G2
process, for the rows of sg13g2_stdcell. This page gives every limit that
verification needs. The machine-readable copies are signoff/dml.limits.toml
(corners, spec rows, goals), rules/dml.toml (sizing) and rules/char.toml
(characterisation set-up); the first two are locked.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - Liberty file
   * - tt
     - mos_tt
     - 1.20 V
     - 25 C
     - lib/dml_typ_1p20V_25C.lib
   * - ss
     - mos_ss
     - 1.08 V
     - 125 C
     - lib/dml_slow_1p08V_125C.lib

Sizing rule
-----------

In every DML gate the summed width of the self-restore network is at most
0.5 times the summed width of the evaluation network.
The evaluation network keeps the kit's CMOS size (NMOS 0.74 um, PMOS 1.12 um,
L = 0.13 um, as in sg13g2_nand2_1 and sg13g2_nor2_1).
A hold-fix cell (dml_dlyhold) uses 0.15 um self-restore devices.

Cascade rule
------------

A footless Type-A gate must not see a high input while it precharges, and a
headless Type-B gate must not see a low input while it predischarges.
A footed Type-A gate must not take an input that is high during precharge,
nor a headed Type-B gate one that is low, such as the output of a gate of its
own type: it evaluates falsely when evaluation starts.
In a block, an input of unknown level during precharge (a port) may drive a
footed or headed gate only.

Topology rules
--------------

dml_topology (doc/decks.rst) holds every DML gate in the kit's LVS netlist of
a cell or block to these rules.

.. list-table::
   :header-rows: 1

   * - rule
     - limit
   * - DML.1
     - the precharge device is a PMOS from VDD to the gate's output, the
       predischarge device an NMOS from VSS to it
   * - DML.2
     - the sizing rule above, with fingers and multipliers counted
   * - DML.3
     - the cascade rule above, with each net's level during precharge carried
       from the DML outputs through static gates
   * - DML.4
     - at the mode pin's static level every precharge and predischarge device
       is off, and every footer and header on
   * - DML.5
     - each cell holds the DML gates by topology stated in
       rules/dml_cells.toml, and a kit cell none

Row
---

Cells are one row high and a whole number of sites wide, with the kit's rails,
wells, implants and ties. The figures are read from the kit by
rules/read_kit.py into rules/sg13g2_row.toml and are not repeated here.
Every signal pin holds a crossing of a vertical track (Metal2 pitch) and a
horizontal track (Metal1 pitch) at the tech LEF's offsets, with room for one
of the tech LEF's DEFAULT Via1 vias centred on it. Each LEF PORT is exactly
the Metal1 of its net, and the OBS covers the other Metal1 and no pin. row_qa
checks all of this on the GDS and LEF (rules ROW.1 to ROW.6 in
doc/decks.rst).

Static-mode views
-----------------

Every Liberty file of this release is for static mode: the mode pin (CLK for
Type-A cells, CLKB for Type-B cells) is held at its static level, 1 and 0
respectively, and has a capacitance but no arcs.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - input ramp
     - straight, rail to rail
   * - delay threshold
     - 50 %
   * - slew thresholds
     - 20 % and 80 %
   * - input slew index
     - the kit's: 0.0186 to 2.5074 ns, seven points
   * - load index
     - 1 fF, half the reference load, the reference load, then four points up to max_capacitance
   * - reference load
     - four times the pin A capacitance of sg13g2_inv_1 in the kit's typical Liberty
   * - reference point
     - input slew 0.0966 ns (index 1), reference load (index 2)
   * - max_transition
     - 2.5074 ns on every pin
   * - max_capacitance
     - the load at which the slowest output transition at ss, with a 2.5074 ns input, reaches 2.5074 ns
   * - accuracy
     - each delay and slew within 5 % or 2 ps of a fresh ngspice run on the extracted netlist

The Verilog models give the function only while the mode pin is at its static
level, and X on the output otherwise.

Dynamic mode
------------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corners
   * - dml_dly4, slower static edge over dynamic evaluate delay, reference load
     - at least 2
     - tt, ss

signoff judges the row with the bench dynamic_dly4 (benches/signoff/dynamic_dly4.sp)
on the extracted netlist. The cells' dynamic-mode figures are in their
datasheets, doc/datasheets.

Energy at equal delay
---------------------

Static-mode energy per transition after extraction is compared with the kit
at tt, 1.2 V for the DML cell, with the kit cell's supply set for equal delay.
Each comparison has a stretch row of at most 1.0 (DML over kit):

.. list-table::
   :header-rows: 1

   * - row
     - DML cell
     - kit cell
   * - energy_nand2b
     - dml_nand2b
     - sg13g2_nand2_1
   * - energy_nor2a
     - dml_nor2a
     - sg13g2_nor2_1
   * - energy_dly4
     - dml_dly4
     - nearest of sg13g2_dlygate4sd1_1, sd2_1, sd3_1
   * - energy_dlyhold
     - dml_dlyhold
     - nearest kit delay cell

The goal is a win in at least three of the four comparisons.
