/* Test case written for tests/test_block.py: delay tables whose [1][2] entries are easy to add.
 * tied_ab has the shorter arc on A, tied_ba on B; both invert. buf_p does not invert.
 * odd_x has a non-unate arc. mixed inverts from A and not from B. */
library (tied) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (tied_ab) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 1.0"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 2.0"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.2"); }
      }
    }
  }
  cell (tied_ba) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 2.0"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.2"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 1.0"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.1"); }
      }
    }
  }
  cell (buf_p) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.05"); }
      }
    }
  }
  cell (odd_x) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.5"); }
      }
    }
  }
  cell (mixed) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 1.0"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0, 0, 0", "0, 0, 1.0"); }
        cell_fall (scalar) { values ("0, 0, 0", "0, 0, 0.1"); }
      }
    }
  }
}
