/* The tt Liberty cut down to the delay tables of pg_nand2_1_s0 with no arc from B. */
library ("vuvia__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("pg_nand2_1_s0") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.020797, 0.0258302, 0.038397, 0.070135, 0.152307, 0.368261, 0.93699", \
                        "0.0253828, 0.030297, 0.0428922, 0.0748937, 0.157409, 0.373176, 0.94166", \
                        "0.0357174, 0.0416705, 0.0542025, 0.0861414, 0.168957, 0.385123, 0.952536", \
                        "0.0498799, 0.0591726, 0.0782294, 0.113359, 0.195912, 0.412391, 0.980585", \
                        "0.0685813, 0.0826064, 0.112147, 0.166764, 0.259757, 0.475569, 1.04411", \
                        "0.0948569, 0.114692, 0.157687, 0.241163, 0.385355, 0.623708, 1.19064", \
                        "0.134103, 0.161539, 0.221713, 0.341738, 0.561414, 0.926219, 1.53279");
                }
                cell_fall ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.0213976, 0.026112, 0.0380577, 0.0686721, 0.148474, 0.358431, 0.911147", \
                        "0.0252166, 0.0299844, 0.0421018, 0.0729662, 0.15299, 0.362757, 0.915361", \
                        "0.0337961, 0.0396161, 0.0520989, 0.0831246, 0.163428, 0.37348, 0.925372", \
                        "0.0446089, 0.0534719, 0.0720959, 0.107367, 0.18769, 0.398028, 0.950469", \
                        "0.056457, 0.0696267, 0.0976552, 0.151018, 0.244758, 0.454758, 1.00752", \
                        "0.0667762, 0.0858902, 0.126734, 0.206151, 0.34739, 0.58732, 1.13896", \
                        "0.067381, 0.0945162, 0.153517, 0.268799, 0.478244, 0.83728, 1.44512");
                }
            }
        }
    }
}
