Design
======

cotter-check is a small dual mode logic (DML) library for the IHP SG13G2 rows.
A DML gate is a static CMOS gate with one extra clocked device on its output.
With the clock held off (static mode) it is an ordinary CMOS gate whose
self-restore network is smaller than usual, which saves energy. With the clock
toggling (dynamic mode) every output precharges, or predischarges, and then
evaluates through the full-size evaluation network only, which is fast.

This release holds the three central cells, the two gates and a delay cell
built from them, and the four cells of the second ring: a footed Type-A and a
headed Type-B inverter, dml_dlyhold, a delay cell for hold fixing, and
dml_pdly2, a delay of one to four stage pairs chosen by two select pins. All
seven are drawn, extracted and characterised for static mode, and pass the
sign-off's DRC, abutment, LVS, LEF, Liberty and arc checks. dml_line16, a
delay line that uses every one of them, is placed and routed with
OpenROAD-flow-scripts and passes the sign-off's routed check.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - topology
     - static function
     - pins
     - mode pin, static level
     - size
   * - dml_nor2a
     - Type-A footless NOR2
     - Y = !(A | B)
     - A B CLK Y VDD VSS
     - CLK, 1
     - 5 sites, 2.40 x 3.78 um
   * - dml_nand2b
     - Type-B headless NAND2
     - Y = !(A & B)
     - A B CLKB Y VDD VSS
     - CLKB, 0
     - 5 sites, 2.40 x 3.78 um
   * - dml_dly4
     - four stages, Type-B, Type-A, Type-B, Type-A
     - X = A
     - A CLK X VDD VSS
     - CLK, 1
     - 22 sites, 10.56 x 3.78 um
   * - dml_inva_ft
     - Type-A footed inverter
     - Y = !A
     - A CLK Y VDD VSS
     - CLK, 1
     - 5 sites, 2.40 x 3.78 um
   * - dml_invb_hd
     - Type-B headed inverter
     - Y = !A
     - A CLKB Y VDD VSS
     - CLKB, 0
     - 5 sites, 2.40 x 3.78 um
   * - dml_dlyhold
     - two stages, Type-B, Type-A inverters
     - X = A
     - A CLK X VDD VSS
     - CLK, 1
     - 7 sites, 3.36 x 3.78 um
   * - dml_pdly2
     - four Type-B, Type-A inverter pairs, a static mux, a Type-A footed output
     - X = A, delay of S + 1 pairs, S = 2 S1 + S0
     - A S0 S1 CLK X VDD VSS
     - CLK, 1
     - 46 sites, 22.08 x 3.78 um

In dml_nor2a the clocked device is a PMOS from VDD to Y with its gate on CLK.
While CLK is low it precharges Y, and when CLK rises Y evaluates through the
NMOS pull-down. In dml_nand2b the clocked device is an NMOS from Y to VSS with
its gate on CLKB. While CLKB is high it predischarges Y, and when CLKB falls Y
evaluates through the PMOS pull-up.

dml_dly4 chains the two gates with their inputs tied: a Type-B NAND2 (A to n1),
a Type-A NOR2 (n1 to n2), a Type-B NAND2 (n2 to n3) and a Type-A NOR2 (n3 to
X). A static inverter inside the cell makes CLKB from CLK for the two Type-B
stages, so the cell has a single mode pin. Type-B and Type-A stages alternate,
as the cascade rule asks, and the output is a Type-A output, so one dml_dly4
can drive the next.

dml_inva_ft adds an NMOS footer on CLK under its evaluation NMOS, and
dml_invb_hd a PMOS header on CLKB over its evaluation PMOS. The footer is off
while the cell precharges, so the input may sit at either level then without a
fight. That is what a gate fed from a port or from static logic needs. The
input must still be at its level before the evaluating clock edge (see Using
the cells in dynamic mode).

Device sizes
~~~~~~~~~~~~

The schematics in cdl/ are the only source of device sizes. The layout
generators read W and L from them.

.. list-table::
   :header-rows: 1

   * - cell
     - evaluation network
     - self-restore network
     - clocked device
   * - dml_nor2a
     - two parallel NMOS, 0.74 um each
     - two series PMOS, 0.37 um each
     - PMOS, 0.37 um
   * - dml_nand2b
     - two parallel PMOS, 1.12 um each
     - two series NMOS, 0.56 um each
     - NMOS, 0.56 um
   * - dml_dly4, stages 1 and 3
     - as dml_nand2b, each PMOS as two fingers of 0.56 um
     - as dml_nand2b
     - as dml_nand2b
   * - dml_dly4, stages 2 and 4
     - as dml_nor2a
     - as dml_nor2a
     - as dml_nor2a
   * - dml_inva_ft
     - NMOS, 0.74 um
     - PMOS, 0.37 um
     - precharge PMOS, 0.37 um; footer NMOS, two fingers of 0.74 um
   * - dml_invb_hd
     - PMOS, 1.12 um
     - NMOS, 0.56 um
     - predischarge NMOS, 0.56 um; header PMOS, two fingers of 1.12 um
   * - dml_dlyhold, stage 1 (Type-B)
     - PMOS, 0.30 um, L = 0.34 um
     - NMOS, 0.15 um
     - predischarge NMOS, 0.15 um
   * - dml_dlyhold, stage 2 (Type-A)
     - NMOS, two fingers of 0.15 um
     - PMOS, 0.15 um
     - precharge PMOS, 0.15 um
   * - dml_pdly2, Type-B stages
     - PMOS, 1.12 um, two fingers
     - NMOS, 0.56 um
     - predischarge NMOS, 0.56 um
   * - dml_pdly2, Type-A stages
     - NMOS, 0.74 um
     - PMOS, 0.37 um
     - precharge PMOS, 0.37 um
   * - dml_pdly2, output stage (Type-A footed)
     - as dml_inva_ft
     - as dml_inva_ft
     - as dml_inva_ft

All lengths are 0.13 um but that of dml_dlyhold's Type-B evaluation PMOS. The evaluation network keeps the kit's sizes
(sg13g2_nor2_1 and sg13g2_nand2_1). The self-restore network sums to exactly
half of the evaluation width (0.74 of 1.48 um, 1.12 of 2.24 um), which is the
limit of the sizing rule in rules/dml.toml.

We made the clocked device as wide as one self-restore device. It sits in the
same diffusion strip as the self-restore network, so the whole strip is one
Magic device of equal fingers. In static mode the clocked device is off and
only adds its drain to Y, so a small one costs little delay and energy there.
In dynamic mode even this small device is fast enough, because during
precharge it works in parallel with the self-restore network, whose inputs are
low by then. With Y released from 0 V into the reference load, dml_nor2a's Y
reached half the supply 43 ps after CLK fell, against 221 ps through the
self-restore network alone (benches/design/precharge_nor2a.sp, extracted, tt).
A wider clocked device would speed up precharge, which is not on the
evaluation path, at the cost of static-mode delay and energy on every
transition.

