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
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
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

    cell ("sky130_fd_sc_hd__ebufn_1") {
        area : 10.009600000;
        pin ("A") {
            capacitance : 0.0018070000;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0031340000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0022600000;
            direction : "output";
            function : "(A)";
            max_capacitance : 0.0759990000;
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0929883000, 0.1294735000, 0.4865965000", \
                        "0.0981475000, 0.1345919000, 0.4914177000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0909645000, 0.1757507000, 1.1529521000", \
                        "0.0956039000, 0.1804094000, 1.1565180000");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0266246000, 0.0633952000, 0.5295975000", \
                        "0.0266097000, 0.0634028000, 0.5375177000");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0531210000, 0.1620959000, 1.4994852000", \
                        "0.0530867000, 0.1623685000, 1.4980112000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0724978000, 0.1053987000, 0.4620274000", \
                        "0.0773022000, 0.1101903000, 0.4655507000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0640551000, 0.1431857000, 1.1218912000", \
                        "0.0699832000, 0.1491344000, 1.1243899000");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0232136000, 0.0615818000, 0.5384786000", \
                        "0.0232446000, 0.0616060000, 0.5305582000");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0533811000, 0.1620577000, 1.4989748000", \
                        "0.0534020000, 0.1622036000, 1.4990911000");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0296542000, 0.0318400000, 0.0318400000", \
                        "0.0271283000, 0.0272235000, 0.0272235000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0027599000, 0.0084242600, 0.0782586000");
                    values("0.0356156000, 0.0357007000, 0.0357007000", \
                        "0.0410189000, 0.0410189000, 0.0410189000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
