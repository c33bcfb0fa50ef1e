library ("sky130_fd_sc_hd_flowell__tt_027C_1v80") {
    comment : "Timing groups of the latch at one slew and three loads, written from the records of its flowell timing sessions with flowell's own delay, transition and output current measurement, for the unit tests of flowell playback; its input pins carry no receiver_capacitance group.";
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
    output_current_template ("flowell_current") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }
    lu_table_template ("flowell_receiver") {
        variable_1 : input_net_transition;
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
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632;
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
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "SLEEP_B";
                cell_rise ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.0894747, 0.166182, 1.29237");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.0207463, 0.106244, 1.70376");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.209976, 0.28942, 0.816503");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.035168, 0.08127, 0.696904");
                }
                output_current_rise () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.0767951, 0.0804214, 0.084773, 0.0894149, 0.093761, 0.097828, 0.101802, 0.104355, 0.106531, 0.110157, 0.113058, 0.11741, 0.122844, 0.129019, 0.136992, 0.148596, 0.163827");
                        values ("0.00786925, 0.0145223, 0.019997, 0.0244111, 0.0271101, 0.0282508, 0.0277542, 0.025958, 0.0224706, 0.01473, 0.0107349, 0.0069831, 0.00398249, 0.00206017, 0.00093552, 0.000396676, 0.000190072");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00900162");
                        index_3 ("0.0867167, 0.097211, 0.110329, 0.126071, 0.147059, 0.168048, 0.191313, 0.210026, 0.24938, 0.272992, 0.299228, 0.328088, 0.362194, 0.401548");
                        values ("0.0461725, 0.069846, 0.0877632, 0.096699, 0.102345, 0.100995, 0.0929516, 0.0808706, 0.0465724, 0.0304546, 0.0180329, 0.0097321, 0.00455625, 0.00186193");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.162058");
                        index_3 ("0.108436, 0.148622, 0.241114, 0.978145, 1.51494, 1.91679, 2.72051, 3.16255, 3.64478, 4.20738, 4.93072");
                        values ("0.0938241, 0.122474, 0.130806, 0.116788, 0.102816, 0.0864169, 0.0427966, 0.0251934, 0.0132993, 0.00604992, 0.00213221");
                    }
                }
                output_current_fall () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.170709, 0.180086, 0.18665, 0.194152, 0.204467, 0.21547, 0.226494, 0.234474, 0.238225, 0.246636, 0.251377, 0.257918, 0.267295, 0.283236");
                        values ("-0.0018362, -0.00365897, -0.0063538, -0.0099648, -0.0133295, -0.0156405, -0.0168194, -0.0165716, -0.014974, -0.005444, -0.00247441, -0.00066759, -0.000123275, -8.36955e-05");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00900162");
                        index_3 ("0.190813, 0.219064, 0.259675, 0.284676, 0.305584, 0.321677, 0.332069, 0.342664, 0.358555, 0.371111, 0.386806, 0.402698");
                        values ("-0.0205035, -0.0493347, -0.0899986, -0.118152, -0.134119, -0.138728, -0.130646, -0.101944, -0.0533368, -0.0278698, -0.0112889, -0.00431485");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.162058");
                        index_3 ("0.228049, 0.324511, 0.388195, 0.471811, 0.605689, 0.854695, 1.02893, 1.13669, 1.41868, 1.56537, 1.71633, 1.90433, 2.10799");
                        values ("-0.0667029, -0.202833, -0.248761, -0.269736, -0.271943, -0.256928, -0.238515, -0.213325, -0.10095, -0.0594563, -0.0327936, -0.0150366, -0.00630981");
                    }
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.134707, 0.211229, 1.33722");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.020767, 0.106316, 1.70377");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.204162, 0.283539, 0.809641");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.035172, 0.081234, 0.696905");
                }
                output_current_rise () {
                    vector ("flowell_current") {
                        reference_time : 0.0083338;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.121981, 0.125615, 0.129976, 0.134638, 0.13899, 0.14306, 0.147039, 0.149602, 0.151782, 0.155417, 0.158324, 0.162685, 0.168007, 0.174099, 0.181584, 0.192967, 0.209205");
                        values ("0.0077885, 0.0144572, 0.0199439, 0.0243789, 0.0270839, 0.028223, 0.0277229, 0.025933, 0.0224292, 0.0146539, 0.0107437, 0.0070158, 0.00403872, 0.00208588, 0.000973885, 0.000408042, 0.000188074");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083338;
                        index_1 ("0.01");
                        index_2 ("0.00900162");
                        index_3 ("0.131618, 0.142117, 0.155242, 0.168366, 0.19199, 0.212989, 0.233988, 0.252362, 0.296985, 0.320609, 0.346857, 0.375731, 0.412479, 0.446603");
                        values ("0.045484, 0.0693524, 0.0876989, 0.0957097, 0.102156, 0.100944, 0.0940561, 0.0830031, 0.044604, 0.0289967, 0.0170918, 0.00919569, 0.00404887, 0.00186195");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083338;
                        index_1 ("0.01");
                        index_2 ("0.162058");
                        index_3 ("0.153248, 0.193434, 0.273806, 0.960917, 1.51958, 1.93124, 2.76535, 3.2074, 3.68963, 4.25224, 4.97559");
                        values ("0.0937483, 0.122275, 0.130898, 0.11813, 0.104083, 0.0879265, 0.0427974, 0.0251935, 0.0132995, 0.00604992, 0.00213221");
                    }
                }
                output_current_fall () {
                    vector ("flowell_current") {
                        reference_time : 0.0083338;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.164893, 0.174259, 0.180816, 0.188309, 0.198613, 0.209657, 0.220682, 0.228702, 0.232333, 0.240812, 0.245569, 0.252003, 0.261369, 0.277293");
                        values ("-0.0018367, -0.0036566, -0.00634435, -0.00995375, -0.0133167, -0.0156381, -0.0168178, -0.0165705, -0.0150476, -0.00545265, -0.0024467, -0.00069843, -0.000125332, -8.15065e-05");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083338;
                        index_1 ("0.01");
                        index_2 ("0.00900162");
                        index_3 ("0.185297, 0.252277, 0.280479, 0.301631, 0.318722, 0.328071, 0.35451, 0.368611, 0.384475, 0.396814");
                        values ("-0.0208721, -0.0883721, -0.119733, -0.135133, -0.13803, -0.126983, -0.0487921, -0.0230877, -0.00912557, -0.00431504");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083338;
                        index_1 ("0.01");
                        index_2 ("0.162058");
                        index_3 ("0.2212, 0.317656, 0.381337, 0.464951, 0.598828, 0.847847, 1.02207, 1.12984, 1.41183, 1.55852, 1.70949, 1.89748, 2.10114");
                        values ("-0.066746, -0.202838, -0.248769, -0.269739, -0.271943, -0.256924, -0.238515, -0.213322, -0.100941, -0.0594534, -0.0327926, -0.0150371, -0.00630983");
                    }
                }
            }
        }
    }
}
