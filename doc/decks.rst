QA decks
========

The library has two QA decks. dml_topology finds every DML gate in a netlist
and checks how it is built and how it is cascaded. row_qa holds each cell's
GDS and LEF to the row template, so that the cell abuts the kit's cells and
the router can reach its pins.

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
   * - dml_inva_ft
     - 1 footed Type-A
     - none
     - 8.2 s
     - 3.8 s
   * - dml_invb_hd
     - 1 headed Type-B
     - none
     - 7.3 s
     - 3.7 s
   * - dml_dlyhold
     - 1 footless Type-A, 1 headless Type-B
     - none
     - 7.6 s
     - 4.0 s
   * - dml_pdly2
     - 4 footless Type-A, 1 footed Type-A, 4 headless Type-B
     - none
     - 8.6 s
     - 3.6 s
   * - dml_line16
     - 38 footless Type-A, 2 footed Type-A, 38 headless Type-B, 1 headed Type-B
     - none
     - 9.9 s
     - 4.0 s

KLayout itself takes 3.6 s to start, so the deck's own work is under 0.5 s even
on the block. The deck lists three groups of dml_pdly2 as not classified: the
tri-state pairs of its mux, whose two branches are not complementary when S0
and S0B (or S1 and S1B) sit at one level. The deck carries no precharge level
through them, so the footed output stage's input m has none, and a footed gate
with an input of unknown level raises nothing. Yet a footed gate evaluates from
whatever its input holds at the clock edge. m is low during precharge by
construction, because every tap is high then and the mux passes one of them
through two inversions and an inverter, and no rule of the deck checks that.
The dynamic runs do: in every select state X holds its precharge level through
an evaluation with A held (the datasheet's held X). dml_pdly2's requirement is
that of its first stage, a headless Type-B inverter on A, as in dml_dly4.

The block's entry is the headed dml_invb_hd on the port A, which DML.3 allows,
and dml_inva_ft after it takes a Type-B output. Before the second ring the
entry was the headless dml_nand2b on A, and DML.3 fired on it (design review
R8). The case headless_from_port keeps that finding.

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

row_qa
------

row_qa is a KLayout Python script, decks/row_qa.py. It reads a GDS, a LEF and
the row template rules/sg13g2_row.toml, which rules/read_kit.py writes from
the kit's own cells, and checks every CLASS CORE macro of the LEF against the
cell of the same name in the GDS. It takes all its figures from the template,
so the same deck works on a single cell and on a whole library, ours or the
kit's. Coordinates are compared at the database unit (1 nm).

Rules
~~~~~

.. list-table::
   :header-rows: 1

   * - rule
     - fires when
     - figures from the template
   * - ROW.1 height
     - the boundary (189/4) is not one rectangle at the origin, or it or the
       LEF SIZE is not the row height
     - 3.78 um
   * - ROW.2 site
     - the boundary's or the LEF's width is not a whole number of sites, or
       the LEF names another SITE or gives CoreSite another size
     - CoreSite, 0.48 um
   * - ROW.3 rails
     - the drawn Metal1 does not run the full width at a rail's centre, the
       band it covers there is not the rail's, the rail reaches past a side of
       the cell, the rail carries no label of its net on a pin shape (8/25
       over 8/2), or the LEF has no PIN VDD of USE POWER or VSS of USE GROUND
     - 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD)
   * - ROW.4 pin on track
     - a shape of a signal pin, in the GDS or in the LEF, has no track
       crossing on which one of the tech LEF's Via1 landings fits, centred
     - vertical tracks every 0.48 um and horizontal ones every 0.42 um, both
       from 0; landings of 0.21 by 0.29, 0.29 by 0.21 and 0.29 by 0.29 um
   * - ROW.5 LEF pin
     - a PORT differs from the Metal1 joined to its label through Metal1, a
       pin's labels sit on pieces that Metal1 does not join, a PORT has shapes
       on another layer, a label names no PIN or sits on no Metal1, the OBS
       leaves any other Metal1 uncovered, an OBS on any layer lies over a pin,
       a LEF coordinate is off the GDS's database grid, or the LEF SIZE width,
       ORIGIN or FOREIGN disagrees with the GDS cell
     - Metal1 pins, labels on 8/25
   * - ROW.6 wells
     - the NWell or the pSD is not exactly the template's rectangles, or a
       tie strip is not the full-width Activ band of the template or has
       Activ joined to it that reaches past a side of the cell
     - NWell y 1.75 to 4.17 um, 0.24 um beyond each side; pSD y -0.18 to
       0.18 and 1.76 to 3.60 um, 0.07 um beyond each side; tie strips y
       -0.15 to 0.15 and 3.63 to 3.93 um

