QA decks
========

The library has two QA decks. dml_topology finds every DML gate in a netlist
and checks how it is built and how it is cascaded. row_qa, which holds each
cell to the row template, is not written yet (unbuilt:deck:row_qa in
signoff/pending).

dml_topology
------------

dml_topology is a KLayout Python script, decks/dml_topology.py. It reads the
netlist that the kit's KLayout LVS writes in netlist-only mode, so it sees the
transistors as drawn, with their extracted widths. It is meant to be run by a
chip team on its own blocks as well as on our cells.

Finding the gates
~~~~~~~~~~~~~~~~~

The deck flattens the netlist below the top circuit and keeps, for each
transistor, the subcircuit instance it came from. It then groups the
transistors into channel-connected groups: two transistors are in the same
group when they share a source or drain net other than VDD or VSS.

Clock nets cannot be found from structure alone. A footed Type-A inverter is
the same circuit as sg13g2_nand2_1, and a headed Type-B inverter the same as
sg13g2_nor2_1. So the deck is told the mode ports and their static levels
(CLK at 1, CLKB at 0). For one of our cells it takes them from
rules/dml_cells.toml; for a block they are given on the command line. The
clock nets are the mode ports and every net that a static group driven only by
clock nets makes from them, so an inverter carries the clock with the
opposite polarity and a buffer with the same one.

A block may use one of our cells in static mode only, with its mode pin tied
to VDD or VSS. The deck then gives that pin a net of its own inside the
instance, a clock net that never leaves the tie's level, so the cell's gates
are still found and counted.

A group holds a DML gate on each output net (a net that both an NMOS and a
PMOS of the group, neither on a clock, reach) that a clock-gated transistor
joins to a rail. The gate is made of the transistors on paths from that
output to the rails that cross no other output, so a transmission gate or a
pass device hanging on the output is not part of it, and two gates that share
a footer are both found. It must be a complementary CMOS gate plus the
clocked transistors:

.. list-table::
   :header-rows: 1

   * - clocked transistor
     - topology
   * - PMOS from VDD to the output
     - Type-A, footless
   * - the same, and an NMOS from VSS to the foot of the NMOS network
     - Type-A, footed
   * - NMOS from VSS to the output
     - Type-B, headless
   * - the same, and a PMOS from VDD to the head of the PMOS network
     - Type-B, headed

"Complementary" is checked by switch-level evaluation over every combination
of the gate's inputs, with the precharge device off and the footer or header
on, as they are in static mode: the output must be driven to exactly one rail
each time. For dml_nor2a the kit's LVS gives::

    M$1 VSS A Y VSS sg13_lv_nmos L=0.13u W=0.74u ...
    M$2 Y B VSS VSS sg13_lv_nmos L=0.13u W=0.74u ...
    M$3 VDD A \$7 VDD sg13_lv_pmos L=0.13u W=0.37u ...
    M$4 \$7 B Y VDD sg13_lv_pmos L=0.13u W=0.37u ...
    M$5 Y CLK VDD VDD sg13_lv_pmos L=0.13u W=0.37u ...

The five transistors are one group, CLK is a clock net, and M$5 is a PMOS
from VDD to Y, so this is a footless Type-A gate with output Y. The NMOS are
its evaluation network and the series PMOS its self-restore network.

A footer or header is in series: no other transistor of the gate joins its
node to the same rail. A clocked transistor from a rail to an internal node
that is not in series, or from the output to the other rail, belongs to the
gate but sits in the wrong place, and DML.1 fires on it.

A group with a clocked transistor inside a network, away from the rails, such
as a tri-state inverter whose enable is the mode port, or a group that is not
complementary, is not a DML gate. It is listed in the report's not_classified
category.

Rules
~~~~~

Each rule is a category of the report. The limits are in the topology rules
of doc/specification.rst.

**DML.1, precharge on the output.** The clocked device at the supply end must
sit on the gate's output, and be a PMOS to VDD or an NMOS to VSS. A footless
Type-A NAND2 whose precharge PMOS is drawn on the node between its two
evaluation NMOS fires (tests/cases/dml_topology/precharge_internal.cir), and
so do a precharge PMOS drawn inside the self-restore stack and an NMOS that
precharges from VDD.

**DML.2, self-restore fraction.** The summed width of the self-restore network
is at most the fraction in rules/dml.toml times the summed width of the
evaluation network. Widths are the total widths from the netlist, so fingers
and M multipliers count; the clocked devices count on neither side. The
comparison is exact: dml_nor2a at 0.74 over 1.48 um is silent, and a copy with
one self-restore PMOS 5 nm wider (0.745 um) fires.

