Design notes
============

Each entry records a design failure met while building jactap, its cause and the fix. Figures name the run that made them.

High-power drain swing too small for the efficiency rows
--------------------------------------------------------

With the first-cut tap ratio of 20 : 3 : 2 the high-power tap sees 33 ohm differential. A transient of the HP cell (900 um common source, 2200 um cascode) into the winding, with an ideal 0.3 V gate drive at tt, gave 11.8 dBm at 45 mA, a drain efficiency of 19%. The drain swung only 0.52 V a side, so most of the supply was lost across the cascode stack.

Two causes were found. The gate drive of 0.3 V could not produce the planned 140 mA peaks from 900 um, and the cascode's own gate capacitance (several pF at 2200 um) shunts the inner node at 1.8 GHz. Widening the cascode made the output fall, not rise (2200 um gave 11.8 dBm against 12.2 dBm at 1100 um in the same run), and lowering the cascode gate below VPA made it worse again. A run with the cascode removed reached 17.9 dBm at 44% drain efficiency, which locates the loss in the cascode.

The fix moves the tap ratio to 22 : 2 : 1 (39 ohm in HP mode, 46 ohm in LP mode), the HP common source to 1800 um a side and the HP cascode to 1100 um. The same ideal-drive run then gave 14.2 dBm at 50 mA (29%). The LP cell takes the HP cell's current density (440 um a side for 2 mA), so one pedestal design serves both bias DACs. The loss in the cascode is not removed, and the high-power PAE row stays open on this account.

Off driver slice over its gate-drain rating
-------------------------------------------

The off slice of the driver still receives the full input swing through its own coupling capacitor. With its drain resting at V12, the gate-drain voltage reached 1.40 V at tt and 0 dBm, which extrapolates to about 1.75 V at 1.32 V and +6 dBm. Each slice now has a PMOS header between V12 and its loads and NMOS pull-downs on its outputs, so an off slice rests at VSS.

Simulation time of unit-cell arrays
-----------------------------------

The first cuts of the bias DAC and the sense mirror built every binary weight and every mirror ratio from unit transistors (130 and 382 devices). A 20 ns transient of the high-power chain took 27 s against 8 s with the DACs replaced by fixed sources, which put the RF benches at about 11 minutes a corner. The kit draws threshold mismatch scaled by gate area for each instance, and length and width offsets of 2 nm and 4 nm for each instance, so at a length of 1 um one instance of n units matches n separate units within 0.2%. Long-channel mirrors and DAC weights are therefore single instances of the scaled width, and separate instances are kept only where the length is 0.13 um (the cells, their replicas and the pedestal diode).
