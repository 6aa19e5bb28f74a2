/* The tt Liberty cut down to the delay tables of pg_nand2_1_s0 with no cell_fall from A. */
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
            }
            timing () {
                related_pin : "B";
                cell_rise ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.0275616, 0.0323802, 0.0446773, 0.0762644, 0.158433, 0.374309, 0.94314", \
                        "0.0321552, 0.0370122, 0.049402, 0.0811395, 0.163515, 0.379146, 0.947758", \
                        "0.0438975, 0.0486419, 0.0609324, 0.0926958, 0.175233, 0.391246, 0.958661", \
                        "0.0636304, 0.0710302, 0.0872908, 0.120205, 0.202532, 0.418686, 0.986728", \
                        "0.090605, 0.101998, 0.127279, 0.176998, 0.266752, 0.482227, 1.05041", \
                        "0.127986, 0.144431, 0.181915, 0.258339, 0.395945, 0.630835, 1.19734", \
                        "0.184543, 0.207211, 0.259658, 0.37007, 0.579786, 0.936707, 1.53996");
                }
                cell_fall ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.0257597, 0.0303823, 0.0421983, 0.0727101, 0.152433, 0.362349, 0.915044", \
                        "0.0297119, 0.0344184, 0.0464071, 0.0771361, 0.157146, 0.36682, 0.919622", \
                        "0.0376513, 0.0428834, 0.0551717, 0.0861424, 0.166379, 0.376582, 0.930511", \
                        "0.0495609, 0.0567473, 0.0725599, 0.106425, 0.187102, 0.397617, 0.950413", \
                        "0.0630642, 0.0742494, 0.098103, 0.14423, 0.234383, 0.445781, 0.999268", \
                        "0.0731318, 0.0906095, 0.127513, 0.197778, 0.322088, 0.555727, 1.11086", \
                        "0.0716308, 0.0974715, 0.153186, 0.259528, 0.447057, 0.766022, 1.3657");
                }
            }
        }
    }
}
