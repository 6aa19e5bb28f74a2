# A configuration without simulator options.
include = "signoff/vuvia.limits.toml"

[library]
cells = ["pg_nand2_1_s1"]
