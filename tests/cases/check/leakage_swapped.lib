/* ----------------------------------------------------------------------------
   leakage_swapped.lib    The two values of leakage_two_states.lib swapped
   ---------------------------------------------------------------------------- */

library ("sky130_fd_sc_hd_flowell__tt_027C_1v80") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        cell_leakage_power : 3.25;
        leakage_power () {
            value : 4.0;
            when : "!A";
        }
        leakage_power () {
            value : 2.5;
            when : "A";
        }
    }
}
