/* ----------------------------------------------------------------------------
   leakage_picowatt.lib    leakage_two_states.lib in picowatts
   ---------------------------------------------------------------------------- */

library ("sky130_fd_sc_hd_flowell__tt_027C_1v80") {
    leakage_power_unit : "1pW";
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        cell_leakage_power : 3250;
        leakage_power () {
            value : 2500;
            when : "!A";
        }
        leakage_power () {
            value : 4000;
            when : "A";
        }
    }
}
