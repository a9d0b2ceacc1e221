# Pair benches: the logic's image path folded to lower case

In a clean-clone CI run from a `mktemp -d` folder (`/tmp/tmp.F46aobz5O3`), the supply_late bench read code 0 where it had read code 4 from `/tmp/ci_clone` with the same commit. The deck named the logic's image by its absolute path in the `d_cosim` model line, and ngspice folds that line to lower case, so Icarus looked for `/tmp/tmp.f46aobz5o3/build/logic/tune_cosim.vvp`, printed "Unable to open input file" and gave the model no ports ("mismatched XSPICE/co-simulator input counts: 15/0"). ngspice ran on with every logic output at 0 V. The early-DVDD row still read code 4, because the DVDD-good detector holds the receiving state without the logic.

The pair scripts now copy the image into each run folder, and the decks name it by its bare, lower-case file name. `simulate()` fails any run whose log shows either message, so a dead logic can no longer give a figure. The dead logic in `doc/notes/pair-netlist-comment.md` showed the same symptom. Whether it had this cause was not checked.
