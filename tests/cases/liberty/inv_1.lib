/* A hand-written library of one inv_1 on a 2 x 2 index, read by tests/liberty.test. */
library (small) {
  cell (inv_1) {
    area : 11.2896;
    cell_leakage_power : 60;
    leakage_power () {
      when : "!A";
      value : 40;
    }
    leakage_power () {
      when : "A";
      value : 80;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.004;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.84", \
            "0.11, 1.92" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.012, 1.2", "0.23, 1.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.018, 0.67", "0.15, 1.79");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.009, 0.9", "0.23, 1.17");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.004, 0.0044", "0.0138, 0.0059");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("-0.00054, -0.00018", "0.0091, 0.0013");
        }
      }
    }
  }
}
