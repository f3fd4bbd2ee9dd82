kind = "models"
kit = "sky130"
[models]
no_liberty = "known-answer run of the noise bench on toy blocks (tests/test_noise_post.py)"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[library]
cells = ["pqm_coil", "pqm_gm", "pqm_quad_core", "pqm_polecap", "pqm_ota", "pqm_iffb", "pqm_bias"]
schematic = "tests/cases/noise_toy/{cell}.spice"
[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 benches/noise_post.py"

# the real LO path: the noise deck measures the corner's LO levels from it (its lines then
# drive the toy quad, whose weight is normalised to the measured amplitude); its schematic
# includes its children
[[cell]]
name = "pqm_lo_div2"
schematic = "spice/pqm_lo_div2.spice"
