test passes {}
test listed_fails {error broken}
