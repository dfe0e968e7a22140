# Fake block flow: the route leaves violations and the flow exits 1
echo "block flow: floorplan done, core 60.48 x 60.48 um"
echo "block flow: placed 120 instances, 350 fillers"
for iteration in 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25; do
    echo "[INFO DRT-0195] Start detail routing iteration $iteration."
done
echo "block flow: routed, 3 violations"
echo "error: detailed route left 3 violations; see build/block/route_drc.rpt"
exit 1
