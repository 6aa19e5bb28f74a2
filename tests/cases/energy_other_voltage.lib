/* A library at 1.6 V, not at the 1.8 V of the deck. */
library ("energy_other_voltage") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.6;
    nom_temperature : 25;
}
