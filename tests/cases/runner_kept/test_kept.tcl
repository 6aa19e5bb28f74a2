test kept {
    run_folder sample
    error broken
}
