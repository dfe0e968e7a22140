# Fake block flow: every step reports, then the flow exits 2
echo "block flow: floorplan done, core 60.48 x 60.48 um"
echo "block flow: placed 120 instances, 350 fillers"
echo "block flow: routed, 0 violations"
echo "block flow: extracted 161 nets"
echo "[ERROR ORD-0033] cannot write opl_chains.spef" >&2
exit 2