The Via1 landings are the Metal1 shapes of the tech LEF's DEFAULT single-cut
Via1 vias, read into the template's [via1] table. A pin only counts as on
track when the router can drop such a via with its cut on a crossing. Device
Activ may join a tie strip inside the cell, as in many kit cells, because it
does not touch the neighbour.

The GDS side of ROW.4 and ROW.5 is drawn Metal1 (8/0) only. A pin-purpose
shape (8/2) marks the pin but carries no current, so a label on 8/2 without
Metal1 under it fires ROW.5.

Running it
~~~~~~~~~~

::

    klayout -b -r decks/row_qa.py -rd gds=my_cells.gds -rd lef=my_cells.lef -rd report=my_cells.lyrdb

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
   * - gds, lef
     - the layout and its abstract, one cell or a library
     - required
   * - report
     - the .lyrdb to write
     - required
   * - cells
     - the macros to check, ``NAME,NAME``
     - every CLASS CORE macro of the LEF
   * - row
     - the row template
     - rules/sg13g2_row.toml
   * - figures
     - ``1`` prints each cell's rails and the crossings where a Via1 lands on
       each pin
     - ``0``

The deck prints one line for each finding and a summary line last. It exits
with 0 when it is silent, 1 on any finding, and 2 when it cannot read an input
(a missing or garbled GDS, LEF or template, a GDS that places a structure it
does not define, a macro that the GDS does not hold, a statement with the
wrong number of words, a number finer than the LEF's own UNITS DATABASE
MICRONS or beyond the layout database's range, an OBS given as PATH or VIA,
a template figure off the database grid). END LIBRARY may be left out, as LEF
5.6 allows.
The report opens in KLayout's marker browser, with a category for each rule, a
cell for each macro and the offending shapes as markers.

Runs on the library
~~~~~~~~~~~~~~~~~~~

``make decks`` runs the deck on the GDS and LEF of each cell in build/ and
writes build/decks/row_qa/CELL.txt and .lyrdb. tests/test_row_qa.py runs it
again on each cell and fails unless every one is silent, so ``make check``
runs it too. The six cells are silent. A run takes 2.4 to 4.1 s on one core
of this machine, almost all of it KLayout's start.

Silence needed two layout changes, both made in the generators. The Y strips
of dml_nor2a and dml_nand2b were 15 nm short of a landing on the track at
x = 1.44 um, and the input pins of dml_nand2b and the A and CLK pins of
dml_dly4 held no landing on any crossing. doc/design.rst gives the new pin
shapes. DRC, LVS and abutment by ``signoff`` pass on the changed cells.

Hand check of dml_nor2a
~~~~~~~~~~~~~~~~~~~~~~~

The LEF gives SIZE 2.4 BY 3.78 and the VSS PORT ``RECT 0 -0.22 2.4 0.22``.
The template's rail is 0.44 um wide and centred on y = 0, so it spans -0.22 to
0.22 um, the PORT exactly. VDD is the same about 3.78 um.

Pin A is ``RECT 0.35 1.82 0.61 2.62``. Of the vertical tracks only x = 0.48 um
falls in it, and of the horizontal ones y = 2.10 and 2.52 um. The upright
landing (0.21 by 0.29 um) centred on (0.48, 2.10) spans x 0.375 to 0.585 and
y 1.955 to 2.245 um, inside the pin with 25 nm to spare on each side. On
(0.48, 2.52) it reaches y = 2.665 um, past the pin's top, and the two wider
landings reach x = 0.335 um, past its left side. So A has one crossing with a
landing, and B (x 0.83 to 1.09 um) and CLK (x 1.79 to 2.05 um) likewise on
x = 0.96 and 1.92 um. Y's vertical runs from x = 1.285 to 1.545 um, so the
upright landing on x = 1.44 um (1.335 to 1.545 um) fits with no room to spare
at y = 1.68, 2.10, 2.52 and 2.94 um, and at no other crossing. The deck, run
with ``figures=1`` on the built cell, prints:

