source [file join $root tests bench_generators.tcl]

test leakage_bench_deck_is_generated {
    bench_generators::deck_is_generated leakage
}

test leakage_bench_refuses_bad_descriptions {
    bench_generators::refuses_bad_descriptions leakage
}