The inverter of dml_dly4 (NMOS 0.42 um, PMOS 0.64 um) only drives the two
predischarge gates, and in static mode it holds CLKB low and draws leakage
only. The folded PMOS of the Type-B stages keep the channel between the rows
tall enough for the two clock lines (see Layout). The CDL gives them as the kit
does, w=1.12u with ng=2, and the extracted netlist holds the two fingers as
parallel devices of 0.56 um.

Footer and header
~~~~~~~~~~~~~~~~~

The footer and header are in series with the evaluation network, so they slow
the evaluating edge, the one that dynamic mode is for. They count on neither
side of the sizing rule, and the evaluation device keeps the kit's size
(sg13g2_inv_1's 0.74 um NMOS and, as in sg13g2_nand2_1, 1.12 um PMOS). We swept
their width against the static delay of the evaluating edge at the reference
slew and load, in schematic copies of the two inverters
(benches/design/footer_sizing.sp, tt, ``make benches`` on this release):

.. list-table::
   :header-rows: 1

   * - footer or header width
     - Type-A, Y falling
     - Type-B, Y rising
   * - none (footless, headless)
     - 75.0 ps
     - 83.5 ps
   * - 1 x the evaluation device
     - 96.3 ps (+28 %)
     - 121.9 ps (+46 %)
   * - 1.5 x
     - 88.0 ps (+17 %)
     - 108.8 ps (+30 %)
   * - 2 x
     - 84.4 ps (+13 %)
     - 102.4 ps (+23 %)

We chose twice the evaluation width, drawn as two fingers of the evaluation
device's width, so each strip keeps equal fingers. A wider footer gains little
more and loads the clock further. The PMOS header costs more than the footer
because the hole mobility leaves the series PMOS pair weaker. The self-restore
edge is untouched (157 ps and 89 ps in the same run).

After extraction the typical Liberty (lib/dml_typ_1p20V_25C.lib, as ``make`` built it
on this release) gives at the reference point 85.4 ps for
dml_inva_ft's falling Y and 160.5 ps for its rising Y, and 101.8 ps for
dml_invb_hd's rising Y and 89.2 ps for its falling Y. In dml_invb_hd the
self-restore edge is the faster one. Its 0.56 um NMOS at half the evaluation
width is still stronger than the 1.12 um PMOS under a header. The price on the
clock pin is the footer's gate: CLK of dml_inva_ft loads 2.67 fF and CLKB of
dml_invb_hd 3.22 fF, against 0.74 fF for dml_nor2a's CLK.

Hold-fix cell
~~~~~~~~~~~~~

dml_dlyhold is bought to fix hold, so its worth is hold delay per area and
per energy. STA checks hold on rising and falling data alike, so a delay cell
adds to the hold slack only the faster of its two edges. The slower edge adds
nothing there and costs setup time. We therefore set the faster static edge,
at tt, 1.2 V and the reference point, just below the faster edge of one of the
kit's delay cells, and spent as little internal energy as we could to get it
there. A cell slower than its kit neighbour at 1.2 V would let the kit cell
lower its supply at equal delay, and would lose in the energy study.

The kit's delay cells, extracted by signoff and run by cotter/hold at the
reference point (tt, ``make datasheets`` on this release):

.. list-table::
   :header-rows: 1

   * - kit cell
     - rise
     - fall
     - internal energy per transition
   * - sg13g2_dlygate4sd1_1
     - 178.1 ps
     - 195.8 ps
     - 12.6 fJ
   * - sg13g2_dlygate4sd2_1
     - 231.6 ps
     - 255.0 ps
     - 15.0 fJ
   * - sg13g2_dlygate4sd3_1
     - 420.9 ps
     - 437.8 ps
     - 21.5 fJ

In a chain of Type-B and Type-A inverters a falling A passes the evaluation
devices and a rising A the self-restore devices. Every self-restore device
has the minimum width of 0.15 um, as the specification asks. The falling edge
can be made slower in two ways: more stages, or a longer evaluation device.
We compared them in schematic chains tuned to about the same falling edge
(benches/design/dlyhold_sizing.sp, tt, reference slew and load, ``make
benches`` on this release):

.. list-table::
   :header-rows: 1

   * - chain
     - X falling
     - X rising
     - internal energy per transition
   * - six stages, L = 0.13 um, output NMOS 0.74 um
     - 203.3 ps
     - 363.4 ps
     - 7.69 fJ
   * - four stages, Type-B PMOS at L = 0.22 um, output NMOS 0.74 um
     - 207.6 ps
     - 314.9 ps
     - 5.59 fJ
   * - two stages, Type-B PMOS at L = 0.50 um, output NMOS 0.74 um
     - 209.4 ps
     - 256.2 ps
     - 3.13 fJ
   * - two stages, Type-B PMOS at L = 0.60 um, output NMOS two fingers of 0.15 um
     - 208.4 ps
     - 229.8 ps
     - 1.87 fJ
   * - two stages, Type-B PMOS at L = 0.80 um, output NMOS two fingers of 0.15 um
     - 251.2 ps
     - 233.7 ps
     - 1.99 fJ

Every stage charges its own nodes once per edge, so the energy follows the
node count. A longer channel slows the Type-B stage's rise while it adds only
a little gate area. The two-stage chain with the smallest devices that the
sizing rule allows (0.30 um of evaluation width against 0.15 um of
self-restore) is the cheapest by a factor of four. In that form the rising
edge is set mostly by the last stage's 0.15 um PMOS into the load, near
230 ps at the schematic level whatever the length of the Type-B PMOS. The
falling edge can be lengthened until it meets the rising edge (the last row).
Past that point the rising edge becomes the faster one, and a longer PMOS adds
no hold. So the two-stage form reaches the faster edges of
sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd2_1 but not that of
sg13g2_dlygate4sd3_1. In schematic runs of the fifth design review four stages
reached about 366 ps at most, and six stages were needed for it. We matched
sg13g2_dlygate4sd2_1, the longest hold delay that the cheapest form reaches,
and which also leaves the smallest setup cost.

The drawn cell is slower than its schematic. With the PMOS at L = 0.45 um the
schematic chain falls in 178.4 ps (the same bench), and the extracted cell in
253.8 ps, with a rise of 273.7 ps and 4.2 fJ (cotter/hold). The extraction
adds about 1.5 fF of wiring to n1, which the long PMOS charges, 0.57 fF
between n1 and X, and the dog-bone diffusions of the 0.15 um devices. We
shortened the PMOS to L = 0.34 um. The Liberty of this release (``make``) gives at the reference
point:

.. list-table::
   :header-rows: 1

   * - corner
     - X falling, the hold delay
     - X rising, the setup cost
   * - tt
     - 220.7 ps
     - 271.9 ps
   * - ss
     - 340.3 ps
     - 464.7 ps

cotter/hold puts the faster edge 4.7 % below sg13g2_dlygate4sd2_1's 231.6 ps,
inside the 0 to 10 % of rules/hold.toml, with 4.12 fJ of internal energy a
transition against 14.96 fJ and 12.70 um2 against 14.52 um2. The cell's
datasheet repeats the comparison. For the same hold the cell costs 16.9 ps
more setup delay than the kit cell (271.9 ps against 255.0 ps).

The plan expected a max_capacitance of about 20 fF. The search lets the
slowest output transition reach the kit's max_transition of 2.5074 ns at ss
with the largest input slew, and the 0.15 um PMOS reaches it only at 72.5 fF,
where the load index ends. Every place where the project picks a load refuses
one past a cell's max_capacitance: cotter/char's load index, the reference
load of cotter/dynamic and cotter/hold, and cotter/linesheet's check of each
stage's whole routed net.

The match is made at the reference load. Away from it the two cells part,
because the falling edge of dml_dlyhold grows by 4.6 ps/fF and the faster edge
of sg13g2_dlygate4sd2_1 by 2.9 ps/fF: two 0.15 um NMOS fingers drive the
output, against the kit cell's 0.74 um output stage. cotter/hold runs both
cells along dml_dlyhold's load index at the reference slew, and the datasheet
prints that row. The cell stays within the band from 11.5 to 18.2 fF. At
5.8 fF it lies 10.3 % below the kit cell, at 28.9 fF it is 4.6 % slower, and
at 1 fF its rising edge becomes the faster one. In dml_line16 it drove
6.10 fF before dml_pdly2 joined the line, where the fifth design review
measured 157 ps against 205 ps for sg13g2_dlygate4sd2_1 in the same place. It
now drives dml_pdly2's A, 3.81 fF with the wire at tt, further below the band. This stands as miss:hold:load_band in
signoff/pending. A wider output NMOS would flatten the slope at the cost of
n1's load and energy (the two-stage chain with a 0.74 um output NMOS in the
table above).

