test unbalanced {
