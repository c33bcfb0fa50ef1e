/* ----------------------------------------------------------------------------
   unterminated_string.lib    Library whose comment string never closes
   ---------------------------------------------------------------------------- */

library ("sky130_fd_sc_hd_flowell__tt_027C_1v80") {
    delay_model : "table_lookup";
    comment : "open;
    time_unit : 1ns;
}
