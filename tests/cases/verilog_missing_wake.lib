/* The tt Liberty cut down to the delay tables, with no arc from SLEEP in pg_nand2_1_s1. */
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
    cell ("pg_nand2_1_s1") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.0382293, 0.0510737, 0.0833951, 0.164881, 0.375779, 0.929334, 2.38592", \
                        "0.0404555, 0.0529494, 0.0854824, 0.167812, 0.379493, 0.933098, 2.38963", \
                        "0.0500209, 0.0612125, 0.092737, 0.175263, 0.38786, 0.942256, 2.39828", \
                        "0.0702608, 0.0842678, 0.114715, 0.195379, 0.407917, 0.963159, 2.42016", \
                        "0.0976198, 0.117956, 0.1619, 0.248298, 0.45765, 1.01214, 2.46987", \
                        "0.138363, 0.165943, 0.227568, 0.351697, 0.581545, 1.1299, 2.58524", \
                        "0.207349, 0.243702, 0.325378, 0.496163, 0.823949, 1.41672, 2.85906");
                }
                cell_fall ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.0219528, 0.0266716, 0.0386053, 0.0692053, 0.149015, 0.359036, 0.911661", \
                        "0.0260876, 0.0308906, 0.0430314, 0.0738881, 0.153908, 0.363727, 0.916267", \
                        "0.0351205, 0.0408715, 0.0533184, 0.084409, 0.164707, 0.374756, 0.926674", \
                        "0.0462236, 0.0550969, 0.0736926, 0.108784, 0.189205, 0.399526, 0.951958", \
                        "0.0571877, 0.0706354, 0.0990322, 0.152657, 0.246255, 0.456372, 1.00911", \
                        "0.0631203, 0.083222, 0.125685, 0.206705, 0.348828, 0.588804, 1.14059", \
                        "0.0489751, 0.0790253, 0.142356, 0.263346, 0.477183, 0.838241, 1.44647");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.056889, 0.0690222, 0.100282, 0.181015, 0.391646, 0.944782, 2.40156", \
                        "0.0592905, 0.071551, 0.103117, 0.184289, 0.395299, 0.94839, 2.40508", \
                        "0.0677167, 0.079736, 0.11121, 0.192655, 0.404155, 0.957907, 2.41376", \
                        "0.0916806, 0.103296, 0.133115, 0.21378, 0.425199, 0.979362, 2.43577", \
                        "0.130195, 0.147031, 0.18537, 0.266924, 0.476061, 1.02933, 2.48599", \
                        "0.184929, 0.208442, 0.262991, 0.37782, 0.600582, 1.1483, 2.60231", \
                        "0.271896, 0.303624, 0.37652, 0.536079, 0.851255, 1.43613, 2.87746");
                }
                cell_fall ("delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.0262913, 0.0309205, 0.0427314, 0.0732408, 0.152974, 0.362953, 0.915556", \
                        "0.0305102, 0.0352703, 0.0472999, 0.0780404, 0.15806, 0.367792, 0.920526", \
                        "0.0386576, 0.0439619, 0.0563309, 0.0873886, 0.167642, 0.377848, 0.931808", \
                        "0.0506599, 0.0579411, 0.0738839, 0.107808, 0.188581, 0.399097, 0.951895", \
                        "0.0640281, 0.0753294, 0.0993582, 0.145693, 0.235906, 0.447373, 1.00086", \
                        "0.0722598, 0.0901349, 0.127726, 0.198779, 0.323549, 0.557269, 1.11249", \
                        "0.0593669, 0.0874751, 0.146265, 0.256591, 0.447015, 0.767185, 1.36717");
                }
            }
        }
    }
}
