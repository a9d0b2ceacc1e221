# Resistor lengths on the drawing grid

The divider's 10 kOhm unit was 19.189 um long, as the sizing formula gave it. The rppd PCell draws such a length as is, and the kit's deck rejected every shape of the unit's far end as off the 5 nm drawing grid.

`cells/rppd.py` now has `drawn()`, which rounds a length to the grid, and `cells/divider.py` sizes both units with it. The 0.5 um unit became 19.19 um and the 2 um unit 76.225 um, which moves each by under 0.005 %. Every length in the drawn sheets was already a multiple of 10 nm. A long resistor drawn as serial segments needs a segment length on the grid too, so cdta1's layout picks the number of segments per resistor accordingly.
