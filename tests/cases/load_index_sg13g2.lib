library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      max_capacitance : 0.6;
      capacitance : 0.00595145;
      rise_capacitance : 0.0044993;
      fall_capacitance : 0.00740361;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0054993, 0.134099, 0.604499");
          values ( \
            "0.063101, 0.436931, 1.78686", \
            "0.100393, 0.47635, 1.82502" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0054993, 0.134099, 0.604499");
          values ( \
            "0.021191, 0.538001, 2.43192", \
            "0.0240434, 0.538002, 2.43193" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.00840361, 0.137004, 0.607404");
          values ( \
            "0.0662378, 0.342617, 1.31433", \
            "0.102209, 0.378915, 1.35101" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.00840361, 0.137004, 0.607404");
          values ( \
            "0.018874, 0.371297, 1.66948", \
            "0.0212974, 0.371321, 1.6706" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0054993, 0.134099, 0.604499");
          values ( \
            "0.0460745, 0.0460769, 0.0460799", \
            "0.0743273, 0.0743303, 0.0743333" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0054993, 0.134099, 0.604499");
          values ( \
            "0.0460745, 0.0460769, 0.0460799", \
            "0.0743273, 0.0743303, 0.0743333" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.00840361, 0.137004, 0.607404");
          values ( \
            "0.0275658, 0.0275688, 0.0275718", \
            "0.0275668, 0.0275698, 0.0275728" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.00840361, 0.137004, 0.607404");
          values ( \
            "0.0275658, 0.0275688, 0.0275718", \
            "0.0275668, 0.0275698, 0.0275728" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0054993, 0.134099, 0.604499");
          values ( \
            "0.0355194, 0.405974, 1.75923", \
            "0.058224, 0.438438, 1.79338" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0054993, 0.134099, 0.604499");
          values ( \
            "0.0210387, 0.537908, 2.43088", \
            "0.027508, 0.537909, 2.43111" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.00840361, 0.137004, 0.607404");
          values ( \
            "0.0639538, 0.519658, 2.17525", \
            "0.0945472, 0.548223, 2.20484" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.00840361, 0.137004, 0.607404");
          values ( \
            "0.0165414, 0.37101, 1.66937", \
            "0.0168421, 0.371011, 1.66938" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00261694;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.00638076;
    }
  }
}