The Type-B stage gives up the usual DML balance. Its long evaluation PMOS is
weaker than its 0.15 um self-restore NMOS: in the chosen schematic chain its
evaluating rise takes 113.5 ps and its self-restoring fall 51.7 ps. That is the
price of a slow falling edge in two stages, and it costs nothing in static
mode. In dynamic mode the cell evaluates no faster than its static falling
edge, which a hold-fix cell does not need. The Type-A stage keeps an
evaluation NMOS twice as wide as its self-restore PMOS.

Programmable delay
~~~~~~~~~~~~~~~~~~

dml_pdly2 gives a delay of one to four stage pairs, set by two static select
pins. A runs through a chain of four pairs, each a Type-B headless inverter
followed by a Type-A footless inverter, and the output of pair k is tap tk.
S1 S0 pick tap S + 1 (binary), so S = 0 passes one pair and S = 3 all four.
Every tap is a Type-A output, high while the cell precharges, so whichever tap
is chosen the mux sees a high input during precharge and a falling one during
evaluation.

.. list-table::
   :header-rows: 1

   * - S1 S0
     - tap
     - stage pairs from A to the tap
   * - 0 0
     - t1
     - 1
   * - 0 1
     - t2
     - 2
   * - 1 0
     - t3
     - 3
   * - 1 1
     - t4
     - 4

The stages are DML inverters at dml_dly4's sizes: the evaluation devices keep
the kit's inverter widths (1.12 um PMOS in the Type-B stage, 0.74 um NMOS in
the Type-A stage) and each self-restore device is half as wide, the limit of
the sizing rule. A static inverter makes CLKB from CLK for the four Type-B
stages, so the cell has one mode pin.

The mux is static CMOS of our own: two levels of paired tri-state inverters at
sg13g2_mux4_1's sizes (NMOS 0.64 um, PMOS 1.0 um), u01 from t1 and t2 under
S0, u23 from t3 and t4 under S0, v from u01 and u23 under S1, then an
inverter m. Each branch stacks its data device next to the output and its
select device next to the rail, so the node that a tap switches is the output
alone. We first tried each level as an AOI22, whose pull-up puts one tap's PMOS
next to the rail whatever the select state. That tap then has to charge the
series node as well, and the tap step nearly vanished at the output. In
schematic copies with two pairs (benches/design/pdly2_mux.sp, tt, reference
slew and load, ``make benches`` on this release), going from tap 1 to tap 2
added 4.2 ps to the falling delay through the AOI22 levels and
27.3 ps through the tri-state levels, against 47.9 ps between
the two taps themselves (53.7 ps, 64.5 ps and 113.3 ps
on the rising edge).

In static mode S1 and S0 are quasi-static. The Liberty has no arc from them,
so STA does not time a change, and a change while an edge of A is in the chain
can glitch X: at tt with S0 = 0, S1 rising 400 ps after A's rising edge made X
rise, fall and rise again (design review P4). They must therefore not change
within the longest tap delay of an edge of A.

The select path is static logic, so the stage after it must be footed. X
comes from a Type-A footed inverter, drawn as dml_inva_ft, whose input m is
low during precharge (every tap is high then, and the mux passes one of them
with two inversions and an inverter). So X is a Type-A output in every select
state, high during precharge, and dml_pdly2 can feed a headless Type-B gate
as dml_dly4 does. The restoring stage also means that X's slew and
max_capacitance belong to one output stage, whatever the tap: the Liberty's
four arcs share that stage.

dml_pdly2 is 46 sites, 22.08 um, wide, against 31.20 um for two dml_dly4 and a
sg13g2_mux4_1 side by side (71 %). The typical Liberty of this release
(``make``) gives at the reference point:

.. list-table::
   :header-rows: 1

   * - S1 S0
     - X rising, tt
     - X falling, tt
     - X rising, ss
     - X falling, ss
   * - 0 0
     - 477.7 ps
     - 327.5 ps
     - 748.5 ps
     - 512.6 ps
   * - 0 1
     - 614.4 ps
     - 372.4 ps
     - 970.9 ps
     - 588.4 ps
   * - 1 0
     - 778.7 ps
     - 436.2 ps
     - 1237.0 ps
     - 693.2 ps
   * - 1 1
     - 825.6 ps
     - 458.9 ps
     - 1315.5 ps
     - 730.5 ps

The steps are uneven. At tt the last pair adds 46.9 ps to the rising edge,
against 136.7 and 164.3 ps for the two before it, and 22.7 ps to the falling
edge, against 44.9 and 63.8 ps. At the taps themselves the steps are nearly
even but for the last one (benches/design/pdly2_taps.sp, extracted, tt, state
11, ``make benches`` on this release): 140.8, 142.7 and 105.3 ps on the rising
edge and 56.8, 56.5 and 47.6 ps on the falling edge. t1 to t3 each drive the
next pair as well as the mux, and t4 drives the mux alone, so the last pair
switches faster. The mux then adds to the step between taps 2 and 3, which
come through different branches of the S1 level, and takes from the one
between taps 3 and 4, which share a branch. A dummy load on t4 as large as a
pair's input would even the last tap step out at the price of two devices and
the last pair's energy. It is not drawn in this release, and signoff/pending
lists the uneven steps as miss:pdly2:uneven_last_step.

Row template
------------

