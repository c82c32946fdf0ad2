/* Test case written for tests/test_block.py: a Liberty file cut off in the middle */
library (garbled) {
  cell (buf_p) {
    pin (X) {
      timing () {
        related_pin : "A"
