library ("sky130_fd_sc_hd_flowell__tt_125C_1v80_rbb0v60") {
    comment : "Sample of one cell, merged by flowell merge; make samples rebuilds it; do not edit.";
    technology ("cmos");
    capacitive_load_unit (1.0000000000, "pf");
    library_features ("report_delay_calculation");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    in_place_swap_mode : "match_footprint";
    nom_process : 1;
    nom_temperature : 125;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_125C_1v80_rbb0v60";
    voltage_map ("VPWR", 1.8);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 2.4);
    voltage_map ("VNB", -0.6);
    voltage_map ("VDD", 1.8);
    operating_conditions ("tt_125C_1v80_rbb0v60") {
        process : 1;
        temperature : 125;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    lu_table_template ("flowell_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    power_lut_template ("flowell_power") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values ("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        cell_leakage_power : 0.0368609;
        leakage_power () {
            value : 0.00559045;
            when : "!A";
        }
        leakage_power () {
            value : 0.0681314;
            when : "A";
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.00891064;
            rise_capacitance : 0.00891111;
            fall_capacitance : 0.00891017;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.784617;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0112006, 0.0130907, 0.016093, 0.0189238, 0.0235551, 0.0280691, 0.0369562, 0.066872, 0.0966577, 0.198043, 0.299385, 0.644809, 0.990207", \
                        "0.0159592, 0.0184143, 0.0214248, 0.0241901, 0.0288144, 0.0333558, 0.0423023, 0.0723292, 0.102161, 0.203603, 0.304964, 0.650391, 0.995811", \
                        "0.0219545, 0.025821, 0.0309984, 0.0352017, 0.0411333, 0.0460236, 0.0549266, 0.0850106, 0.114898, 0.216427, 0.317822, 0.663303, 1.00872", \
                        "0.0263804, 0.0315554, 0.0384794, 0.0440804, 0.0519364, 0.0585084, 0.0694544, 0.0997654, 0.129657, 0.23123, 0.33265, 0.678167, 1.02361", \
                        "0.029585, 0.03584, 0.044242, 0.051045, 0.060571, 0.068514, 0.081673, 0.114627, 0.144488, 0.246061, 0.347493, 0.693033, 1.03849", \
                        "0.0348, 0.042991, 0.054127, 0.063212, 0.075973, 0.086611, 0.104166, 0.14707, 0.178871, 0.280342, 0.381764, 0.727318, 1.07279", \
                        "0.038498, 0.048171, 0.061446, 0.072362, 0.087783, 0.100681, 0.121984, 0.17381, 0.211711, 0.314736, 0.41611, 0.761631, 1.1071", \
                        "0.044364, 0.056614, 0.073632, 0.087798, 0.108037, 0.125124, 0.153536, 0.222809, 0.273064, 0.39431, 0.495514, 0.840837, 1.18626", \
                        "0.048306, 0.062524, 0.082414, 0.09908, 0.123062, 0.143453, 0.177599, 0.261475, 0.322352, 0.467974, 0.575154, 0.920194, 1.26551", \
                        "0.051542, 0.067612, 0.090222, 0.109258, 0.136793, 0.160335, 0.200004, 0.298357, 0.370027, 0.540877, 0.664527, 1.01181, 1.35697", \
                        "0.053901, 0.071525, 0.096448, 0.117508, 0.148078, 0.174308, 0.218718, 0.329718, 0.411058, 0.604878, 0.744418, 1.10357, 1.44854", \
                        "0.057, 0.07716, 0.10591, 0.13036, 0.16601, 0.19676, 0.24912, 0.38163, 0.47979, 0.71459, 0.88296, 1.28739, 1.63196");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0054933, 0.0076728, 0.0113879, 0.0151036, 0.0214297, 0.0277529, 0.0403937, 0.0834677, 0.126537, 0.273345, 0.42015, 0.92059, 1.42104", \
                        "0.008382, 0.0095274, 0.0122653, 0.0154347, 0.02143, 0.0277527, 0.0403936, 0.0834679, 0.126537, 0.273345, 0.42015, 0.920593, 1.42103", \
                        "0.013307, 0.0158169, 0.019362, 0.0219919, 0.0260851, 0.0309194, 0.0417405, 0.083469, 0.126537, 0.273344, 0.420151, 0.920593, 1.42103", \
                        "0.018079, 0.021231, 0.025558, 0.029182, 0.034502, 0.038762, 0.047555, 0.08474, 0.126537, 0.273346, 0.42015, 0.920586, 1.42103", \
                        "0.022364, 0.026166, 0.031279, 0.03548, 0.041537, 0.046794, 0.055597, 0.088827, 0.127892, 0.273344, 0.42015, 0.920598, 1.42104", \
                        "0.030856, 0.03598, 0.042824, 0.048341, 0.056091, 0.062636, 0.073768, 0.104044, 0.137722, 0.273576, 0.420151, 0.920594, 1.42103", \
                        "0.038225, 0.044412, 0.052763, 0.059496, 0.068872, 0.076679, 0.089715, 0.12342, 0.15296, 0.278281, 0.42015, 0.920591, 1.42104", \
                        "0.053171, 0.061168, 0.07224, 0.081312, 0.094009, 0.104518, 0.121748, 0.164177, 0.196762, 0.303595, 0.431185, 0.92059, 1.42104", \
                        "0.066698, 0.076001, 0.08912, 0.100028, 0.115465, 0.128324, 0.149378, 0.200171, 0.237906, 0.340699, 0.455978, 0.92106, 1.42104", \
                        "0.081387, 0.091847, 0.106836, 0.11945, 0.137506, 0.152682, 0.177671, 0.237555, 0.281066, 0.39141, 0.49499, 0.93113, 1.42104", \
                        "0.095512, 0.106885, 0.123397, 0.137433, 0.157701, 0.174867, 0.20333, 0.2717, 0.32081, 0.44227, 0.54135, 0.95128, 1.42361", \
                        "0.12284, 0.13552, 0.15441, 0.17074, 0.19462, 0.21508, 0.24944, 0.33304, 0.39273, 0.53583, 0.64441, 1.01246, 1.45186");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0138609, 0.016378, 0.020417, 0.0242267, 0.0303983, 0.0363411, 0.0479065, 0.0863917, 0.124537, 0.254182, 0.383713, 0.825146, 1.26651", \
                        "0.0180899, 0.0205697, 0.0244371, 0.0282073, 0.034436, 0.0404807, 0.0522388, 0.0910762, 0.129366, 0.25918, 0.388763, 0.830232, 1.27165", \
                        "0.0244596, 0.028399, 0.0339415, 0.0385999, 0.045284, 0.0512396, 0.0630046, 0.102136, 0.140628, 0.270731, 0.400419, 0.842021, 1.28346", \
                        "0.0292994, 0.0344104, 0.0415744, 0.0475854, 0.0562584, 0.0636714, 0.0761844, 0.115227, 0.1538, 0.284101, 0.413881, 0.855596, 1.29708", \
                        "0.032909, 0.038982, 0.047492, 0.054626, 0.064913, 0.073703, 0.088572, 0.128591, 0.167143, 0.297533, 0.427375, 0.86918, 1.3107", \
                        "0.038904, 0.046767, 0.057783, 0.067023, 0.080353, 0.091742, 0.111001, 0.159719, 0.198393, 0.328698, 0.458598, 0.90053, 1.34211", \
                        "0.0432, 0.052502, 0.065534, 0.076477, 0.092283, 0.105803, 0.128674, 0.186504, 0.23004, 0.360115, 0.489974, 0.931941, 1.37355", \
                        "0.050114, 0.06202, 0.078708, 0.092746, 0.113077, 0.130515, 0.160095, 0.235044, 0.291416, 0.433302, 0.562804, 1.00455, 1.44614", \
                        "0.054961, 0.068891, 0.088447, 0.104926, 0.128837, 0.149393, 0.184348, 0.273233, 0.34018, 0.505924, 0.636244, 1.07743, 1.5189", \
                        "0.059214, 0.075054, 0.097347, 0.116168, 0.143526, 0.167089, 0.207251, 0.309787, 0.387217, 0.578887, 0.721507, 1.16176, 1.60298", \
                        "0.062589, 0.080034, 0.104668, 0.125498, 0.155828, 0.181988, 0.226658, 0.341078, 0.427728, 0.642428, 0.802008, 1.2464, 1.68726", \
                        "0.06774, 0.0878, 0.11631, 0.14053, 0.17588, 0.20644, 0.25875, 0.39345, 0.49596, 0.75076, 0.94016, 1.41655, 1.85642");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0055702, 0.0081536, 0.012563, 0.0169787, 0.0245038, 0.0320298, 0.047082, 0.0983984, 0.149713, 0.324644, 0.499577, 1.0959, 1.69223", \
                        "0.0066417, 0.0086932, 0.0126307, 0.0169781, 0.0245037, 0.0320301, 0.0470814, 0.0983983, 0.149714, 0.324645, 0.499577, 1.0959, 1.69223", \
                        "0.0112365, 0.0140631, 0.0180014, 0.0211436, 0.0269544, 0.033391, 0.0473249, 0.098398, 0.149714, 0.324645, 0.499578, 1.0959, 1.69222", \
                        "0.015452, 0.019099, 0.024071, 0.02822, 0.034271, 0.039515, 0.051325, 0.098543, 0.149715, 0.324646, 0.499576, 1.0959, 1.69223", \
                        "0.019149, 0.023513, 0.029406, 0.034262, 0.041263, 0.047319, 0.057995, 0.10099, 0.149836, 0.324646, 0.499577, 1.09591, 1.69223", \
                        "0.026606, 0.032313, 0.039988, 0.046259, 0.055185, 0.062791, 0.075776, 0.113312, 0.156375, 0.324645, 0.499577, 1.0959, 1.69223", \
                        "0.03328, 0.040033, 0.049151, 0.056604, 0.06718, 0.076142, 0.0913, 0.130719, 0.169017, 0.326156, 0.499578, 1.0959, 1.69223", \
                        "0.047275, 0.055823, 0.06749, 0.077103, 0.090782, 0.10236, 0.121813, 0.171262, 0.209602, 0.345239, 0.504283, 1.0959, 1.69223", \
                        "0.060224, 0.070109, 0.083727, 0.095022, 0.111178, 0.124891, 0.147943, 0.206088, 0.250464, 0.377283, 0.523105, 1.0959, 1.69222", \
                        "0.074433, 0.085518, 0.100967, 0.113862, 0.132398, 0.148188, 0.1748, 0.241803, 0.29248, 0.42344, 0.55615, 1.09854, 1.69223", \
                        "0.088168, 0.100216, 0.117183, 0.131446, 0.152021, 0.169605, 0.19933, 0.27425, 0.33068, 0.47378, 0.59736, 1.11145, 1.69223", \
                        "0.11485, 0.12831, 0.14772, 0.16422, 0.18821, 0.20883, 0.24384, 0.33254, 0.39924, 0.56615, 0.6945, 1.15989, 1.70516");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("flowell_power") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0230708, 0.0236088, 0.024203, 0.0245539, 0.0248949, 0.0250818, 0.0252792, 0.025509, 0.0255451, 0.0256224, 0.0256016, 0.0257136, 0.025744", \
                        "0.0227846, 0.0231052, 0.0235501, 0.023883, 0.0242777, 0.0245389, 0.0248561, 0.0252636, 0.0254016, 0.0255644, 0.0256002, 0.0256006, 0.0257011", \
                        "0.0227664, 0.0229073, 0.0231346, 0.0233426, 0.0236456, 0.0238864, 0.0242463, 0.0248482, 0.0250993, 0.0254019, 0.0254922, 0.0255671, 0.0255928", \
                        "0.0229548, 0.0230056, 0.0231117, 0.0232273, 0.0234192, 0.0235953, 0.0238941, 0.0245163, 0.0248302, 0.0252402, 0.0253846, 0.0255385, 0.0255564", \
                        "0.0232122, 0.0232031, 0.0232324, 0.0232856, 0.0233968, 0.0235135, 0.0237389, 0.0242991, 0.0246246, 0.0251087, 0.0252912, 0.0254824, 0.025525", \
                        "0.0239368, 0.0238284, 0.0237285, 0.0236805, 0.0236562, 0.0236686, 0.0237407, 0.0240768, 0.024356, 0.0248787, 0.0251118, 0.0253948, 0.0254794", \
                        "0.0247709, 0.024579, 0.0243749, 0.0242474, 0.024118, 0.0240474, 0.0239944, 0.0240973, 0.0242803, 0.0247439, 0.0249914, 0.0253128, 0.0254291", \
                        "0.0269107, 0.0265565, 0.0261464, 0.0258637, 0.0255313, 0.0253028, 0.0250084, 0.0246238, 0.0245519, 0.0247051, 0.0248859, 0.0252173, 0.0253482", \
                        "0.0292112, 0.0287247, 0.028138, 0.0277187, 0.0272074, 0.0268409, 0.0263357, 0.025515, 0.025189, 0.0249435, 0.0249877, 0.0252118, 0.0253379", \
                        "0.0319694, 0.0313565, 0.030593, 0.0300323, 0.0293319, 0.0288182, 0.0280892, 0.0268022, 0.0261947, 0.0254653, 0.0253002, 0.0253066, 0.0253831", \
                        "0.0347973, 0.0340784, 0.033161, 0.0324726, 0.0315978, 0.0309457, 0.030005, 0.0282772, 0.0274025, 0.0261816, 0.0257842, 0.0254989, 0.0254978", \
                        "0.0405761, 0.0396881, 0.0385136, 0.0376037, 0.0364155, 0.0355088, 0.0341719, 0.0316117, 0.0302249, 0.0280336, 0.0271298, 0.0261484, 0.0259049");
                }
                fall_power ("flowell_power") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("-0.0118446, -0.0112153, -0.0104134, -0.00985676, -0.00925985, -0.00889573, -0.00849113, -0.00803875, -0.00785437, -0.00771396, -0.00761635, -0.00761755, -0.00760716", \
                        "-0.0129464, -0.012465, -0.0117971, -0.011235, -0.0105471, -0.0100493, -0.00940115, -0.00853031, -0.00822051, -0.00790769, -0.00779142, -0.00767431, -0.0076444", \
                        "-0.0135063, -0.0132671, -0.0128569, -0.0124897, -0.0119304, -0.0114476, -0.0107258, -0.00945449, -0.00890761, -0.00825015, -0.00803174, -0.00779333, -0.00773794", \
                        "-0.0135468, -0.013413, -0.013165, -0.0129261, -0.0125304, -0.0121613, -0.0115432, -0.0102094, -0.00953217, -0.00860853, -0.00828274, -0.00793438, -0.00781111", \
                        "-0.0134199, -0.0133467, -0.0131964, -0.0130371, -0.0127564, -0.0124852, -0.0119833, -0.01074, -0.0100083, -0.00892565, -0.0085098, -0.00804064, -0.00788455", \
                        "-0.0128654, -0.0129078, -0.0129127, -0.0128759, -0.0127693, -0.0126399, -0.0123536, -0.0114392, -0.0107533, -0.00950855, -0.00895865, -0.00828518, -0.00805926", \
                        "-0.0121535, -0.0122862, -0.0124055, -0.0124604, -0.0124778, -0.0124486, -0.0123197, -0.0117194, -0.0111569, -0.00993392, -0.00931746, -0.00849569, -0.00820459", \
                        "-0.010188, -0.0104923, -0.0108389, -0.0110693, -0.0113196, -0.0114699, -0.0116232, -0.0116098, -0.0113662, -0.0104723, -0.00985603, -0.00887655, -0.00848712", \
                        "-0.00798452, -0.00843267, -0.00897243, -0.0093553, -0.00980749, -0.0101175, -0.0105098, -0.0109898, -0.0110347, -0.0105855, -0.0100954, -0.00912867, -0.00869001", \
                        "-0.00529231, -0.0058764, -0.00660753, -0.0071461, -0.00781218, -0.00828981, -0.00893869, -0.00993982, -0.0102937, -0.010375, -0.0100948, -0.00927926, -0.00884055", \
                        "-0.00250489, -0.00320129, -0.00409812, -0.00477531, -0.00563511, -0.00626936, -0.00716116, -0.00866005, -0.00930537, -0.00990999, -0.00987225, -0.00930364, -0.00890327", \
                        "0.00322866, 0.00235286, 0.00118544, 0.000273505, -0.000925922, -0.00184317, -0.0031847, -0.00563447, -0.00684137, -0.0084686, -0.00894577, -0.00903469, -0.00881172");
                }
            }
        }
    }
}
