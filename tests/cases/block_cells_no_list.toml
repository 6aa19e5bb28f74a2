# A library without its cell list.
[library]
layout = "build/mag/{cell}.mag"
