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

[[mirror]]
name         = "n11"
type         = "n"
unit_w       = 2.0
unit_l       = 1.0
cascode_w    = 2.0
cascode_l    = 0.5
input_units  = 1
output_units = [1]

[[mirror]]
name         = "n13"
type         = "n"
unit_w       = 1.0
unit_l       = 2.0
cascode_w    = 1.0
cascode_l    = 1.0
input_units  = 1
output_units = [3, 1]

[[mirror]]
name         = "p13"
type         = "p"
unit_w       = 0.42
unit_l       = 1.0
cascode_w    = 0.42
cascode_l    = 0.5
input_units  = 1
output_units = [3, 1]

[[mirror]]
name         = "n41"
type         = "n"
unit_w       = 2.0
unit_l       = 1.0
cascode_w    = 2.0
cascode_l    = 0.5
input_units  = 4
output_units = [1]

[[mirror]]
name         = "p4"
type         = "p"
unit_w       = 2.0
unit_l       = 1.0
cascode_w    = 4.0
cascode_l    = 0.5
input_units  = 2
output_units = [1, 2, 3, 4]
wide_swing   = true

[[mirror]]
name         = "n4"
type         = "n"
unit_w       = 0.42
unit_l       = 0.5
cascode_w    = 0.42
cascode_l    = 0.5
input_units  = 1
output_units = [1, 2, 2, 1]

[[mirror]]
name         = "nw"
type         = "n"
unit_w       = 40.0
unit_l       = 1.0
cascode_w    = 40.0
cascode_l    = 0.5
input_units  = 2
output_units = [2, 2]
wide_swing   = true

[[mirror]]
name         = "pw"
type         = "p"
unit_w       = 48.0
unit_l       = 1.0
cascode_w    = 48.0
cascode_l    = 0.5
input_units  = 1
output_units = [1]

# ---------------------------------------------------------------- pairs
[[pair]]
name         = "n1"
type         = "n"
finger_w     = 0.42
l            = 0.5
fingers      = 2

[[pair]]
name         = "nb"
type         = "n"
finger_w     = 8.0
l            = 4.0
fingers      = 4

[[pair]]
name         = "p4"
type         = "p"
finger_w     = 2.0
l            = 1.0
fingers      = 4
first        = "B"

[[pair]]
name         = "n1a"
type         = "n"
finger_w     = 0.42
l            = 0.5
fingers      = 1

[[pair]]
name         = "n1s"
type         = "n"
finger_w     = 2.0
l            = 0.5
fingers      = 1

[[pair]]
name         = "n3"
type         = "n"
finger_w     = 2.0
l            = 1.0
fingers      = 3

[[pair]]
name         = "p3"
type         = "p"
finger_w     = 0.6
l            = 0.5
fingers      = 3
first        = "B"

[[pair]]
name         = "nw"
type         = "n"
finger_w     = 50.0
l            = 1.0
fingers      = 1

[[pair]]
name         = "pw"
type         = "p"
finger_w     = 30.0
l            = 0.5
fingers      = 2

# ---------------------------------------------------------------- switches
[[switch]]
name         = "nb"
type         = "n"
w            = 2.0
l            = 0.5

[[switch]]
name         = "pb"
type         = "p"
w            = 2.0
l            = 0.5

[[switch]]
name         = "tg"
type         = "tg"
w            = 2.0
l            = 0.5

[[switch]]
name         = "na"
type         = "n"
w            = 2.0
l            = 0.5
dummy        = "A"

[[switch]]
name         = "rst"
type         = "n"
w            = 110.0
l            = 0.5
fingers      = 22
dummy        = "B"

[[switch]]
name         = "tgw"
type         = "tg"
w            = 50.0
l            = 0.5

[[switch]]
name         = "pw"
type         = "p"
w            = 31.0
l            = 1.0
dummy        = "A"

# ---------------------------------------------------------------- MiM arrays
[[mim]]
name         = "1x1"
unit_w       = 4.81
unit_l       = 4.81
units        = [2, 2]

[[mim]]
name         = "1x8"
unit_w       = 4.81
unit_l       = 4.81
units        = [1, 8]

