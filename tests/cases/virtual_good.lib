/* Case: f_s1 slower and g_s1 faster than its S0, g_s1 before g_s0, a SLEEP arc in f_s1, middle entries at row 2 of 3 and column 3 of 5 */
library ("virtual_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("f_s0") {
        area : 10;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("1, 1.01, 1.02, 1.03, 1.04", \
                        "1.1, 1.11, 0.1, 1.13, 1.14", \
                        "1.2, 1.21, 1.22, 1.23, 1.24");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                        "2.1, 2.11, 0.08, 2.13, 2.14", \
                        "2.2, 2.21, 2.22, 2.23, 2.24");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("1, 1.01, 1.02, 1.03, 1.04", \
                        "1.1, 1.11, 0.12, 1.13, 1.14", \
                        "1.2, 1.21, 1.22, 1.23, 1.24");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                        "2.1, 2.11, 0.1, 2.13, 2.14", \
                        "2.2, 2.21, 2.22, 2.23, 2.24");
                }
            }
        }
    }
    cell ("f_s1") {
        area : 10;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("1, 1.01, 1.02, 1.03, 1.04", \
                        "1.1, 1.11, 0.18, 1.13, 1.14", \
                        "1.2, 1.21, 1.22, 1.23, 1.24");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                        "2.1, 2.11, 0.11, 2.13, 2.14", \
                        "2.2, 2.21, 2.22, 2.23, 2.24");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("1, 1.01, 1.02, 1.03, 1.04", \
                        "1.1, 1.11, 0.16, 1.13, 1.14", \
                        "1.2, 1.21, 1.22, 1.23, 1.24");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                        "2.1, 2.11, 0.09, 2.13, 2.14", \
                        "2.2, 2.21, 2.22, 2.23, 2.24");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_type : combinational_rise;
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("4, 4.01, 4.02, 4.03, 4.04", \
                        "4.1, 4.11, 5, 4.13, 4.14", \
                        "4.2, 4.21, 4.22, 4.23, 4.24");
                }
            }
        }
    }
    cell ("g_s1") {
        area : 4;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("1, 1.01, 1.02, 1.03, 1.04", \
                        "1.1, 1.11, 0.2, 1.13, 1.14", \
                        "1.2, 1.21, 1.22, 1.23, 1.24");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                        "2.1, 2.11, 0.1, 2.13, 2.14", \
                        "2.2, 2.21, 2.22, 2.23, 2.24");
                }
            }
        }
    }
    cell ("g_s0") {
        area : 4;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("1, 1.01, 1.02, 1.03, 1.04", \
                        "1.1, 1.11, 0.3, 1.13, 1.14", \
                        "1.2, 1.21, 1.22, 1.23, 1.24");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                        "2.1, 2.11, 0.2, 2.13, 2.14", \
                        "2.2, 2.21, 2.22, 2.23, 2.24");
                }
            }
        }
    }
}