rules/read_kit.py reads the kit's sg13g2_stdcell.lef, sg13g2_tech.lef and
sg13g2_stdcell.gds and writes rules/sg13g2_row.toml. Height, site and rails
must agree over all 84 core cells. NWell, pSD and the well ties are taken from
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1, which must agree. The other
cells' variants (nine in NWell, eighteen in pSD, and more in the ties, mostly
in flip-flops) are listed in the file as comments.

The track grid is the tech LEF's: Metal2 at a pitch of 0.48 um and Metal1 at
0.42 um, both at offset 0, which is where the router puts its tracks. At that
grid 281 of the kit's 283 signal pin shapes hold a track crossing. The two
misses are SCD and SCE of sg13g2_sdfbbp_1. A grid fitted to the kit's pins
alone would move the vertical tracks by 0.045 um to catch one more of them,
so we do not fit it.

Layout
------

Each cell has a generator, layout/CELL.py, which runs in three steps.

1. layout/devices.py writes a Magic Tcl script that draws each transistor
   strip with the kit's sg13_lv_nmos or sg13_lv_pmos generator, in batch, with
   no Via1 or Metal2 stubs and no gate contacts (build/cells/CELL/).
2. layout/row.py draws the template (rails, NWell, pSD, tie strips and their
   contacts, prBoundary) and copies Activ, GatPoly, Cont and Metal1 of the
   strips onto it. Magic's own wells and implants are dropped.
3. The generator draws the gate columns, gate contacts, Metal1 wiring and
   labelled pins, and writes build/gds/CELL.gds with one flat top cell.

Both gates share one floor plan. The NMOS strip lies at the bottom and the PMOS
strip at the top, with three gate columns at a pitch of 0.51 um (x = 0.60,
1.11 and 1.62 um). A and B run through both strips. The clocked device's
column, on the right, is only in the strip that holds it. The band between the
strips holds four vertical Metal1 strips, one per signal pin, over the Metal2
tracks at x = 0.48 (A), 0.96 (B), 1.44 (Y) and 1.92 um (CLK or CLKB). Each
holds a Via1 landing of the kit's tech LEF on a track crossing, as row_qa's
ROW.4 asks: the input strips of dml_nor2a are 0.26 um wide and 0.80 um high,
and hold the upright landing (0.21 by 0.29 um) at y = 2.31 um. Those of
dml_nand2b have only 0.54 um between the Metal1 of the NMOS and the Y jog, so
they are 0.29 um wide and hold the flat landing (0.29 by 0.21 um) at y = 1.26
um, with the NMOS strip moved down to y = 0.48 um, the lowest that pSD.j
allows. The Y strip runs from x = 1.285 to 1.545 um, so the upright landing
fits on the track at x = 1.44 um.
Y joins the two drains with a short horizontal jog next to the two-finger
strip. The isolated node between the series self-restore devices is grown to
the Metal1 minimum area.

dml_dly4 places the inverter and its four stages from left to right, each
stage with its own NMOS and PMOS strips, and has no layer above Metal1. The
channel between the rows holds, from bottom to top:

.. list-table::
   :header-rows: 1

   * - y (um)
     - shape
   * - 1.29 to 1.42
     - poly bridge over each stage's NMOS input gates, contacted at y = 1.26
   * - 1.33 to 1.49
     - Metal1 jog from each NMOS drain
   * - 1.60 to 1.76
     - CLKB line in GatPoly, from the inverter to the clocked gates of stages 1 and 3
   * - 1.94 to 2.10
     - CLK line in GatPoly, from the CLK pin to the inverter and the clocked gates of stages 2 and 4
   * - 2.42 to 2.58
     - Metal1 bar from each stage's PMOS drains
   * - 2.52 to 2.65
     - poly bridge under each stage's PMOS input gates, contacted at y = 2.50

Each stage output is Metal1 only. Its jog and bar meet in a vertical that
crosses both clock lines and carries the next stage's two input contacts. The
clock lines hold still in static mode, so their poly resistance costs nothing
there. The extraction is C only, so that resistance is missing from the
characterised netlist, and the dynamic-mode bench must take dml_dly4 from an RC
extraction to see it on the clock edges.

pSD.i keeps every PMOS at or below y = 3.30 um (we end them at 3.28) and pSD.j
keeps every NMOS at or above 0.48 um. Between those, 1.12 um PMOS fingers would
leave no room for both lines, which is why the Type-B pull-ups are folded. A
contact pad never sits over a Type-A NMOS, whose Activ reaches highest. The A
pin is the vertical at x = 1.475 um, widened on its left to 1.335 um, so that
the upright Via1 landing fits on the track at x = 1.44 um. The X pin is the
PMOS drain's vertical at x = 9.565 um. CLK is a vertical from x = 0.27 to 0.53
um over the CLK contact at x = 0.40 um; around y = 2.10 um it widens to 0.585
um, so that the landing fits on the track at x = 0.48 um, and the CLKB wire
beside it narrows to start at x = 0.765 um, a Metal1 space away.

dml_dlyhold is seven sites wide (3.36 x 3.78 um). Its NMOS strip at the bottom
holds five fingers of 0.15 um at x = 0.54, 1.11, 1.68, 2.25 and 2.82 um: the
inverter's NMOS (CLK), the predischarge NMOS (CLKB), the self-restore NMOS (A)
and the two fingers of the Type-A evaluation NMOS (n1), with X's drain between
those two. The strip fills the cell but for 0.105 um on each side, half the
Activ space to a mirrored neighbour. The PMOS strip at the top holds the
inverter's PMOS and the precharge PMOS, both on CLK, and the self-restore PMOS
(n1) at x = 0.545, 1.115 and 1.685 um. The long evaluation PMOS shares its VDD
diffusion, with its drain, n1, at the right end. A poly column takes A from
the long gate down to the self-restore NMOS, and a poly bridge under X takes
n1 to both fingers of the evaluation NMOS. X is the horizontal at y = 2.10 um
from the PMOS drain to the NMOS drain. A six-site cell would need the long
PMOS in a second row above the others, and the channel left below it cannot
hold the crossings of n1, X and A with three Via1 landings.

dml_pdly2 is 46 sites wide (22.08 x 3.78 um). The CLKB inverter and the A and
CLK pins sit at the left end, the four stage pairs follow at a pitch of
2.04 um, and the mux and the output stage fill the right end, with the S0, S1
and X pins. In a single row the channel of dml_dly4 holds two poly lines, and
with the mux after the chain the taps t1, t2 and t3 and both clocks would all
have to pass over the last pair. So the clocks leave the channel and the taps
leave Metal1:

- CLK runs on a 0.13 um GatPoly line above the PMOS row (y = 3.43 to 3.56 um),
  from the inverter to the output stage, and CLKB on one below the NMOS row
  (y = 0.22 to 0.35 um) under the chain. Every NMOS starts at y = 0.71 um or
  higher and every PMOS ends at 3.07 um, and each clocked gate reaches its line
  directly. With no clock in the channel, the input and b gates of each pair
  run through both rows, and each stage output is a Metal1 link from drain to
  drain.
