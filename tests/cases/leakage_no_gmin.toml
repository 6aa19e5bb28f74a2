# A configuration whose simulator options set no gmin
include = "signoff/vuvia.limits.toml"
name = "vuvia"

[spice]
options = "reltol=1e-4"
