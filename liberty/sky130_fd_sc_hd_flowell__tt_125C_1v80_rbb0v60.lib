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
            capacitance : 0.00891011;
            rise_capacitance : 0.00891011;
            fall_capacitance : 0.00891011;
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
                    values ("0.0111994, 0.0130901, 0.0160929, 0.0189241, 0.0235555, 0.0280699, 0.036957, 0.0668737, 0.0966597, 0.198049, 0.299393, 0.644802, 0.990237", \
                        "0.015959, 0.0184141, 0.0214243, 0.0241899, 0.0288141, 0.0333558, 0.0423026, 0.0723302, 0.102162, 0.203606, 0.30497, 0.650414, 0.995831", \
                        "0.0219544, 0.0258212, 0.0309984, 0.0352017, 0.0411332, 0.0460236, 0.0549266, 0.0850106, 0.114899, 0.216428, 0.317825, 0.663314, 1.00874", \
                        "0.0263804, 0.0315554, 0.0384794, 0.0440814, 0.0519364, 0.0585084, 0.0694544, 0.0997654, 0.129657, 0.23123, 0.332651, 0.678175, 1.02362", \
                        "0.029585, 0.03584, 0.044242, 0.051045, 0.060571, 0.068514, 0.081673, 0.114627, 0.144488, 0.246061, 0.347494, 0.693039, 1.0385", \
                        "0.0348, 0.042991, 0.054127, 0.063212, 0.075973, 0.086611, 0.104166, 0.14707, 0.178871, 0.280342, 0.381765, 0.727321, 1.07279", \
                        "0.038498, 0.048171, 0.061446, 0.072362, 0.087783, 0.100681, 0.121985, 0.173811, 0.211711, 0.314736, 0.41611, 0.761631, 1.1071", \
                        "0.044364, 0.056614, 0.073633, 0.087798, 0.108037, 0.125124, 0.153537, 0.222809, 0.273064, 0.394311, 0.495514, 0.840837, 1.18626", \
                        "0.048305, 0.062523, 0.082415, 0.099081, 0.123062, 0.143454, 0.177599, 0.261474, 0.322352, 0.467974, 0.575164, 0.920194, 1.26551", \
                        "0.051543, 0.067611, 0.090221, 0.109258, 0.136793, 0.160335, 0.200004, 0.298357, 0.370027, 0.540877, 0.664527, 1.01181, 1.35697", \
                        "0.053899, 0.071527, 0.096448, 0.117508, 0.148078, 0.174308, 0.218718, 0.329718, 0.411058, 0.604878, 0.744418, 1.10357, 1.44854", \
                        "0.057, 0.07716, 0.10591, 0.13036, 0.16601, 0.19676, 0.24912, 0.38163, 0.47979, 0.71459, 0.88296, 1.28739, 1.63196");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0054949, 0.0076712, 0.0113884, 0.0151026, 0.021429, 0.0277521, 0.0403929, 0.0834681, 0.126537, 0.273344, 0.420149, 0.920587, 1.42103", \
                        "0.0083801, 0.0095247, 0.0122642, 0.0154336, 0.0214291, 0.0277518, 0.040393, 0.0834683, 0.126537, 0.273344, 0.420149, 0.92059, 1.42103", \
                        "0.0133028, 0.0158146, 0.0193625, 0.0219923, 0.0260838, 0.0309186, 0.0417393, 0.083468, 0.126536, 0.273344, 0.420149, 0.920591, 1.42103", \
                        "0.018078, 0.021231, 0.025555, 0.029181, 0.0345, 0.038761, 0.047553, 0.084739, 0.126536, 0.273343, 0.420149, 0.920589, 1.42103", \
                        "0.02236, 0.026163, 0.031275, 0.035478, 0.041537, 0.046791, 0.055595, 0.088827, 0.127892, 0.273344, 0.42015, 0.920592, 1.42104", \
                        "0.030854, 0.035979, 0.042823, 0.04834, 0.05609, 0.062636, 0.073767, 0.104042, 0.13772, 0.273576, 0.42015, 0.920591, 1.42103", \
                        "0.038223, 0.044409, 0.052762, 0.059495, 0.06887, 0.076679, 0.089714, 0.12342, 0.152958, 0.278278, 0.420151, 0.920588, 1.42103", \
                        "0.053172, 0.061168, 0.072238, 0.081312, 0.09401, 0.104518, 0.121746, 0.164175, 0.196762, 0.303595, 0.431182, 0.920588, 1.42103", \
                        "0.066697, 0.076002, 0.089119, 0.100026, 0.115465, 0.128322, 0.149379, 0.20017, 0.237902, 0.340698, 0.455977, 0.92106, 1.42104", \
                        "0.081381, 0.09185, 0.106835, 0.119452, 0.137506, 0.15268, 0.177671, 0.237553, 0.281077, 0.3914, 0.49499, 0.93112, 1.42103", \
                        "0.095502, 0.106885, 0.123393, 0.137433, 0.157692, 0.174857, 0.20333, 0.2717, 0.32081, 0.44226, 0.54136, 0.95128, 1.42361", \
                        "0.12284, 0.13552, 0.15441, 0.17074, 0.19462, 0.21507, 0.24943, 0.33304, 0.39273, 0.53583, 0.64441, 1.01245, 1.45186");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0138607, 0.016378, 0.0204168, 0.0242267, 0.0303986, 0.0363413, 0.0479069, 0.0863927, 0.124539, 0.254186, 0.383718, 0.825123, 1.26655", \
                        "0.0180901, 0.0205694, 0.024437, 0.0282073, 0.0344361, 0.0404808, 0.052239, 0.0910762, 0.129367, 0.259183, 0.388767, 0.830255, 1.27167", \
                        "0.0244596, 0.0283992, 0.0339414, 0.0386001, 0.045284, 0.0512396, 0.0630046, 0.102136, 0.140629, 0.270732, 0.400422, 0.842031, 1.28348", \
                        "0.0293004, 0.0344094, 0.0415744, 0.0475854, 0.0562584, 0.0636724, 0.0761844, 0.115228, 0.153801, 0.284102, 0.413882, 0.855603, 1.29709", \
                        "0.032908, 0.038982, 0.047492, 0.054626, 0.064913, 0.073703, 0.088573, 0.128591, 0.167143, 0.297533, 0.427376, 0.869185, 1.31071", \
                        "0.038904, 0.046767, 0.057782, 0.067023, 0.080353, 0.091743, 0.111001, 0.159719, 0.198393, 0.328699, 0.458599, 0.90053, 1.34212", \
                        "0.043201, 0.052502, 0.065534, 0.076477, 0.092284, 0.105803, 0.128674, 0.186504, 0.23004, 0.360115, 0.489975, 0.931941, 1.37355", \
                        "0.050115, 0.06202, 0.078707, 0.092746, 0.113077, 0.130516, 0.160095, 0.235044, 0.291416, 0.433302, 0.562804, 1.00455, 1.44614", \
                        "0.054962, 0.068891, 0.088448, 0.104926, 0.128838, 0.149393, 0.184349, 0.273234, 0.34018, 0.505924, 0.636244, 1.07743, 1.5189", \
                        "0.059214, 0.075053, 0.097348, 0.116168, 0.143526, 0.167089, 0.207252, 0.309787, 0.387217, 0.578887, 0.721507, 1.16176, 1.60298", \
                        "0.062588, 0.080035, 0.104668, 0.125498, 0.155828, 0.181988, 0.226658, 0.341078, 0.427728, 0.642418, 0.802008, 1.2464, 1.68726", \
                        "0.06774, 0.0878, 0.11632, 0.14053, 0.17588, 0.20644, 0.25875, 0.39345, 0.49596, 0.75077, 0.94016, 1.41655, 1.85642");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0055669, 0.0081518, 0.0125631, 0.0169771, 0.0245027, 0.0320294, 0.0470822, 0.0983973, 0.149714, 0.324644, 0.499576, 1.0959, 1.69222", \
                        "0.0066385, 0.0086914, 0.0126294, 0.0169775, 0.0245032, 0.0320293, 0.0470822, 0.0983977, 0.149713, 0.324645, 0.499577, 1.0959, 1.69223", \
                        "0.0112321, 0.0140592, 0.018001, 0.0211419, 0.0269531, 0.0333906, 0.0473234, 0.098398, 0.149714, 0.324644, 0.499577, 1.0959, 1.69223", \
                        "0.01545, 0.019097, 0.024072, 0.028218, 0.034269, 0.039513, 0.051323, 0.098541, 0.149715, 0.324645, 0.499577, 1.0959, 1.69222", \
                        "0.01915, 0.023512, 0.029404, 0.034261, 0.041263, 0.04732, 0.057994, 0.10099, 0.149835, 0.324645, 0.499577, 1.0959, 1.69222", \
                        "0.026604, 0.032311, 0.039987, 0.046258, 0.055184, 0.062791, 0.075776, 0.113311, 0.156374, 0.324645, 0.499577, 1.0959, 1.69222", \
                        "0.033279, 0.040033, 0.049149, 0.056603, 0.067179, 0.076141, 0.091299, 0.130718, 0.169013, 0.326155, 0.499577, 1.0959, 1.69222", \
                        "0.047274, 0.055822, 0.067488, 0.0771, 0.090781, 0.102359, 0.121813, 0.171261, 0.209601, 0.345238, 0.50427, 1.0959, 1.69223", \
                        "0.060226, 0.070107, 0.083724, 0.095021, 0.111177, 0.12489, 0.147942, 0.206088, 0.250463, 0.377281, 0.523103, 1.0959, 1.69223", \
                        "0.074433, 0.085516, 0.100964, 0.113861, 0.132395, 0.148184, 0.174798, 0.241805, 0.29247, 0.42344, 0.55615, 1.09854, 1.69223", \
                        "0.088171, 0.100221, 0.117184, 0.131444, 0.152021, 0.169602, 0.19933, 0.27425, 0.33068, 0.47378, 0.59736, 1.11144, 1.69223", \
                        "0.11485, 0.12831, 0.14772, 0.16421, 0.18821, 0.20884, 0.24384, 0.33254, 0.39924, 0.56615, 0.6945, 1.15988, 1.70516");
                }
            }
        }
    }
}