- ``VDD rail: y 3.56 to 4.0 um, 0.44 um wide, x 0 to 2.4 um``
- ``VSS rail: y -0.22 to 0.22 um, 0.44 um wide, x 0 to 2.4 um``
- ``pin Y (GDS and LEF): Via1 lands at (1.44, 1.68), (1.44, 2.1), (1.44, 2.52), (1.44, 2.94)``
- ``pin A (GDS and LEF): Via1 lands at (0.48, 2.1)``
- ``pin B (GDS and LEF): Via1 lands at (0.96, 2.1)``
- ``pin CLK (GDS and LEF): Via1 lands at (1.92, 2.1)``

tests/test_row_qa.py compares these lines with the deck's printout. The
case pin_off_track moves A 26 nm to the right and the deck fires ROW.4;
pin_at_track_limit moves it 25 nm and the deck stays silent.

Kit run
~~~~~~~

``make decks`` also runs the deck over the kit's sg13g2_stdcell.gds and
sg13g2_stdcell.lef, 84 core cells in one run of 3.0 to 3.8 s on one core (0.5
s of it the deck's own work). 44 cells are silent. The table counts the
findings of that run by cause, each cause labelled by reading the findings;
tests/test_row_qa.py runs the deck on the kit again and compares the counts
for each rule with the table.

.. kit row_qa table start

.. list-table::
   :header-rows: 1

   * - rule
     - cells
     - findings
     - cause
     - examples
   * - ROW.3
     - 1
     - 1
     - the VSS rail's Metal1 reaches 5 nm past the right side of the cell
     - sg13g2_nor3_2
   * - ROW.4
     - 1
     - 2
     - the pin shape lies between the tracks and holds no crossing
     - sg13g2_sdfbbp_1 SCD and SCE
   * - ROW.4
     - 17
     - 36
     - a crossing lies in the pin, but every landing centred on it sticks out of a narrow pin or past its end
     - sg13g2_nand4_1 (A, B, C, D), sg13g2_a221oi_1, sg13g2_or4_1
   * - ROW.5
     - 1
     - 4
     - pin D is drawn on Metal2 with a Via1, so its PORT is on Metal2 and Via1, its Metal1 has no label and no OBS, and its Metal2 lies over pin SET_B
     - sg13g2_sdfbbp_1
   * - ROW.6
     - 14
     - 14
     - NWell starts below 1.75 um or is not a rectangle
     - sg13g2_dfrbp_1, sg13g2_dlhq_1, sg13g2_mux4_1
   * - ROW.6
     - 3
     - 3
     - NWell reaches 0.03 to 0.05 um further past one side
     - sg13g2_nor2b_1, sg13g2_o21ai_1
   * - ROW.6
     - 14
     - 14
     - pSD over the PMOS starts below 1.76 um or is not a rectangle
     - sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_slgcp_1
   * - ROW.6
     - 13
     - 13
     - pSD reaches past a side by other than 0.07 um
     - sg13g2_buf_8, sg13g2_ebufn_2, sg13g2_and2_2

.. kit row_qa table end

Many of the kit's input pins are short stubs, and 17 of its cells have a pin
with no centred landing. ROW.4 is stricter than the router's pin access,
which also tries points off the track crossings, and we have not routed
those kit cells to see how it copes. A pin of ours must hold a centred
landing. The well variants are the ones listed at the end of
rules/sg13g2_row.toml, mostly in the flip-flops and latches. ROW.1 and ROW.2
find nothing in the kit, and ROW.3 finds only the rail of sg13g2_nor3_2,
because rules/read_kit.py requires height, site and rails to agree over every
core cell between the cell's sides.

What row_qa does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Design rules. The kit's DRC deck and signoff's abutment check do that; the
  template only fixes the shapes that meet a neighbour.
- The tie contacts. The template lists their size and pitch, and the kit's
  DRC and latch-up rules check them.
- Connectivity below Metal1. A pin is the Metal1 joined to its label through
  Metal1, as in the LEF; LVS checks that it reaches its gates.
- Pins on layers other than Metal1: ROW.5 reports them and compares nothing.