[[mim]]
name         = "2x200"
unit_w       = 4.81
unit_l       = 4.81
units        = [2, 200]

[[mim]]
name         = "s1x1"
unit_w       = 4.81
unit_l       = 4.81
units        = [1, 1]

[[mim]]
name         = "3x11"
unit_w       = 4.81
unit_l       = 4.81
units        = [3, 11]

[[mim]]
name         = "11x3"
unit_w       = 4.81
unit_l       = 4.81
units        = [11, 3]

[[mim]]
name         = "1x11"
unit_w       = 4.81
unit_l       = 4.81
units        = [1, 11]

[[mim]]
name         = "2x200r0"
unit_w       = 4.81
unit_l       = 4.81
units        = [2, 200]
dummy_rings  = 0

[[mim]]
name         = "f0"
unit_w       = 15.0
unit_l       = 15.0
units        = [6, 2]
dummy_rings  = 0

# The DAC's C2 and C3 drawn wide and low to fill a device row. Columns count
# units, and 30 are 15 pairs, so the single C2 pair keeps the centre cell.
[[mim]]
name         = "2x196w"
unit_w       = 4.81
unit_l       = 4.81
units        = [2, 196]
dummy_rings  = 0
columns      = 30

[[mim]]
name         = "3x40w"
unit_w       = 4.81
unit_l       = 4.81
units        = [3, 40]
columns      = 15

[[mim]]
name         = "3x11w"
unit_w       = 4.81
unit_l       = 4.81
units        = [3, 11]
columns      = 7

# ---------------------------------------------------------------- guards
[[guard]]
name       = "pnb"
enclose    = "gc_mirror_nb"
ring       = "p"
spacing    = 1.0
sensitive  = ["IN"]

[[guard]]
name       = "dnb"
enclose    = "gc_mirror_nb"
ring       = "p"
deep_nwell = true
spacing    = 1.0
sensitive  = ["IN"]

[[guard]]
name       = "p_pair_nb"
enclose    = "gc_pair_nb"
ring       = "p"
spacing    = 1.0
sensitive  = ["INP", "INN"]

[[guard]]
name       = "p_pair_p4"
enclose    = "gc_pair_p4"
ring       = "p"
spacing    = 1.0
sensitive  = ["INP", "INN"]

[[guard]]
name       = "n_pair_p4"
enclose    = "gc_pair_p4"
ring       = "n"
spacing    = 2.0
sensitive  = ["INP", "INN"]

[[guard]]
name       = "d_pair_nb"
enclose    = "gc_pair_nb"
ring       = "p"
deep_nwell = true
spacing    = 1.0
sensitive  = ["INP", "INN"]

[[guard]]
name       = "p_switch_nb"
enclose    = "gc_switch_nb"
ring       = "p"
spacing    = 1.0
sensitive  = ["A", "B"]

[[guard]]
name       = "n_switch_nb"
enclose    = "gc_switch_nb"
ring       = "n"
spacing    = 1.0
sensitive  = ["A", "B"]

[[guard]]
name       = "p_switch_tg"
enclose    = "gc_switch_tg"
ring       = "p"
spacing    = 1.0
sensitive  = ["A", "B"]

[[guard]]
name       = "d_switch_tg"
enclose    = "gc_switch_tg"
ring       = "p"
deep_nwell = true
spacing    = 1.5
sensitive  = ["A", "B"]

[[guard]]
name       = "p_mim_1x8"
enclose    = "gc_mim_1x8"
ring       = "p"
spacing    = 1.0
sensitive  = ["TOP1", "BOT1"]

[[guard]]
name       = "n_mirror_p4"
enclose    = "gc_mirror_p4"
ring       = "n"
spacing    = 2.0
sensitive  = ["IN"]

# No spacing given: each guard below takes the least that is legal for its cell.
[[guard]]
name       = "d_pair_p4"
enclose    = "gc_pair_p4"
ring       = "p"
deep_nwell = true
sensitive  = ["INP", "INN"]

[[guard]]
name       = "p_pair_p4_least"
enclose    = "gc_pair_p4"
ring       = "p"
sensitive  = ["INP", "INN"]
