/* Test case of tests/test_datasheet.py: an inverter whose tables are planes in slew and load, so that every
   point inside them has a figure by hand, and a tie cell. */
library ("kumo__ff_100C_1v95") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_temperature : 100;
    nom_voltage : 1.95;
    cell ("ku_inv_4") {
        area : 19.8832;
        leakage_power () {
            value : 0.2;
            when : "!A";
        }
        leakage_power () {
            value : 0.3;
            when : "A";
        }
        cell_leakage_power : 0.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.0022;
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
                    values ("0.020250, 0.318750", \
                            "0.129000, 0.427500");
                }
                rise_transition ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.011625, 0.459375", \
                            "0.066000, 0.513750");
                }
                cell_fall ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.015375, 0.239250", \
                            "0.102375, 0.326250");
                }
                fall_transition ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.009375, 0.382500", \
                            "0.052875, 0.426000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.002678, 0.005265", \
                            "0.004563, 0.007150");
                }
                fall_power ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.002418, 0.005005", \
                            "0.004303, 0.006890");
                }
            }
        }
    }
    cell ("ku_tiehl") {
        area : 9.9416;
        cell_leakage_power : 0.15;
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
