test folder {puts [run_folder sample]}
