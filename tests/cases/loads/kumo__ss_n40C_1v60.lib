library ("kumo__ss_n40C_1v60") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("ku_txoe_4") {
        pin ("PAD") {
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("kumo_template") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.900000, 1.400000, 20.000000", "1.000000, 1.500000, 21.000000");
                }
                cell_fall ("kumo_template") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.800000, 1.600000, 19.000000", "0.950000, 1.700000, 20.500000");
                }
            }
            timing () {
                related_pin : "OE";
                timing_type : "three_state_enable";
                cell_rise ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.900000, 1.450000, 22.000000", "1.050000, 1.600000, 23.000000", "1.400000, 2.000000, 23.500000");
                }
                cell_fall ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("1.000000, 1.480000, 19.400000", "1.130000, 1.610000, 19.500000", "1.340000, 1.810000, 19.800000");
                }
            }
            timing () {
                related_pin : "OE";
                timing_type : "three_state_disable";
                cell_rise ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.240000, 0.240000, 0.240000", "0.450000, 0.450000, 0.520000", "1.050000, 1.050000, 1.050000");
                }
                cell_fall ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.290000, 0.290000, 0.290000", "0.500000, 0.500000, 0.500000", "1.140000, 1.140000, 1.140000");
                }
            }
        }
    }
    cell ("ku_txoe_8") {
        pin ("PAD") {
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("kumo_template") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.900000, 1.400000, 20.000000", "1.000000, 1.500000, 21.000000");
                }
                cell_fall ("kumo_template") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.800000, 1.600000, 19.000000", "0.950000, 1.700000, 20.500000");
                }
            }
            timing () {
                related_pin : "OE";
                timing_type : "three_state_enable";
                cell_rise ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.900000, 1.450000, 22.000000", "1.050000, 1.600000, 23.000000", "1.400000, 2.000000, 23.500000");
                }
                cell_fall ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("1.000000, 1.480000, 19.400000", "1.130000, 1.610000, 19.500000", "1.340000, 1.810000, 19.800000");
                }
            }
            timing () {
                related_pin : "OE";
                timing_type : "three_state_disable";
                cell_rise ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.240000, 0.240000, 0.240000", "0.450000, 0.450000, 0.520000", "1.050000, 1.050000, 1.050000");
                }
                cell_fall ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.290000, 0.290000, 0.290000", "0.500000, 0.500000, 0.500000", "1.140000, 1.140000, 1.140000");
                }
            }
        }
    }
    cell ("ku_txoe_16") {
        pin ("PAD") {
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("kumo_template") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.900000, 1.400000, 20.000000", "1.000000, 1.500000, 21.000000");
                }
                cell_fall ("kumo_template") {
                    index_1 ("0.050000, 0.400000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.800000, 1.600000, 19.000000", "0.950000, 1.700000, 20.500000");
                }
            }
            timing () {
                related_pin : "OE";
                timing_type : "three_state_enable";
                cell_rise ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.900000, 1.450000, 22.000000", "1.050000, 1.600000, 23.000000", "1.400000, 2.000000, 23.500000");
                }
                cell_fall ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("1.000000, 1.480000, 19.400000", "1.130000, 1.610000, 19.500000", "1.340000, 1.810000, 19.800000");
                }
            }
            timing () {
                related_pin : "OE";
                timing_type : "three_state_disable";
                cell_rise ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.240000, 0.240000, 0.240000", "0.450000, 0.450000, 0.520000", "1.050000, 1.050000, 1.050000");
                }
                cell_fall ("kumo_enable_template") {
                    index_1 ("0.050000, 0.400000, 1.500000");
                    index_2 ("0.500000, 1.000000, 20.000000");
                    values ("0.290000, 0.290000, 0.290000", "0.500000, 0.500000, 0.500000", "1.140000, 1.140000, 1.140000");
                }
            }
        }
    }
    cell ("ku_rxen_1") {
        pin ("Y") {
            timing () {
                related_pin : "PAD";
                timing_type : "combinational";
                cell_rise ("kumo_template") {
                    index_1 ("0.050000, 0.500000");
                    index_2 ("0.001000, 0.010000, 0.200000");
                    values ("0.300000, 0.350000, 1.900000", "0.400000, 0.450000, 2.000000");
                }
                cell_fall ("kumo_template") {
                    index_1 ("0.050000, 0.500000");
                    index_2 ("0.001000, 0.010000, 0.200000");
                    values ("0.280000, 0.370000, 1.800000", "0.380000, 0.470000, 1.950000");
                }
            }
        }
    }
    cell ("ku_rxen_2") {
        pin ("Y") {
            timing () {
                related_pin : "PAD";
                timing_type : "combinational";
                cell_rise ("kumo_template") {
                    index_1 ("0.050000, 0.500000");
                    index_2 ("0.001000, 0.010000, 0.200000");
                    values ("0.300000, 0.350000, 1.900000", "0.400000, 0.450000, 2.000000");
                }
                cell_fall ("kumo_template") {
                    index_1 ("0.050000, 0.500000");
                    index_2 ("0.001000, 0.010000, 0.200000");
                    values ("0.280000, 0.370000, 1.800000", "0.380000, 0.470000, 1.950000");
                }
            }
        }
    }
}
