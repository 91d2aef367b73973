library ("sky130_fd_sc_hd__tt_025C_1v80_unfloat_plain") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template (unfloat_delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template (unfloat_delay_10x13) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template (unfloat_driver_waveform) {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform (unfloat_driver_waveform) {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ( \
            "0, 0.008333333, 0.01666667", \
            "0, 0.01920882, 0.03841763", \
            "0, 0.04427744, 0.08855488", \
            "0, 0.1020621, 0.2041242", \
            "0, 0.235259, 0.470518", \
            "0, 0.4166667, 0.8333333", \
            "0, 0.5422857, 1.084571", \
            "0, 1.25, 2.5" \
        );
    }
    cell ("sky130_fd_sc_hd__ebufn_1") {
        area : 10.0096;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001331356;
            rise_capacitance : 0.001323494;
            fall_capacitance : 0.001331356;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.00232115;
            rise_capacitance : 0.00232115;
            fall_capacitance : 0.002314244;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            capacitance : 0.001595488;
            max_capacitance : 0.0782586;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.09014767, 0.1007878, 0.1247411, 0.1788106, 0.3017969, 0.5844004, 1.236404", \
                        "0.09439838, 0.1050956, 0.1291834, 0.1832899, 0.306341, 0.5889624, 1.240955", \
                        "0.1034898, 0.1141469, 0.1382558, 0.192693, 0.3161124, 0.5989892, 1.251114", \
                        "0.1178504, 0.1284304, 0.1525509, 0.2071825, 0.331204, 0.6146639, 1.267148", \
                        "0.1362283, 0.1466925, 0.1706829, 0.2253447, 0.3495693, 0.6335126, 1.286432", \
                        "0.1536671, 0.1638779, 0.1874408, 0.2416072, 0.3657877, 0.6502232, 1.303554", \
                        "0.153221, 0.163422, 0.186549, 0.239919, 0.363339, 0.6475, 1.301451" \
                    );
                }
                cell_fall ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.07586937, 0.07999597, 0.08902357, 0.1086051, 0.1523302, 0.2523907, 0.4830834", \
                        "0.08099298, 0.08516998, 0.09414758, 0.1137433, 0.1574997, 0.2575654, 0.4882581", \
                        "0.09440426, 0.09852906, 0.1075783, 0.1272106, 0.1709919, 0.2710874, 0.5017995", \
                        "0.1251805, 0.129434, 0.1385388, 0.1582776, 0.202182, 0.3023719, 0.5331404", \
                        "0.1814197, 0.1859472, 0.1955581, 0.2159785, 0.2604296, 0.3606498, 0.5914453", \
                        "0.2723908, 0.2775469, 0.288151, 0.3096344, 0.354653, 0.4554332, 0.6865672", \
                        "0.42123, 0.427809, 0.440932, 0.46555, 0.512458, 0.613115, 0.844069" \
                    );
                }
                rise_transition ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.0751329, 0.08890033, 0.1203444, 0.1930822, 0.3608385, 0.7482918, 1.643209", \
                        "0.0752836, 0.0888563, 0.1204092, 0.1930623, 0.3608623, 0.74827, 1.643217", \
                        "0.0751986, 0.0889149, 0.1203753, 0.1930779, 0.3608388, 0.7482921, 1.643215", \
                        "0.0755019, 0.0890506, 0.1205088, 0.1930306, 0.3608618, 0.7482899, 1.643208", \
                        "0.0759033, 0.0894362, 0.1209309, 0.1935913, 0.3610458, 0.7482773, 1.643217", \
                        "0.0774814, 0.0903752, 0.1214809, 0.1940147, 0.3616926, 0.7487372, 1.643217", \
                        "0.084867, 0.09639, 0.124985, 0.195417, 0.362393, 0.749416, 1.643864" \
                    );
                }
                fall_transition ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.03006691, 0.03436834, 0.04445172, 0.0683865, 0.1255206, 0.2587023, 0.5670264", \
                        "0.0300563, 0.0341136, 0.0445185, 0.0685578, 0.1254699, 0.2587335, 0.5670173", \
                        "0.0296373, 0.0343191, 0.0444623, 0.0686177, 0.1253859, 0.2587203, 0.567004", \
                        "0.0306228, 0.0344226, 0.0448451, 0.068569, 0.1255514, 0.2587321, 0.5670274", \
                        "0.0341846, 0.0378863, 0.0480046, 0.0710641, 0.1266328, 0.258847, 0.5670005", \
                        "0.0423897, 0.0460021, 0.0543701, 0.0758921, 0.1294188, 0.2607313, 0.5678785", \
                        "0.057286, 0.060689, 0.069143, 0.087951, 0.136424, 0.263028, 0.569493" \
                    );
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.07220767, 0.08213687, 0.1050325, 0.1579771, 0.2801434, 0.562304, 1.214103", \
                        "0.07852668, 0.08845718, 0.1113677, 0.1642634, 0.286447, 0.5686124, 1.220409", \
                        "0.09170816, 0.1016348, 0.1245645, 0.1774594, 0.2996223, 0.5817921, 1.233592", \
                        "0.1191179, 0.1290851, 0.1520441, 0.2049692, 0.3271507, 0.6093333, 1.261139", \
                        "0.1724722, 0.1849001, 0.2114841, 0.2665746, 0.389033, 0.671369, 1.323256", \
                        "0.2630663, 0.2814235, 0.3189837, 0.3915825, 0.5291642, 0.8130822, 1.465516", \
                        "0.399678, 0.430591, 0.492221, 0.604778, 0.797352, 1.132175, 1.791505" \
                    );
                }
                cell_fall ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.05699023, 0.06086007, 0.06955674, 0.08881977, 0.1323016, 0.2322236, 0.4628445", \
                        "0.06287938, 0.06682618, 0.07544328, 0.09468428, 0.1381944, 0.2381101, 0.4687306", \
                        "0.07633076, 0.08024256, 0.08885776, 0.1081354, 0.1516455, 0.2515675, 0.4821919", \
                        "0.1025014, 0.1064815, 0.1153215, 0.1347635, 0.1783331, 0.2782835, 0.508922", \
                        "0.1449426, 0.1492072, 0.1583998, 0.1783284, 0.2223748, 0.3225487, 0.5532251", \
                        "0.2146476, 0.2193786, 0.2294863, 0.2504941, 0.2952844, 0.3958226, 0.6269282", \
                        "0.336386, 0.342176, 0.354257, 0.377804, 0.424757, 0.526096, 0.757339" \
                    );
                }
                rise_transition ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.07505932, 0.0888406, 0.1203322, 0.1930646, 0.3608553, 0.7482892, 1.643209", \
                        "0.07513835, 0.08890372, 0.120413, 0.193033, 0.3608617, 0.7482697, 1.643215", \
                        "0.0752899, 0.0889069, 0.1204056, 0.1930783, 0.3608491, 0.7482834, 1.643218", \
                        "0.0783094, 0.0911501, 0.1212562, 0.1930911, 0.3608456, 0.7482848, 1.643218", \
                        "0.0967169, 0.1081558, 0.1345613, 0.200028, 0.3613444, 0.7482899, 1.643217", \
                        "0.1431097, 0.1557895, 0.1836386, 0.2444953, 0.3861674, 0.751358, 1.643212", \
                        "0.241349, 0.25718, 0.290558, 0.359333, 0.50125, 0.81966, 1.652827" \
                    );
                }
                fall_transition ("unfloat_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0027599, 0.00341497, 0.00492829, 0.00842426, 0.0165005, 0.0351577, 0.0782586");
                    values ( \
                        "0.02944049, 0.03395204, 0.04421125, 0.0684354, 0.125555, 0.2587107, 0.5670235", \
                        "0.02967693, 0.03361705, 0.04434917, 0.0684555, 0.1255068, 0.258738, 0.5670209", \
                        "0.0295384, 0.0337078, 0.0443048, 0.068549, 0.1254397, 0.2587282, 0.5670077", \
                        "0.0300199, 0.0346924, 0.0448272, 0.0689001, 0.1255262, 0.2587203, 0.5669957", \
                        "0.0326349, 0.0367477, 0.0465148, 0.0699361, 0.12637, 0.2590203, 0.5670102", \
                        "0.0368346, 0.0412865, 0.049992, 0.0729266, 0.1277331, 0.2596682, 0.5674608", \
                        "0.04574, 0.0494, 0.058715, 0.0799, 0.131681, 0.260728, 0.567827" \
                    );
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__einvp_1") {
        area : 6.256;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002057211;
            rise_capacitance : 0.002053772;
            fall_capacitance : 0.002057211;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE") {
            direction : input;
            capacitance : 0.001914106;
            rise_capacitance : 0.001914106;
            fall_capacitance : 0.001879983;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : output;
            function : "!A";
            three_state : "!TE";
            capacitance : 0.001595531;
            max_capacitance : 0.0788399;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.06365812, 0.0690454, 0.07427717, 0.08636527, 0.09830587, 0.1255444, 0.1525779, 0.2147135, 0.2766323, 0.4196356, 0.5624768, 0.8929487, 1.223337", \
                        "0.06656798, 0.07195198, 0.07731768, 0.08955928, 0.1016342, 0.1292423, 0.1565101, 0.2190421, 0.281175, 0.4244481, 0.5674408, 0.8980722, 1.228536", \
                        "0.07697076, 0.08226906, 0.08750896, 0.09962726, 0.1117211, 0.1393949, 0.1668613, 0.229788, 0.2922522, 0.436, 0.5792477, 0.9101987, 1.240821", \
                        "0.1056138, 0.1106795, 0.115739, 0.127518, 0.1393482, 0.166631, 0.1939029, 0.2567465, 0.3193338, 0.4634829, 0.6070643, 0.9385083, 1.269408", \
                        "0.1357169, 0.1420674, 0.1481561, 0.1612831, 0.1732841, 0.2001786, 0.227142, 0.2895878, 0.3519718, 0.4960458, 0.6397207, 0.9714206, 1.302518", \
                        "0.1608279, 0.1683821, 0.1755709, 0.1909763, 0.2051655, 0.2345047, 0.2612181, 0.3232842, 0.3854279, 0.5292266, 0.6728347, 1.004591, 1.335793", \
                        "0.2091027, 0.2188303, 0.2280822, 0.247979, 0.2662058, 0.3037318, 0.3367298, 0.4024485, 0.4640541, 0.6071065, 0.7503335, 1.08181, 1.413011", \
                        "0.2498952, 0.2613749, 0.2723052, 0.2958553, 0.3174005, 0.3618015, 0.4007684, 0.4779562, 0.5437862, 0.6860882, 0.8288552, 1.159806, 1.490815", \
                        "0.3302231, 0.3447651, 0.3586121, 0.3886291, 0.4162651, 0.4733891, 0.5236191, 0.6229371, 0.7071681, 0.8696591, 1.011978, 1.341457, 1.671709", \
                        "0.400842, 0.41761, 0.433672, 0.468543, 0.500792, 0.567848, 0.62708, 0.744539, 0.844162, 1.035685, 1.195251, 1.524759, 1.854089" \
                    );
                }
                cell_fall ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.02658291, 0.02843167, 0.03018681, 0.03423224, 0.03846078, 0.04795971, 0.05743055, 0.07931357, 0.1011549, 0.1516753, 0.2021739, 0.3190466, 0.4359036", \
                        "0.03069028, 0.03249508, 0.03430482, 0.03866223, 0.04276771, 0.05237586, 0.06191408, 0.08384978, 0.1057476, 0.1563176, 0.2068399, 0.3237301, 0.4406045", \
                        "0.04027176, 0.04236626, 0.04443396, 0.04871076, 0.05297166, 0.06268016, 0.07226136, 0.09430216, 0.1162372, 0.166876, 0.2174348, 0.3343749, 0.4512631", \
                        "0.0541169, 0.0573247, 0.060363, 0.0670278, 0.0730467, 0.085479, 0.0963276, 0.1186858, 0.140666, 0.1913635, 0.2419622, 0.3589484, 0.4758651", \
                        "0.0628035, 0.0670535, 0.0710399, 0.0796674, 0.0875578, 0.1036947, 0.1177461, 0.1455308, 0.1691161, 0.2197512, 0.270322, 0.3872957, 0.5042086", \
                        "0.0680241, 0.0730578, 0.0778817, 0.0881671, 0.0975625, 0.1167983, 0.1335327, 0.1665268, 0.1943783, 0.2483588, 0.2988436, 0.4157362, 0.5326183", \
                        "0.0731359, 0.0797017, 0.0860028, 0.0993864, 0.1116391, 0.1367509, 0.1586147, 0.2015517, 0.2377082, 0.3068889, 0.3643616, 0.4816682, 0.5983695", \
                        "0.0728726, 0.0807065, 0.0881677, 0.1041978, 0.1187671, 0.1487004, 0.1748436, 0.2260463, 0.2691019, 0.3512817, 0.419216, 0.5480902, 0.6644952", \
                        "0.0618073, 0.0720087, 0.0816942, 0.1025091, 0.1215101, 0.1605131, 0.1945991, 0.2614371, 0.3176581, 0.4246971, 0.5127851, 0.6785861, 0.8147241", \
                        "0.042683, 0.054814, 0.066305, 0.091011, 0.11362, 0.160015, 0.200582, 0.280304, 0.347387, 0.475077, 0.580024, 0.776961, 0.937877" \
                    );
                }
                rise_transition ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.06764907, 0.07453119, 0.08138845, 0.09719013, 0.1129514, 0.1495937, 0.1861494, 0.2707878, 0.3554203, 0.5513823, 0.7473225, 1.200859, 1.654388", \
                        "0.0676256, 0.07443221, 0.08121585, 0.09710939, 0.112976, 0.1494857, 0.1861437, 0.2708066, 0.3554669, 0.5513891, 0.7473161, 1.200846, 1.654383", \
                        "0.0675235, 0.0744564, 0.0813179, 0.0971827, 0.1129725, 0.1495928, 0.1861463, 0.2708014, 0.3554394, 0.5513948, 0.7473283, 1.200857, 1.654386", \
                        "0.0736868, 0.079321, 0.0853733, 0.0994024, 0.1141505, 0.1494368, 0.1860972, 0.2707884, 0.3554286, 0.5513935, 0.747328, 1.200856, 1.654384", \
                        "0.089074, 0.0937533, 0.0987897, 0.1108043, 0.1235221, 0.1550929, 0.1885417, 0.2707211, 0.355455, 0.5513709, 0.7473131, 1.200859, 1.654392", \
                        "0.103784, 0.1097915, 0.1153312, 0.1264332, 0.1378211, 0.1662318, 0.197062, 0.2739071, 0.355632, 0.5513947, 0.7473215, 1.200846, 1.654386", \
                        "0.1320387, 0.1390043, 0.1456092, 0.1603259, 0.173845, 0.202137, 0.228253, 0.2951026, 0.3684779, 0.5526112, 0.7473164, 1.200858, 1.654391", \
                        "0.1565413, 0.1645592, 0.1724676, 0.1892052, 0.2045852, 0.2368703, 0.2659471, 0.3272133, 0.3937894, 0.5648034, 0.749838, 1.200852, 1.654379", \
                        "0.203394, 0.2139, 0.223882, 0.245349, 0.264893, 0.305181, 0.340616, 0.412181, 0.47473, 0.622393, 0.787243, 1.206521, 1.654389", \
                        "0.242337, 0.254735, 0.266531, 0.291987, 0.31524, 0.362931, 0.404588, 0.487123, 0.55829, 0.702274, 0.851299, 1.239425, 1.663278" \
                    );
                }
                fall_transition ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.02347799, 0.02543449, 0.02748772, 0.0330862, 0.03864955, 0.05090717, 0.0635135, 0.09264067, 0.1217153, 0.1890664, 0.2566144, 0.4127983, 0.5690191", \
                        "0.02280648, 0.02562702, 0.02798966, 0.03323202, 0.03819574, 0.05106248, 0.06355712, 0.09246813, 0.1216734, 0.1891612, 0.2566041, 0.4128258, 0.5690465", \
                        "0.02678781, 0.02867428, 0.03037747, 0.03520595, 0.03997073, 0.0515693, 0.0635641, 0.092641, 0.1217281, 0.1890916, 0.2565996, 0.4127847, 0.5690297", \
                        "0.0402596, 0.0422913, 0.0446148, 0.0494038, 0.05336, 0.0625429, 0.0724041, 0.0969239, 0.1233713, 0.1891423, 0.2566257, 0.4128213, 0.5690348", \
                        "0.0529499, 0.0557169, 0.0583361, 0.0637883, 0.0691299, 0.080101, 0.0901349, 0.1113659, 0.1344042, 0.1935606, 0.2574801, 0.4128057, 0.5690154", \
                        "0.0644031, 0.0675735, 0.0706688, 0.0769872, 0.082908, 0.0953564, 0.1065451, 0.1295896, 0.1508771, 0.2044114, 0.2638556, 0.412972, 0.569033", \
                        "0.0876221, 0.091733, 0.0955371, 0.1036079, 0.1111956, 0.1265182, 0.140315, 0.1679225, 0.1924066, 0.2424976, 0.2934675, 0.4267867, 0.5724569", \
                        "0.1079491, 0.1127364, 0.1173055, 0.1270026, 0.135849, 0.153947, 0.1699668, 0.2017828, 0.2295366, 0.2851295, 0.3343704, 0.4547743, 0.5897726", \
                        "0.1488619, 0.1551381, 0.1609824, 0.1735897, 0.1851035, 0.2086537, 0.2291191, 0.269622, 0.30406, 0.371582, 0.429734, 0.54676, 0.662477", \
                        "0.185183, 0.192548, 0.199607, 0.214643, 0.228293, 0.256262, 0.280675, 0.32856, 0.369053, 0.447433, 0.513756, 0.644689, 0.759222" \
                    );
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : positive_unate;
                timing_type : three_state_enable;
                cell_rise ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.07922127, 0.08415527, 0.08916917, 0.1006782, 0.1121695, 0.1388245, 0.165461, 0.2271258, 0.2887796, 0.431484, 0.5741849, 0.9045163, 1.234836", \
                        "0.08335788, 0.08836638, 0.09326158, 0.1048319, 0.1163239, 0.1429937, 0.169631, 0.2312814, 0.2929298, 0.4356445, 0.5783509, 0.9086766, 1.239002", \
                        "0.09269836, 0.09764046, 0.1026448, 0.1141587, 0.1256642, 0.1523056, 0.17893, 0.2405991, 0.3022589, 0.4449686, 0.5876717, 0.9179985, 1.248322", \
                        "0.1035768, 0.1085854, 0.1136233, 0.1251653, 0.1366623, 0.1633385, 0.1899758, 0.2516357, 0.3132881, 0.4559923, 0.5986996, 0.9290263, 1.259351", \
                        "0.1107622, 0.1157029, 0.1207378, 0.1322671, 0.1437934, 0.1704879, 0.1972004, 0.2588611, 0.3205136, 0.4632179, 0.6059278, 0.9362546, 1.26658", \
                        "0.1149655, 0.1200043, 0.124947, 0.136489, 0.1480457, 0.174737, 0.2014352, 0.2631786, 0.3248367, 0.467545, 0.6102474, 0.9405768, 1.270902", \
                        "0.1188887, 0.123849, 0.1288882, 0.1404325, 0.1519594, 0.1786487, 0.2053043, 0.2670501, 0.3287712, 0.4715565, 0.6142615, 0.9445925, 1.274918", \
                        "0.11808, 0.1230989, 0.1281419, 0.1397161, 0.1512541, 0.1779398, 0.204601, 0.2663364, 0.328051, 0.4708632, 0.6136302, 0.9439652, 1.274292", \
                        "0.1067861, 0.1119711, 0.1171031, 0.1288371, 0.1404551, 0.1671891, 0.1938711, 0.2556081, 0.3173261, 0.4601321, 0.6029071, 0.9333641, 1.263697", \
                        "0.087995, 0.093374, 0.098694, 0.110692, 0.122456, 0.149355, 0.176077, 0.237864, 0.299595, 0.442407, 0.585181, 0.915631, 1.246054" \
                    );
                }
                cell_fall ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.02509124, 0.02701225, 0.0287614, 0.03271653, 0.03680442, 0.0461785, 0.05558179, 0.07739747, 0.09920287, 0.1496747, 0.2001512, 0.3169959, 0.4338439", \
                        "0.02978747, 0.03148552, 0.03318972, 0.03735784, 0.04136627, 0.05077236, 0.06018348, 0.08196518, 0.1037557, 0.1542306, 0.2047126, 0.3215651, 0.4384148", \
                        "0.03841396, 0.04029966, 0.04218986, 0.04646706, 0.05056656, 0.06001616, 0.06942856, 0.09126256, 0.1130758, 0.1635536, 0.214033, 0.3308796, 0.4477304", \
                        "0.0517687, 0.0545308, 0.0571239, 0.0626697, 0.0679645, 0.079201, 0.089649, 0.1121697, 0.1340648, 0.1846361, 0.2351592, 0.3520593, 0.4689288", \
                        "0.0614453, 0.0650359, 0.0683197, 0.0755714, 0.0821321, 0.0960051, 0.1083732, 0.1340967, 0.1575799, 0.2086672, 0.2593018, 0.3763147, 0.4932365", \
                        "0.0676165, 0.0717944, 0.0758894, 0.0845274, 0.0924429, 0.1088485, 0.1233004, 0.1524702, 0.178331, 0.2323647, 0.2832348, 0.400432, 0.5174453", \
                        "0.0740447, 0.0798005, 0.0852862, 0.0969523, 0.1075702, 0.1292809, 0.1482216, 0.1855299, 0.2172714, 0.2803151, 0.3363172, 0.4556114, 0.5729332", \
                        "0.0740662, 0.0811807, 0.0879256, 0.1022675, 0.1153232, 0.1417754, 0.1647579, 0.2095074, 0.2471774, 0.3198846, 0.3821828, 0.5097532, 0.6279752", \
                        "0.0601281, 0.0700714, 0.0794441, 0.0993491, 0.1173011, 0.1535341, 0.1846681, 0.2447881, 0.2946991, 0.3890311, 0.4668801, 0.6174221, 0.7489651", \
                        "0.034038, 0.046603, 0.058404, 0.083371, 0.1058, 0.150811, 0.189258, 0.263034, 0.323846, 0.437762, 0.530588, 0.705496, 0.852592" \
                    );
                }
                rise_transition ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.06778165, 0.07460841, 0.08130362, 0.0971075, 0.1129329, 0.149571, 0.1861542, 0.2708066, 0.3554633, 0.5513875, 0.7473243, 1.200791, 1.654324", \
                        "0.06776609, 0.074554, 0.08144765, 0.0972022, 0.1130066, 0.1496049, 0.1860555, 0.2708014, 0.3554595, 0.5513883, 0.7472961, 1.200701, 1.654265", \
                        "0.0678115, 0.0745599, 0.0812791, 0.0970952, 0.1129273, 0.1495588, 0.1861699, 0.2708077, 0.3554405, 0.5513896, 0.7473258, 1.20086, 1.654391", \
                        "0.0680828, 0.0748732, 0.0816481, 0.0973895, 0.1131607, 0.1496297, 0.1861827, 0.2708093, 0.3554675, 0.5513945, 0.7473254, 1.200855, 1.654384", \
                        "0.0682493, 0.074999, 0.0815816, 0.0975633, 0.1133022, 0.149766, 0.1862982, 0.2709193, 0.3555245, 0.5513924, 0.7473231, 1.200853, 1.654382", \
                        "0.0682657, 0.0750895, 0.0819047, 0.0975847, 0.1133268, 0.1497944, 0.186408, 0.2710162, 0.3556095, 0.551451, 0.7473275, 1.200859, 1.654389", \
                        "0.0690511, 0.0756342, 0.0822089, 0.0978059, 0.1134685, 0.1498649, 0.1864648, 0.2711256, 0.3557236, 0.5515873, 0.7474548, 1.200859, 1.654388", \
                        "0.0698542, 0.0763517, 0.0828156, 0.0982211, 0.1137692, 0.15004, 0.1865166, 0.2711059, 0.3557587, 0.5516361, 0.7475238, 1.200964, 1.65441", \
                        "0.0722267, 0.078531, 0.0848967, 0.099763, 0.115037, 0.150776, 0.186901, 0.271192, 0.355767, 0.551727, 0.747656, 1.201094, 1.654556", \
                        "0.075313, 0.081428, 0.087607, 0.102083, 0.11699, 0.151906, 0.187652, 0.271476, 0.355916, 0.551773, 0.747693, 1.201184, 1.654647" \
                    );
                }
                fall_transition ("unfloat_delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0024256, 0.00275429, 0.00308298, 0.00384382, 0.00460466, 0.00636582, 0.00812698, 0.01220364, 0.0162803, 0.0257168, 0.0351533, 0.0569966, 0.0788399");
                    values ( \
                        "0.02345672, 0.02563271, 0.02746538, 0.03325075, 0.03858799, 0.05081291, 0.06359571, 0.09262396, 0.1216397, 0.1891294, 0.2566267, 0.4128199, 0.5690333", \
                        "0.0231451, 0.02553384, 0.02810654, 0.03306066, 0.03841832, 0.05109705, 0.06341011, 0.09253253, 0.1217257, 0.1891489, 0.2565573, 0.4128107, 0.5690444", \
                        "0.02590764, 0.02830635, 0.03020485, 0.03548132, 0.04027873, 0.0517131, 0.0640397, 0.0926159, 0.1216063, 0.1891395, 0.2566253, 0.412823, 0.5690374", \
                        "0.0366103, 0.0382042, 0.0403901, 0.0448158, 0.0494331, 0.0593841, 0.0698715, 0.0961433, 0.1235157, 0.189232, 0.2566009, 0.4127863, 0.5690285", \
                        "0.0470093, 0.0495898, 0.0516472, 0.0564423, 0.061369, 0.0718877, 0.0820301, 0.1056638, 0.1305171, 0.1927278, 0.2577798, 0.4128158, 0.5690281", \
                        "0.0569842, 0.0597529, 0.0619817, 0.067257, 0.0723525, 0.0836157, 0.0942538, 0.1181373, 0.1414259, 0.1996591, 0.2620861, 0.4134501, 0.5690445", \
                        "0.0780029, 0.0810324, 0.0839354, 0.0904412, 0.0963334, 0.1093171, 0.1211093, 0.1464643, 0.1705232, 0.2247395, 0.280917, 0.4226406, 0.5723248", \
                        "0.0972357, 0.1007327, 0.1040585, 0.1114105, 0.118301, 0.1327366, 0.1458643, 0.1733811, 0.1987834, 0.2542082, 0.3083064, 0.4401717, 0.5832193", \
                        "0.1381205, 0.1425136, 0.1465813, 0.1556879, 0.1641168, 0.1817855, 0.1976631, 0.230108, 0.259209, 0.319699, 0.375872, 0.501303, 0.629305", \
                        "0.176475, 0.181495, 0.186278, 0.196697, 0.20647, 0.226774, 0.244951, 0.281915, 0.314454, 0.380792, 0.440572, 0.569502, 0.694356" \
                    );
                }
            }
        }
    }
}
