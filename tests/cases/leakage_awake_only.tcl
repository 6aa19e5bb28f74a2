# A characterisation result with no state of SLEEP high
inputs {A B}
leakage {{state {A 0 B 0 SLEEP 0} power 1.8e-5} {state {A 0 B 1 SLEEP 0} power 2.0e-4} {state {A 1 B 0 SLEEP 0} power 1.6e-4} {state {A 1 B 1 SLEEP 0} power 1.0}}
