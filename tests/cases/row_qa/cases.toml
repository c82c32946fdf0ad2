# row_qa cases: each is a built cell's GDS and LEF with small edits (mutate.py), and the verdict
# that the deck must give on it. Lengths are in database units (1 nm).
#   cell         built cell, read from build/gds and build/lef
#   gds, lef     edits, applied in order
#   gds_damage, lef_damage   "missing" or "garbled", after the edits
#   status       0 silent, 1 findings, 2 an input that cannot be read
#   fires        findings by rule
#   says         text that the printout must hold
# Each verdict was labelled by reading each finding that the deck printed on the copy.

# ROW.1 and ROW.2: height and width, one database unit past the limit

[taller_by_one]
cell = "dml_nor2a"
gds = [{op = "move_edge", layer = [189, 4], edge = "top", by = 1}]
status = 1
fires = {"ROW.1" = 1}
says = "boundary is 3.781 um high, the row 3.78 um"

[lef_taller_by_one]
cell = "dml_nor2a"
lef = [{op = "replace", old = "SIZE 2.4 BY 3.78 ;", new = "SIZE 2.4 BY 3.781 ;"}]
status = 1
fires = {"ROW.1" = 1}
says = "LEF SIZE height is 3.781 um"

[lef_width_short_of_site]
cell = "dml_nor2a"
lef = [{op = "replace", old = "SIZE 2.4 BY 3.78 ;", new = "SIZE 2.399 BY 3.78 ;"}]
status = 1
fires = {"ROW.2" = 1, "ROW.5" = 1}
says = "LEF SIZE width is 2.399 um, not a whole number of 0.48 um sites"

# a boundary one unit narrow moves the cell's right edge, so the rails, wells, implants and tie
# strips also reach one unit further past it than the template's
[boundary_short_of_site]
cell = "dml_nand2b"
gds = [{op = "move_edge", layer = [189, 4], edge = "right", by = -1}]
status = 1
fires = {"ROW.2" = 1, "ROW.3" = 2, "ROW.5" = 1, "ROW.6" = 4}
says = "boundary is 2.399 um wide, not a whole number of 0.48 um sites"

[lef_site_other]
cell = "dml_nand2b"
lef = [{op = "replace", old = "SITE CoreSite ;", new = "SITE nokitSite ;"}]
status = 1
fires = {"ROW.2" = 1}
says = "LEF SITE is nokitSite, the template's CoreSite"

# ROW.3: rails

[rail_narrowed_by_one]
cell = "dml_nand2b"
gds = [{op = "narrow_rail", net = "VSS", by = 1}]
status = 1
fires = {"ROW.3" = 1, "ROW.5" = 1}
says = "VSS rail spans y -0.22 to 0.219 um (0.439 um wide)"

[rail_widened_by_one]
cell = "dml_nand2b"
gds = [{op = "narrow_rail", net = "VDD", by = -1}]
status = 1
fires = {"ROW.3" = 1, "ROW.5" = 1}
says = "VDD rail spans y 3.559 to 4.0 um (0.441 um wide)"

[rail_on_metal2]
cell = "dml_nor2a"
gds = [{op = "rail_to_layer", net = "VSS", to = [10, 0]}]
status = 1
fires = {"ROW.3" = 1, "ROW.5" = 2}
says = "VSS rail: no Metal1 runs the full width"

[rail_label_missing]
cell = "dml_nor2a"
gds = [{op = "delete_label", net = "VDD"}]
status = 1
fires = {"ROW.3" = 1, "ROW.5" = 2}
says = "VDD rail carries no VDD label"

# ROW.4: pin on track. A's strip (0.35 to 0.61 um) holds the upright landing (0.21 um wide) on the
# track at x = 0.48 um with 25 nm to spare on each side.

[pin_off_track]
cell = "dml_nor2a"
gds = [{op = "move_pin", net = "A", dx = 26}]
lef = [{op = "move_pin", net = "A", dx = 26}]
status = 1
fires = {"ROW.4" = 1}
says = "pin A (GDS and LEF) shape (0.376, 1.82; 0.636, 2.62): no Via1 landing fits"

[pin_at_track_limit]
cell = "dml_nor2a"
gds = [{op = "move_pin", net = "A", dx = 25}]
lef = [{op = "move_pin", net = "A", dx = 25}]
status = 0

[pin_off_track_left]
cell = "dml_nor2a"
gds = [{op = "move_pin", net = "A", dx = -26}]
lef = [{op = "move_pin", net = "A", dx = -26}]
status = 1
fires = {"ROW.4" = 1}
says = "no Via1 landing fits at its track crossings (0.48, 2.1)"

