# The cell list of the block's cell check cases.
[library]
cells = ["pg_nand2_1_s0", "pg_nand2_1_s1", "pg_nand2_1_s2", "pg_sleeptie_1"]
