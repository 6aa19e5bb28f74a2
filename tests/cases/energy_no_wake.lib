/* S1 without the wake-up energy of Y from SLEEP; S2 with a SLEEP fall_power of six entries. */
library ("energy_no_wake") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("pg_nand2_1_s1") {
        pin ("SLEEP") {
            direction : input;
            internal_power () {
                rise_power ("pin_energy") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.005, -0.005, -0.005, -0.005, -0.005, -0.005, -0.005");
                }
                fall_power ("pin_energy") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005");
                }
            }
        }
        pin ("Y") {
            direction : output;
            internal_power () {
                related_pin : "A";
                rise_power ("energy") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", \
                        "1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", "1, 1, 1, 1, 1, 1, 1", \
                        "1, 1, 1, 1, 1, 1, 1");
                }
            }
        }
    }
    cell ("pg_nand2_1_s2") {
        pin ("SLEEP") {
            direction : input;
            internal_power () {
                rise_power ("pin_energy") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.005, -0.005, -0.005, -0.005, -0.005, -0.005, -0.005");
                }
                fall_power ("pin_energy") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743");
                    values ("0.005, 0.005, 0.005, 0.005, 0.005, 0.005");
                }
            }
        }
        pin ("Y") {
            direction : output;
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy") {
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
