library ("sky130_fd_sc_hd_flowell__tt_027C_1v80") {
    capacitive_load_unit (1.0, "pf");
    power_lut_template ("flowell_power") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        pin ("D") {
            direction : input;
        }
        pin ("SLEEP_B") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            internal_power () {
                related_pin : "D";
                when : "SLEEP_B";
                rise_power ("flowell_power") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.0071, 0.0072, 0.0073", "0.0111, 0.0119566, 0.0131", "0.0211, 0.0212, 0.0213");
                }
                fall_power ("flowell_power") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.0081, 0.0082, 0.0083", "0.0141, 0.0158507, 0.0171", "0.0231, 0.0232, 0.0233");
                }
            }
            internal_power () {
                related_pin : "SLEEP_B";
                rise_power ("flowell_power") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.0091, 0.0092, 0.0093", "0.0151, 0.0172336, 0.0191", "0.0251, 0.0252, 0.0253");
                }
                fall_power ("flowell_power") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.0101, 0.0102, 0.0103", "0.0131, 0.016263, 0.0181", "0.0261, 0.0262, 0.0263");
                }
            }
        }
    }
}
