library ("sky130_fd_sc_hd_flowell__tt_027C_1v80") {
    comment : "Cut of a library written by flowell characterise and flowell merge: one cell, one slew and four loads, for the unit tests of flowell playback; its receiver tables are those that flowell characterise measured over the input ramp and then left out of the library.";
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
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        cell_leakage_power : 0.00281196;
        leakage_power () {
            value : 0.00281198;
            when : "!A";
        }
        leakage_power () {
            value : 0.00281195;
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
            capacitance : 0.00164202;
            rise_capacitance : 0.00164201;
            fall_capacitance : 0.00164204;
            max_transition : 1.5;
            receiver_capacitance () {
                receiver_capacitance1_rise ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    values ("0.00134697, 0.00140385, 0.00147357, 0.00154203, 0.00160341, 0.00163815, 0.00166661, 0.00171901, 0.00175833");
                }
                receiver_capacitance1_fall ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    values ("0.00124368, 0.00127451, 0.00129532, 0.00130866, 0.00131677, 0.00132073, 0.00132306, 0.00132588, 0.00132734");
                }
                receiver_capacitance2_rise ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    values ("0.00145105, 0.001563, 0.00177505, 0.00173507, 0.0016762, 0.00164436, 0.0016162, 0.00156426, 0.00152514");
                }
                receiver_capacitance2_fall ("flowell_receiver") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    values ("0.00141928, 0.00146414, 0.00157102, 0.00183193, 0.00194108, 0.00195646, 0.00195611, 0.00195513, 0.00195448");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.13093;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00126468, 0.00319885, 0.00809106");
                    values ("0.0348646, 0.0432139, 0.0624325, 0.108421");
                }
                rise_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00126468, 0.00319885, 0.00809106");
                    values ("0.0135731, 0.0234296, 0.0488126, 0.113276");
                }
                cell_fall ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00126468, 0.00319885, 0.00809106");
                    values ("0.0445739, 0.0499665, 0.0604456, 0.0823267");
                }
                fall_transition ("flowell_delay") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00126468, 0.00319885, 0.00809106");
                    values ("0.0093525, 0.0136462, 0.0238528, 0.0495053");
                }
                output_current_rise () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.0335386, 0.0355171, 0.0374519, 0.0398113, 0.0422078, 0.0447426, 0.0464118, 0.0500208, 0.0521845, 0.0535438, 0.0551707, 0.0571732, 0.0597636, 0.0634201, 0.068026, 0.0742706, 0.0805142, 0.0841673");
                        values ("0.0408051, 0.045297, 0.0473844, 0.0476103, 0.0459945, 0.0423593, 0.0381582, 0.0240483, 0.0179875, 0.0152198, 0.012576, 0.0100105, 0.00749005, 0.00499051, 0.0029975, 0.00149887, 0.00074953, 0.000499718");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00126468");
                        index_3 ("0.0351133, 0.0383489, 0.0431826, 0.049801, 0.0552358, 0.0594231, 0.0650066, 0.0689443, 0.0744218, 0.0782495, 0.086473, 0.095395, 0.107889, 0.113031");
                        values ("0.0632002, 0.069493, 0.0707138, 0.0661085, 0.0588762, 0.0489879, 0.0331694, 0.0250628, 0.0170056, 0.0129104, 0.00702642, 0.00355786, 0.00134511, 0.000898204");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00319885");
                        index_3 ("0.0368742, 0.0416151, 0.0514613, 0.0688999, 0.0806655, 0.092539, 0.106183, 0.116431, 0.123478, 0.13845, 0.154554, 0.177006, 0.186231");
                        values ("0.0809923, 0.0874578, 0.08663, 0.0777538, 0.0682641, 0.0519138, 0.0334398, 0.0232363, 0.0178171, 0.00981087, 0.00499763, 0.00189588, 0.00126683");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00809106");
                        index_3 ("0.0382397, 0.0451138, 0.0715752, 0.116754, 0.144909, 0.207918, 0.23535, 0.267659, 0.302317, 0.350567, 0.370382");
                        values ("0.0910293, 0.0974835, 0.0939065, 0.0826672, 0.0715588, 0.0329544, 0.0208338, 0.0115198, 0.0058783, 0.00223227, 0.00149189");
                    }
                }
                output_current_fall () {
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.0439276, 0.0446608, 0.0457187, 0.0481403, 0.051017, 0.0536452, 0.055485, 0.0566349, 0.0599415, 0.0609214, 0.0623158, 0.0641766, 0.0658329, 0.0671919, 0.0717497, 0.075716");
                        values ("-0.0300741, -0.0337068, -0.0414679, -0.050803, -0.05805, -0.061183, -0.0603905, -0.055862, -0.026293, -0.0198258, -0.0129091, -0.00705885, -0.00409197, -0.00265161, -0.000795215, -0.000412938");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00126468");
                        index_3 ("0.0456208, 0.0480276, 0.0508052, 0.0538505, 0.057214, 0.0599158, 0.0620852, 0.0632118, 0.0650884, 0.0675504, 0.0700389, 0.0719582, 0.0743894, 0.0763852, 0.0801192, 0.0846358");
                        values ("-0.0574567, -0.074915, -0.0881425, -0.098006, -0.104252, -0.105777, -0.103105, -0.0982264, -0.0822296, -0.0567667, -0.0358419, -0.0241363, -0.0141707, -0.00903117, -0.00391487, -0.00154569");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00319885");
                        index_3 ("0.0473845, 0.0500773, 0.0537884, 0.058113, 0.063075, 0.0687789, 0.073529, 0.0764845, 0.0797177, 0.085383, 0.0898398, 0.093228, 0.097403, 0.103029, 0.10873, 0.112142");
                        values ("-0.0859358, -0.106164, -0.125282, -0.139812, -0.149128, -0.152522, -0.149322, -0.141674, -0.123618, -0.0796622, -0.0509382, -0.0349097, -0.0212735, -0.0106106, -0.00518828, -0.0033895");
                    }
                    vector ("flowell_current") {
                        reference_time : 0.0083333;
                        index_1 ("0.01");
                        index_2 ("0.00809106");
                        index_3 ("0.0486737, 0.0539366, 0.0587355, 0.065161, 0.0731444, 0.0828528, 0.094625, 0.102784, 0.1093, 0.116702, 0.126404, 0.13609, 0.143419, 0.152387, 0.164297, 0.176056, 0.182905");
                        values ("-0.105296, -0.140844, -0.161087, -0.177172, -0.186087, -0.187725, -0.182303, -0.173689, -0.160129, -0.133148, -0.0926038, -0.059402, -0.0409105, -0.0251779, -0.0128193, -0.00646186, -0.00431768");
                    }
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("flowell_power") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00126468, 0.00319885, 0.00809106");
                    values ("0.00256823, 0.00276786, 0.00299207, 0.00312285");
                }
                fall_power ("flowell_power") {
                    index_1 ("0.01");
                    index_2 ("0.0005, 0.00126468, 0.00319885, 0.00809106");
                    values ("0.0077601, 0.00795385, 0.00815345, 0.00825944");
                }
            }
        }
    }
}