[pin_along_track]
cell = "dml_nor2a"
gds = [{op = "move_pin", net = "A", dy = 100}]
lef = [{op = "move_pin", net = "A", dy = 100}]
status = 0

[pin_off_track_in_lef_only]
cell = "dml_nor2a"
lef = [{op = "move_pin", net = "A", dx = 26}]
status = 1
fires = {"ROW.4" = 1, "ROW.5" = 1}
says = "pin A (LEF PORT)"

# ROW.5: LEF pins and OBS

[port_edge_moved]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.35 1.82 0.61 2.62 ;", new = "RECT 0.35 1.82 0.61 2.621 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "PIN A: the LEF PORT and the GDS Metal1 of its net differ by 0.00026 um2"

[obs_over_pin]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.725 2.88 0.985 3.38 ;", new = "RECT 0.725 2.88 0.985 3.38 ;\n      RECT 0.35 2.5 0.61 2.62 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "OBS covers 0.0312 um2 of PIN A"

[obs_short]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.725 2.88 0.985 3.38 ;", new = "RECT 0.725 2.88 0.985 3.375 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "OBS leaves 0.0013 um2 of Metal1 without a pin uncovered"

[pin_label_missing]
cell = "dml_nand2b"
gds = [{op = "delete_label", net = "B"}]
status = 1
fires = {"ROW.5" = 2}
says = "PIN B has no label on 8/25 in the GDS"

[port_on_metal2]
cell = "dml_nand2b"
lef = [{op = "replace", old = "LAYER Metal1 ;\n        RECT 0.815 1.15 1.105 1.69 ;", new = "LAYER Metal2 ;\n        RECT 0.815 1.15 1.105 1.69 ;"}]
status = 1
fires = {"ROW.5" = 2}
says = "PIN B has PORT shapes on Metal2"

# ROW.6: wells, implants and ties

[nwell_edge_moved]
cell = "dml_nor2a"
gds = [{op = "move_edge", layer = [31, 0], edge = "bottom", by = -1}]
status = 1
fires = {"ROW.6" = 1}
says = "NWell: y_bottom = 1.751"

[nwell_side_moved]
cell = "dml_dly4"
gds = [{op = "move_edge", layer = [31, 0], edge = "left", by = 1}]
status = 1
fires = {"ROW.6" = 1}
says = "NWell: x_overhang = 0.241/0.24 (left/right)"

# inputs that cannot be read

[gds_missing]
cell = "dml_nor2a"
gds_damage = "missing"
status = 2
says = "not found"

[gds_garbled]
cell = "dml_nor2a"
gds_damage = "garbled"
status = 2
says = "cannot read GDS"

[lef_missing]
cell = "dml_nor2a"
lef_damage = "missing"
status = 2
says = "not found"

[lef_garbled]
cell = "dml_nor2a"
lef_damage = "garbled"
status = 2
says = "file ends inside"

# Found by a probe of the deck at review: each gave a wrong verdict or a crash before the fix
# that came with it.

[lef_use_without_value]
cell = "dml_nor2a"
lef = [{op = "replace", old = "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;", new = "  PIN A\n    DIRECTION INPUT ;\n    USE ;"}]
status = 2
says = "USE takes 1 word"

[lef_semicolon_missing]
cell = "dml_nor2a"
lef = [{op = "replace", old = "  PIN A\n    DIRECTION INPUT ;", new = "  PIN A\n    DIRECTION INPUT"}]
status = 2
says = "DIRECTION takes 1 or 2 words"

[lef_pin_twice]
cell = "dml_nor2a"
lef = [{op = "replace", old = "  PIN B\n", new = "  PIN A\n"}, {op = "replace", old = "  END B\n", new = "  END A\n"}]
status = 2
says = "PIN A given twice in MACRO dml_nor2a"

[lef_number_huge]
cell = "dml_nor2a"
lef = [{op = "replace", old = "SIZE 2.4 BY 3.78 ;", new = "SIZE 1e999999999 BY 3.78 ;"}]
status = 2
says = "'1e999999999' is not a number"

[lef_number_underscore]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.35 1.82 0.61 2.62 ;", new = "RECT 0.35 1.82 0.61 2.6_2 ;"}]
status = 2
says = "'2.6_2' is not a number"

