# Cases that no locked row reaches; run by make cases, never by CI's sign-off.
include = "signoff/leef.limits.toml"

[spice]
options = "reltol=1e-4"

[library]
cells = ["leef_ptat", "leef_bias", "leef_vgnd", "leef_xstage", "leef_ls", "leef_cccii1"]
schematic = "cells/{cell}.spice"

# CCCII1 is drawn, so the decks get its extracted netlist in place of the schematic. It is flat,
# and leef_xstage stays listed for CCCII2 and CCCII3.
[[cell]]
name = "leef_cccii1"
layout = "build/gds/leef_cccii1.gds"
parasitics = "c"

[[bench]]
name = "q_fsel0"
deck = "bench/cases/q_fsel0.sp"
post = "python3 -m leef.measure quality $SIGNOFF_DIR/quality_q1.txt $SIGNOFF_DIR/quality_q4.txt"
minutes = 15

[[bench]]
name = "q_fsel15"
deck = "bench/cases/q_fsel15.sp"
post = "python3 -m leef.measure quality $SIGNOFF_DIR/quality_q1.txt $SIGNOFF_DIR/quality_q4.txt"
minutes = 15

[[bench]]
name = "wake_q4_g4"
deck = "bench/cases/wake_q4_g4.sp"
post = "python3 -m leef.measure settle $SIGNOFF_DIR/wake_pos.txt --edge 0.2u --end 4u --vector lp_pos && python3 -m leef.measure settle $SIGNOFF_DIR/wake_neg.txt --edge 0.2u --end 4u --vector lp_neg"
minutes = 40

[[bench]]
name = "wake_f0_q4"
deck = "bench/cases/wake_f0_q4.sp"
post = "python3 -m leef.measure settle $SIGNOFF_DIR/wake_pos.txt --edge 0.2u --end 12u --vector lp_pos && python3 -m leef.measure settle $SIGNOFF_DIR/wake_neg.txt --edge 0.2u --end 12u --vector lp_neg"
minutes = 60

[[bench]]
name = "overload"
deck = "bench/cases/overload.sp"
post = "python3 -m leef.measure settle $SIGNOFF_DIR/overload.txt --edge 3u --vector lp_pos"
minutes = 40

[[bench]]
name = "start_a"
deck = "bench/cases/start_a.sp"
minutes = 15

[[bench]]
name = "start_b"
deck = "bench/cases/start_b.sp"
minutes = 15

[[bench]]
name = "power_blocks"
deck = "bench/power_blocks.sp"
minutes = 15

[[bench]]
name = "drift_parts"
deck = "bench/cases/drift_parts.sp"
minutes = 15
