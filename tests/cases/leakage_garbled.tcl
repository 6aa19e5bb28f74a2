# A characterisation result whose leakage line breaks off
inputs {A B}
leakage {{state {A 0 B 0 SLEEP 1} power 1.4e-5 vpwr 2.9e-15 vpb 5.1e-15
