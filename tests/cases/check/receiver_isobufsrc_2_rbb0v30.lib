library ("sky130_fd_sc_hd_flowell__tt_027C_1v80_rbb0v30") {
    comment : "Cut of the library that flowell characterise and flowell merge wrote at ec23b90, made by cut_library.py: one cell, one slew and four loads, for the unit tests of the receiver check; pin A keeps the receiver tables that flowell characterise measured and wrote, and pin SLEEP, whose tables it left out, has none.";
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
    default_operating_conditions : "tt_027C_1v80_rbb0v30";
    voltage_map ("VPWR", 1.8);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 2.1);
    voltage_map ("VNB", -0.3);
    voltage_map ("VDD", 1.8);
    operating_conditions ("tt_027C_1v80_rbb0v30") {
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
    output_current_template ("flowell_current") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }
    lu_table_template ("flowell_receiver") {
        variable_1 : input_net_transition;
    }
    lu_table_template ("flowell_constraint") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
    }
    lu_table_template ("flowell_pulse") {
        variable_1 : related_pin_transition;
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
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_2") {
        area : 8.7584;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        is_isolation_cell : "true";
        cell_leakage_power : 0.00894238;
        leakage_power () {
            value : 0.0100126;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0100752;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.00773311;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.00794867;
            when : "A&SLEEP";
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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            isolation_cell_data_pin : "true";
            capacitance : 0.00105585;
            rise_capacitance : 0.00105585;
            fall_capacitance : 0.00105586;
            max_transition : 1.5;
            receiver_capacitance () {
                receiver_capacitance1_rise ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    values ("0.00088066, 0.000891402, 0.000901682, 0.000909358, 0.000915313, 0.00092537, 0.000934153, 0.000949049, 0.000958634, 0.00096704, 0.000974233, 0.000987324");
                }
                receiver_capacitance1_fall ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    values ("0.000851399, 0.000862834, 0.000871603, 0.00087543, 0.000877436, 0.000879806, 0.000881068, 0.000882623, 0.00088348, 0.000884183, 0.000884601, 0.000885356");
                }
                receiver_capacitance2_rise ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    values ("0.000863412, 0.000901684, 0.000986549, 0.0011058, 0.00117098, 0.00117149, 0.00116498, 0.0011613, 0.00115241, 0.00114426, 0.0011371, 0.00112412");
                }
                receiver_capacitance2_fall ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    values ("0.000858257, 0.00086567, 0.000884489, 0.000906614, 0.000928224, 0.000973691, 0.00100901, 0.00109099, 0.00119404, 0.00122099, 0.00122464, 0.00122493");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            isolation_cell_enable_pin : "true";
            capacitance : 0.00392644;
            rise_capacitance : 0.00391206;
            fall_capacitance : 0.00394082;
            max_transition : 1.5;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.142832;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "!SLEEP";
                cell_rise ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.0642149, 0.0716449, 0.0808047, 0.0897417");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.0288395, 0.0376116, 0.0488802, 0.0601509");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.118935, 0.123667, 0.128732, 0.133094");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.023477, 0.025894, 0.028632, 0.031157");
                }
                output_current_rise () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.0528121, 0.0560259, 0.060983, 0.0667388, 0.0731666, 0.0774517, 0.0851304, 0.090307, 0.097806, 0.107448, 0.120303, 0.136373, 0.157798, 0.181367");
                        values ("0.0184103, 0.0212645, 0.0232515, 0.0235696, 0.0223049, 0.0199969, 0.0112648, 0.0079716, 0.0053625, 0.00346202, 0.00202958, 0.00106839, 0.000457231, 0.000179304");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00128316");
                        index_3 ("0.0540546, 0.0580974, 0.0640849, 0.0721787, 0.0803841, 0.086653, 0.096683, 0.102952, 0.111729, 0.123013, 0.136804, 0.154697, 0.176926, 0.204509");
                        values ("0.0368698, 0.042364, 0.0454878, 0.0454404, 0.0428573, 0.0382386, 0.0231074, 0.0170765, 0.0118624, 0.00773826, 0.00469811, 0.00248234, 0.00112213, 0.000416593");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00228807");
                        index_3 ("0.0552834, 0.0612672, 0.0688318, 0.0807145, 0.09276, 0.100584, 0.112129, 0.122601, 0.136064, 0.15252, 0.173463, 0.20039, 0.234797");
                        values ("0.0517111, 0.059779, 0.0623517, 0.0607652, 0.0558458, 0.0483783, 0.0316218, 0.0220799, 0.0144369, 0.00869581, 0.0045488, 0.00195536, 0.000656816");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00329298");
                        index_3 ("0.0562668, 0.0624985, 0.0719585, 0.0876501, 0.102593, 0.112321, 0.127751, 0.141699, 0.158646, 0.178313, 0.202129, 0.232362, 0.265489");
                        values ("0.0616166, 0.0700055, 0.0726435, 0.0701052, 0.0644657, 0.0562866, 0.0367036, 0.0251916, 0.0161447, 0.00955797, 0.00498705, 0.002146, 0.000842166");
                    }
                }
                output_current_fall () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.102444, 0.108289, 0.113176, 0.118858, 0.124539, 0.130221, 0.135601, 0.138428, 0.14042, 0.146004, 0.14916, 0.152317, 0.156736, 0.16368, 0.1782");
                        values ("-0.0071792, -0.0143008, -0.0180533, -0.0211736, -0.0232255, -0.0243057, -0.0242915, -0.0233767, -0.0212565, -0.00924065, -0.0048905, -0.00243198, -0.000914365, -0.000295943, -0.00012575");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00128316");
                        index_3 ("0.104362, 0.110046, 0.11573, 0.122063, 0.128991, 0.135307, 0.141113, 0.144183, 0.146674, 0.151726, 0.154884, 0.158673, 0.163094, 0.169409, 0.180145");
                        values ("-0.0176948, -0.0310235, -0.040214, -0.0480124, -0.0539236, -0.056972, -0.057284, -0.0549597, -0.048118, -0.0249526, -0.014521, -0.00698908, -0.00285404, -0.000919587, -0.00034105");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00228807");
                        index_3 ("0.10637, 0.112192, 0.119307, 0.126423, 0.133573, 0.140654, 0.146476, 0.149711, 0.152298, 0.159414, 0.163295, 0.167176, 0.172351, 0.179467, 0.183995");
                        values ("-0.0297982, -0.0482252, -0.0646412, -0.077472, -0.086762, -0.0922575, -0.0931659, -0.0901985, -0.0815445, -0.0372795, -0.0205671, -0.0106097, -0.00422176, -0.0013427, -0.000786302");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00329298");
                        index_3 ("0.107995, 0.114113, 0.12227, 0.130427, 0.138585, 0.146318, 0.15232, 0.156012, 0.158977, 0.165095, 0.169174, 0.173253, 0.178691, 0.185488, 0.189567");
                        values ("-0.0403749, -0.0628073, -0.0855444, -0.103415, -0.116057, -0.122802, -0.122934, -0.116068, -0.0994398, -0.0537078, -0.0313674, -0.0171639, -0.00729105, -0.00256672, -0.00148983");
                    }
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
                cell_rise ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.0469635, 0.0543069, 0.0633429, 0.0721296");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.0286532, 0.0375082, 0.048832, 0.0601302");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.0127916, 0.014547, 0.0166554, 0.0186649");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00128316, 0.00228807, 0.00329298");
                    values ("0.0081476, 0.010128, 0.012546, 0.0148878");
                }
                output_current_rise () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.0364101, 0.0410876, 0.0476327, 0.054498, 0.0594392, 0.06301, 0.067866, 0.0725859, 0.0800339, 0.0896099, 0.102378, 0.119402, 0.141746, 0.16409");
                        values ("0.0220462, 0.0237807, 0.0240617, 0.0228453, 0.020596, 0.0168983, 0.0112691, 0.00819585, 0.00549765, 0.00354804, 0.00208369, 0.00105547, 0.000435556, 0.000179306");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00128316");
                        index_3 ("0.0374385, 0.0424294, 0.0499157, 0.0586946, 0.066136, 0.0712749, 0.0791762, 0.0860995, 0.094834, 0.106063, 0.119788, 0.137352, 0.159715, 0.187165");
                        values ("0.04271, 0.0457364, 0.0464098, 0.0446236, 0.0410976, 0.0356612, 0.0233125, 0.0167111, 0.0116558, 0.00762712, 0.00464337, 0.00248234, 0.00111676, 0.000416596");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00228807");
                        index_3 ("0.038412, 0.0458671, 0.0579976, 0.0716762, 0.0810519, 0.09507, 0.105508, 0.118927, 0.136819, 0.157693, 0.184531, 0.217333");
                        values ("0.0581499, 0.0625458, 0.0620742, 0.0577818, 0.0510004, 0.0311571, 0.0218169, 0.0142925, 0.00823664, 0.00431514, 0.00185886, 0.000656818");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00329298");
                        index_3 ("0.0391446, 0.0478417, 0.0634966, 0.0808909, 0.092143, 0.112201, 0.127856, 0.146989, 0.169602, 0.197433, 0.233961, 0.247876");
                        values ("0.0678232, 0.0728005, 0.0716641, 0.066454, 0.0591251, 0.0346543, 0.0228169, 0.0137927, 0.00750967, 0.00348466, 0.00124864, 0.000842166");
                    }
                }
                output_current_fall () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.0143446, 0.0164153, 0.0165984, 0.0169055, 0.0176443, 0.0192106, 0.0220812, 0.0231654, 0.0243036, 0.0262954, 0.0277181, 0.0294254, 0.0314171, 0.033978, 0.0373925, 0.0425143, 0.0484896");
                        values ("-0.0426778, -0.061191, -0.0687165, -0.0785645, -0.0737605, -0.0706065, -0.070097, -0.0658335, -0.055686, -0.0353423, -0.0244493, -0.0156332, -0.0094422, -0.0052284, -0.00262545, -0.00108589, -0.000445183");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00128316");
                        index_3 ("0.0145993, 0.0165434, 0.0169254, 0.018239, 0.0206654, 0.0246083, 0.0261628, 0.028248, 0.0303711, 0.0324942, 0.0349206, 0.0379537, 0.0421999, 0.0488726, 0.0509957");
                        values ("-0.0944335, -0.133237, -0.161664, -0.1494, -0.14129, -0.142427, -0.130242, -0.0961714, -0.0621721, -0.038356, -0.0218395, -0.0111098, -0.00476246, -0.00156675, -0.00114791");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00228807");
                        index_3 ("0.0148274, 0.016587, 0.0170269, 0.0193895, 0.0224599, 0.0274376, 0.0295992, 0.0347383, 0.0377249, 0.0410433, 0.0453574, 0.0519943, 0.0546491");
                        values ("-0.142847, -0.191711, -0.23047, -0.209546, -0.199891, -0.204232, -0.183835, -0.0854205, -0.0474523, -0.0240199, -0.0102053, -0.00317248, -0.0021024");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00329298");
                        index_3 ("0.0149937, 0.016457, 0.0171887, 0.0204811, 0.0245532, 0.0299927, 0.0325535, 0.0391384, 0.0427967, 0.0471866, 0.0530954, 0.0588931");
                        values ("-0.178413, -0.226524, -0.27614, -0.250613, -0.240588, -0.247552, -0.224697, -0.0963348, -0.0509266, -0.0227886, -0.00796173, -0.00311401");
                    }
                }
            }
        }
    }
}
