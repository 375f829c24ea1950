library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
    }
}
