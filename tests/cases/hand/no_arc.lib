/* Flip-flop whose pin Q has no CLK rising_edge arc */
library (hand_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (rhbd_dffdice_x1) {
    area : 60.0;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.35, 1.10", "0.38, 1.1453");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.36, 0.96", "0.39, 1.0053");
        }
      }
    }
  }
}
