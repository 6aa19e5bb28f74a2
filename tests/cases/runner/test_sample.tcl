test passes {}
test fails {error broken}
test listed_fails {error broken}
test listed_passes {}
