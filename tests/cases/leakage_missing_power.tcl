# A characterisation result whose state A1B0 with SLEEP high has no power
inputs {A B}
leakage {{state {A 0 B 0 SLEEP 1} power 1.4e-5} {state {A 0 B 1 SLEEP 1} power 5.0e-5} {state {A 1 B 0 SLEEP 1} vpwr 3.1e-15} {state {A 1 B 1 SLEEP 1} power 4.9e-3}}
