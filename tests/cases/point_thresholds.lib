/* A library whose slews run from 10 to 90 %, not from 20 to 80 % as in the decks. */
library ("point_thresholds") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    cell ("pg_nand2_1_s1") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", \
                        "1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", \
                        "1, 1, 1, 1, 1, 1, 1");
                }
            }
        }
    }
}