- t1, t2 and t3 rise on Via1 from their links to horizontal Metal2 wires at
  y = 2.10, 1.26 and 1.68 um (11.4, 10.0 and 3.2 um long) and drop onto the
  mux inputs. t4 reaches the mux on Metal1 along the PMOS drain row. The kit
  carries internal wiring on Metal2 in the same way in sg13g2_sdfbbp_1. No
  pin lies under the Metal2, and each pin's Via1 landing keeps the Metal2
  space to it, so the router reaches every pin from Metal2.

A pair's NMOS share one diffusion, with the Type-A pull-down folded into two
fingers (the CDL gives ng=2), and the PMOS of all four pairs form one strip.
The mux is three tri-state pairs drawn alike (u23, u01, then v). Each pair has
its select columns at its two ends, running through both rows, and crosses its
data inputs in the middle. S0B and S1B run on poly lines below the NMOS, and
each select inverter shares the supply diffusion of the pair beside it. Every
mux diffusion keeps one contact row, so Metal1 can run over both rows: u23's
output crosses u01 above the PMOS at y = 2.49 to 2.65 um, and v's output
reaches the m inverter the same way. The output stage is drawn as
dml_inva_ft.

The clock lines are long: CLK about 22 um and CLKB about 8 um of poly. At
roughly 7 ohm a square that is of the order of 1.2 kOhm into about 5 fF of
gates on CLK, a few picoseconds, and in static mode the lines hold still. The
C-only extraction leaves the resistance out, as it does for dml_dly4's lines.

cotter/lef.py writes lef/CELL.lef from the GDS. A pin's PORT is all Metal1 of
its net, found through contacts, poly and diffusion. Metal1 of nets without a
pin becomes OBS, and so does all Metal2. Metal2 joined to a pin's net through
Via1 is refused, because a PORT holds Metal1 only.

Flow
----

.. list-table::
   :header-rows: 1

   * - stage of ``make``
     - command
     - output
   * - rules
     - rules/read_kit.py
     - build/rules/sg13g2_row.toml
   * - cells
     - layout/CELL.py
     - build/gds/CELL.gds
   * - lef
     - cotter/lef.py
     - build/lef/CELL.lef
   * - extract
     - ``signoff extract signoff/dml.toml CELL``
     - build/extracted/CELL.spice
   * - char
     - ``python3 -m cotter.char``
     - build/lib/dml_typ_1p20V_25C.lib, build/lib/dml_slow_1p08V_125C.lib
   * - verilog
     - cotter/verilog.py
     - build/verilog/CELL.v
   * - block
     - OpenROAD-flow-scripts with blocks/dml_line16/config.mk
     - build/block/6_final.odb, 6_final.gds and 6_final.v; the flow's log
       in build/block/flow.log

``make update`` copies the views just built over the committed ones, and
``make check`` runs the tests and ``signoff run signoff/dml.toml``. Sign-off
holds the committed views equal to the ones just built.

Characterisation
----------------

cotter/char simulates the netlist that ``signoff extract`` writes, which is
the netlist the sign-off simulates again. It uses ngspice 45 with the kit's
cornerMOSlv.lib and the PSP model, one thread per run and one run folder per
table point, in a pool of one worker per core.

The mode pin is a DC source at its static level in every run, so every table
is a static-mode table. Each table point is one transient in which the related
input ramps one way and back, with the other input at its non-controlling
level. Each half of the transient holds one output edge. The settings below
live in rules/char.toml.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - time step
     - 20 ps, with ``method=gear reltol=1e-4 chgtol=1e-16``
   * - half window
     - lead (one time step), input ramp, then 4 x 2.5074 ns, scaled up with the
       load above the reference load
   * - settled output
     - within 1 % of VDD of its rail at both ends of each half
   * - settled supply
     - current at the end of a half within reach of its DC value, see below

A crossing that is not found, or an output that has not settled, fails the
run. Before the transients we run a DC operating point of every state that a
half can end in, so that each half knows the current its supplies settle to.

The load index ends at the cell's max_capacitance, where the slowest output
transition at ss with the slowest input reaches 2.5074 ns. The search is a
bisection of 12 steps between the reference load and 1 pF, and its result is
rounded down to 0.0001 pF. The weak series PMOS of dml_nor2a sets its limit
at 0.0643 pF, and the same devices in the last stage of dml_dly4 set its limit
at 0.0653 pF. dml_nand2b reaches 0.1997 pF.

