  cell (case_inv_1) {
    area : 2.0;
    pg_pin (@POWER@) {
      pg_type : primary_power;
      voltage_name : "@POWER@";
    }
    pg_pin (@GROUND@) {
      pg_type : primary_ground;
      voltage_name : "@GROUND@";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "@POWER@";
      related_ground_pin : "@GROUND@";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "@POWER@";
      related_ground_pin : "@GROUND@";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.04");
        }
        rise_transition (scalar) {
          values ("0.03");
        }
        fall_transition (scalar) {
          values ("0.02");
        }
      }
    }
  }
}
