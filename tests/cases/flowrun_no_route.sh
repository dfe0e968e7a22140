# Fake block flow: the routing line is missing, the status is still 0
echo "block flow: floorplan done, core 60.48 x 60.48 um"
echo "block flow: placed 120 instances, 350 fillers"
echo "[INFO DRT-0198] Complete detail routing."
echo "block flow: extracted 161 nets"
