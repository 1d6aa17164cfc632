kit = "sky130A"

[[mirror]]
name        = "n1"
type        = "n"
unit_w      = 0.42
unit_l      = 0.5
cascode_w   = 0.42
cascode_l   = 0.5
input_units = 1
output_units = [2, 2]

[[guard]]
name       = "pn1"
enclose    = "gc_mirror_n1"
ring       = "p"

[[guard]]
name       = "dn1"
enclose    = "gc_mirror_n1"
ring       = "p"
deep_nwell = true

[[mirror]]
name        = "nl"
type        = "n"
unit_w      = 8.0
unit_l      = 1.0
cascode_w   = 8.0
cascode_l   = 1.0
fingers     = 4
input_units = 2
output_units = [4, 4]
wide_swing  = true

[[mirror]]
name        = "p1"
type        = "p"
unit_w      = 0.42
unit_l      = 0.5
cascode_w   = 0.42
cascode_l   = 0.5
input_units = 1
output_units = [2, 2]
wide_swing  = true
