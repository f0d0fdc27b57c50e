/* Small library header for the reader tests */
library (case_tt_1v00) {
  define (sim_note, library, string);
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  sim_note : "ramp inputs";
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55;
  output_threshold_pct_rise : 40
  output_threshold_pct_fall : 60;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 15;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 85;
  nom_voltage : 1.0;
  nom_temperature : 27;
  nom_process : 1;
  operating_conditions (case_tt) {
    process : 1;
    temperature : 27;
    voltage : 1.0;
  }
  wire_load ("tiny") {
    capacitance : 0.1;
    resistance : 0.01;
    slope : 2;
    fanout_length (1, 3.5);
  }
  default_wire_load : "tiny";
  // templates
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }
  lu_table_template (ramp_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("10, 40");
  }
  normalized_driver_waveform (ramp_template) {
    index_1 ("10, 30");
    index_2 ("0, 0.5, 1");
    values ("0, 6, 12", \
            "0, 18, 36");
  }
  cell (case_inv_1) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 1.2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_fall (delay_2x3) {
          values ("5, 6, 8", \
                  "9, 10, 12");
        }
        cell_rise (delay_2x3) {
          index_1 ("20, 50");
          index_2 ("1, 3, 9");
          values ("7, 8, 9", \
                  "11, 12, 13");
        }
      }
    }
  }
  cell (case_dff_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
