/* Case: the cell_fall table of f_s1 has four slews */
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
        }
    }
    cell ("f_s1") {
        area : 10;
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
                        "1.1, 1.11, 0.16, 1.13, 1.14", \
                        "1.2, 1.21, 1.22, 1.23, 1.24");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("2.0, 2.01, 2.02, 2.03, 2.04", \
                        "2.1, 2.11, 0.09, 2.13, 2.14", \
                        "2.2, 2.21, 2.22, 2.23, 2.24", \
                        "2.3, 2.31, 2.32, 2.33, 2.34");
                }
            }
        }
    }
}
