/* Areas for the tests of benches/ratios.tcl: pg_nand2_1_s1 larger than S0, pg_nand2_1_s2 smaller, pg_nor2_1 all equal. */
library ("hd_comparison_areas") {
    cell ("pg_nand2_1_s0") {
        area : 10;
    }
    cell ("pg_nand2_1_s1") {
        area : 12.5;
    }
    cell ("pg_nand2_1_s2") {
        area : 9;
    }
    cell ("pg_nor2_1_s0") {
        area : 10;
    }
    cell ("pg_nor2_1_s1") {
        area : 10;
    }
    cell ("pg_nor2_1_s2") {
        area : 10;
    }
}
