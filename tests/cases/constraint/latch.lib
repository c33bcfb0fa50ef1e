/* ----------------------------------------------------------------------------
 * latch.lib    Constraint groups of lpflow_inputisolatch_1, for read-back tests
 * --------------------------------------------------------------------------*/
library ("constraint_case") {
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("flowell_constraint") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.00625, 0.110726, 0.171761", \
                            "-0.15153, -0.062077, -0.000505", \
                            "-0.322428, -0.249219, -0.193221");
                }
                fall_constraint ("flowell_constraint") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.3, 0.4, 0.6", \
                            "0.2, 0.3, 0.5", \
                            "0.1, 0.2, 0.4");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("flowell_constraint") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.01, -0.1, -0.2", \
                            "0.18, 0.07, -0.02", \
                            "0.36, 0.26, 0.17");
                }
                fall_constraint ("flowell_constraint") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.132812, -0.28833, -0.508057", \
                            "-0.042651, -0.191748, -0.402783", \
                            "0.047681, -0.081799, -0.282981");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                rise_constraint ("flowell_pulse") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.168229, 0.159737, 0.128114");
                }
            }
        }
    }
}
