# Size cases of the primitives; each case is one cell, gc_<primitive>_<name>
kit = "sky130A"

# ---------------------------------------------------------------- mirrors
[[mirror]]
name         = "n1"
type         = "n"
unit_w       = 0.42
unit_l       = 0.5
cascode_w    = 0.42
cascode_l    = 0.5
input_units  = 1
output_units = [2, 2]

[[mirror]]
name         = "nb"
type         = "n"
unit_w       = 2.0
unit_l       = 2.0
cascode_w    = 4.0
cascode_l    = 2.0
input_units  = 2
output_units = [2, 2]
wide_swing   = true
bias_w       = 1.0
bias_l       = 8.0

[[mirror]]
name         = "nl"
type         = "n"
unit_w       = 8.0
unit_l       = 1.0
cascode_w    = 8.0
cascode_l    = 1.0
fingers      = 4
input_units  = 2
output_units = [4, 4]
wide_swing   = true
bias_w       = 2.0
bias_l       = 8.0

[[mirror]]
name         = "p1"
type         = "p"
unit_w       = 0.42
unit_l       = 0.5
cascode_w    = 0.42
cascode_l    = 0.5
input_units  = 1
output_units = [2, 2]

[[mirror]]
name         = "pb"
type         = "p"
unit_w       = 2.0
unit_l       = 2.0
cascode_w    = 4.0
cascode_l    = 2.0
input_units  = 2
output_units = [2, 2]
wide_swing   = true
bias_w       = 1.0
bias_l       = 8.0

[[mirror]]
name         = "pl"
type         = "p"
unit_w       = 8.0
unit_l       = 1.0
cascode_w    = 8.0
cascode_l    = 1.0
fingers      = 4
input_units  = 2
output_units = [4, 4]
wide_swing   = true
bias_w       = 2.0
bias_l       = 8.0

# ---------------------------------------------------------------- guards
[[guard]]
name       = "pnb"
enclose    = "gc_mirror_nb"
ring       = "p"
sensitive  = ["IN"]

[[guard]]
name       = "dnb"
enclose    = "gc_mirror_nb"
ring       = "p"
deep_nwell = true
sensitive  = ["IN"]
