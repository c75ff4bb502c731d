/* Test case of tests/test_datasheet.py: an inverter whose tables are planes in slew and load, so that every
   point inside them has a figure by hand, and a tie cell. */
library ("kumo__ss_n40C_1v60") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_temperature : -40;
    nom_voltage : 1.6;
    cell ("ku_inv_4") {
        area : 19.8832;
        leakage_power () {
            value : 0.0004;
            when : "!A";
        }
        leakage_power () {
            value : 0.0006;
            when : "A";
        }
        cell_leakage_power : 0.0005;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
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
                    values ("0.040500, 0.637500", \
                            "0.258000, 0.855000");
                }
                rise_transition ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.023250, 0.918750", \
                            "0.132000, 1.027500");
                }
                cell_fall ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.030750, 0.478500", \
                            "0.204750, 0.652500");
                }
                fall_transition ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.018750, 0.765000", \
                            "0.105750, 0.852000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.001648, 0.003240", \
                            "0.002808, 0.004400");
                }
                fall_power ("inv_template") {
                    index_1 ("0.050000, 1.500000");
                    index_2 ("0.001000, 0.200000");
                    values ("0.001488, 0.003080", \
                            "0.002648, 0.004240");
                }
            }
        }
    }
    cell ("ku_tiehl") {
        area : 9.9416;
        cell_leakage_power : 0.0003;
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