dml_pdly2's select pins take no part in its function but set its delay, so
rules/dml_cells.toml lists them as ``when = ["S1", "S0"]``. Each state of
those pins gets its own arc from A, with its own delay, slew and power tables,
a Liberty ``when`` such as ``!S1&S0`` and the matching ``sdf_cond`` (in the
timing group only, as in the kit's Liberty). S0 and S1 get their pin
capacitance from pin runs, as the mode pin does. The four arcs share one
output stage, so the max_capacitance search runs in the state with both select
pins high, then runs the other three states at the load it found. If one of
them went past 2.5074 ns there, the search would start again below that load
over every state. That keeps the search to one chain of runs: dml_pdly2's
runs are the longest of the library, with 60 devices and windows that grow
with its max_capacitance of 0.134 pF, and a search over all four states in step
ran three times as many of them for the same 0.134 pF.

Internal energy
~~~~~~~~~~~~~~~

The energy of an output edge is VDD times the charge that the VDD source
delivers over the edge's half window, less the current still flowing at the
window's end times the window. That end current stands in for leakage. It may
differ from the DC current of the end state only so far that the difference,
over the whole window, moves the charge by at most 1 % of the charge itself
plus the load's C x VDD. A larger difference means that the circuit has not
settled, and the run fails. Without this check an output left at 90 % of its
swing gives a rise energy near -0.1 C VDD^2.

The Liberty tables split the energy between the edges as follows.

.. list-table::
   :header-rows: 1

   * - table
     - entry
   * - rise_power
     - energy of the rising output edge, less the load's C x VDD^2
   * - fall_power
     - energy of the falling output edge, with no load term

Their sum is the supply's energy for one rise and one fall, less leakage and
the load's C x VDD^2, which is the figure the sign-off compares. Nearly all of
it lands on the rise, because VDD charges the output and the PMOS drains only
then. On a falling output VDD supplies only the short-circuit current of the
input ramp, while the PMOS drain junctions discharge towards the falling
output and return a little charge to VDD. So a fall_power entry can be
slightly negative (-85 aJ for dml_nand2b, B to Y, at the fastest point at tt, in lib/dml_typ_1p20V_25C.lib as built by ``make`` on this release).
The kit splits its sum differently (sg13g2_nand2_1, A to Y, slew 0.0966 ns,
load 0.0234 pF: 1.88 fJ rise and 2.53 fJ fall in its typical Liberty), by a
method that its Liberty does not state. A power tool that adds both edges of a
cycle sees about the same total from either library.

Pin capacitance is the charge that the input's source delivers over the swing
in each half, in the table run at the smallest slew and load. Where several
side states sensitise an arc, the largest capacitance over them is listed,
because a driver must be sized for it. Leakage is the power that every source
delivers at the DC operating point of each input state, with the mode pin at
its static level. Every input pin, the mode pin included, has max_transition
2.5074 ns.

Static delays
~~~~~~~~~~~~~

Each cell's datasheet in doc/datasheets gives its delays, slews and leakage
at the reference point (input slew 0.0966 ns, load 0.0115 pF, four
sg13g2_inv_1 inputs) at tt and ss, read from the Liberty files.

The evaluation edge (fall of dml_nor2a, rise of dml_nand2b) is the fast one.
The self-restore edge of dml_nor2a is about four times slower, because its two
0.37 um PMOS are in series. That of dml_nand2b is only about 1.5 times slower,
because NMOS are stronger. In dml_dly4 a falling A passes through the four
evaluation networks and a rising A through the four self-restore networks, so
its rise is more than six times slower than its fall.

dml_dly4 in use
---------------

dml_dly4 delays A by four DML stages. In static mode (CLK = 1) X = A. The
cell is 22 sites wide (10.56 x 3.78 um). Its pins and figures are in
doc/datasheets/dml_dly4.rst.

The tables come from straight input ramps. Driven instead by sg13g2_buf_1,
with 18 fF beside A to bring the buffer's edge near the reference slew, the
extracted cell is slower than the table read at the slew measured on A:

.. list-table::
   :header-rows: 1

   * - corner, edge
     - slew on A
     - table
     - buffer-driven
     - difference
   * - tt, rise
     - 99.8 ps
     - 688.8 ps
     - 706.5 ps
     - +2.6 %
   * - tt, fall
     - 80.1 ps
     - 102.4 ps
     - 105.6 ps
     - +3.1 %
   * - ss, rise
     - 152.9 ps
     - 1115.1 ps
     - 1145.1 ps
     - +2.7 %
   * - ss, fall
     - 130.4 ps
     - 169.8 ps
     - 174.5 ps
     - +2.8 %

These are the figures of tests/test_char_second.py (deck
tests/cases/char/second/driven_dly4.sp, 1 ps step) against the library that
``make`` built on this release. A ramp in the same deck lands within 0.1 % of
the tables, so the 3 % comes from the shape of the buffer's edge and not
from the simulator settings. The test allows 10 %.

The two edges differ by about 580 ps at tt, so every dml_dly4 shortens a high
pulse on A by that much and widens a low pulse by as much. A high pulse
shorter than the difference does not reach X. A chain of cells must be
given pulses that outlast the sum over its stages.

In dynamic mode A must be high while CLK is low. Stage 1 is a headless Type-B
gate, and with CLK low its predischarge device is on. An A that is low then
turns on its pull-up as well, so the stage fights its own predischarge, draws
current from VDD to VSS and starts the evaluation from a wrong level. A Type-A
output that precharges high (dml_nor2a, or another dml_dly4) meets this
requirement. A signal from static logic does not, unless it is held high
through the precharge phase. Inside the cell the stages alternate, so the
requirement holds there by construction.

Routed block: dml_line16
------------------------

dml_line16 (blocks/dml_line16/dml_line16.v) is a delay line that uses every
cell of the library. An entry of four gates, dml_invb_hd, dml_inva_ft,
dml_nand2b and dml_nor2a, is followed by dml_dlyhold, dml_pdly2 and sixteen
dml_dly4 in series. The inputs of dml_nand2b and dml_nor2a are tied, so the four entry
gates pass A unchanged, and so does each delay cell. Type-B and Type-A outputs
alternate along the whole line. dml_dlyhold takes the place a hold fix would
have, after a Type-A output and before a Type-B input, and drives 3.81 fF of
wire and pin against its max_capacitance of 72.5 fF. dml_pdly2 follows it and
feeds the first dml_dly4, whose headless Type-B stage its Type-A output suits.
The block has five ports: the input A, the output X, dml_pdly2's select ports
S0 and S1, and the mode port CLK, which drives every cell's CLK. A kit
inverter (sg13g2_inv_1) makes CLKB for the two Type-B entry gates. Static mode is CLK = 1. blocks/dml_line16/line.toml lists
the stages in order, and tests/test_block.py holds the netlist to that list.

The first gate is headed because A is a port, which gives no level during
precharge (design review R8). With A low through precharge the headed gate's
header is off, so its output stays predischarged without a fight. dml_inva_ft
follows a Type-B output, as the cascade rule asks of a footed gate (design
review R13). benches/design/line_entry_tt.sp and line_entry_ss.sp run the
entry and the first dml_dly4 from the extracted netlists in dynamic mode, with
CLKB from the kit inverter as in the block. A is low through three of four
precharges and high through one. Every output sat at its precharge level at
the end of each precharge and evaluated correctly. With A low, VDD delivered
0.7 nA (tt) and 4.5 nA (ss) at the end of the first precharge, which starts
from the DC point, and 14.6 nA and 22.0 nA at the end of the fourth, which
follows an evaluation. The floating foot and head nodes and the inner nodes of
dml_dly4 are still settling then. The bench fails above 1 uA, a bound for a
fight and not a leakage figure: the old headless entry, dml_nand2b on the
port, draws 0.21 mA in the same bench and fails it (tests/test_line_entry.py).
CLK to the first dml_dly4's X took 302 ps at tt and 464 ps at ss (``make
benches`` on this release).

Floor plan and flow
~~~~~~~~~~~~~~~~~~~

