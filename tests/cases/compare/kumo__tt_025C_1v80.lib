library ("kumo__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_map ("VPWR", 1.8);
    cell ("ku_small") {
        area : 10.0000;
        leakage_power () {
            value : 2.5;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("kumo_template") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.001000, 0.200000");
                    values ( \
                        "0.100000, 1.000000", \
                        "0.150000, 1.200000" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kumo_template_power") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.001000, 0.200000");
                    values ( \
                        "0.100000, 1.000000", \
                        "0.150000, 1.200000" \
                    );
                }
            }
        }
    }
}
