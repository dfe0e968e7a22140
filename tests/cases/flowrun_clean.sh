# Fake block flow: every step reports, with tool output around the lines
echo "OpenROAD v2.0"
echo "[INFO IFP-0001] Added 16 rows of 126 site CoreSite."
echo "block flow: floorplan done, core 60.48 x 60.48 um"
echo "[INFO DPL-0001] Placed 350 filler instances."
echo "block flow: placed 120 instances, 350 fillers"
echo "[WARNING DRT-0120] Large net CLK1 has 40 pins." >&2
echo "block flow: routed, 0 violations"
echo "block flow: extracted 161 nets"
