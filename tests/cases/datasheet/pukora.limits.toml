# a reduced pukora configuration: three corners and one row of each kind
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27c"
process = "tt"
vdd = 1.8
temp = 27
params = {vret = 1.0}

[[corner]]
name = "ss_1v62_0c"
process = "ss"
vdd = 1.62
temp = 0
params = {vret = 0.95}

[[corner]]
name = "ff_1v98_70c"
process = "ff"
vdd = 1.98
temp = 70
params = {vret = 1.05}

[[spec]]
name = "array_pattern"
about = "whole 16x16 macro writes and reads checkerboard and its inverse, every corner"
figure = "macro.bit_errors"
max = 0
unit = "bits"

[[spec]]
name = "access_time"
about = "read access time, clock to data out (extracted column, schematic decoder)"
figure = "access.access_ns"
max = 8
unit = "ns"
corners = ["ss_1v62_0c"]

[[spec]]
name = "hold_snm"
about = "hold static noise margin at 0.95 V, worst of the mismatch run (schematic)"
figure = "snm.hold_snm_mv"
min = 120
unit = "mV"
at = {vdd = 0.95}
samples = 3

[[spec]]
name = "write_time"
about = "write time, wordline rise to the cell crossing 90 %, worst of the mismatch run (schematic)"
figure = "write.write_ns"
max = 5
unit = "ns"
samples = 3
corners = ["ss_1v62_0c"]

[[spec]]
name = "standby"
about = "macro standby current in sleep, retention rail at 1.05 V (schematic)"
figure = "standby.standby_na"
max = 80
unit = "nA"
at = {vret = 1.05}
corners = ["tt_1v80_27c"]

[[spec]]
name = "read_energy"
about = "read energy per word, all 16 read bitlines discharging (extracted column, schematic decoder)"
figure = "energy.read_energy_pj"
max = 4
unit = "pJ"
corners = ["tt_1v80_27c"]

[[spec]]
name = "model_agreement"
about = "model access time against the transistors' own"
figure = "model.access_error_pct"
max = 15
unit = "%"

[[spec]]
name = "bist_bench"
about = "March C- controller, self-checking bench around the macro's model (Icarus)"
figure = "bist.failures"
max = 0
corners = ["tt_1v80_27c"]

[[spec]]
name = "bist_setup_slack"
about = "March C- controller, worst setup slack at the slow and fast corners with 5 % derate"
figure = "bist_flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt_1v80_27c"]

[[spec]]
name = "bist_hold_slack"
about = "March C- controller, worst hold slack at the slow and fast corners with 5 % derate"
figure = "bist_flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt_1v80_27c"]

[[spec]]
name = "standby_hot"
about = "macro standby current in sleep at ff, 70 C, retention rail at 1.05 V"
figure = "standby.standby_na"
max = 1000
unit = "nA"
at = {vret = 1.05}
corners = ["ff_1v98_70c"]
stretch = true

[[spec]]
name = "hold_snm_0v8"
about = "hold static noise margin at 0.8 V, worst of the mismatch run"
figure = "snm.hold_snm_mv"
min = 80
unit = "mV"
at = {vdd = 0.8}
samples = 3
stretch = true
