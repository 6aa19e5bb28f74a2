test kit_nokit_is_refused {
    set copy [run_folder kit]
    lassign [run $root git -C $root ls-files] status files
    if {$status != 0} {
        error "git ls-files: $files"
    }
    foreach file [split $files \n] {
        if {[file exists [file join $root $file]]} {
            file mkdir [file join $copy [file dirname $file]]
            file copy [file join $root $file] [file join $copy $file]
        }
    }
    lassign [run $copy make PDK=nokit build/mag/pg_nand2_1_s1.mag] status output
    if {$status == 0} {
        error "make exited with 0"
    }
    if {![string match "*nokit*" $output]} {
        error "the message names no nokit: $output"
    }
    if {[file exists [file join $copy build mag pg_nand2_1_s1.mag]]} {
        error "make wrote build/mag/pg_nand2_1_s1.mag"
    }
}
