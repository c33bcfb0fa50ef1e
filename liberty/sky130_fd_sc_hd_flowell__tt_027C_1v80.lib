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
            capacitance : 0.00900003;
            rise_capacitance : 0.00899994;
            fall_capacitance : 0.00900011;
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
                    values ("0.0114422, 0.0132672, 0.0162043, 0.0189944, 0.0235681, 0.0280237, 0.036781, 0.0661964, 0.0954527, 0.194999, 0.294488, 0.633579, 0.972655", \
                        "0.0170045, 0.0192279, 0.0219923, 0.0247029, 0.0292471, 0.0337191, 0.0425337, 0.0720802, 0.101398, 0.20102, 0.300535, 0.639641, 0.978721", \
                        "0.0252402, 0.0287472, 0.0334966, 0.0373822, 0.0428994, 0.0474466, 0.0561986, 0.0857916, 0.115176, 0.214914, 0.314476, 0.653651, 0.992753", \
                        "0.0322834, 0.0370034, 0.0433724, 0.0485544, 0.0558534, 0.0619824, 0.0722294, 0.101774, 0.131161, 0.230957, 0.330556, 0.669783, 1.0089", \
                        "0.038065, 0.043814, 0.05158, 0.057891, 0.066753, 0.074161, 0.086466, 0.117885, 0.147233, 0.247034, 0.346652, 0.685918, 1.02506", \
                        "0.049009, 0.056676, 0.067108, 0.075613, 0.087552, 0.097504, 0.113938, 0.154188, 0.18451, 0.284202, 0.383821, 0.723126, 1.06229", \
                        "0.058236, 0.067409, 0.079991, 0.090308, 0.104837, 0.116962, 0.136959, 0.185599, 0.221228, 0.321495, 0.42107, 0.760361, 1.09954", \
                        "0.076484, 0.088296, 0.10471, 0.118326, 0.13768, 0.153933, 0.180829, 0.246064, 0.293308, 0.407785, 0.507177, 0.846307, 1.18546", \
                        "0.092562, 0.106395, 0.125767, 0.141956, 0.165136, 0.184729, 0.217324, 0.296677, 0.354001, 0.491024, 0.593544, 0.932394, 1.27146", \
                        "0.109628, 0.125364, 0.147539, 0.166178, 0.193021, 0.215842, 0.254023, 0.347587, 0.415267, 0.576107, 0.692527, 1.03176, 1.3707", \
                        "0.125708, 0.143048, 0.167618, 0.188348, 0.218328, 0.243918, 0.286948, 0.393118, 0.470148, 0.652798, 0.784148, 1.13127, 1.47003", \
                        "0.15603, 0.17601, 0.20455, 0.22878, 0.26402, 0.29429, 0.34553, 0.47344, 0.56699, 0.78888, 0.94744, 1.33062, 1.66897");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0053986, 0.0075037, 0.0110936, 0.0146827, 0.0207943, 0.0269042, 0.0391168, 0.0807355, 0.122346, 0.264187, 0.406024, 0.889529, 1.37303", \
                        "0.0076653, 0.0089399, 0.0117181, 0.0148588, 0.0207946, 0.0269037, 0.0391163, 0.080735, 0.122347, 0.264186, 0.406025, 0.889532, 1.37304", \
                        "0.0126524, 0.0148704, 0.0180844, 0.0203822, 0.0245524, 0.0293644, 0.0400307, 0.080735, 0.122347, 0.264187, 0.406024, 0.889534, 1.37304", \
                        "0.017381, 0.020151, 0.024018, 0.027309, 0.032198, 0.0361, 0.04489, 0.081492, 0.122347, 0.264185, 0.406024, 0.889528, 1.37304", \
                        "0.021625, 0.024962, 0.029518, 0.03331, 0.038836, 0.043674, 0.051858, 0.084756, 0.123093, 0.264187, 0.406024, 0.889532, 1.37304", \
                        "0.03003, 0.034584, 0.040695, 0.045648, 0.052658, 0.058627, 0.068861, 0.097739, 0.131011, 0.264188, 0.406024, 0.889536, 1.37304", \
                        "0.037243, 0.042833, 0.050358, 0.056424, 0.064892, 0.071976, 0.083892, 0.114974, 0.144035, 0.267312, 0.406025, 0.889529, 1.37304", \
                        "0.051604, 0.059021, 0.069237, 0.077549, 0.089113, 0.098657, 0.114322, 0.153241, 0.183444, 0.288098, 0.413495, 0.889532, 1.37303", \
                        "0.06437, 0.073128, 0.08542, 0.095565, 0.109802, 0.121576, 0.140769, 0.187173, 0.221954, 0.320098, 0.433808, 0.88954, 1.37304", \
                        "0.078066, 0.088012, 0.102218, 0.114106, 0.130967, 0.145012, 0.167941, 0.222618, 0.262541, 0.36492, 0.46709, 0.89559, 1.37305", \
                        "0.091121, 0.102021, 0.11778, 0.13112, 0.15024, 0.16627, 0.1926, 0.25513, 0.30009, 0.41231, 0.50753, 0.91111, 1.37361", \
                        "0.11615, 0.12844, 0.14667, 0.16235, 0.18516, 0.20456, 0.23676, 0.31379, 0.36837, 0.49993, 0.6007, 0.96173, 1.39335");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.012076, 0.0140851, 0.0173186, 0.0203771, 0.0253421, 0.030129, 0.0394542, 0.0705163, 0.101318, 0.206021, 0.310638, 0.667179, 1.02364", \
                        "0.0158828, 0.0182077, 0.0214206, 0.0244394, 0.0294401, 0.0343023, 0.0437733, 0.0751052, 0.106017, 0.210851, 0.315509, 0.672069, 1.0286", \
                        "0.0207964, 0.0243354, 0.0293496, 0.0335804, 0.0396988, 0.0449079, 0.0543616, 0.0858956, 0.116957, 0.222007, 0.326745, 0.683413, 1.03996", \
                        "0.0239684, 0.0285864, 0.0351004, 0.0405824, 0.0485074, 0.0552874, 0.0667564, 0.0986224, 0.129729, 0.234915, 0.339718, 0.696471, 1.05305", \
                        "0.025876, 0.031401, 0.039179, 0.045714, 0.055147, 0.06321, 0.076847, 0.111581, 0.142648, 0.247877, 0.352721, 0.709536, 1.06614", \
                        "0.027805, 0.035043, 0.045228, 0.053779, 0.066102, 0.076618, 0.094375, 0.139177, 0.172868, 0.277942, 0.382803, 0.739689, 1.09633", \
                        "0.027875, 0.036511, 0.048669, 0.058882, 0.073605, 0.086167, 0.107362, 0.160735, 0.200768, 0.308239, 0.413028, 0.769901, 1.12655", \
                        "0.02467, 0.035868, 0.051651, 0.064938, 0.084136, 0.100543, 0.128248, 0.197927, 0.250037, 0.378623, 0.483181, 0.839727, 1.19633", \
                        "0.019085, 0.032303, 0.050962, 0.066701, 0.089491, 0.109012, 0.142035, 0.225215, 0.287375, 0.440337, 0.553934, 0.909844, 1.26628", \
                        "0.011098, 0.026244, 0.047667, 0.065771, 0.092045, 0.114596, 0.152838, 0.249425, 0.321657, 0.499127, 0.630447, 0.990967, 1.34712", \
                        "0.002084, 0.018872, 0.042669, 0.062815, 0.092101, 0.117288, 0.160068, 0.268468, 0.349658, 0.549028, 0.696288, 1.07242, 1.42816", \
                        "-0.01783, 0.00168, 0.02946, 0.05305, 0.08744, 0.1171, 0.16764, 0.29638, 0.39318, 0.63106, 0.80647, 1.23611, 1.59087");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0047612, 0.0067966, 0.0102744, 0.0137534, 0.0196879, 0.0256232, 0.0374941, 0.0779617, 0.11843, 0.256384, 0.394339, 0.864608, 1.33488", \
                        "0.0065292, 0.0079598, 0.0107892, 0.0139176, 0.0196878, 0.025623, 0.0374938, 0.0779625, 0.118431, 0.256385, 0.394338, 0.864612, 1.33488", \
                        "0.0107601, 0.013195, 0.0165975, 0.0194831, 0.0236964, 0.0283342, 0.0386095, 0.077962, 0.118431, 0.256384, 0.394339, 0.86461, 1.33489", \
                        "0.0149289, 0.018094, 0.02244, 0.026061, 0.031323, 0.035893, 0.044326, 0.079205, 0.11843, 0.256384, 0.394338, 0.864609, 1.33488", \
                        "0.018586, 0.022402, 0.027581, 0.031853, 0.037995, 0.04328, 0.052385, 0.083446, 0.119907, 0.256385, 0.39434, 0.864612, 1.33488", \
                        "0.025878, 0.03097, 0.037814, 0.043394, 0.051311, 0.058031, 0.069432, 0.09943, 0.13048, 0.256802, 0.394338, 0.864612, 1.33489", \
                        "0.032289, 0.038414, 0.04666, 0.053367, 0.06283, 0.070805, 0.084221, 0.118649, 0.14675, 0.262369, 0.394454, 0.864615, 1.33488", \
                        "0.045457, 0.053404, 0.064211, 0.073046, 0.085509, 0.095968, 0.113402, 0.157158, 0.190592, 0.290398, 0.407854, 0.864617, 1.33489", \
                        "0.057448, 0.066769, 0.079561, 0.090099, 0.105026, 0.117572, 0.138456, 0.190342, 0.229409, 0.330562, 0.435607, 0.86588, 1.33488", \
                        "0.070453, 0.081039, 0.095708, 0.107873, 0.125203, 0.139823, 0.164185, 0.224458, 0.269392, 0.38278, 0.47828, 0.87901, 1.33489", \
                        "0.082926, 0.094544, 0.110786, 0.124345, 0.143748, 0.160175, 0.18763, 0.25551, 0.30584, 0.43142, 0.52841, 0.90269, 1.33981", \
                        "0.10693, 0.12013, 0.13893, 0.15479, 0.17766, 0.19718, 0.22996, 0.31133, 0.37136, 0.51919, 0.63102, 0.97137, 1.37486");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("flowell_power") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("0.0233523, 0.0238459, 0.0244299, 0.024804, 0.0251917, 0.0254177, 0.0256673, 0.0259693, 0.0260279, 0.0261302, 0.0260985, 0.0262453, 0.0262638", \
                        "0.0230894, 0.0233781, 0.0237804, 0.024095, 0.0244914, 0.0247716, 0.0251343, 0.0256434, 0.0258285, 0.0260498, 0.0260967, 0.02611, 0.0262127", \
                        "0.0230325, 0.0231701, 0.0233819, 0.023571, 0.0238495, 0.0240777, 0.0244369, 0.0251097, 0.0254224, 0.0258168, 0.0259479, 0.0260613, 0.0260912", \
                        "0.0231458, 0.0232092, 0.0233229, 0.0234364, 0.0236182, 0.0237826, 0.0240656, 0.0247097, 0.0250744, 0.0255954, 0.0257948, 0.0260075, 0.0260514", \
                        "0.0233132, 0.02333, 0.0233832, 0.0234482, 0.0235657, 0.0236814, 0.023897, 0.0244567, 0.0248167, 0.0254117, 0.0256565, 0.0259359, 0.0260153", \
                        "0.0237907, 0.0237361, 0.023694, 0.0236828, 0.0236978, 0.0237335, 0.0238288, 0.0241801, 0.0244759, 0.0250894, 0.025391, 0.025788, 0.0259175", \
                        "0.0243488, 0.0242348, 0.0241183, 0.02405, 0.0239879, 0.0239628, 0.0239655, 0.0241344, 0.0243409, 0.0248826, 0.0252011, 0.0256664, 0.0258132", \
                        "0.0258092, 0.0255728, 0.0253069, 0.0251278, 0.0249214, 0.0247832, 0.0246121, 0.0244259, 0.0244344, 0.0247, 0.0249558, 0.0254543, 0.0256569", \
                        "0.0274105, 0.0270659, 0.0266641, 0.0263844, 0.02605, 0.025814, 0.025494, 0.0249977, 0.0248229, 0.0247827, 0.0249234, 0.0253395, 0.0255529", \
                        "0.0293572, 0.0289026, 0.0283564, 0.0279678, 0.0274941, 0.0271525, 0.0266745, 0.0258501, 0.025478, 0.0250851, 0.0250637, 0.025305, 0.0255044", \
                        "0.0313732, 0.030822, 0.0301439, 0.0296525, 0.0290454, 0.0286024, 0.0279732, 0.0268394, 0.026279, 0.0255386, 0.0253403, 0.0253625, 0.0255034", \
                        "0.0355338, 0.0348205, 0.0339107, 0.033231, 0.0323719, 0.0317344, 0.0308155, 0.029095, 0.028178, 0.0267587, 0.0262024, 0.0257027, 0.0256728");
                }
                fall_power ("flowell_power") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.00930945, 0.0128086, 0.0198068, 0.0436631, 0.0675194, 0.148843, 0.230167, 0.507392, 0.784617");
                    values ("-0.0117811, -0.0111852, -0.0104432, -0.0099044, -0.00933529, -0.00899101, -0.00860712, -0.0081778, -0.00801241, -0.00787581, -0.00780287, -0.00779387, -0.00778244", \
                        "-0.0127946, -0.0123582, -0.011729, -0.0112117, -0.0105424, -0.0100745, -0.00946189, -0.00864106, -0.00835359, -0.00805516, -0.00794847, -0.00784193, -0.00781386", \
                        "-0.0133709, -0.013134, -0.0127365, -0.0123819, -0.0118467, -0.0113967, -0.0107116, -0.00951255, -0.00899929, -0.00837918, -0.00817475, -0.00794811, -0.00790414", \
                        "-0.0134621, -0.013319, -0.0130697, -0.0128285, -0.0124417, -0.012091, -0.0114979, -0.0102329, -0.00959072, -0.00871682, -0.00841231, -0.00808387, -0.00796864", \
                        "-0.0133984, -0.0133075, -0.0131441, -0.0129747, -0.0126952, -0.0124224, -0.0119335, -0.0107451, -0.0100493, -0.00902101, -0.00862993, -0.008186, -0.00804121", \
                        "-0.0130656, -0.0130626, -0.0130214, -0.0129568, -0.0128173, -0.0126713, -0.0123635, -0.0114523, -0.010786, -0.00959104, -0.00906562, -0.00842287, -0.0082074", \
                        "-0.012608, -0.0126714, -0.0127142, -0.0127176, -0.0126817, -0.0126098, -0.0124341, -0.0117807, -0.0112165, -0.0100211, -0.00942278, -0.0086313, -0.00835231", \
                        "-0.0113076, -0.0115, -0.0117099, -0.0118406, -0.0119721, -0.0120393, -0.0120816, -0.0118933, -0.0115804, -0.0106254, -0.0100012, -0.00902773, -0.00864282", \
                        "-0.00980411, -0.0101114, -0.0104693, -0.0107137, -0.010992, -0.011176, -0.0113929, -0.011574, -0.0114847, -0.0108685, -0.0103277, -0.00931958, -0.00887299", \
                        "-0.00792659, -0.00834998, -0.00886402, -0.00922979, -0.00966934, -0.00997576, -0.0103783, -0.0109404, -0.0110797, -0.0108614, -0.0104723, -0.00954386, -0.00907265", \
                        "-0.00595483, -0.00647936, -0.0071334, -0.00761212, -0.00820277, -0.00862711, -0.00920681, -0.0101278, -0.0104798, -0.0106483, -0.0104364, -0.00966724, -0.00920334", \
                        "-0.00184546, -0.0025367, -0.00343231, -0.00411194, -0.00497961, -0.00562503, -0.00654299, -0.00815222, -0.0089071, -0.00981584, -0.00997791, -0.00966452, -0.00929962");
                }
            }
        }
    }
}
