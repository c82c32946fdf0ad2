/* Test case written for tests/test_block.py: a non-inverting cell with one arc from A for each state of S,
 * as dml_pdly2 has for S1 S0. sel_up is slower with S high, sel_down with S low. half_when has a when on
 * one arc only, bad_when a condition that cannot be read, both_when two arcs that hold at once. */
library (selected) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sel_up) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.05"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.9"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.09"); }
      }
    }
  }
  cell (sel_down) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.05"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.9"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.09"); }
      }
    }
  }
  cell (half_when) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.05"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.9"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.09"); }
      }
    }
  }
  cell (bad_when) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S|T";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.05"); }
      }
    }
  }
  cell (both_when) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.05"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S";
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.9"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.09"); }
      }
    }
  }
}