**DML.3, cascade.** The deck gives every net its level while the mode ports
are away from their static levels, that is during precharge. Type-A outputs
are high, Type-B outputs low, and static gates are evaluated at switch level
from their inputs, so an inverter flips the level and a buffer keeps it. A
net with no driver in the netlist, such as a block port, has no known level.
A transmission gate passes the level of a DML output on to the net beyond it.
Then:

- a footless Type-A gate fires when an input is high or of unknown level
  during precharge, and a headless Type-B gate when an input is low or
  unknown. This is precharge contention: the clocked device fights the
  evaluation network;
- a footed Type-A gate fires when an input is high during precharge, and a
  headed Type-B gate when an input is low. This is an evaluation glitch: the
  footer holds the output during precharge, but the output discharges falsely
  when evaluation starts. The DML thesis allows it and relies on self-restore
  to recover, while our cascade rule does not. A footed or headed gate may
  take a port.

A gate whose mode pin is tied never precharges, so DML.3 leaves it out and
carries its static output level on to the gates it drives.

Two footless Type-A inverters in series fire with "precharge contention";
the same with a static inverter between them is silent, and with a buffer
between them fires. A footless Type-A inverter into a footed one fires with
"evaluation glitch".

In a single cell (``-rd scope=cell``) an input port of the top circuit with
no known level is not a finding. It is printed as the cell's input requirement, for example that
dml_nor2a's A and B must be low during precharge. In a block
(``-rd scope=block``, the default) it fires, and so does an undriven net
inside a cell.

**DML.4, clock phase.** At the mode ports' static levels every precharge or
predischarge device must be off, and every footer or header on. A Type-B gate
whose predischarge NMOS takes CLK straight from the port, instead of CLKB
through an inverter, is on in static mode and fires. So does a dml_nand2b in a
block with CLKB tied to VDD instead of VSS.

**DML.5, gate count.** Every instance of a cell listed in rules/dml_cells.toml
must hold the DML gates by topology that its row states, and every instance
of a kit cell (sg13g2\_) must hold none. A cell with one gate more or one
fewer than its row fires, and so does a kit sg13g2_nand2_1 in a block whose
clock reaches its B input.

Running it
~~~~~~~~~~

First extract the netlist with the kit's LVS in netlist-only mode, then run
the deck on it::

    bash decks/kit_netlist.sh my_block.gds my_block build/run/my_block my_block.cir
    klayout -b -r decks/dml_topology.py -rd netlist=my_block.cir -rd report=my_block.lyrdb \
        -rd mode=CLK:1

kit_netlist.sh calls ``run_lvs.py --net_only --run_mode=deep`` from
$PDK_ROOT, which keeps the hierarchy, and copies the netlist out of the run
folder. The deck takes these options:

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
   * - netlist
     - the kit's LVS netlist
     - required
   * - report
     - the .lyrdb to write
     - required
   * - top
     - the top circuit
     - the netlist's only top circuit
   * - mode
     - mode ports and static levels, ``CLK:1,CLKB:0``, or ``none``
     - the top cell's row in the cell table
   * - scope
     - ``cell`` or ``block``
     - ``block``
   * - cells
     - the cell table
     - rules/dml_cells.toml
   * - rules
     - the sizing fraction
     - rules/dml.toml
   * - supplies
     - supply nets and levels
     - ``VDD:1,VSS:0``

The deck prints one line for each finding, one for each input requirement,
and a summary line last. It exits with 0 when it is silent, 1 on any finding,
and 2 when it cannot read an input (a missing or garbled netlist, an unknown
mode port or a supply given as one, a subcircuit that is instantiated but not
defined, a multiplier on a subcircuit instance, which KLayout's reader drops,
a bad cell table) or cannot decide a gate. The report opens in
KLayout's marker browser; it holds no geometry, and each marker names the
devices and nets. Besides the five rules it has the categories gates (every
gate found, with its fraction), requirements and not_classified.

The same keys also work as ``KEY=VALUE`` arguments to a Python that has the
klayout module, which is how the tests run it.

Runs on the library
~~~~~~~~~~~~~~~~~~~

``make decks`` extracts the netlist of each cell and of dml_line16, each in its
own folder under build/decks/run, and runs the deck on each. Its reports and
printouts are in build/decks. tests/test_decks.py judges them: every cell must
be silent, and so must the block. The figures below are from ``make decks``
and from single runs on one core of this machine.

