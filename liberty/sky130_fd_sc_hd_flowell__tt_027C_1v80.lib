library ("sky130_fd_sc_hd_flowell__tt_027C_1v80") {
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
    nom_temperature : 27;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_027C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    voltage_map ("VDD", 1.8);
    operating_conditions ("tt_027C_1v80") {
        process : 1;
        temperature : 27;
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
        cell_leakage_power : 0.00835908;
        leakage_power () {
            value : 0.000338365;
            when : "!A";
        }
        leakage_power () {
            value : 0.0163798;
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
            capacitance : 0.00899975;
            rise_capacitance : 0.00899956;
            fall_capacitance : 0.00899994;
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
                    values ("0.0114418, 0.0132678, 0.0162041, 0.0189947, 0.0235686, 0.0280245, 0.036782, 0.0661982, 0.0954557, 0.195004, 0.294496, 0.633583, 0.972675", \
                        "0.0170044, 0.0192281, 0.0219923, 0.0247025, 0.0292471, 0.0337195, 0.0425339, 0.0720812, 0.101399, 0.201024, 0.300541, 0.639663, 0.978741", \
                        "0.0252405, 0.0287474, 0.0334966, 0.0373822, 0.0428994, 0.0474466, 0.0561986, 0.0857916, 0.115177, 0.214915, 0.31448, 0.653663, 0.992773", \
                        "0.0322834, 0.0370034, 0.0433724, 0.0485544, 0.0558534, 0.0619824, 0.0722294, 0.101774, 0.131161, 0.230958, 0.330558, 0.669791, 1.00892", \
                        "0.038065, 0.043815, 0.051581, 0.057891, 0.066753, 0.074161, 0.086466, 0.117885, 0.147233, 0.247034, 0.346654, 0.685924, 1.02507", \
                        "0.049009, 0.056676, 0.067108, 0.075613, 0.087552, 0.097505, 0.113938, 0.154189, 0.18451, 0.284202, 0.383822, 0.72313, 1.0623", \
                        "0.058236, 0.067409, 0.079991, 0.090308, 0.104838, 0.116962, 0.13696, 0.185599, 0.221228, 0.321495, 0.421071, 0.760371, 1.09954", \
                        "0.076484, 0.088297, 0.104711, 0.118326, 0.137679, 0.153933, 0.180829, 0.246064, 0.293309, 0.407786, 0.507177, 0.846307, 1.18547", \
                        "0.092562, 0.106395, 0.125768, 0.141956, 0.165136, 0.184729, 0.217323, 0.296678, 0.354001, 0.491024, 0.593544, 0.932394, 1.27146", \
                        "0.109627, 0.125365, 0.14754, 0.166178, 0.193021, 0.215841, 0.254023, 0.347587, 0.415267, 0.576107, 0.692527, 1.03176, 1.3707", \
                        "0.125708, 0.143048, 0.167618, 0.188348, 0.218328, 0.243918, 0.286948, 0.393118, 0.470148, 0.652798, 0.784148, 1.13127, 1.47003", \
                        "0.15603, 0.17601, 0.20455, 0.22878, 0.26402, 0.29429, 0.34553, 0.47344, 0.56699, 0.78888, 0.94744, 1.33062, 1.66897");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0053975, 0.0075023, 0.0110928, 0.0146813, 0.0207939, 0.0269035, 0.0391167, 0.0807347, 0.122346, 0.264186, 0.406022, 0.889526, 1.37303", \
                        "0.0076622, 0.0089376, 0.0117153, 0.0148567, 0.020794, 0.0269031, 0.0391163, 0.0807341, 0.122346, 0.264186, 0.406024, 0.889529, 1.37304", \
                        "0.0126484, 0.0148703, 0.0180833, 0.0203795, 0.0245494, 0.0293635, 0.0400296, 0.080735, 0.122346, 0.264185, 0.406023, 0.889532, 1.37304", \
                        "0.017375, 0.020146, 0.024018, 0.027309, 0.032197, 0.036097, 0.044889, 0.081491, 0.122346, 0.264186, 0.406024, 0.889531, 1.37304", \
                        "0.021623, 0.024961, 0.029517, 0.033308, 0.038835, 0.043672, 0.051858, 0.084755, 0.123092, 0.264186, 0.406024, 0.889536, 1.37303", \
                        "0.030028, 0.034584, 0.040693, 0.045646, 0.052658, 0.058625, 0.06886, 0.097738, 0.13101, 0.264187, 0.406024, 0.889532, 1.37303", \
                        "0.037242, 0.04283, 0.050358, 0.056423, 0.06489, 0.071976, 0.08389, 0.11497, 0.144033, 0.267309, 0.406024, 0.889526, 1.37304", \
                        "0.051603, 0.059022, 0.069235, 0.077548, 0.089111, 0.098655, 0.114321, 0.153241, 0.183442, 0.288097, 0.413504, 0.889531, 1.37304", \
                        "0.064368, 0.073123, 0.085418, 0.095563, 0.109803, 0.121574, 0.140768, 0.18717, 0.221954, 0.320098, 0.433806, 0.88953, 1.37304", \
                        "0.078065, 0.088016, 0.102218, 0.114103, 0.130969, 0.145013, 0.16794, 0.222617, 0.262552, 0.36491, 0.46709, 0.89559, 1.37304", \
                        "0.09112, 0.10202, 0.11778, 0.13112, 0.15024, 0.16627, 0.1926, 0.25513, 0.30009, 0.41231, 0.50753, 0.91111, 1.37361", \
                        "0.11615, 0.12845, 0.14667, 0.16235, 0.18516, 0.20456, 0.23677, 0.31379, 0.36836, 0.49992, 0.60068, 0.96172, 1.39334");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.012076, 0.0140848, 0.0173186, 0.0203774, 0.0253423, 0.0301293, 0.0394547, 0.0705176, 0.10132, 0.206026, 0.310645, 0.667147, 1.02369", \
                        "0.0158828, 0.0182079, 0.0214205, 0.0244394, 0.0294402, 0.0343023, 0.0437735, 0.0751052, 0.106018, 0.210854, 0.315514, 0.672095, 1.02861", \
                        "0.0207964, 0.0243357, 0.0293498, 0.0335807, 0.0396987, 0.0449079, 0.0543616, 0.0858956, 0.116958, 0.222009, 0.326748, 0.683423, 1.03997", \
                        "0.0239684, 0.0285864, 0.0351004, 0.0405824, 0.0485074, 0.0552874, 0.0667574, 0.0986224, 0.129729, 0.234916, 0.33972, 0.696477, 1.05306", \
                        "0.025876, 0.031401, 0.039179, 0.045714, 0.055147, 0.063211, 0.076847, 0.111582, 0.142648, 0.247878, 0.352723, 0.709541, 1.06615", \
                        "0.027805, 0.035044, 0.045229, 0.053779, 0.066102, 0.076618, 0.094376, 0.139177, 0.172868, 0.277942, 0.382804, 0.739692, 1.09634", \
                        "0.027874, 0.036511, 0.048669, 0.058882, 0.073605, 0.086167, 0.107362, 0.160736, 0.200769, 0.308239, 0.413028, 0.769901, 1.12655", \
                        "0.024669, 0.035867, 0.051651, 0.064939, 0.084136, 0.100544, 0.128247, 0.197927, 0.250037, 0.378624, 0.483182, 0.839727, 1.19634", \
                        "0.019085, 0.032303, 0.050963, 0.0667, 0.089492, 0.109013, 0.142037, 0.225215, 0.287375, 0.440338, 0.553934, 0.909844, 1.26628", \
                        "0.011098, 0.026244, 0.047668, 0.065771, 0.092044, 0.114597, 0.152838, 0.249425, 0.321657, 0.499127, 0.630447, 0.990967, 1.34712", \
                        "0.002084, 0.018874, 0.042669, 0.062815, 0.092101, 0.117288, 0.160068, 0.268468, 0.349658, 0.549028, 0.696288, 1.07242, 1.42816", \
                        "-0.01783, 0.00168, 0.02946, 0.05305, 0.08744, 0.1171, 0.16764, 0.29638, 0.39318, 0.63106, 0.80647, 1.23611, 1.59087");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0047572, 0.0067948, 0.0102724, 0.0137529, 0.0196872, 0.0256226, 0.0374932, 0.0779613, 0.11843, 0.256383, 0.394338, 0.864611, 1.33488", \
                        "0.0065282, 0.0079567, 0.0107879, 0.0139155, 0.0196872, 0.0256224, 0.0374932, 0.077961, 0.11843, 0.256384, 0.394338, 0.864607, 1.33488", \
                        "0.010756, 0.0131912, 0.0165964, 0.0194806, 0.0236955, 0.0283326, 0.0386081, 0.077962, 0.118429, 0.256384, 0.394338, 0.86461, 1.33488", \
                        "0.0149269, 0.018093, 0.022438, 0.026061, 0.031322, 0.035892, 0.044324, 0.079204, 0.118429, 0.256384, 0.394339, 0.864613, 1.33488", \
                        "0.018584, 0.022401, 0.027579, 0.031851, 0.037994, 0.043279, 0.052384, 0.083446, 0.119907, 0.256383, 0.394338, 0.864607, 1.33488", \
                        "0.025876, 0.030968, 0.037814, 0.043394, 0.05131, 0.058029, 0.069432, 0.09943, 0.130479, 0.256801, 0.394338, 0.864609, 1.33489", \
                        "0.032287, 0.038413, 0.046659, 0.053366, 0.062828, 0.070804, 0.08422, 0.118647, 0.14675, 0.262368, 0.39445, 0.864613, 1.33489", \
                        "0.045458, 0.053405, 0.06421, 0.073045, 0.085508, 0.095966, 0.113401, 0.157158, 0.190588, 0.290395, 0.407856, 0.864606, 1.33489", \
                        "0.057449, 0.066769, 0.079563, 0.090098, 0.105025, 0.117573, 0.138456, 0.190341, 0.22941, 0.330561, 0.435607, 0.86587, 1.33488", \
                        "0.070455, 0.081041, 0.095709, 0.107873, 0.125201, 0.139821, 0.164187, 0.224458, 0.269392, 0.38277, 0.47828, 0.87901, 1.33488", \
                        "0.082926, 0.09454, 0.110789, 0.124342, 0.143745, 0.160175, 0.187628, 0.25551, 0.30583, 0.43142, 0.52842, 0.90268, 1.33979", \
                        "0.10692, 0.12013, 0.13893, 0.15479, 0.17767, 0.19717, 0.22996, 0.31133, 0.37136, 0.51918, 0.63101, 0.97137, 1.37486");
                }
            }
        }
    }
}
