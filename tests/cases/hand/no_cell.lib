/* Library without the flip-flop */
library (hand_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (rhbd_inv_x1) {
    area : 5.6;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.05, 0.4", "0.08, 0.45");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.04, 0.3", "0.07, 0.35");
        }
      }
    }
  }
}