.. list-table::
   :header-rows: 1

   * - design
     - DML gates
     - findings
     - kit LVS netlist
     - deck
   * - dml_nor2a
     - 1 footless Type-A
     - none
     - 8.3 s
     - 3.8 s
   * - dml_nand2b
     - 1 headless Type-B
     - none
     - 8.1 s
     - 3.4 s
   * - dml_dly4
     - 2 footless Type-A, 2 headless Type-B
     - none
     - 8.1 s
     - 4.0 s
   * - dml_line16
     - 33 footless Type-A, 33 headless Type-B
     - DML.3 on the entry dml_nand2b
     - 10.5 s
     - 3.7 s

KLayout itself takes 3.6 s to start, so the deck's own work is under 0.3 s
even on the block. The block is not silent yet. Its entry is a headless
Type-B gate fed from the port A (design review R8), and DML.3 fires on it.
The miss is listed as miss:block:dynamic_entry in signoff/pending, and
tests/test_decks.py holds the block to that one finding until the entry
becomes a headed Type-B gate.

Hand check of the fraction
~~~~~~~~~~~~~~~~~~~~~~~~~~

From the schematics in cdl/, with the widths of each network added:

- dml_nor2a: self-restore MP0 + MP1 = 0.37 + 0.37 = 0.74 um, evaluation
  MN0 + MN1 = 0.74 + 0.74 = 1.48 um, fraction 0.74 / 1.48 = 0.5000.
- dml_nand2b: self-restore MN0 + MN1 = 0.56 + 0.56 = 1.12 um, evaluation
  MP0 + MP1 = 1.12 + 1.12 = 2.24 um, fraction 1.12 / 2.24 = 0.5000.

On the extracted netlists the deck prints "largest self-restore fraction
0.5000" for both, so the cells sit exactly at the limit and are silent.
tests/test_decks.py compares the two figures above with the deck's printout.

Kit run
~~~~~~~

``make decks`` also places every core cell of sg13g2_stdcell in one wrapper
and extracts it with one run of the kit's LVS (17 s). decks/kit_topology.py
then runs the deck on each cell, once with no mode port and once with each
input pin as the mode port at either static level. With no mode port it finds
no DML gate in any cell, as it must. With an input pin as the mode port, 51
cells have a DML gate's shape. The NAND-like cells (nand, and, the reset and
set inputs of the flip-flops and latches, the gated clock cells) form a footed
Type-A inverter on one input, and the NOR-like cells (nor, or) a headed Type-B
inverter. In the AND-OR and OR-AND cells (a21o, a21oi, a221oi and a22oi on
A2, o21ai on A1) and in xor2 and xnor2 the pin also drives a transistor from
a rail to an internal node, beside another input's, and DML.1 reports it as a
precharge device on an internal node. None of them meets the self-restore fraction, because the kit sizes
both networks for CMOS. DML.4 fires at whichever static level turns the
clocked devices the wrong way, and DML.5, which fires on every row because a
kit cell must hold no DML gate, is left out of the table. The table is
generated, and signoff compares it with the one just built.

.. include:: kit_topology.rst

What it does not check
~~~~~~~~~~~~~~~~~~~~~~

- Function. The deck does not compare the gate's logic with the schematic;
  LVS does.
- Timing. A footed gate may take a port of unknown level, but the deck does
  not check that the input settles before evaluation starts.
- Clocks made by anything other than static gates driven only by clock nets.
  A kit NAND2 that gates the clock with an enable makes a DML-shaped gate,
  not a clock net, and DML.5 fires on it in a block.
- Clocked devices inside a network, away from the rails (a footer at the
  output end of an NMOS stack, a clocked transmission gate, a clock used as
  data in a stack): such groups are listed as not classified and not checked.
  A NOR2 that takes CLKB as data fights its precharge, and the deck stays
  silent on it (miss:deck:clock_inside_network in signoff/pending).
- Mode pins held by a tie cell. A mode pin tied straight to VDD or VSS is
  recognised, one driven by sg13g2_tiehi is not, so its cell's gates are not
  found and DML.5 fires (miss:deck:tie_cell_mode_pin).
- Gates of more than 12 inputs: the deck stops with status 2 rather than pass
  them.
- Resistors, capacitors and diodes, which it leaves out and counts in the
  summary line.
- Precharge levels through loops that do not settle: the deck stops with
  status 2.