``make block`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with
blocks/dml_line16/config.mk. The library's LEF, typical and slow Liberty and
GDS, as ``make`` has just built them, go in as the platform's additional views
(ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_GDS).
The platform ignores ADDITIONAL_LIBS. The flow times the typical corner only,
because the library has no fast one. Three settings depart from the platform:

- The routing tracks of Metal1 to Metal5 follow the cells' grid, with a pitch
  of 0.48 um across and 0.42 um up, both from 0
  (blocks/dml_line16/make_tracks.tcl). The platform's own tracks miss the
  cells' pins.
- Global routing keeps back 30 % of each layer's capacity
  (blocks/dml_line16/fastroute.tcl).
- Only fill cells fill the rows. The kit's decap cells break M1.b beside
  other cells.

The core is 60.48 x 60.48 um, which is 126 sites by 16 rows, and the die is
96.00 x 98.28 um. The platform's TopMetal1 straps need a core wider than
53.6 um (PDN-0185). Its power ring takes the margin around the core. The core
starts five rows up, on the row grid. The constraints
(blocks/dml_line16/constraint.sdc) hold CLK at 1 and time A to X against a
virtual clock of 40 ns, so the flow has nothing to repair. The flow inserts a
sg13g2_buf_1 on each of A, S0, S1 and X, and resizes nothing. The flow's own ``make
lvs`` is not used, because it fails as installed. signoff's routed check runs
the kit's KLayout DRC and an LVS of the final GDS instead.

``make block`` on this release gave:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells
     - 22 DML cells, 1 sg13g2_inv_1, 4 sg13g2_buf_1, and fill
   * - cell area
     - 806 um2, 22 % of the core
   * - wire length
     - 444 um: 188 um on Metal2, 256 um on Metal3
   * - vias
     - 126
   * - detailed routing
     - 0 violations
   * - signoff's routed check
     - every row cell as now drawn, KLayout DRC clean, LVS 388 devices match

The line's datasheet, doc/datasheets/dml_line16.rst, gives the routed
block's figures: its delays at tt and ss from OpenSTA on the routed netlist
with the flow's SPEF, checked against transistor-level runs of its extracted
cells in series, the minimum high pulse width with the band of input widths
that gives a runt, and the precharge time in dynamic mode.
cotter/linesheet makes them (``make line``) and sets them up in
rules/line_runs.toml. Of the two corners, ss binds the pulse width (design
review R12).

The band is found by a search with a fixed count of steps. At each corner we
first run a rising and a falling edge, and the difference D of their delays
places two pulses at D less 2 % and D plus 2 %. The narrower must vanish and
the wider must reach VDD, or the run stops. Each of three further steps runs
the middle of the gap where X stops vanishing and the middle of the gap where
it starts to reach VDD, one width while the two gaps are still the same. That
makes seven pulse runs a corner and leaves gaps of 0.5 % of D at both ends of
the band. The runs of both corners share one pool, and a corner takes its next
step as soon as its own runs are back.

Worked example: the Liberty sum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In static mode a falling A passes through the evaluation networks of the
four entry gates, dml_dlyhold, dml_pdly2 and the sixteen dml_dly4, and a rising
A through their self-restore networks. The sums below take dml_pdly2 in the
line's datasheet state, S1 S0 = 11. A high pulse on A therefore leaves X narrower by the rising delay
less the falling delay, and a low pulse widens by as much.

Summing each stage's Liberty delay at the reference point (input slew
0.0966 ns, load 0.0115 pF) shows the mechanism, and it is what the gate-level
models give, because their specify delays are those entries. It is not the
block's delay: inside the block each dml_dly4 drives the next one's A, about
5.6 fF with its wire, and STA gives rising slews of 0.19 to 0.24 ns at its
pins at tt (the line's datasheet lists the loads and the runs).
``python -m cotter.line --line blocks/dml_line16/line.toml --lib
lib/dml_typ_1p20V_25C.lib --lib lib/dml_slow_1p08V_125C.lib --state S1=1
--state S0=1`` prints the sums from the committed Liberty of this release:

.. list-table::
   :header-rows: 1

   * - corner
     - A rise to X rise
     - A fall to X fall
     - rise less fall
   * - tt
     - 12.758 ns
     - 2.760 ns
     - 9.999 ns
   * - ss
     - 20.171 ns
     - 4.088 ns
     - 16.083 ns

The tt row, worked by hand from the Liberty entries:

- A rises: dml_invb_hd falls in 0.0891879 ns, dml_inva_ft rises in
  0.160522 ns, dml_nand2b falls in 0.125828 ns, dml_nor2a rises in
  0.287309 ns, dml_dlyhold rises in 0.271901 ns, dml_pdly2 rises in
  0.825576 ns, and each dml_dly4 rises in 0.687359 ns. The sum is 0.0891879 +
  0.160522 + 0.125828 + 0.287309 + 0.271901 + 0.825576 + 16 x 0.687359 =
  12.758068 ns.
- A falls: dml_invb_hd rises in 0.101831 ns, dml_inva_ft falls in
  0.0854108 ns, dml_nand2b rises in 0.0858957 ns, dml_nor2a falls in
  0.0769121 ns, dml_dlyhold falls in 0.220725 ns, dml_pdly2 falls in
  0.458865 ns, and each dml_dly4 falls in 0.108118 ns. The sum is 0.101831 +
  0.0854108 + 0.0858957 + 0.0769121 + 0.220725 + 0.458865 + 16 x 0.108118 =
  2.759528 ns.
- Rise less fall is 12.758068 - 2.759528 = 9.998540 ns.

In dml_nand2b and dml_nor2a both tied inputs switch at once, and the sum takes the
shorter of the two arcs, as the Verilog simulator does. The two arcs differ
by 2.3 ps at most.

tests/test_block.py runs the line at gate level in Icarus with -gspecify
(blocks/dml_line16/tb_dml_line16.v, the committed verilog/ models and the
kit's models of the kit cells used), once on the source netlist and once on
the flow's final netlist, whose port buffers the kit's models give no delay.
Each run goes through all four select states of dml_pdly2. In every one, X
follows A and the edges reach X at that state's tt sums within 20 fs (the sums
above are those of state 11). A high pulse 1.2 times the datasheet's minimum width at ss passes, and
one 0.8 times the models' own rise less fall does not reach X. With CLK at 0,
X is unknown. In the models a pulse just over rise less fall still vanishes,
because each cell's specify path rejects an output pulse shorter than its
delay: the bench run on its own in state 11 with +pulse set to 9.92 and
10.02 ns gave no pulse at X, with 10.12 ns a pulse of 0.12 ns and with
10.42 ns one of 0.42 ns.
The models never give a
runt, while at transistor level a band of input widths does (the line's
datasheet).

Verilog models
--------------

cotter/verilog.py writes one model per cell from the typical Liberty. The
output follows the static function only while the mode pin is at its static
level. With the mode pin at the other level, X or Z, the output is X. We did
this because a mode pin tied to the wrong rail makes the cell fight itself
(dml_nand2b with CLKB high and A low sits at 0.63 V and draws 189 uA at tt,
benches/review/mode_pin_wrong_level.sp), and a model that ignored the pin would
pass a gate-level test of such a netlist. Each specify delay is the Liberty
entry at the reference point, and its comment names that entry.

dml_pdly2's model holds one state-dependent path for each `when` arc, such as
``if (S1 == 1'b0 && S0 == 1'b1) (A => X) = (...)``, with that arc's entries.
Icarus honours such paths only with -gspecify. tests/test_models.py runs the
model in each select state and holds each edge to its arc's entry, and
tests/test_block.py runs dml_line16 in all four states, so a model that
swapped S0 and S1 fails both.

Using the cells in dynamic mode
-------------------------------

The Liberty files of this release describe static mode only. In dynamic mode
the cells need the following from their neighbours.

Cascade rule. The specification's cascade rule says which gate may follow
which. A footless Type-A gate (dml_nor2a) needs its inputs low while CLK is
low, and a headless Type-B gate (dml_nand2b) needs its inputs high while CLKB
is high. Otherwise the clocked device fights the evaluation network and the
output starts the evaluation from a wrong level. So Type-A gates feed Type-B
gates and the other way round, or a static inverter sits between two gates of
one type. A footed gate after a footed gate of its own type is no way out
unless its inputs settle before evaluation. Two footed Type-A inverters in
series show why: the second one's footer turns on while its input still holds
the precharge high, and its output dips to 0.69 V before the first output
falls (benches/review/footed_after_footed.sp, 20 fF on the first output, tt).
dml_topology's DML.3 checks this rule on the kit's LVS netlist of a cell or a
block (doc/decks.rst).

Footed and headed gates. dml_inva_ft and dml_invb_hd accept an input at
either level while they precharge, because the footer or header is off then.
That is why the line's entry is headed: its port may sit low through
precharge. When the clock edge comes the gate evaluates from whatever its input
holds, so the input must be at its level before that edge and hold it until the
next precharge. The one change it may make during evaluation is the one an
opposite-type output makes, low to high into dml_inva_ft and high to low into
dml_invb_hd, because that only starts the evaluation late. The datasheets
measure the evaluate delay from the clock edge with the input set 1 ns ahead,
and the input to output delay of that one late edge made 500 ps after the
clock.

Precharge time of a chain. A footless or headless stage can reach its
precharge level only once its input is at its non-evaluating level, and that
input is the previous stage's output, itself precharging. So after a full
evaluation the precharge ripples along a chain. In four alternating stages the
first output reaches its precharge level 46 ps after the clock edge and the
fourth 183 ps after it (benches/review/precharge_ripple.sp, tt). Inside
dml_dly4 the same ripple sets the precharge time, and X is the last node back
(see its datasheet). Precharge times of footless and headless cells in series
add up in the same way. The line's datasheet gives the precharge time of
dml_line16 from a transistor-level run of its cells after a full evaluation.

Input timing. A footless or headless input may leave its precharge level only
once the clocked device has let go. Each datasheet gives the earliest time for
this, counted from the clock's 50 % point. dml_dly4 needs its A to fall no
earlier than about 35 ps after CLK, because its predischarge devices follow
CLKB from the cell's own inverter. dml_nor2a and dml_nand2b accept an input
that moves 35 to 55 ps before the clock. An upstream stage moves its output
one evaluate delay after its own input, so a chain must be checked edge by
edge against these figures. For example a dml_nor2a whose input comes at its
earliest (-35 ps at tt) falls 77 ps later, at +42 ps, which a following
dml_dly4 accepts.

Dynamic-mode figures
~~~~~~~~~~~~~~~~~~~~

cotter/dynamic runs ngspice on the same extracted netlists as the
characterisation, at tt and ss, the reference slew and the reference load, with
the set-up in rules/dynamic.toml. Each run starts in precharge with the inputs
at the level an opposite-type stage gives then. A cycle run switches one input
during an evaluation, returns it as the next precharge starts and then holds it
through a second evaluation. It gives the evaluate delay (input 50 % to output
50 %), the precharge time (clock 50 % until the last stage node is within 10 %
of VDD of its rail), the held output's worst level and the energy per cycle.
It fails when the held output leaves the 10 % band or when VDD's mean current
over the last 0.5 ns of a precharge phase is more than ten times the cell's
largest static leakage, because such a current is a fight and no figure. The
energy counts the charge that the mode pin's and the input's sources deliver
while they rise and stay high, as a CMOS driver would draw it, and credits
nothing for the charge they take back on falling edges (design review R11).

A footed or headed cell's input is set 1 ns before the evaluating clock edge,
and its evaluate delay runs from the clock's 50 % point. Its foot or head node
floats while the cell precharges. The clock edge kicks it past its rail
(dml_inva_ft's foot to -0.22 V at tt), and with the input at its evaluating
level the node charges through the evaluation device. Either way it settles
over tens of nanoseconds. At the end of a 5 ns precharge that follows an
evaluation with the input at rest, dml_inva_ft still draws 3.1 nA at tt
against its limit of 0.94 nA, and about 160 nA where the input was set 1 ns
before (the first precharge of its cycle run). That is no fight, but it is
above leakage level. A second run therefore holds the precharge for 200 ns,
first with the input at rest and then at its evaluating level, and the leakage
limit is applied at the end of each. The cycle run's own phase-end current is
given beside it, taken from the precharges that follow an evaluation. The
first precharge starts from the DC point and is left out. The datasheet gives both currents. With the input set, dml_inva_ft at
tt draws 1.18 nA after 50 ns, 0.59 nA after 100 ns and 0.30 nA after 200 ns,
against its limit of 0.94 nA (benches/design/foot_recovery.sp, ``make
benches`` on this release).

The input requirement comes from a bisection of eight steps between -500 ps
and +500 ps. A launch fails when VDD delivers more than 10 % of the load's
C x VDD beyond a launch at +500 ps, or when a node leaves its precharge band
before the clock's 50 % point. tests/test_dynamic_second.py repeats the
evaluate delay, precharge time, energy and requirement of dml_dly4 at tt in
plain ngspice decks with a 1 ps step, and holds the mode pin's energy to
C_CLK x VDD^2 from the Liberty.

signoff judges the specification's dml_dly4 row with its own bench,
benches/signoff/dynamic_dly4.sp, which launches A 300 ps after CLK. The
evaluate path uses the devices of the fast static edge, so the evaluate delay
equals the static fall delay within 0.1 ps, and the speed-up is the ratio of the
cell's two static edges. dml_dly4's datasheet also sets it against the same four
stages drawn in the kit's static CMOS.

dml_pdly2 mixes a headless first stage on A with a footed output stage on the
mux, so rules/dynamic.toml names the gate that A drives (``input_gate``) and
the cell runs as a headless one: A is high through precharge and switched
after the clock edge. Every figure is taken in each of the four select states,
with S1 and S0 held on the rails through the run. The evaluate delay is within
1 ps of the Liberty's fall delay of the same state, because the evaluation path
uses the devices of the fast static edge. A's requirement is a matter of the
first stage, which every state shares, so it is searched once a corner, in the
state with the longest chain. The output stage's foot node recovers slowly, as
in dml_inva_ft, and at tt each state draws 8.9 to 13.1 nA at the end of a
5 ns precharge against a limit of 8.80 nA. A precharge held 200 ns in state 11
ends at 1.07 nA and decides. It is run in that one state only, because the
foot belongs to the output stage, which the states share.

The select window asks how long S1 and S0 must stay still around the
evaluating clock edge. For each change of one select pin from each state,
eight changes at each corner, cotter/dynamic bisects the time of the change
between -500 ps and +50 ps from the clock's 50 % point, with A held high, and a
run passes while X stays within 10 % of VDD of its rail. Then one run at the
latest passing time launches A at its requirement, and X must follow with the
new state's evaluate delay within 3 %. No change disturbed X anywhere in that
bracket. With A high every tap is high, and a tri-state pair whose two data
inputs are equal leaves its output still while its selects cross, because the
PMOS and NMOS on the data inputs keep one network off. So the window that the
datasheet gives, from the bracket's end at +50 ps until CLK falls, is the
bracket and not a measured limit. A select change later in the evaluation, with
A still high, left X at 1.200 V (the datasheet's late run at +1 ns). Once A has
switched, the taps fall one after another, and by the same reasoning a change
then moves X to the new tap's time, or at once where that tap has already
fallen. No run covers that case, and it is why the selects must hold until CLK
falls. An AOI22 mux, which was not run here, would glitch even with A high:
its pull-up conducts through both select devices while S0 and S0B cross.
tests/test_dynamic_second.py repeats the evaluate delay in state 10 and the
select-change runs in plain ngspice decks with a 1 ps step.
