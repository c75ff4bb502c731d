/* Test case of tests/test_datasheet.py: an inverter whose tables are planes in slew and load, so that every
   point inside them has a figure by hand, and a tie cell. */
library ("kumo__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_temperature : 25;
    nom_voltage : 1.8;
    cell ("ku_inv_4") {
        area : 19.8832;
        leakage_power () {
            value : 0.004;
            when : "!A";
        }
        leakage_power () {
            value : 0.006;
            when : "A";
        }
        cell_leakage_power : 0.005;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.027000, 0.425000", \
                            "0.172000, 0.570000");
                }
                rise_transition ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.015500, 0.612500", \
                            "0.088000, 0.685000");
                }
                cell_fall ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.020500, 0.319000", \
                            "0.136500, 0.435000");
                }
                fall_transition ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.012500, 0.510000", \
                            "0.070500, 0.568000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.002060, 0.004050", \
                            "0.003510, 0.005500");
                }
                fall_power ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.001860, 0.003850", \
                            "0.003310, 0.005300");
                }
            }
        }
    }
    cell ("ku_tiehl") {
        area : 9.9416;
        cell_leakage_power : 0.003;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
}
