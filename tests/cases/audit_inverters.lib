library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;

    cell ("sky130_fd_sc_hd__einvp_1") {
        area : 6.2560000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            capacitance : 0.0024030000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0025230000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0018000000;
            direction : "output";
            function : "(!A)";
            three_state : "(TE')";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("sky130_fd_sc_hd__einvn_4") {
        area : 13.763200000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            capacitance : 0.0082270000;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0066830000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0017000000;
            direction : "output";
            function : "(!A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
