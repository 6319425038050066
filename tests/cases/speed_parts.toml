# parts of a filter with three drawn cells, for tools/speed.py's tests
[library]
cells = ["gm", "pole1", "pole2", "pole3"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "pole1"
layout = "build/gds/pole1.gds"
extracted = "build/light/pole1.spice"

[[cell]]
name = "pole2"
layout = "build/gds/pole2.gds"
extracted = "build/light/pole2.spice"

[[cell]]
name = "pole3"
layout = "build/gds/pole3.gds"
extracted = "build/light/pole3.spice"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "ac"
command = "python3 benches/ac.py"
