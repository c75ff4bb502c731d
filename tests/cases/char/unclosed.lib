library ("kumo__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("ku_txoe_8") {
        area : 54.6788;
