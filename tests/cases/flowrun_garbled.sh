# Fake block flow: the routing line carries no count
echo "block flow: floorplan done, core 60.48 x 60.48 um"
echo "block flow: placed 120 instances, 350 fillers"
echo "block flow: routed, many violations"
echo "block flow: extracted 161 nets"