[lef_coordinate_out_of_range]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.35 1.82 0.61 2.62 ;", new = "RECT 4294967.646 1.82 0.61 2.62 ;"}]
status = 2
says = "4294967.646 um is out of the layout database's range"

[lef_number_off_grid]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.35 1.82 0.61 2.62 ;", new = "RECT 0.3505 1.82 0.61 2.62 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "LEF line 32 gives a coordinate off the 0.001 um database grid"

[lef_number_thirty_digits]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.35 1.82 0.61 2.62 ;", new = "RECT 0.35000000000000000000000000001 1.82 0.61 2.62 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "LEF line 32 gives a coordinate off the 0.001 um database grid"

[lef_units_coarse]
cell = "dml_nor2a"
lef = [{op = "replace", old = "DIVIDERCHAR \"/\" ;\n", new = "DIVIDERCHAR \"/\" ;\nUNITS\n  DATABASE MICRONS 100 ;\nEND UNITS\n"}]
status = 2
says = "is finer than UNITS DATABASE MICRONS 100"

[lef_no_end_library]
cell = "dml_nor2a"
lef = [{op = "replace", old = "END LIBRARY", new = ""}]
status = 0

[lef_foreign_offset]
cell = "dml_nor2a"
lef = [{op = "replace", old = "FOREIGN dml_nor2a 0 0 ;", new = "FOREIGN dml_nor2a 0.48 0 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "LEF FOREIGN places the GDS cell at 0.48 0 N, not at 0 0 N"

[lef_foreign_other_cell]
cell = "dml_nor2a"
lef = [{op = "replace", old = "FOREIGN dml_nor2a 0 0 ;", new = "FOREIGN nokit_nor2 0 0 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "LEF FOREIGN names the GDS cell nokit_nor2, not dml_nor2a"

[lef_site_redefined]
cell = "dml_nor2a"
lef = [{op = "replace", old = "MACRO dml_nor2a\n", new = "SITE CoreSite\n  CLASS CORE ;\n  SIZE 0.5 BY 3.78 ;\nEND CoreSite\n\nMACRO dml_nor2a\n"}]
status = 1
fires = {"ROW.2" = 1}
says = "LEF defines SITE CoreSite as 0.5 BY 3.78 um, the template's 0.48 BY 3.78 um"

[obs_via1_over_pin]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.725 2.88 0.985 3.38 ;\n", new = "RECT 0.725 2.88 0.985 3.38 ;\n    LAYER Via1 ;\n      RECT 0.35 1.82 0.61 2.62 ;\n"}]
status = 1
fires = {"ROW.5" = 1}
says = "OBS on Via1 lies over 0.208 um2 of PIN A"

[obs_metal2_over_pin]
cell = "dml_nor2a"
lef = [{op = "replace", old = "RECT 0.725 2.88 0.985 3.38 ;\n", new = "RECT 0.725 2.88 0.985 3.38 ;\n    LAYER Metal2 ;\n      RECT 0.3 1.8 0.66 2.66 ;\n"}]
status = 1
fires = {"ROW.5" = 1}
says = "OBS on Metal2 lies over 0.208 um2 of PIN A"

[gds_undefined_child]
cell = "dml_nor2a"
gds = [{op = "place_undefined", name = "nokit_gates", box = [700, 500, 830, 3300]}]
status = 2
says = "places nokit_gates but does not define it"

[gds_half_nm]
cell = "dml_nor2a"
gds = [{op = "scale_dbu", divide = 2}]
status = 0

[rail_past_side]
cell = "dml_nor2a"
gds = [{op = "add_box", layer = [8, 0], box = [2400, -220, 2500, 220]}]
lef = [{op = "replace", old = "RECT 0 -0.22 2.4 0.22 ;", new = "RECT 0 -0.22 2.5 0.22 ;"}]
status = 1
fires = {"ROW.3" = 1}
says = "VSS rail reaches past the cell's sides within (2.4, -0.22; 2.5, 0.22)"

[pin_two_islands]
cell = "dml_nor2a"
gds = [{op = "add_box", layer = [8, 0], box = [1770, 690, 2070, 990]}, {op = "add_box", layer = [8, 2], box = [1770, 690, 2070, 990], label = "A"}]
lef = [{op = "replace", old = "RECT 0.35 1.82 0.61 2.62 ;", new = "RECT 0.35 1.82 0.61 2.62 ;\n        RECT 1.77 0.69 2.07 0.99 ;"}]
status = 1
fires = {"ROW.5" = 1}
says = "PIN A: its labels sit on 2 pieces of Metal1 that Metal1 does not join"
