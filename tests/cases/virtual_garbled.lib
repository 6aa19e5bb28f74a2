/* Case: a file that ends inside f_s1 */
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
                